# ==============================================================================================
# mk/testpin.mk: recorded test-pin runs through signoff sim
# ==============================================================================================

TESTPIN_OUT := $(ROOT)/build/testpin
TESTPIN_COPY := $(TESTPIN_OUT)/copy

# recorded runs, not part of make test
.PHONY: testpin-1010 testpin-mismatch

# A copy of the project whose stimulus alone is a 1010 pattern runs beside the project's own PRBS7
# run (design review, R1). The copy holds the sources and the built netlists, logic and stimuli; its
# testpin.inc and testpin.bits are then written again with the 1010 pattern, the same length, edges
# and timing.
testpin-1010: all
	rm -rf $(TESTPIN_OUT)/prbs7 $(TESTPIN_OUT)/1010 $(TESTPIN_COPY)
	mkdir -p $(TESTPIN_COPY)/build
	git ls-files -z | xargs -0 cp --parents -t $(TESTPIN_COPY)
	cp -r build/netlists build/logic build/stim $(TESTPIN_COPY)/build/
	cd $(TESTPIN_COPY) && $(PYTHON) meas/stim.py --pattern alt --rate 500e6 --bits 125 --edge 50e-12 \
	  --t0 10e-9 --amp ain --nodes sp sn --segments 4 --segment-time 450e-9 --out build/stim/testpin
	grep -q 'pattern alt' $(TESTPIN_COPY)/build/stim/testpin.inc
	signoff sim signoff/moorstack.toml testpin -j 1 --corner tt --out $(TESTPIN_OUT)/prbs7 \
	  > $(TESTPIN_OUT)/prbs7.log 2>&1 & \
	(cd $(TESTPIN_COPY) && signoff sim signoff/moorstack.toml testpin -j 1 --corner tt \
	  --out $(TESTPIN_OUT)/1010 > $(TESTPIN_OUT)/1010.log 2>&1); b=$$?; wait $$!; a=$$?; \
	echo "== PRBS7 (the project)"; cat $(TESTPIN_OUT)/prbs7.log; \
	echo "== 1010 (the copy)"; cat $(TESTPIN_OUT)/1010.log; test $$a -eq 0 -a $$b -eq 0

# the block bench at 0.4 Vpp, 30 fixed-seed mismatch samples
testpin-mismatch: all
	rm -rf $(TESTPIN_OUT)/mismatch
	mkdir -p $(TESTPIN_OUT)
	signoff sim signoff/moorstack.toml testpin_block -j 2 --corner tt --samples 30 --at only=0.4 \
	  --out $(TESTPIN_OUT)/mismatch 2>&1 | tee $(TESTPIN_OUT)/mismatch.log
