"""tools/plot_if.py: the demo picture's title says what the run simulated, read from the run's
cells.spice (signoff's header line before each cell)."""

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir, os.pardir))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_if  # noqa: E402


def cells(tmp_path, headers):
    """A cells.spice with one empty subcircuit a cell, each under the header line given."""
    text = "* The cells of bench conv_narrow\n"
    for cell, header in headers.items():
        text += "%s\n.subckt %s a b\n.ends\n" % (header, cell)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_extracted_quad_and_tia_are_named_and_the_rest_schematic(tmp_path):
    path = cells(tmp_path, {"quad": "* quad, extracted by Magic", "tia": "* tia, extracted by the project",
                            "rbias": "* rbias", "buf": "* buf"})
    src = plot_if.cell_sources(path)
    assert src == {"quad": "extracted", "tia": "extracted", "rbias": "schematic", "buf": "schematic"}
    assert plot_if.describe(src) == "extracted quad and TIA, rbias and buf schematics"


def test_all_schematic_says_so(tmp_path):
    path = cells(tmp_path, {c: "* " + c for c in plot_if.CELLS})
    assert plot_if.describe(plot_if.cell_sources(path)) == "quad, TIA, rbias and buf schematics"


def test_one_extracted_cell_the_other_way_round(tmp_path):
    path = cells(tmp_path, {"quad": "* quad", "tia": "* tia, extracted by the project",
                            "rbias": "* rbias", "buf": "* buf"})
    assert plot_if.cell_sources(path)["quad"] == "schematic"
    assert plot_if.describe(plot_if.cell_sources(path))== "extracted TIA, quad, rbias and buf schematics"


def test_a_missing_cell_fails(tmp_path):
    path = cells(tmp_path, {"quad": "* quad, extracted by Magic", "tia": "* tia"})
    with pytest.raises(SystemExit):
        plot_if.cell_sources(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_if.cell_sources(tmp_path / "cells.spice")
