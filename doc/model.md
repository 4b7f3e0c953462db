# Model of the biquad

The model in model/ describes the biquad by its two node equations, and takes every term of them from block
simulations at the same corner. The CI bench `model` builds it at each corner and compares its f0 and Q at fc 4
with an ac run of the transistor biquad in the same run (row model_f0). `make records` runs what is too long for
CI: two-tone IM3 against amplitude, HD3 beside the hd3 bench, and the wake over a thousand bursts.

## Node equations

Node int (1) and node out (2) are written in differential voltage and per-side current, so a capacitance C from
each side to ground counts as C/2:

    Y1 v1 = Ga v2
    Y2 v2 = Gin vin - Gb v1
    H = v2 / vin = Gin Y1 / (Y1 Y2 + Ga Gb)

| Term | Holds |
|---|---|
| Y1 | C1 and node int's wiring capacitance, ota1's output, ota2's input, negr1 |
| Y2 | C2 and node out's wiring capacitance, ota2's output, ota1's input, negr2, gm_in's output, the output load |
| Ga, Gb | the OTA's transconductance with its outputs held, plus the other OTA's reverse transfer |
| Gin | gm_in driven through the 1 kOhm source |

Every term is complex and comes from the blocks deck, one ac run (20 points a decade, 0.1 to 100 MHz) at each
frequency code 1 to 7. The deck holds each block on its own, biased from one copy of the bias tree, with its ports
at the common mode that the start deck settles to, and drives it differentially: the drawn OTA (its extraction)
once from the input and once from the output, gm_in twice, every npair cell of negr on and off, and copies of
the capacitors that biquad_core puts on each tank node. negr at a code is the sum of its cells that are on.
Between the samples the conductance and the capacitance of each term are splined in log f.

f0 and Q are read from |H| on the f0 bench's grid (100 points a decade) by the same code as the f0 and q benches.
Output noise is the per-side current noise of the OTA, negr and gm_in (.noise of each block at fc 4) through the
transimpedances from each node to the output, integrated over the -3 dB band.

## Large signal

For linearity the node equations are integrated in time with the blocks' DC curves:

    c1 dv1/dt = ga A(v2) - g1 v1 - N1(v1)
    c2 dv2/dt = gin I(vin) - gb B(v1) - g2 v2 - N2(v2)

The coefficients are real and matched to the complex tank at the tone frequency. Each equation is divided by the
phase of its OTA's transconductance, so the OTAs' excess phase shows as node conductance. A, B and I are the
OTA's and gm_in's DC curves over their slope at zero, and N is negr's current beyond its slope, which g1 and g2
already hold. A curve is a DC sweep of the differential input with the outputs held at the common mode, fitted by
a Chebyshev series that must hold within 2e-4 of the largest current at every swept point. A record starts from
the small-signal steady state and is integrated by scipy's DOP853.

| Curves | Codes | OTA and gm_in input | negr | Series degree | Used for |
|---|---|---|---|---|---|
| bench's | fc 4 | -400 to 400 mV | -200 to 200 mV | 13 | the model bench's HD3 |
| records' | fc 1, 4, 7 | -500 to 500 mV | -350 to 350 mV | 21 | IM3, and HD3 beside the bench's |

The records' sweeps are added to the blocks deck only when the model bench is run with `--at records=1`. The CI
run does not set it, and its decks and figures are the same as without the option.

## Burst settling

A burst is the linear node equations from enable, with each block's terms scaled by how far the block works: the
current of its bias line's tail probe over its final value (start deck), times its small-signal current at the
common mode of its ports over its value at the tank's own common mode (CM sweeps of the blocks deck). The start
deck runs both CM loops from power-down with the differential tank open, each OTA's inputs driven with the other
node's CM, so the output CM of a burst is that record and carries no tone. Each node also gets white current noise
of its blocks' density at f0, scaled with their activity and held over each step. The tone at f0 is set for
100 mV peak at the output, and the wake is read as the wake bench reads the transistors: within 1 dB of the final
amplitude and 20 mV of the final CM.

The burst record steps all its bursts together by the exact solution of the node equations over each step of a
64th of a period. The coefficients and the noise are held over a step as the bench's adaptive solver holds them,
and the tone is integrated exactly. On the typical corner's blocks three bursts gave the same wake as the adaptive
solver within 2 ps (run by hand), and the tests hold the two within 1 ns. A thousand bursts take a few seconds of
CPU, where the adaptive solver takes about 1.6 s a burst.

## Records

