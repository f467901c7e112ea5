# make sweep (from the project root): recorded sweeps, not run in CI.
PYTHON ?= python3
RUNS := ../build/signoff/livmix_twotone.sim.twotone/spec/twotone
.PHONY: all kappa twotone corners datasheet iq_mismatch
# all is the recorded sweeps; corners is run on its own (make corners).
all: kappa twotone
kappa:
	cd .. && $(PYTHON) sweep/kappa_sweep.py
# The transistor two-tone at tt and ss_cold (one run of about 21 min a corner for both levels).
# doc/two_tone.md sets it beside the model's iip3 bench.
twotone:
	cd .. && signoff sim sweep/twotone.toml twotone --corner tt --samples 0
	cd .. && signoff sim sweep/twotone.toml twotone --corner ss_cold --samples 0
	$(PYTHON) twotone.py 30e-3 $(RUNS)/tt/twotone_30m.txt 15e-3 $(RUNS)/tt/twotone_15m.txt \
	  30e-3 $(RUNS)/ss_cold/twotone_30m.txt 15e-3 $(RUNS)/ss_cold/twotone_15m.txt
# The crossed corners (doc/corners.md; not in CI): each block's shortest bench at the eight
# corners of sweep/corners.toml, then the drawn quad's LO rejection at the same eight
# (sweep/corners_quad.toml). Every bench runs even if one before it misses a row; the target
# fails at the end if any did. About 25 min at -j 3.
CROSSED := ss_hv_cold,ff_lv_hot,ss_rclow_hot,ff_rchigh_cold,sf_cold,sf_hot,fs_cold,fs_hot
corners:
	cd .. && status=0; \
	for b in loop startup kappa conv_narrow; do \
	  signoff sim sweep/corners.toml $$b --corner $(CROSSED) --samples 0 -j 3 \
	    --out build/signoff/corners_$$b || status=1; \
	done; \
	signoff sim sweep/corners_quad.toml quad_lo --corner $(CROSSED) --samples 0 -j 3 \
	  --out build/signoff/corners_quad_lo || status=1; \
	exit $$status
# The datasheet's main curves (doc/datasheet_curves.md; recorded, not in CI): the whole circuit
# at tt through signoff sim (sweep/datasheet.toml; extracted quad and TIA), three ngspice runs at
# once, one thread each: conversion gain against IF in both modes (ds_cg_if on the odd-MHz grid,
# beside narrow mode's 0.25 MHz grid), then the noise figure against IF (ds_nf_if) beside the
# mode_switch bench, then the conversion gain at five LO levels (ds_cg_lo). tools/plot_datasheet.py
# then draws doc/ds_*.png and prints the tables of key numbers. The commit run (and any
# uncommitted change to DS_SOURCES) is written first, for the plots; last, the iip3 bench at tt
# and the model's two-tone spectrum (tools/plot_model_twotone.py). About 20 min.
SIM := OMP_NUM_THREADS=1 signoff sim
DS := $(SIM) sweep/datasheet.toml
DS_AT := --corner tt --samples 0
DS_OUT := build/signoff/datasheet
# What defines the circuit and these runs (its uncommitted changes, if any, go on the plots).
DS_SOURCES := xschem netlist layout tools/merge_fingers.py benches/harness.spice benches/mode_switch.sp \
  signoff/livmix.toml sweep/datasheet.toml sweep/ds_cg_if.sp sweep/ds_nf_if.sp sweep/ds_cg_lo.sp
LO_LEVELS := 0.1,0.2,0.3,0.45,0.6
datasheet:
	$(MAKE) -C .. netlists layout extract model
	cd .. && mkdir -p build/signoff && { git rev-parse --short HEAD && git status --porcelain -- $(DS_SOURCES); } \
	  > $(DS_OUT)_commit.txt
	cd .. && { $(DS) ds_cg_if $(DS_AT) --at wide=0,1 -j 2 --out $(DS_OUT)_cg_if & a=$$!; \
	  $(DS) ds_cg_if $(DS_AT) --at grid=1 -j 1 --out $(DS_OUT)_cg_low; b=$$?; wait $$a && test $$b = 0; }
	cd .. && { $(DS) ds_nf_if $(DS_AT) -j 1 --out $(DS_OUT)_nf_if & a=$$!; \
	  $(SIM) signoff/livmix.toml mode_switch $(DS_AT) -j 2 --out $(DS_OUT)_mode_switch; \
	  b=$$?; wait $$a && test $$b = 0; }
	cd .. && $(DS) ds_cg_lo $(DS_AT) --at a_lo=$(LO_LEVELS) -j 3 --out $(DS_OUT)_cg_lo
	cd .. && $(SIM) signoff/livmix.toml iip3 $(DS_AT) --out $(DS_OUT)_iip3
	cd .. && $(PYTHON) tools/plot_datasheet.py build/signoff doc
	cd .. && $(PYTHON) tools/plot_model_twotone.py $(DS_OUT)_iip3/spec/iip3/tt doc/ds_model_twotone.png
# The quadrature pair's image rejection under mismatch (doc/iq_mismatch.md; recorded, not in CI):
# conv_iq at signoff's eight fixed-seed samples at tt (sweep/iq_mismatch.toml), four commands at
# once (two ngspice threads each), then tools/iq_mismatch_doc.py writes the table with the commit.
IQ_OUT := build/signoff/iq_mismatch
iq_mismatch:
	$(MAKE) -C .. netlists layout extract model
	cd .. && $(SIM) sweep/iq_mismatch.toml conv_iq --corner tt --samples 8 -j 4 --out $(IQ_OUT); \
	  $(PYTHON) tools/iq_mismatch_doc.py $(IQ_OUT) "$$(git describe --always --dirty)" doc/iq_mismatch.md
