# quickwake gyrator band-pass biquad

A fully differential gyrator band-pass biquad on SKY130 for the IF channel of a duty-cycled low-IF
receiver. Two gyrator OTAs and two grounded MIM capacitor pairs form the tank, an input
transconductor feeds it, and degenerated damping and cross-coupled pairs on each tank node set its Q.
The centre frequency is tuned from 4.2 to 4.5 MHz up to 29.1 to 30.4 MHz (typical, over mismatch, run F below) by a 3-bit code that switches parallel
gm-cells (weighted 1:2:4) on and off at their tail and load gates, with no switch in series with
the signal, so every code runs the same cells at the same current density. A second 3-bit code sets
Q. Everything is biased from a 20 uA reference, and nothing is self-biased, so the block passes
signal soon after enable rises.

Each gyrator OTA carries most of its load current in fixed pfets on a line (vbp) that a replica half cell makes
from the OTA's own inputs, and the CMFB drives lvt loads for the rest. A CM slice in each gm_cell unit scales the
CMFB output node's conductance with the code. The CMFB's reference, vcmref, comes from the bias block: a pair's
Vgs on a threshold step, through a follower that runs on a copy of the vbp current, so the output CM sits near
0.9 V and follows what the tails need rather than the NMOS-PMOS skew. One OTA is drawn in Magic (layout/ota.tcl) and every row simulates
its extracted netlist with wiring capacitance.

```
                fc[2:0] qc[2:0] en
                       |
                    [ctrl] -- on/onb, qon, pd/pdb (fc 0 runs as fc 1) ----------+
                                                                                 |
 iref --[bias]-- vbn vbc vbq vcmref                                              |
                                                                                 |
 inp/inn --[gm_in]--+--> out (C2 + copy of OTA input + 200 fF) --> outp/outn     |
                    |        |            ^                                      |
                    |    [negr2]          | inverting                            |
                    |        v            |                                      |
                    +----[ota1]--> int (C1) --[ota2]--+                        codes
                                    |
                                 [negr1]
```

## Results

The [datasheet](doc/datasheet.md) holds every row of the specification and of the project with its limit, its
figure at typical, at the worst locked corner and at the worst crossing, the run that made each figure and whether
it comes from the extracted OTA, the schematic or the model. The OTA in every row is the drawn one, extracted with
its wiring capacitance; bias, gm_in, negr and the control logic are simulated from their schematics (signoff prints
"on the schematic" for such a mix). Typical is tt, 1.8 V, 27 C. Slow is ss, 1.62 V, 0 C with high R and C. Fast is
ff, 1.98 V, 85 C with low R and C. doc/crossings.md lists the seven crossings of the specification's ranges that
the locked corners leave out.

Run F is `.ci/run` on a clean clone of commit 91b8632 with an empty HOME. Its three verdicts:

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/biquad.toml | SIGNOFF OPEN | cm_cross_peak (project row): 0.164 at slow against 0.1, out of reach after four recorded attempts (doc/attempts/) |
| signoff/crossings.toml | SIGNOFF OPEN | f0_code1 (5.31 MHz at ff_cold) and f0_code7 (23.79 MHz at ss_hot) at four of the seven crossings |
| signoff/ota.toml | SIGNOFF PASS | |

Every other row holds at typical, slow and fast, over mismatch where a row asks for samples, and the short rows hold
at every crossing. Among them (run F): f0 at code 1 is 4.82 MHz at worst (fast) and at code 7 25.83 MHz at worst
(slow) over 20 samples, HD3 at 100 mV is -57.0 dBc or better, wake is 1.05 us at worst (slow), the CM loops keep
59.0 degrees of margin, the supply current is 617 uA at the top codes, power-down draws 0.0081 uA at fast, the
model's f0 is within 0.023 % of the transistors', and the routed control logic has no route violation and 6.29 ns
of slack at its slow Liberty corner. A frequency-code step from 1 to 7 with a tone running throws the output CM up
to 820 mV off, and it is back within 20 mV after 1.10 us at worst (slow, row codestep_cm). The datasheet says how
long after enable and after a code change the output can be used.

