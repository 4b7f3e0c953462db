# quickwake gyrator band-pass biquad

A fully differential gyrator band-pass biquad on SKY130 for the IF channel of a duty-cycled low-IF
receiver. Two gyrator OTAs and two grounded MIM capacitor pairs form the tank, an input
transconductor feeds it, and degenerated damping and cross-coupled pairs on each tank node set its Q.
The centre frequency is tuned from 4.2 to 4.5 MHz up to 29.1 to 30.4 MHz (typical, over mismatch, run A below) by a 3-bit code that switches parallel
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

The OTA in every row is the drawn one, extracted with its wiring capacitance; bias, gm_in, negr and the control
logic are simulated from their schematics (signoff prints "on the schematic" for such a mix). The rows model_f0,
model_f0_rising and model_q_spread come from the Python model, whose parameters come from block simulations at the
same corner (the OTA from its extraction), compared with an ac run of the transistor biquad in the same run.
Typical is tt, 1.8 V, 27 C. Slow is ss, 1.62 V, 0 C with high R and C. Fast is ff, 1.98 V, 85 C with low R and C.
The seven crossings are ss, 85 C, 1.62 V, high R and C (ss_hot); ff, 0 C, 1.98 V, low R and C (ff_cold); ff, 85 C,
1.62 V, low R and C (ff_hot_low_supply); ss, 0 C, 1.62 V, low R and C (ss_low_rc); ff, 85 C, 1.98 V, high R and C
(ff_high_rc); fast NMOS and slow PMOS, 85 C, 1.98 V, low R and C (fs_hot); and slow NMOS and fast PMOS, 0 C, 1.62 V,
high R and C (sf_cold).

Runs:

- A: `signoff run signoff/biquad.toml` in the `.ci/run` of commit c4a83cb on a clean clone with an empty HOME,
  recorded below. Its verdict is SIGNOFF OPEN.
- B: `signoff run signoff/crossings.toml` in the same `.ci/run` (the short rows at the crossings, no mismatch). Its
  verdict is SIGNOFF OPEN.
- C: `make crossings` on commit c2606cb, outside CI: every bench once at each crossing, no mismatch
  (doc/crossings.md). The two commits differ only in documents and in the figures that signoff/pending quotes; run
  B's figures are the same as run C's.
- D: `signoff run signoff/ota.toml` in the same `.ci/run`. Its verdict is SIGNOFF PASS.

