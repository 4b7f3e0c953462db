# quickwake gyrator band-pass biquad

The quickwake biquad is a fully differential band-pass filter for the IF channel of a duty-cycled low-IF receiver
on SKY130. Its centre frequency is set by a 3-bit code from 4.3 MHz (code 1) to 29.8 MHz (code 7) at typical, and
its Q by a second 3-bit code from about 5.5 to 30 or more. The receiver powers it down between bursts, and it passes
signal about 0.62 us after enable rises at typical (1.05 us at the slow corner), so the block can be switched with
the radio's own duty cycle. These figures are from the extracted OTA with the other blocks' schematics (the runs
named under Operation and Runs).

The filter is a gyrator tank. Two identical OTAs and two grounded MIM capacitor pairs make the resonator, an input
transconductor drives it, and a damping pair and a cross-coupled pair on each tank node set its Q. The frequency
code switches parallel gm-cell units (weighted 1:2:4) on and off at their tail and load gates, with no switch in
series with the signal, so every code runs the same cells at the same current density and the linear input range
is the same at every code. The Q current is a binary fraction of the switched tail current, so a Q code gives about
the same Q at every frequency code. Everything is biased from a 20 uA reference current, and nothing in the signal
path is self-biased.

## Block diagram

```
                fc[2:0] qc[2:0] en
                       |
                    [ctrl] -- on/onb, qon/qonb, pd/pdb (fc 0 runs as fc 1) --------+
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

| Block | Function |
|---|---|
| ota (two) | seven gm_cell units (lvt pair, split tails, res_high_po degeneration, PMOS loads) as cells of 1, 2 and 4, and a CMFB amplifier with split tail that holds the output common mode at 0.9 V |
| gm_in | input transconductor, the same unit cell scaled down, in slices of 1:2:4 on the frequency code, so the passband gain is about the same at every code |
| negr (two) | on each tank node a degenerated damping pair and degenerated cross-coupled pairs of the same device, in slices on fc, the cross-coupled share set by qc |
| bias | mirror tree from iref (vbn, vbc, vbq, vcmref); opens iref and takes every line to its off rail in power-down |
| ctrl | combinational decoder in sky130_fd_sc_hd cells: fc 0 decoded as fc 1; in power-down every unit and Q switch is off and pd is high |
| tank | cap_mim_m3_1, about 3.2 pF a side on each node |

One OTA is drawn in Magic and every figure below simulates its extracted netlist with wiring capacitance. gm_in,
negr, bias, the tank capacitors and the wiring between blocks are schematic, the last as estimated wire loads.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks and the logic |
| inp, inn | input | CM 0.9 V | from a 1 kOhm differential source; a lower input CM was not run |
| outp, outn | output | CM 0.9 V | tank node, rated for a load of a copy of the OTA input and 200 fF a side |
| iref | input | 20 uA into the pin | from a PMOS source; the pin is opened in power-down |
| en | input | CMOS | high: on; low: power-down |
| fc0..fc2 | input | CMOS | frequency code; code 0 runs as code 1 |
| qc0..qc2 | input | CMOS | Q code |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Reference current | 20 uA |
| Input source | 1 kOhm differential, CM 0.9 V |
| Output load | a copy of the OTA input (71 fF of wiring included) and 200 fF a side |
| Codes | static levels from a register bank, 1 ns edges |

## Operation

### Frequency code

Centre frequency at typical, Q code 4, without mismatch (the f0 bench, `signoff sim signoff/biquad.toml f0
--corner typ --samples 0`, extracted OTA, working tree over commit cd573ea, whose circuit is the present one):

| fc | 0 and 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| f0 (MHz) | 4.35 | 8.66 | 12.96 | 17.18 | 21.42 | 25.61 | 29.80 |

Over 20 mismatch samples code 1 reads 4.23 to 4.45 MHz and code 7 29.06 to 30.41 MHz at typical. The worst samples
of the locked corners are 4.82 MHz at code 1 (fast) and 25.83 MHz at code 7 (slow), run F below.

The centre frequency rises by at least 16 % a code at every locked corner and crossing, and at one code it spreads
by 1.53 times over the crossings. At the locked corners (typical, slow and fast) code 1 stays at or below 5 MHz and
code 7 at or above 25 MHz over mismatch. At crossings that pair hot
transistors with high R and C, or cold transistors with low R and C, one end of the range misses (see
Limitations).

![Response at every frequency code](plots/response_typ.png)

### Q code

Q at typical (`make plots`, q bench, extracted OTA, working tree over commit cd573ea, whose circuit is the present
one):

| fc | qc 0 | qc 1 | qc 2 | qc 3 | qc 4 | qc 5 | qc 6 | qc 7 |
|---|---|---|---|---|---|---|---|---|
| 1 | 5.49 | 6.25 | 7.13 | 8.46 | 10.39 | 13.47 | 18.27 | 30.46 |
| 4 | 5.73 | 6.53 | 7.63 | 9.13 | 11.13 | 14.61 | 21.43 | 39.51 |
| 7 | 5.45 | 6.21 | 7.14 | 8.48 | 10.20 | 13.17 | 18.15 | 30.24 |

Q code 4 gives Q of 10.2 to 11.1 over the frequency codes, and is the code that the linearity, wake and noise
figures use for "Q 10" (Q code 3 gives 8.5 to 9.1, so Q code 4 is the harder case for HD3 and wake). At Q code 7
1/Q stays at 0.019 or more at every locked corner and crossing (row q_top, run F), and a kicked tank decays over
mismatch at typical and fast (rows decay_mismatch and decay_mismatch_fast).

![Q against Q code](plots/q_codes.png)

### Enable and wake-up

With en low every tail, mirror and switch is off, iref is opened and the supply draws nanoamps. The tank nodes float
in power-down (to about 0.56 V at slow and 1.7 V at typical, design review of the drawn OTA, F2) and come back to
0.9 V with the CM loops after enable.
The output is within 1 dB of its final tone amplitude and within 20 mV of its final common mode 0.62 us (typical)
to 1.05 us (slow) after en rises (fc 4, qc 4, a tone at f0 for 100 mV peak; run F, extracted OTA). At the slow corner the CM transient,
not the tank's build-up, sets the time.

![Wake-up at typical](plots/wake_typ.png)

### Changing the code

A frequency-code change can be made with the filter running. A step up from code 1 to code 7 throws the output
common mode far off for a moment, because the newly enabled tail gates take their charge from the bias line vbn.
The CM is back within 20 mV of its final value 0.75 us (typical), 1.10 us (slow) and 0.67 us (fast) after the step,
and 1.01 us after it at worst over the crossings (ss_low_rc), in the codestep bench with a tone at f0 of code 1 and
Q code 4 (run F at the locked corners, run G at the crossings, extracted OTA). A step down from 7 to 1 keeps the CM within the 20 mV band.

After a step the tank builds its new amplitude with its own time constant 2Q/w0. At code 1 with Q 10 the tone is
within 1 dB 1.27 to 1.37 us after the step at the locked corners (run F) and up to 1.75 us after it over the
crossings (run G). This
is the filter's own bandwidth and not a property of the switching. After a round trip to code 7 and back, the tone
at code 1 stays about 3 % low and 6 degrees late for tens of microseconds, while the switched-off units' tail nodes
charge back up (typical, hand run described in the design notes).

A receiver should therefore allow 1.5 us after a frequency-code change for the common mode, and after a step to a
low code the tank's own build-up (up to 1.75 us measured at code 1 and Q 10 over the corners and crossings, against
2.2 x 2Q/w0 of up to 2.06 us), before it uses the output.

A Q-code change moved the output CM by less than 20 mV in a run of the design review of the model. The project
has no bench for it.

## Performance

Each row is held at every locked corner unless its limit says otherwise, and a miss is marked. Typical is tt, 1.8 V, 27 C; slow is
ss, 1.62 V, 0 C with high R and C; fast is ff, 1.98 V, 85 C with low R and C. The crossings are the seven pairings
that the locked corners leave out (ss_hot, ff_cold, ff_hot_low_supply, ss_low_rc, ff_high_rc, fs_hot, sf_cold;
listed under Runs). The view is the circuit that made the figure: "extracted OTA" is every block as transistors
with the OTA from its extracted layout and the rest from schematics; "model" is the Python model built from block
simulations at the same corner.

| Row | Limit | Typical | Worst of typical, slow and fast | Worst over the crossings | View |
|---|---|---|---|---|---|
| function_typ: output at f0 over output at 2 f0, fc 4 | at least 15 dB | 24.50 dB (F) | typical only | | extracted OTA |
| function: the same at every corner | at least 15 dB | 24.50 dB (F) | 24.27 dB at slow (F) | 24.16 dB at sf_cold (F) | extracted OTA |
| cm_level: output CM of each OTA, every fc and qc | 0.80 to 1.00 V | 0.907 to 0.923 V (F) | 0.877 V at fast, 0.957 V at slow (F) | 0.872 V at sf_cold, 0.964 V at fs_hot (F) | extracted OTA |
| cm_spread: CM change over the codes | at most 30 mV | 15.4 mV (F) | 25.3 mV at slow (F) | 23.6 mV at sf_cold (F) | extracted OTA |
| f0_code1, 20 samples at the locked corners | at most 5 MHz | 4.23 to 4.45 MHz (F) | 4.82 MHz at fast (F) | 5.31 MHz at ff_cold, missed (F) | extracted OTA |
| f0_code7, 20 samples at the locked corners | at least 25 MHz | 29.06 to 30.41 MHz (F) | 25.83 MHz at slow (F) | 23.79 MHz at ss_hot, missed (F) | extracted OTA |
| f0_rising: smallest rise a code | at least 1 % | 16.21 % (F) | 16.21 % at typical (F) | 16.26 % at ss_low_rc (F) | extracted OTA |
| q_code4: best Q of a decaying tank at fc 4 | at least 20 | 39.5 (F) | 33.3 at slow (F) | 33.0 at sf_cold (F) | extracted OTA |
| decay: kicked tank, every fc and qc | at most 0.9 | 0.206 (F) | 0.282 at fast, fc 4 (F) | 0.301 at fs_hot, fc 4 only (C) | extracted OTA |
| decay_mismatch: fc 1, 4, 7 at qc 7, 10 samples | at most 0.9 | 0.225 (F) | typical only | not run with mismatch | extracted OTA |
| cmfb_pm: CM loop phase margin, every fc and qc | at least 45 deg | 59.3 deg (F) | 59.0 deg at slow, fc 1 (F) | 78.0 deg at ff_cold, fc 4 only (C) | extracted OTA |
| hd3 at 100 mV peak output, fc 4, qc 4 | at most -40 dBc | -57.1 dBc (F) | -57.0 dBc at fast (F) | -55.1 dBc at ff_cold (C) | extracted OTA |
| hd3_stretch | at most -46 dBc (stretch) | -57.1 dBc (F) | -57.0 dBc at fast (F) | -55.1 dBc at ff_cold (C) | extracted OTA |
| wake: settled after enable, fc 4, qc 4 | at most 1.5 us | 0.62 us (F) | 1.05 us at slow (F) | 0.94 us at ss_low_rc (C) | extracted OTA |
| idd at fc 7, qc 7 | at most 1000 uA, typical | 617 uA (F) | typical only | 642 uA at ff_high_rc (C) | extracted OTA |
| ipd, supply and reference input, enable low | at most 2 uA, fast | | 0.0081 uA at fast (F) | 0.0081 uA at ff_high_rc (C) | extracted OTA |
| model_f0: the model's f0 at fc 4 against the transistors' | at most 3 % | 0.014 % (F) | 0.023 % at fast (F) | 0.037 % at ss_low_rc (C) | model against extracted OTA |
| noise over the -3 dB passband, fc 4, qc 4 | at most 400 uV (stretch) | 301 uV rms (F) | typical only | 349 uV at fs_hot (C) | extracted OTA, .noise |
| offset, untrimmed, 20 samples | none (reported) | -10.3 to +13.3 mV at 3 sigma about the mean (F) | typical only | not run with mismatch | extracted OTA |
| ota_area: bounding box of one drawn OTA | none (reported) | 27469 um2 (F) | | | layout |
| ctrl_bench: failures in the Icarus testbench | 0 | 0 (F) | no analog corner | | RTL |
| ctrl_route: detailed-route violations | 0 | 0 (F) | | | routed logic |
| ctrl_slack_slow: worst setup or hold slack, ss 100 C 1.60 V, 5 % derate | at least 0 ns | 6.29 ns (F) | | | routed logic |
| ctrl_slack_fast: the same at ff -40 C 1.95 V | at least 0 ns | 7.38 ns (F) | | | routed logic |
| q_spread (project): Q over fc 1, 4, 7 at qc 4 | at most 30 % | 9.1 % (F) | 10.9 % at slow (F) | 12.6 % at fs_hot (F) | extracted OTA |
| q_top (project): smallest 1/Q at qc 7 over fc 1, 4, 7 | at least 0.01 | 0.0253 (F) | 0.0203 at fast (F) | 0.0192 at fs_hot (F) | extracted OTA |
| q_linearity (project): Q at 100 mV over Q at 10 mV | at most 10 % | 3.2 % (F) | 4.2 % at fast (F) | 8.3 % at ss_low_rc (C) | extracted OTA |
| decay_mismatch_fast (project): fc 1 and 7, qc 7, 10 samples | at most 0.9 | | 0.201 at fast (F) | not run with mismatch | extracted OTA |
| headroom_rest (project): smallest tail Vds - Vdsat at rest | at least 100 mV | 118.8 mV (F) | 112.0 mV at slow (F) | 111.4 mV at ss_low_rc (F) | extracted OTA |
| headroom_crest (project): the same at the tone's crest | at least 50 mV | 102.1 mV (F) | 78.5 mV at slow (F) | 80.0 mV at fs_hot (F) | extracted OTA |
| cmfb_pair (project): smallest Vds of the CMFB pairs | at least 0.3 V | 0.753 V (F) | 0.467 V at slow (F) | 0.421 V at sf_cold (F) | extracted OTA |
| cm_cross (project): cross-loop gain at 10 kHz, fc 7, qc 7 | at most 0.1 | 0.0096 (F) | 0.0120 at fast (F) | 0.0169 at sf_cold (C) | extracted OTA |
| cm_cross_peak (project): its peak up to 5 MHz | at most 0.1 | 0.037 (F) | 0.164 at slow, missed, out of reach (F) | 0.174 at ss_low_rc, missed (C) | extracted OTA |
| cell_phase (project): excess phase at 30 MHz | -0.2 to 0.2 deg | +0.059 deg (F) | +0.161 deg at slow, -0.060 deg at fast (F) | +0.174 deg at ff_high_rc (C) | extracted OTA |
| model_f0_rising (project): the model's smallest f0 rise a code | at least 1 % | 16.30 % (F) | 16.29 % at fast (F) | 16.23 % at ss_low_rc (C) | model |
| model_q_spread (project): the model's Q over fc 1 to 7 at qc 4 | at most 30 % | 10.3 % (F) | 10.8 % at slow (F) | 14.1 % at ss_low_rc (C) | model |
| codestep_cm (project): CM settled after a code step, 1 to 7 and back | at most 1.5 us | 0.75 us up, 0 down (F) | 1.10 us at slow (F) | 1.01 us at ss_low_rc (G) | extracted OTA |
| gm (OTA configuration): drawn OTA's transconductance, all units on | 300 to 420 uS | 356 uS (F) | 349 uS at fast (F) | | extracted OTA alone |

The drawn OTA has zero DRC errors and matches its schematic in LVS (run F). Figures printed by the codestep bench
beside its row, which gate nothing (run F, typical, slow and fast): the worst CM excursion after the up step is 820,
770 and 775 mV, vbn falls to 0.256, 0.257 and 0.239 V, and the tone is within 1 dB 1.33, 1.37 and 1.27 us after the
down step, against 2.2 x 2Q/w0 of 1.67, 1.87 and 1.54 us at code 1.

## Curves

![Two-tone IM3 and HD3 against amplitude](plots/im3_hd3_typ.png)

IM3 of two equal tones f0/40.5 apart about f0, from the model and from the transistors at typical, fc 4, qc 4
(`make twotone` and `make plots`, working tree over commit cd573ea). The transistors read 0.27 to 0.48 dB above the
model from 5 to 50 mV a tone. IM3 is -49 dBc at 10 mV a tone, well above the single-tone HD3 (-57.1 dBc at 100 mV),
because the gyrator OTAs carry Q times the input current and the two tones' products fall inside the passband.

![Output noise density](plots/noise_typ.png)

Output noise density at fc 4, qc 4 at typical, from .noise (noise bench in `make plots`, extracted OTA, working
tree over commit cd573ea). The density peaks at 274 nV/rtHz at
17.18 MHz, and the integral over the -3 dB band (16.43 to 17.97 MHz) is 301 uV rms.

![Drawn gyrator OTA](plots/ota_layout.png)

The drawn OTA, 187.9 x 146.2 um as `make layout` reports it: the seven units' tails at the bottom, the degeneration resistors, the
common-centroid input array with dummies, the switches and the loads at the top, and the CMFB at the right end.

![Routed control logic](plots/ctrl_routed.png)

The control logic after the kit's stock OpenROAD flow (sky130hd), 80 x 80 um die.

### Leaf schematics

![gm_cell](plots/schematic_gm_cell.png)

![cmfb](plots/schematic_cmfb.png)

![gm_in](plots/schematic_gm_in.png)

![npair, the negr cell](plots/schematic_npair.png)

![bias](plots/schematic_bias.png)

## Limitations

- f0 at one code spreads 1.53 times over the crossings, more than the 6.85:1 code range leaves room for over 5 to
  25 MHz. Code 1 reads 5.31 MHz at ff, 0 C, 1.98 V with low R and C, and code 7 reads 23.79 MHz at ss, 85 C,
  1.62 V with high R and C (run F). A fixed 3-bit code cannot cover both. Three recorded attempts (a smaller and a larger degeneration share, and a recentred tank) confirmed the
  analysis. The cure is a background tuning
  loop against a master tank, planned after this release.
- The cross-coupled CM loop of the two OTAs peaks at 0.164 (slow, run F, extracted OTA) below the CMFB crossover,
  against the project's 0.1. Its share moves the CM loop phase by at most 9.4 degrees, inside the margin that cmfb_pm holds.
- A frequency-code step pulls vbn and vcmref down, and the output CM falls to about 0.1 V before it recovers. A bias
  line that switching cannot pull down is the next circuit change.
- The stock flow synthesises the control logic again from the same RTL, so the routed cells (port buffers
  clkdlybuf4s15_1, and2_2) differ from the netlist that the analog benches simulate (and2_0, clkinv_1, buf_4). No
  equivalence check between the two netlists was run, and the routed one was not simulated with the analog
  blocks.
- The untrimmed differential offset spreads from -10.3 to +13.3 mV at 3 sigma about the mean (20 samples at
  typical, run F, extracted OTA).
- The benches run the input at a CM of 0.9 V only.

## Runs

| Run | Command | Commit | What it gives |
|---|---|---|---|
| F | `.ci/run` (signoff run of signoff/biquad.toml, signoff/crossings.toml and signoff/ota.toml) on a clean clone with an empty HOME | 91b8632 | every row at typical, slow and fast, the short rows at the seven crossings, the drawn OTA's DRC, LVS and gm |
| C | `make crossings`, outside CI | c2606cb | every bench once at each crossing, no mismatch |
| G | `signoff sim` of the codestep bench at each crossing, outside CI | 5872c27 | codestep at the crossings |
| plots | `make plots` and `make twotone`, outside CI | working tree over cd573ea | Q table, wake, noise, IM3 and HD3 curves, schematics |

The circuit of runs C, G and the plots is the present one: the commits since change the benches' fixture in a way
that leaves every figure the same (cm and f0 benches before and after), the control logic's netlist to an equivalent
one, and benches, documents and scripts.