The f0 rows at the crossings miss because f0 at one code spreads 1.53 times over the crossings while the 6.85:1 code
range leaves 1.37 times over 5 to 25 MHz (design review C4). Three recorded attempts (doc/attempts/f0_crossings-1 to
-3) confirmed that analysis, and a tuning loop against a master tank is the planned cure. These rows and
cm_cross_peak stand in [signoff/pending](signoff/pending) with their best figures, and the pending list holds no
part of the specification that is not built. The rows are not marked out of reach in a configuration: the two f0
rows restate the specification's binding row at the crossings. The offset's spread doubled when the output CM was
centred on 0.9 V: `signoff sim signoff/biquad.toml offset --corner typ`, run by hand on the same 20 samples, gives
a sigma of 1.86 mV on commit 767c4d5 and 3.95 mV on the next, b86aecb, whose only circuit change is the bias
block's vcmref branch. Its cause was not isolated, and the row has no limit.

![Frequency response at every frequency code](doc/plots/response_typ.png)

The response above is from `make` on a clean clone of commit 2d26372 (signoff sim f0 at typical, schematic with the
extracted OTA, qc 4).

![Drawn gyrator OTA](doc/plots/ota_layout.png)

The drawn OTA (`make layout_plot`): the seven units' tails at the bottom, the degeneration resistors, the
common-centroid input array with dummies, the switches and the loads at the top, and the cmfb at the right end.
signoff/ota.toml shows zero DRC errors and an LVS match (run F).

The control logic goes through the kit's stock OpenROAD flow on sky130hd (`make ctrl_flow`, the command bench
ctrl_flow) with a 20 ns virtual clock for the register bank that writes the codes, input and output delays of 30 %
of the period, a 5 % derate applied in the script's own OpenSTA run at each Liberty corner, and as each output's
load the switch gates that its line drives (flow/ctrl/constraint.sdc). The flow's own `make lvs` fails as installed
on this machine, so it is not run; the routed control logic rests on the detailed router's zero violations and the
flow's own checks. The flow synthesises the RTL again, so its cells differ from spice/ctrl.spice, which the analog
benches simulate (the datasheet's Limitations).

### Planted faults

Each is a patch that signoff applies to a copy of the project; its first lines say that it is a deliberate test bug.
All four were caught in run F. The figures in the table come from earlier runs of the same faults on the same
circuit, since run F's fault folders were not kept: the unit-enable fault's from run A (the `.ci/run` of commit
c4a83cb), the negr and ctrl faults' from the fault runs of the `.ci/run` of commit 5872c27 (run E, which failed
only because the ctrl fault then read as a crash). Every figure is from the extracted OTA with the other blocks'
schematics, or from the model where the row is the model's.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/ota_centroid.patch (signoff/ota.toml) | the second input device of every gm_cell unit takes its drain from outn, in the layout only | LVS |
| tests/faults/ota_unit_enable.patch (signoff/biquad.toml) | the second unit of the cell of 2 is wired to the cell of 4's enable, in the netlist and the layout | model_f0_rising: -0.21 % at typical, -0.20 % at slow, -0.22 % at fast (at least 1 %) |
| tests/faults/negr_qbit_order.patch (signoff/biquad.toml) | in negr's slice of 4 the cross cells of weight 0.148 and 0.592 take each other's Q-code bit | q_spread: 59.0 % at typical, 57.3 % at slow, 58.5 % at fast (at most 30 %) |
| tests/faults/ctrl_code0_remap.patch (signoff/biquad.toml) | ctrl decodes the frequency code as fc or 1, so codes 2, 4 and 6 run as 3, 5 and 7 | ctrl_bench: 24 failures (at most 0) |

In the unit-enable fault's run the model's f0 at code 2 reads 4.34 MHz at typical, no higher than code 1, where the
clean design reads 8.66 MHz; its f0 at code 4 reads 21.46 MHz against 17.19, and its Q spread over the codes
99.9 % against 10.3 % (run A, the `.ci/run` of commit c4a83cb). In the negr fault's run Q code 4 gives 6.5 at fc 4
and 10.4 at fc 1 at typical, and Q code 1 gives 11.1 at fc 4 (`signoff sim ... q --corner typ` on a patched copy,
extracted OTA).

## The model

