# make sweep (from the project root): recorded sweeps, not run in CI.
PYTHON ?= python3
RUNS := ../build/signoff/livmix_twotone.sim.twotone/spec/twotone
.PHONY: all kappa twotone corners
# all is the recorded sweeps; corners is run on its own (make corners).
all: kappa twotone
kappa:
	cd .. && $(PYTHON) sweep/kappa_sweep.py
# The transistor two-tone at tt and ss_cold (two runs of about 8 min each, per corner).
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
