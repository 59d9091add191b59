# ==============================================================================================
# mk/swing.mk: recorded runs of the swing control through signoff sim
# ==============================================================================================

SWING_OUT := $(ROOT)/build/swing

# recorded runs, not part of make test
.PHONY: swing-testpin swing-eye code-change-scan

# swing_codes BENCH,CORNER,NAME: BENCH at CORNER at codes 0 to 3, one run a code, side by side, into
# build/swing/NAME; a run that prints no figures, or whose simulation or post fails, fails the target
define swing_codes
	rm -rf $(SWING_OUT)/$(3)
	mkdir -p $(SWING_OUT)
	signoff sim signoff/moorstack.toml $(1) -j 4 --corner $(2) --at swing=0,1,2,3 \
	  --out $(SWING_OUT)/$(3) 2>&1 | tee $(SWING_OUT)/$(3).log
	@grep -q '^$(1) $(2)' $(SWING_OUT)/$(3).log || { echo "$@: $(1) printed no figures" >&2; exit 1; }
	@! grep -E 'not measured|gave no value|exited with' $(SWING_OUT)/$(3).log >&2 || { echo "$@: a run of $(1) failed" >&2; exit 1; }
endef

# The test pin at every swing code, tt: the test-pin bench (four swings from the input amplitude,
# each read against the true swing) at codes 0 to 3, one run a code, side by side. A tester screens
# the control with it: each code's reading within 10% of its true swing.
swing-testpin: all
	$(call swing_codes,testpin,tt,testpin)

# The eye at slow at every code: prbs16g (600 mVpp PRBS7 at 16 Gb/s) at codes 0 to 3, for the
# datasheet's table per code.
swing-eye: all
	$(call swing_codes,prbs16g,slow,eye)

# The drains' common mode through a code change, 30 us with no edge before its end, at the corners
# that the code_change row runs and at fast_hot (the largest current step): the time of the furthest
# move sets code_change.sp's tedge (1.1 us after 3 to 0, 5.8 us after 0 to 3).
CODE_CHANGE_CORNERS := slow_cold,fast,fast_hot
code-change-scan: all
	rm -rf $(SWING_OUT)/code_change
	mkdir -p $(SWING_OUT)
	signoff sim signoff/moorstack.toml code_change -j 6 --corner $(CODE_CHANGE_CORNERS) \
	  --at vdd=3.465 --at cfrom=3,0 --at tedge=30e-6 --out $(SWING_OUT)/code_change > $(SWING_OUT)/code_change.log 2>&1
	@for f in $(SWING_OUT)/code_change/spec/code_change/*/run.log; do \
	  echo "== $$(basename $$(dirname $$f))"; grep -E '^(cm0|cmhi|cmlo) ' $$f || { echo "no figures: $$f" >&2; exit 1; }; done
