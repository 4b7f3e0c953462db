# Keep the including Makefile's default goal, since this fragment may be included before any target.
crossings_default_goal := $(.DEFAULT_GOAL)

CROSSINGS_BUILD   := build/crossings
CROSSINGS_CORNERS := ss_hot ff_cold ff_hot_low_supply ss_low_rc ff_high_rc fs_hot sf_cold
# Every analog bench of biquad.toml that a row reads. ctrl_sim and ctrl_flow are left out, since logic has no analog
# corner here, and so is twotone, a record of its own (make twotone).
CROSSINGS_BENCHES := function cm f0 q kick cmfb_pm hd3 wake codestep idd ipd noise offset headroom cm_cross cell_phase \
	qlin model
empty :=
space := $(empty) $(empty)
comma := ,

.PHONY: crossings

# Each bench once at each crossing, outside CI. The configuration adds biquad.toml's other benches to the
# crossings, and each run's printout is kept for doc/crossings.md, failures too. Each crossing has its own copy of
# the configuration under its own name, so that the crossings run side by side in folders of their own.
crossings: netlists layout
	mkdir -p $(CROSSINGS_BUILD)
	@for corner in $(CROSSINGS_CORNERS); do \
		$(PYTHON) scripts/crossings_config.py signoff/crossings.toml signoff/biquad.toml crossings-$$corner \
			> $(CROSSINGS_BUILD)/$$corner.toml; \
	done
	@for corner in $(CROSSINGS_CORNERS); do ( for bench in $(CROSSINGS_BENCHES); do \
		echo "crossing $$corner: $$bench"; \
		$(SIGNOFF) sim $(CROSSINGS_BUILD)/$$corner.toml $$bench --corner $$corner --samples 0 \
			> $(CROSSINGS_BUILD)/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner: signoff sim exited $$?"; \
	done ) & done; wait
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS_BUILD) $(subst $(space),$(comma),$(CROSSINGS_CORNERS)) \
		$(CROSSINGS_BENCHES) > $(CROSSINGS_BUILD)/table.md

.DEFAULT_GOAL := $(crossings_default_goal)