model/ describes the biquad by its two node equations and takes every term from block simulations at the same
corner: each OTA's complex transconductance, node admittances with negr's conductance for the Q code, gm_in, gm
compression from the blocks' i(v) curves, output noise from each block's .noise, and burst settling from enable.
The bench `model` builds it at every corner in CI and prints the model's f0 and Q at fc 4 beside an ac run of the
transistor biquad, the noise ratio against .noise, and the model's f0 and Q at every frequency code. In run F the
model's f0 is within 0.023 % of the transistors' at typical, slow and fast (run A, on the same circuit, had its Q
within 0.37 % and its noise within 0.3 %). `make records`, outside CI, runs the long records: two-tone IM3 against amplitude at fc 1, 4 and 7,
the model's HD3 at 100 mV beside the hd3 bench's, and a thousand bursts at fc 4, qc 4 for the spread of the wake
time. `make twotone` runs two tones on the transistors at typical, fc 4, and its IM3 lies 0.27 to 0.48 dB above
the model's from 5 to 50 mV a tone. doc/model.md holds the equations, what each record gave, failures too, and the run that made it.

## Using it

```
make          # netlists, layout, then the f0 and function benches at typical and doc/plots/response_typ.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`, which runs pytest, then signoff/biquad.toml,
signoff/crossings.toml and signoff/ota.toml. Run F, a whole `.ci/run` on a clean clone of commit 91b8632 with an
empty HOME, took 22 min 52 s of wall time on this machine (8 cores) and 147.2 min of CPU (143.0 user, 4.2 system),
inside the 160 min of CPU that CI allows. The `.ci/run` of commit c4a83cb had taken 125.5 min; the code-step bench,
the logic flow and the two new faults were added since. It was not run pinned to 2 cores, where its wall time would
be about 74 min if the CPU time spread evenly over both.
Plain `make` on a clean clone of commit 20a7e09, with a fresh Python venv that held no packages and an empty HOME,
installed them (cairosvg included) and exited 0 in 98.5 s of wall time, and redrew the response plot unchanged.
The Makefile holds numpy's thread pools to one thread, so that each worker uses one core.

Outside CI:

```
make crossings   # every bench once at each of the seven crossings, into build/crossings (about 20 min on 8 cores)
make records     # the model's long records at typical, slow and fast, into build/records (doc/model.md)
make layout_plot # doc/plots/ota_layout.png
make ctrl_plot   # doc/plots/ctrl_routed.png, from the routed control logic
make plots       # the datasheet's plots at typical (about 12 min of CPU), make twotone included
make twotone     # two tones on the transistors at typical, fc 4, five amplitudes (about 5 min of CPU)
```

## Ports

The datasheet's port table gives every pin. Q code 4 gives Q of 10.2 to 11.1 at typical over fc 1, 4 and 7.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off, which the project needs and does not contain. Its last line decides: only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure stands in signoff/pending) |
| ngspice 45 | every bench |
| xschem | leaf schematics (`make xschem`) |
| Magic | the drawn OTA from layout/ota.tcl (`make layout`); signoff extracts it and checks DRC |
| Netgen | LVS of the drawn OTA, run by signoff |
| KLayout | the layout pictures (`make layout_plot`, `make ctrl_plot`) |
| Yosys, Icarus Verilog | control logic synthesis to sky130_fd_sc_hd and its testbench |
| OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME) | the control logic through the kit's stock flow, and its timing at the slow and fast Liberty corners (`make ctrl_flow`) |
| Python 3 with numpy, scipy, pytest, matplotlib, cairosvg | measurements, the model and plots (cairosvg draws xschem's SVG export as PNG) |
| SKY130 PDK (sky130A under $PDK_ROOT) | devices, standard cells, models |

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells: gm_cell, cmfb, gm_in, npair (the negr cell), bias |
| spice/ | ota.spice, negr.spice, biquad.spice (top, tank capacitors, estimated wire loads outside the OTA), ctrl.spice (generated by scripts/ctrl_spice.py) |
| layout/ | ota.tcl, the Magic script that draws one gyrator OTA |
| mk/ | make fragments: xschem, control logic and its flow, layout, crossings, records, plots |
| model/ | the Python model of the biquad (node equations, large signal, burst settling), its bench and its long records |
| rtl/ | ctrl.sv and its self-checking testbench |
| flow/ | the control logic's config.mk and SDC for the kit's stock OpenROAD flow |
| benches/ | one ngspice deck per bench, and the shared fixture |
| measure/ | measurements that the benches call |
| tests/ | pytest cases, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | biquad.toml (the specification's rows), crossings.toml, ota.toml, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossings, the model's records, attempts on rows still missed or newly met, plots |
| scripts/ | netlist and plot generators, the logic flow's script, the crossings table |