| Row | Limit | Typical (A) | Worst of typ, slow, fast (A) | Worst over the crossings | Bench |
|---|---|---|---|---|---|
| function_typ, function: output at f0 over output at 2 f0 | at least 15 dB | 24.50 dB | 24.27 dB at slow | 24.16 dB at sf_cold (B) | function |
| cm_level: output CM of each OTA, every fc and qc | 0.80 to 1.00 V | 0.907 to 0.923 V | 0.877 V at fast, 0.957 V at slow | 0.872 V at sf_cold, 0.964 V at fs_hot (B) | cm |
| cm_spread: CM change over the codes | at most 30 mV | 15.4 mV | 25.3 mV at slow | 23.6 mV at sf_cold (B) | cm |
| f0_code1 (20 samples at the corners) | at most 5 MHz | 4.23 to 4.45 MHz | 4.82 MHz at fast | 5.31 MHz at ff_cold, missed, pending (B) | f0 |
| f0_code7 (20 samples at the corners) | at least 25 MHz | 29.06 to 30.41 MHz | 25.83 MHz at slow | 23.79 MHz at ss_hot, missed, pending (B) | f0 |
| f0_rising: smallest rise a code | at least 1 % | 16.21 % | 16.21 % at typical | 16.26 % at ss_low_rc (B) | f0 |
| q_code4: best Q of a decaying tank at fc 4 | at least 20 | 39.5 | 33.3 at slow | 33.0 at sf_cold (B) | q |
| decay: kicked tank, every fc and qc | at most 0.9 | 0.206 | 0.282 at fast, fc 4 | 0.301 at fs_hot, fc 4 only (C) | kick |
| decay_mismatch: fc 1, 4, 7 at qc 7, 10 samples | at most 0.9 | 0.225 | typical only | not run with mismatch | kick |
| cmfb_pm: CM loop phase margin, every fc and qc | at least 45 deg | 59.3 deg | 59.0 deg at slow, fc 1 | 78.0 deg at ff_cold, fc 4 only (C) | cmfb_pm |
| hd3 at 100 mV peak output, fc 4, qc 4 | at most -40 dBc (stretch -46) | -57.1 dBc | -57.0 dBc at fast | -55.1 dBc at ff_cold (C) | hd3 |
| wake: settled after enable, fc 4, qc 4 | at most 1.5 us | 0.62 us | 1.05 us at slow | 0.94 us at ss_low_rc (C) | wake |
| idd at fc 7, qc 7 | at most 1000 uA | 617 uA | typical only | 642 uA at ff_high_rc (C) | idd |
| ipd, supply and reference input | at most 2 uA | | 0.0081 uA at fast | 0.0081 uA at ff_high_rc (C) | ipd |
| model_f0: the model's f0 at fc 4 against the transistors' (model) | at most 3 % | 0.014 % | 0.023 % at fast | 0.037 % at ss_low_rc (C) | model |
| noise over the -3 dB passband (stretch) | at most 400 uV | 301 uV rms | typical only | 349 uV at fs_hot (C) | noise |
| offset, untrimmed, 20 samples (reported) | none | -10.3 to +13.3 mV at 3 sigma about the mean | typical only | not run with mismatch | offset |
| ctrl_bench: failures in the Icarus testbench | 0 | 0 | no analog corner | | ctrl_sim |
| q_spread (project): Q over fc 1, 4, 7 at qc 4 | at most 30 % | 9.1 % | 10.9 % at slow | 12.6 % at fs_hot (B) | q |
| q_top (project): smallest 1/Q at qc 7 over fc 1, 4, 7 | at least 0.01 | 0.0253 | 0.0203 at fast | 0.0192 at fs_hot (B) | q |
| q_linearity (project): Q at 100 mV over Q at 10 mV, fc 1 and 4, qc 4 and 7 | at most 10 % | 3.2 % | 4.2 % at fast | 8.3 % at ss_low_rc (C) | qlin |
| decay_mismatch_fast (project): fc 1 and 7, qc 7, 10 samples | at most 0.9 | | 0.201 at fast | not run with mismatch | kick |
| headroom_rest (project): smallest tail Vds - Vdsat at rest | at least 100 mV | 118.8 mV | 112.0 mV at slow | 111.4 mV at ss_low_rc (B) | headroom |
| headroom_crest (project): the same at the tone's crest | at least 50 mV | 102.1 mV | 78.5 mV at slow | 80.0 mV at fs_hot (B) | headroom |
| cmfb_pair (project): smallest Vds of the CMFB pairs | at least 0.3 V | 0.753 V | 0.467 V at slow | 0.421 V at sf_cold (B) | headroom |
| cm_cross (project): cross-loop gain at 10 kHz, fc 7, qc 7 | at most 0.1 | 0.0096 | 0.0120 at fast | 0.0169 at sf_cold (C) | cm_cross |
| cm_cross_peak (project): its peak up to 5 MHz | at most 0.1 | 0.037 | 0.164 at slow, missed, out of reach, pending | 0.174 at ss_low_rc, missed (C) | cm_cross |
| cell_phase (project): excess phase at 30 MHz, extracted OTA | -0.2 to 0.2 deg | +0.059 deg | +0.161 deg at slow, -0.060 deg at fast | +0.174 deg at ff_high_rc (C) | cell_phase |
| model_f0_rising (project): the model's smallest f0 rise a code, qc 4 (model) | at least 1 % | 16.30 % | 16.29 % at fast | 16.23 % at ss_low_rc (C) | model |
| model_q_spread (project): the model's Q over fc 1 to 7 at qc 4 (model) | at most 30 % | 10.3 % | 10.8 % at slow | 14.1 % at ss_low_rc (C) | model |
| gm (signoff/ota.toml): extracted OTA's transconductance, all units on | 300 to 420 uS | 356 uS (D) | 349 uS at fast (D) | | ota_gm |
| ota_area (stretch, signoff/ota.toml) | none | 27469 um2 (bounding box) | | | |
| ctrl_route, ctrl_slack_slow, ctrl_slack_fast | | not built yet, pending | | | |