`make records` runs these steps at typ, slow and fast in turn, so that no more than the model bench's own two
ngspice runs are up at once:

| Step | Command | Gives |
|---|---|---|
| model | `signoff sim signoff/biquad.toml model --corner C --samples 0 --at records=1 --out build/records/C/model` | block results with the records' curves |
| hd3 | `signoff sim signoff/biquad.toml hd3 --corner C --samples 0 --out build/records/C/hd3` | HD3 of the transistors |
| wake | `signoff sim signoff/biquad.toml wake --corner C --samples 0 --out build/records/C/wake` | wake of the transistors |
| records | `python3 -m model.records corner build/records/C/model --times build/records/C/wake_times.txt` | IM3, HD3 and the bursts |

Each step's exit status is kept beside its log. A step that fails shows as failed in build/records/table.md,
with its reason, and the target exits non-zero after every corner has run. The target then draws the two plots
below. `make records_plots` draws them again from build/records.

- Two-tone IM3: two equal tones f0/40.5 apart, placed symmetrically about the tank's f0, at fc 1, 4 and 7 and
  qc 4. The input is set by a secant on the tone amplitude until each tone is within 0.1 % of 5, 10, 20, 30, 50,
  70 or 100 mV peak at the output. IM3 is the larger product over the mean tone, from two periods of the spacing
  after eight time constants.
- HD3: one tone at f0 for 100 mV peak at the output, fc 4, qc 4, with the bench's and with the records' curves.
- Bursts: a thousand at fc 4, qc 4, each with its own tone phase (uniform) and noise seed, both drawn from seed 1.

## Results

