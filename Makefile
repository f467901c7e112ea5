# livmix: make targets. `make check` is what .ci/run calls.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := quad tia rbias buf div2 lodrv
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout extract model demo check test sweep corners iq_mismatch signoff clean

all: netlists

# xschem netlists each leaf in batch; it needs $HOME/.xschem and an in-memory undo.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

# Layouts drawn by Magic in batch from layout/CELL.tcl (the kit's device generators, placement
# and wires written out); each cell's GDS goes to build/layout/.
LAYOUTS := quad tia
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log >&2; exit 1; }
	@grep -q 'bounding box' build/layout/$*.log && test -s $@ || { echo "Magic wrote no layout for $*" >&2; tail -20 build/layout/$*.log >&2; exit 1; }

# The drawn TIA as the whole-circuit benches simulate it: Magic's extraction (signoff extract)
# with each multi-finger device's fingers merged back into it (tools/merge_fingers.py; 636
# devices become about 170, and a whole-circuit transient runs in its budget). Generated.
build/extracted/tia_merged.spice: build/layout/tia.gds build/xschem/tia.spice tools/merge_fingers.py
	signoff extract signoff/tia.toml tia
	$(PYTHON) tools/merge_fingers.py build/extracted/tia.spice build/xschem/tia.spice $@

extract: build/extracted/tia_merged.spice

# The baseband model, compiled by OpenVAF into build/model/ (loaded through spice.osdi in
# signoff/livmix.toml).
model: build/model/livmix_bb.osdi

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# The measurement code's own tests.
test:
	$(PYTHON) -m pytest -q tests/unit

# The whole-circuit transient at tt: prints the conversion gain and writes build/demo/demo_if.png,
# titled with what the run simulated (extracted or schematic, from its cells.spice) and its commit
# (doc/demo_if.png is the committed picture and is not overwritten).
demo: netlists layout extract model
	signoff sim signoff/livmix.toml conv_narrow --corner tt --samples 0
	@mkdir -p build/demo
	$(PYTHON) tools/plot_if.py build/signoff/livmix.sim.conv_narrow/spec/conv_narrow/tt build/demo/demo_if.png \
	  "$$(git describe --always --dirty 2>/dev/null || echo 'an unversioned tree')"

# What CI runs: netlists, layouts, the measurement tests, then the whole sign-off of each
# configuration in signoff/ (each drawn block alone, then the whole circuit, whose verdict is
# the last); every configuration runs even when one before it fails.
CONFIGS := quad tia livmix
check: netlists layout extract model test
	@status=0; for c in $(CONFIGS); do signoff run signoff/$$c.toml || status=1; done; exit $$status

# The kappa sweep and the transistor two-tone (recorded in doc/, not in CI).
sweep: netlists layout extract model
	$(MAKE) -C sweep

# The crossed corners (doc/corners.md; not in CI).
corners: netlists layout extract model
	$(MAKE) -C sweep corners

# The quadrature pair's image rejection at eight mismatch samples at tt (doc/iq_mismatch.md; not in CI).
iq_mismatch: netlists layout extract model
	$(MAKE) -C sweep iq_mismatch

clean:
	rm -rf build