f0 at code 4 over the crossings runs from 13.70 MHz (ss_hot) to 20.98 MHz (ff_cold), a spread of 53.1 % (run C).
The f0 rows at the crossings miss because f0 at one code spreads more over the crossings than the code range leaves
room for (design review C4); they are listed in [signoff/pending](signoff/pending) with the other rows that are not
met and the parts of the specification that are not built yet. cm_cross_peak is out of reach after four recorded
attempts (doc/attempts/). The offset's spread doubled when the output CM was centred on 0.9 V: `signoff sim
signoff/biquad.toml offset --corner typ`, run by hand on the same 20 samples, gives a sigma of 1.86 mV (-5.8 to
+5.4 mV at 3 sigma) on commit 767c4d5 and 3.95 mV on the next, b86aecb, whose only circuit change is the bias block's vcmref branch.
Its cause was not isolated, and the row has no limit.

![Frequency response at every frequency code](doc/plots/response_typ.png)

The response above is from `make` on a clean clone of commit 2d26372 (signoff sim f0 at typical, schematic with the
extracted OTA, qc 4).

![Drawn gyrator OTA](doc/plots/ota_layout.png)

The drawn OTA (`make layout_plot`): the seven units' tails at the bottom, the degeneration resistors, the
common-centroid input array with dummies, the switches and the loads at the top, and the cmfb at the right end.
signoff/ota.toml shows zero DRC errors and an LVS match (run D).

### Planted faults

Each is a patch that signoff applies to a copy of the project; its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by | In run |
|---|---|---|---|
| tests/faults/ota_centroid.patch (signoff/ota.toml) | the second input device of every gm_cell unit takes its drain from outn, in the layout only | LVS | D |
| tests/faults/ota_unit_enable.patch (signoff/biquad.toml) | the second unit of the cell of 2 is wired to the cell of 4's enable, in the netlist and the layout | model_f0_rising: -0.21 % at typical, -0.20 % at slow, -0.22 % at fast (at least 1 %) | A |

In the unit-enable fault's run the model's f0 at code 2 reads 4.34 MHz at typical, no higher than code 1, where the
clean design reads 8.66 MHz; its f0 at code 4 reads 21.46 MHz against 17.19, and its Q spread over the codes
99.9 % against 10.3 %. The model still follows the patched transistors at code 4 (0.015 % apart).

## The model

model/ describes the biquad by its two node equations and takes every term from block simulations at the same
corner: each OTA's complex transconductance, node admittances with negr's conductance for the Q code, gm_in, gm
compression from the blocks' i(v) curves, output noise from each block's .noise, and burst settling from enable.
The bench `model` builds it at every corner in CI and prints the model's f0 and Q at fc 4 beside an ac run of the
transistor biquad, the noise ratio against .noise, and the model's f0 and Q at every frequency code. In run A the
model's f0 is within 0.023 % and its Q within 0.37 % of the transistors' at typical, slow and fast, and its noise
within 0.3 %. `make records`, outside CI, runs the long records: two-tone IM3 against amplitude at fc 1, 4 and 7,
the model's HD3 at 100 mV beside the hd3 bench's, and a thousand bursts at fc 4, qc 4 for the spread of the wake
time. doc/model.md holds the equations, what each record gave, failures too, and the run that made it.

## Using it

```
make          # netlists, layout, then the f0 and function benches at typical and doc/plots/response_typ.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`, which runs pytest, then signoff/biquad.toml,
signoff/crossings.toml and signoff/ota.toml. A whole `.ci/run` on a clean clone of commit c4a83cb, with an empty
HOME, took 18 min 11 s of wall time on this machine (8 cores) and 125.5 min of CPU (121.9 user, 3.6 system), inside
the 160 min of CPU that CI allows; the `.ci/run` of commit 38d0d20 had taken 220 min. It was not run pinned to
2 cores, where its wall time would be about 63 min if the CPU time spread evenly over both.
The Makefile holds numpy's thread pools to one thread, so that each worker uses one core.

Outside CI:

```
make crossings   # every bench once at each of the seven crossings, into build/crossings (about 20 min on 8 cores)
make records     # the model's long records at typical, slow and fast, into build/records (doc/model.md)
make layout_plot # doc/plots/ota_layout.png
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |
| inp, inn | input | CM 0.9 V | from a 1 kOhm differential source; the benches run at 0.9 V, a lower input CM is not run |
| outp, outn | output | CM 0.9 V | tank node, loaded by a copy of the OTA input and 200 fF a side |
| iref | input | 20 uA into the pin | opened in power-down |
| en | input | CMOS | low: power-down |
| fc0..fc2 | input | CMOS | frequency code, fc 0 runs as fc 1 |
| qc0..qc2 | input | CMOS | Q code; code 4 gives Q of 10.2 to 11.1 at typical over fc 1, 4 and 7 (run A) |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off, which the project needs and does not contain. Its last line decides: only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure stands in signoff/pending) |
| ngspice 45 | every bench |
| xschem | leaf schematics (`make xschem`) |
| Magic | the drawn OTA from layout/ota.tcl (`make layout`); signoff extracts it and checks DRC |
| Netgen | LVS of the drawn OTA, run by signoff |
| KLayout | the layout picture (`make layout_plot`) |
| Yosys, Icarus Verilog | control logic synthesis to sky130_fd_sc_hd and its testbench |
| Python 3 with numpy, scipy, pytest, matplotlib | measurements, the model and plots |
| SKY130 PDK (sky130A under $PDK_ROOT) | devices, standard cells, models |

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells: gm_cell, cmfb, gm_in, npair (the negr cell), bias |
| spice/ | ota.spice, negr.spice, biquad.spice (top, tank capacitors, estimated wire loads outside the OTA), ctrl.spice (generated by scripts/ctrl_spice.py) |
| layout/ | ota.tcl, the Magic script that draws one gyrator OTA |
| mk/ | make fragments: xschem, control logic, layout, crossings, records |
| model/ | the Python model of the biquad (node equations, large signal, burst settling), its bench and its long records |
| rtl/ | ctrl.sv and its self-checking testbench |
| benches/ | one ngspice deck per bench, and the shared fixture |
| measure/ | measurements that the benches call |
| tests/ | pytest cases, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | biquad.toml (the specification's rows), crossings.toml, ota.toml, the locked limits and the pending list |
| doc/ | design review, design notes, crossings, the model's records, attempts on rows still missed or newly met, plots |
| scripts/ | netlist and plot generators, the crossings table |