Every figure below is from one `make records` run of commit a999a79, whose circuit is that of run A of the
README (the output CM centred on 0.9 V, the output load with the OTA's input wiring), unless a paragraph names
another run. Every step passed at every corner. The run took 997 s of CPU (984 user, 13 system) and 993 s of
wall time on this machine. The first whole run, of commit 5df5284 before the CM and the load changed, gave IM3
and HD3 within 0.1 dB of these and wake means within 10 ns.

### Two tones

IM3 (model), dBc, against the output amplitude a tone:

| Amplitude | typ fc 1 | typ fc 4 | typ fc 7 | slow fc 1 | slow fc 4 | slow fc 7 | fast fc 1 | fast fc 4 | fast fc 7 |
|---|---|---|---|---|---|---|---|---|---|
| f0, MHz | 4.344 | 17.187 | 29.786 | 3.850 | 15.248 | 26.468 | 4.714 | 18.643 | 32.299 |
| Q | 10.18 | 11.12 | 10.16 | 9.88 | 10.86 | 9.81 | 10.29 | 11.33 | 10.47 |
| 5 mV | -61.98 | -61.49 | -61.97 | -62.32 | -61.78 | -62.34 | -61.84 | -61.32 | -61.73 |
| 10 mV | -49.89 | -49.39 | -49.88 | -50.23 | -49.68 | -50.24 | -49.75 | -49.22 | -49.64 |
| 20 mV | -37.65 | -37.11 | -37.63 | -38.00 | -37.41 | -38.00 | -37.52 | -36.95 | -37.40 |
| 30 mV | -30.30 | -29.70 | -30.27 | -30.65 | -29.99 | -30.64 | -30.18 | -29.55 | -30.03 |
| 50 mV | -20.60 | -19.78 | -20.53 | -20.98 | -20.07 | -20.91 | -20.52 | -19.66 | -20.30 |
| 70 mV | -14.83 | -13.91 | -14.70 | -15.13 | -14.08 | -14.99 | -14.80 | -13.86 | -14.54 |
| 100 mV | -12.12 | -11.64 | -12.02 | -12.24 | -11.66 | -12.12 | -12.13 | -11.63 | -11.97 |

![IM3 against amplitude, model](plots/im3_model.png)

The plot is from the model (node equations with the records' DC curves) of the run above.

IM3 rises by 12 dB for each doubling of the amplitude up to 30 mV a tone, as a third-order product should, and
stays within 1.4 dB over the codes and corners. It is far above the single-tone HD3 (-56 dBc at 100 mV) because the
products fall inside the passband, where the tank gives them its full gain, while the third harmonic falls
outside it. An estimate from the OTAs' compression alone comes close. Their current HD3 of -43.3 dBc at 100 mV (model bench,
typ) gives a cubic coefficient of 2.68 /V^2, two OTAs each putting (3/4) k a^3 G into a node whose transimpedance
is about Q/G at f0 give 2 Q (3/4) k a^2, and the products, 3.7 % off f0, are 2.3 dB down the resonance. That
gives -49.2 dBc at 10 mV a tone and fc 4 against the model's -49.4 dBc. The transistors are compared with this
record at fc 4 and typ below.

### Two tones on the transistors

The twotone bench puts the same two tones on the transistor biquad at fc 4, qc 4, outside CI (`make twotone`). It
finds f0 from its own ac run, rounds the spacing f0/40.5 to 100 Hz, and places the tones at 40 and 41 times the
spacing, so they sit symmetrically about f0 within 2.1 kHz. Each tone's input is corrected on the transient output
until the mean tone is within 0.2 % of the amplitude, and every amplitude runs in the same ngspice run. IM3 is
read as the model reads it, the larger product over the mean tone, from the last whole period of the spacing after
2.5 us (about twelve time constants of the tank).

| Amplitude a tone | Reached | Transistors | Model | Transistors less model |
|---|---|---|---|---|
| 5 mV | 5.002 mV | -61.00 dBc | -61.49 dBc | +0.48 dB |
| 10 mV | 10.003 mV | -48.91 dBc | -49.39 dBc | +0.48 dB |
| 20 mV | 19.987 mV | -36.66 dBc | -37.11 dBc | +0.45 dB |
| 30 mV | 29.993 mV | -29.25 dBc | -29.70 dBc | +0.45 dB |
| 50 mV | 49.903 mV | -19.51 dBc | -19.78 dBc | +0.27 dB |

![IM3 and HD3 against amplitude, model and transistors](plots/im3_hd3_typ.png)

Runs, all on the working tree of commit cd573ea at typ. The transistors (schematic with the extracted OTA) are
`signoff sim signoff/biquad.toml twotone --corner typ --samples 0 --out build/signoff/plots-twotone`, which took
297 s of CPU for nine transients over the five amplitudes. The model is `signoff sim signoff/biquad.toml model
--corner typ --samples 0 --at records=1 --out build/signoff/plots-model`, then `python3 -m model.records corner
build/signoff/plots-model --bursts 0`, whose IM3 at fc 4 equals the table above to the last digit. The plot adds
HD3 at 100 mV from the same model run and from `signoff sim signoff/biquad.toml hd3 --corner typ --samples 0`
(-56.21 and -57.07 dBc). `make plots` makes all of these runs and draws the plot.

- Both rise 12.1 dB from 5 to 10 mV and 12.2 to 12.3 dB from 10 to 20 mV, so the 5 mV point is clear of any numerical
  floor and the products are third order in both.
- The transistors read 0.45 to 0.48 dB above the model up to 30 mV, which is a cubic term about 5.5 % stronger.
  At 50 mV the gap closes to 0.27 dB.
- The sign is opposite to HD3's, where the model reads 0.86 dB above the transistors. We have not isolated the
  cause. The two-tone products lie 3.7 % off f0, where the model's terms matched at f0 hold well, so the DC curves'
  lack of charge is the more likely of the two simplifications named under HD3 below.

### HD3 at 100 mV

| Corner | Model, bench's curves | Model, records' curves | Transistors (hd3 bench) |
|---|---|---|---|
| typ | -56.21 dBc | -56.26 dBc | -57.07 dBc |
| slow | -56.40 dBc | -56.45 dBc | -57.84 dBc |
| fast | -56.15 dBc | -56.18 dBc | -56.95 dBc |

The transistor figures are from the schematic with the extracted OTA. The model reads 0.8 to 1.4 dB higher than
the transistors. Its coefficients are matched to the tank at f0, so the third harmonic at 3 f0 sees the tank
through f0's terms, and its curves are DC curves with no charge in them. We have not isolated which of the two
makes the difference. The wider records' curves agree with the bench's within 0.05 dB.

### Noise in CI

The model bench prints the model's output noise over the -3 dB band at fc 4, qc 4 beside a .noise run of the
transistor biquad in the same run, both integrated on the f0 bench's grid of 100 points a decade. From run A of the
README (the `.ci/run` of commit c4a83cb, schematic with the extracted OTA):

| Corner | Model | Transistors (.noise, same run) | Ratio |
|---|---|---|---|
| typ | 306.5 uV | 306.8 uV | 0.999 |
| slow | 277.2 uV | 278.0 uV | 0.997 |
| fast | 343.1 uV | 343.3 uV | 0.999 |

The noise bench (row noise) reads 301.2 uV at typ in the same run. Its deck differs from the model bench's
transistor deck only in its sweep, 200 points a decade against 100, so the two integrate the same spectrum over
a band that holds about twice as many points; which part of the 1.9 % difference that accounts for was not
isolated. Over the seven crossings the ratio runs from 0.985 (ss_low_rc) to 1.000 (doc/crossings.md).

### Wake over a thousand bursts

| Corner | Mean | Sigma | Least | Most | Over 1.5 us | Wake bench (transistors) |
|---|---|---|---|---|---|---|
| typ | 0.811 us | 13.3 ns | 0.775 us | 0.851 us | none | 0.618 us |
| slow | 1.076 us | 57.0 ns | 0.972 us | 1.187 us | none | 1.046 us |
| fast | 0.497 us | 0 | 0.497 us | 0.497 us | none | 0.554 us |

![Wake spread, model](plots/wake_spread_model.png)

The histograms are from the model's burst record of the run above. The dashed lines are the wake bench of the
same run (schematic with the extracted OTA), one burst at one tone phase.

None of the 3000 bursts came near the specification's 1.5 us. The wake is read at the end of a half cycle of the
tone, so the times fall on a comb about half a period apart (29 ns at typ, 33 ns at slow), and the tone phase
decides on which tooth a burst ends. With the same phases and no noise, sigma was 8.2 ns at typ and 52.6 ns at
slow (run by hand on the records of commit 5df5284). The noise moves single bursts by up to one tooth. It totals 427 uV rms at the output in a typical record
(50 bursts with no tone, run by hand on the records of commit 5df5284). A single resonance holds half its noise
power in its -3 dB band, which gives 302 uV there, beside 304 uV from .noise of the transistor biquad in the same
model bench run. At fast every burst wakes at 0.497 us, because there the output CM, which is the same in every
burst, settles last.

To see where the model and the transistors part, we split one burst of the model (tone phase 0, no noise) and
the wake bench's record into the time at which the amplitude settles and the time at which the CM settles. This
was run by hand on the records of the run of commit 5df5284, before the output CM was centred, with the wake
bench's measurement and the other tolerance opened, and is not part of the target. It was not run again on the
records above.

| Corner | Model: amplitude, CM | Transistors: amplitude, CM | Envelope 0.3 us after enable, model and transistors |
|---|---|---|---|
| typ | 0.815 us, 0.487 us | 0.643 us, 0.479 us | 40 mV, 62 mV |
| slow | 1.047 us, 0.867 us | 1.046 us, 0.854 us | 10 mV, 12 mV |
| fast | 0.440 us, 0.494 us | 0.548 us, 0.484 us | 44 mV, 66 mV |

- The CM transient is modelled well at every corner. At slow it sets the wake in both: the output CM falls to
  0.07 V about 0.37 us after enable, and both wake within 1 ns of each other.
- At typ the tank envelope is late in the model. It holds 40 mV against 62 mV at 0.3 us and 52 mV against 74 mV at
  0.5 us. From 0.5 to 0.8 us the model's envelope closes on its final value with a time constant of 0.23 us,
  near the small-signal 2Q/w0 of 0.21 us, while the transistors' closes with 0.16 us.
- At fast the transistors' envelope overshoots to 114 mV (1.1 dB over its final 100.4 mV) 0.53 us after enable
  and falls back by 1 us, so its amplitude settles at 0.548 us. The model's envelope does not overshoot, and its
  wake is its CM settling.

We have not isolated the cause. The burst takes each block's gain from static sweeps and its bias line's tail
probe, so it misses any part of a block that settles apart from its tail current, and its tank is linear while
it starts.

## Failures met

- Two tones of 100 mV did not reach their level within eight tries when each try scaled the input by the ratio
  of the amplitudes, because the tank is deep in compression there. A secant now reaches it in three or four. The
  spacing f0/40 had put one tone on f0 and the other above it, so f0/40.5 now places them symmetrically.
- Two tones of 100 mV take the tank nodes past 300 mV, beyond the bench's negr curve. Swept to 400 mV, negr's
  curve missed the degree-13 fit at typ, and swept to 300 mV it was asked for 302 mV at fc 4. With negr to
  350 mV and the OTA and gm_in to 400 mV, the first whole run (commit 0eefbae) failed at slow: negr's curve at
  fc 4 missed the fit (misfit 2.6e-10 A), which also stopped both HD3 figures there, and fc 1 asked gm_in for
  401 mV. Its table showed the slow records as failed with the three reasons, and the target exited non-zero.
  The records' curves now run to 500 mV (negr to 350 mV) with a series of degree 21, and each HD3 is kept when
  the other fails.
