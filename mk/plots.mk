# Keep the including Makefile's default goal, since this fragment may be included before any target.
plots_default_goal := $(.DEFAULT_GOAL)

PLOTS_BUILD := build/plots
PLOTS_RUNS  := build/signoff
PLOTS_DOC   := doc/plots
PLOTS_CELLS := gm_cell cmfb gm_in npair bias
PLOTS_SIM   := $(SIGNOFF) sim signoff/biquad.toml
PLOTS_TYP   := --corner typ --samples 0

.PHONY: plots twotone schematic_plots

# The datasheet's plots from runs at typ, outside CI. The runs go one after the other, so that no more than one
# ngspice run (the model bench's two) is up at once.
plots: netlists layout twotone schematic_plots | $(PLOTS_BUILD)
	$(PLOTS_SIM) q $(PLOTS_TYP) --out $(PLOTS_RUNS)/plots-q
	$(PYTHON) scripts/plot_q.py $(PLOTS_RUNS)/plots-q $(PLOTS_DOC)/q_codes.png
	$(PLOTS_SIM) wake $(PLOTS_TYP) --out $(PLOTS_RUNS)/plots-wake
	$(PYTHON) scripts/plot_wake.py $(PLOTS_RUNS)/plots-wake $(PLOTS_DOC)/wake_typ.png
	$(PLOTS_SIM) noise $(PLOTS_TYP) --out $(PLOTS_RUNS)/plots-noise
	$(PYTHON) scripts/plot_noise.py $(PLOTS_RUNS)/plots-noise $(PLOTS_DOC)/noise_typ.png
	$(PLOTS_SIM) hd3 $(PLOTS_TYP) --out $(PLOTS_RUNS)/plots-hd3
	$(PLOTS_SIM) model $(PLOTS_TYP) --at records=1 --out $(PLOTS_RUNS)/plots-model
	$(PYTHON) -m model.records corner $(PLOTS_RUNS)/plots-model --bursts 0 > $(PLOTS_BUILD)/model_records.txt
	$(PYTHON) scripts/plot_twotone.py $(PLOTS_DOC)/im3_hd3_typ.png --model $(PLOTS_BUILD)/model_records.txt \
		--twotone $(PLOTS_RUNS)/plots-twotone --hd3 $(PLOTS_RUNS)/plots-hd3

# Two tones about f0 on the transistors at fc 4, qc 4, every amplitude in one ngspice run (about 5 min of CPU).
twotone: netlists layout
	$(PLOTS_SIM) twotone $(PLOTS_TYP) --out $(PLOTS_RUNS)/plots-twotone

$(PLOTS_BUILD):
	mkdir -p $@

# xschem's own SVG export with the project's rc file, drawn as a PNG by cairosvg. The SVG is removed first and
# checked after, so that a failed export cannot leave an old one behind.
schematic_plots: netlists | $(PLOTS_BUILD) $(XSCHEM_HOME)
	@for cell in $(PLOTS_CELLS); do \
		rm -f $(PLOTS_BUILD)/$$cell.svg; \
		echo "xschem --svg xschem/$$cell.sch"; \
		HOME=$(XSCHEM_HOME) xschem -q -x --rcfile xschem/xschemrc \
			--tcl 'set dark_colorscheme 0; set undo_type memory; set bespice_listen_port {}' \
			--svg --plotfile $(PLOTS_BUILD)/$$cell.svg xschem/$$cell.sch > $(PLOTS_BUILD)/$$cell.log 2>&1 \
			|| { cat $(PLOTS_BUILD)/$$cell.log; exit 1; }; \
		test -s $(PLOTS_BUILD)/$$cell.svg || { cat $(PLOTS_BUILD)/$$cell.log; echo "$$cell: no SVG written"; exit 1; }; \
		$(PYTHON) scripts/plot_schematic.py $(PLOTS_BUILD)/$$cell.svg $(PLOTS_DOC)/schematic_$$cell.png \
			--caption "xschem/$$cell.sch, schematic (xschem's SVG export)" || exit 1; \
	done

.DEFAULT_GOAL := $(plots_default_goal)
