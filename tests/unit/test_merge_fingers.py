"""tools/merge_fingers.py: per-finger extracted MOSFETs back into the schematic's multi-finger devices."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir, os.pardir))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers as mf  # noqa: E402

SCHEMATIC = """**.subckt t a b c
XM1 n1 g t vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=3 ad='x' as='x'
+ pd='x' ps='x' mult=1 m=1
XM2a k g2 vss vss sky130_fd_pr__nfet_01v8_lvt L=2.0 W=2 nf=1 mult=1 m=1
XM2b k g2 vss vss sky130_fd_pr__nfet_01v8_lvt L=2.0 W=2 nf=1 mult=1 m=1
**.ends
"""

EXTRACTED = """* t, extracted by Magic
.subckt t a b c
X0 n1 g t vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=1 as=0.25 ps=2 w=4 l=0.5
X1 t g n1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.75 pd=3 as=0.125 ps=4 w=4 l=0.5
X2 n1 g t vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=4 l=0.5
X3 k g2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X4 vss g2 k vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
C0 n1 vss 1.5f
.ends
"""


def run(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    (tmp_path / "x.spice").write_text(extracted)
    (tmp_path / "s.spice").write_text(schematic)
    rc = mf.main(["merge_fingers", str(tmp_path / "x.spice"), str(tmp_path / "s.spice"), str(tmp_path / "o.spice")])
    return rc, (tmp_path / "o.spice").read_text() if rc == 0 else ""


def test_fingers_of_a_multi_finger_device_merge_with_their_sides_kept(tmp_path):
    rc, out = run(tmp_path)
    assert rc == 0
    merged = [ln for ln in out.splitlines() if ln.startswith("X0 ")]
    assert merged == ["X0 n1 g t vdd sky130_fd_pr__pfet_01v8_lvt ad=1.625 pd=10 as=3 ps=11 w=12 l=0.5 nf=3"]
    assert "X1 " not in out and "X2 " not in out          # X1 has n1 on its source side: as goes to ad


def test_single_finger_instances_stay_apart(tmp_path):
    _, out = run(tmp_path)
    assert "X3 k g2 vss vss" in out and "X4 vss g2 k vss" in out
    assert "nf=2" not in out


def test_other_elements_are_copied(tmp_path):
    _, out = run(tmp_path)
    assert "C0 n1 vss 1.5f" in out and ".subckt t a b c" in out and ".ends" in out


def test_garbled_device_fails(tmp_path):
    bad = EXTRACTED.replace("ad=0.5 pd=1 ", "")
    rc, _ = run(tmp_path, extracted=bad)
    assert rc == 1


def test_no_mosfet_fails(tmp_path):
    rc, _ = run(tmp_path, extracted="* nothing\n.subckt t a\nC0 a 0 1f\n.ends\n")
    assert rc == 1


DUMMIES = """.subckt t a b
X0 a g a vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X1 t t t t sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X2 t t t vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X3 f f f vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X4 b b b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X5 h h h vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
R0 h a 10
C0 f a 2f
C1 t vss 3f
C2 f vss 1f
.ends
"""


def test_idle_dummies_are_left_out_and_the_others_kept(tmp_path):
    rc, out = run(tmp_path, extracted=DUMMIES)
    assert rc == 0
    names = [ln.split()[0] for ln in out.splitlines() if ln[:1] in "XRC"]
    # X1: one net on all four terminals; X3: floating (only capacitors on f). X2 (bulk on vdd:
    # its junctions load t), X4 (on a port) and X5 (its net has a resistor) stay.
    assert names == ["X0", "X2", "X4", "X5", "R0", "C0", "C1"]
    # C0 (f to a) now loads a from X3's bulk; C2 (f to vss) would join vss to itself and goes
    assert "C0 vss a 2f" in out and "C2" not in out


def test_parallel_dummies_that_load_a_net_merge_into_one(tmp_path):
    extracted = """.subckt t a
X0 t t t vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=0 ps=0 w=4 l=0.5
X1 t t t vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=1 as=0 ps=0 w=4 l=0.5
X2 t t t vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=1 as=0 ps=0 w=4 l=1
X3 a g t vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=0.5
.ends
"""
    rc, out = run(tmp_path, extracted=extracted)
    assert rc == 0
    mos = [ln for ln in out.splitlines() if ln.startswith("X")]
    # X0 and X1 (same length) merge; X2 (another length) and the working X3 stay as they are
    assert mos[0] == "X0 t t t vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=3 as=0 ps=0 w=8 l=0.5 nf=2"
    assert [ln.split()[0] for ln in mos] == ["X0", "X2", "X3"]
