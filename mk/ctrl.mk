# Keep the including Makefile's default goal, since this fragment may be included before any target.
ctrl_default_goal := $(.DEFAULT_GOAL)

# KIT
CTRL_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY := $(CTRL_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT     := $(CTRL_CELLS)/spice/sky130_fd_sc_hd.spice
CTRL_BUILD   := build/ctrl

# Gate-level runs can override this with the synthesised netlist and the kit's cell models.
CTRL_SIM_SOURCES ?= rtl/ctrl.sv

# SYNTHESIS
# Every output gets its own buf_4, so no port is a bare constant or a wire from an input. The codes are static and
# enable wakes the block in microseconds, so a few ns of edge into the switch gates is enough. A buf_12 costs 32
# transistors, and with fourteen of them ngspice spent most of each run expanding the netlist.
CTRL_YOSYS := \
	read_liberty -lib $(CTRL_LIBERTY); \
	read_slang rtl/ctrl.sv; \
	synth -top ctrl -flatten; \
	abc -liberty $(CTRL_LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	iopadmap -bits -outpad sky130_fd_sc_hd__buf_4 A:X; \
	hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean; \
	check -assert; \
	tee -o $(CTRL_BUILD)/ctrl_stat.txt stat -liberty $(CTRL_LIBERTY); \
	write_verilog -noattr $(CTRL_BUILD)/ctrl_syn.v; \
	select ctrl; \
	write_json -selected $(CTRL_BUILD)/ctrl_syn.json

.PHONY: ctrl ctrl_sim ctrl_flow ctrl_plot

ctrl: spice/ctrl.spice

$(CTRL_BUILD):
	mkdir -p $@

# abc hangs with a long TMPDIR when TERM is unset, so it runs in /tmp.
$(CTRL_BUILD)/ctrl_syn.v $(CTRL_BUILD)/ctrl_syn.json &: rtl/ctrl.sv mk/ctrl.mk | $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/ctrl_yosys.log -p '$(CTRL_YOSYS)'

spice/ctrl.spice: $(CTRL_BUILD)/ctrl_syn.json scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py $< --cells $(CTRL_KIT) -o $@

# SIMULATION
# A bench that ran exits 0 and prints its failure count, which the row ctrl_bench holds to zero. Only a
# simulation that did not run to its count (no compile, a crash, no count line) fails the target.
ctrl_sim: | $(CTRL_BUILD)
	iverilog -g2012 -Wall -o $(CTRL_BUILD)/ctrl_tb.vvp rtl/ctrl_tb.sv $(CTRL_SIM_SOURCES)
	vvp -n $(CTRL_BUILD)/ctrl_tb.vvp > $(CTRL_BUILD)/ctrl_sim.log; status=$$?; \
	cat $(CTRL_BUILD)/ctrl_sim.log; \
	test $$status -eq 0 && test $$(grep -cE '^failures = [0-9]+$$' $(CTRL_BUILD)/ctrl_sim.log) -eq 1

# PHYSICAL FLOW
# The kit's stock OpenROAD flow, in build/ctrl_flow, with its figures printed by the script.
CTRL_FLOW_GDS := build/ctrl_flow/results/sky130hd/ctrl/base/6_final.gds

ctrl_flow:
	python3 scripts/ctrl_flow.py

$(CTRL_FLOW_GDS): rtl/ctrl.sv flow/ctrl/config.mk flow/ctrl/constraint.sdc scripts/ctrl_flow.py
	python3 scripts/ctrl_flow.py

# The committed picture of the routed block.
ctrl_plot: $(CTRL_FLOW_GDS)
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=doc/plots/ctrl_routed.png -rd width=500

.DEFAULT_GOAL := $(ctrl_default_goal)
