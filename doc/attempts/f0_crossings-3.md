# f0 at the crossings, attempt 3: tank recentred on code 1 at ff_cold

This attempt leaves the cells as built and scales the tank MIM so that code 1 at ff_cold, the highest code-1 f0 over
the crossings, sits at the specification's 5 MHz. It shows where code 7 then lands at the slow end, and so how much
of the code range is missing.

## Change

In a scratch clone of commit cd573ea, on the schematic, the tank MIM sides went from 28.09 to 30.31 um (C1) and from
26.83 to 29.15 um (C2). This is about 1.16 times the MIM capacitance, with C2 kept smaller than C1 by the output
load. Nothing else was changed. The sides were set from two runs at ff_cold alone (4.9854 and 5.0002 MHz at code 1).

## Prediction

f0 follows 1/C at every corner, but the MIM is a larger part of the node capacitance at high C than at low C. The
hand model of attempt 1 therefore gives slightly more than the plain scale at the slow crossings:

- Code 1 at ff_cold reads 5.00 MHz, 0.871 of the baseline's f0 there.
- Code 7 reads 22.17 MHz at ss_hot, 22.71 MHz at ff_high_rc and 24.62 MHz at the locked slow corner, so f0_code7
  misses at two crossings and at slow.
- The lowest code-7 f0 over the highest code-1 f0 stays at 4.44 (4.45 in the baseline), since a common scale of the
  tank cannot change it.

## Runs

From the clone's root, each command with its own --out folder. The baseline is the same pair of commands on the
unchanged clone.

```
signoff sim signoff/crossings.toml f0 --corner ss_hot,ff_cold,ss_low_rc,ff_high_rc,fs_hot,sf_cold,ff_hot_low_supply --samples 0 --schematic
signoff sim signoff/biquad.toml f0 --corner typ,slow,fast --samples 0 --schematic
```

Every corner ran at its own temperature, without errors. All figures are in MHz, from the schematic, without
mismatch.

| Corner | Baseline, code 1 | Baseline, code 7 | Attempt, code 1 | Attempt, code 7 |
|---|---|---|---|---|
| ss_hot | 3.7166 | 25.539 | 3.2304 | 22.251 |
| ff_cold | 5.7379 | 39.175 | 4.9972 | 34.23 |
| ff_hot_low_supply | 5.0623 | 34.624 | 4.4119 | 30.266 |
| ss_low_rc | 5.5585 | 37.797 | 4.8449 | 33.062 |
| ff_high_rc | 3.7931 | 26.164 | 3.2949 | 22.775 |
| fs_hot | 5.0356 | 34.424 | 4.3875 | 30.088 |
| sf_cold | 4.2084 | 28.873 | 3.6563 | 25.147 |
| typ | 4.6799 | 32.037 | 4.0705 | 27.946 |
| slow | 4.1383 | 28.364 | 3.5959 | 24.71 |
| fast | 5.0877 | 34.845 | 4.4328 | 30.449 |

f0 at code 4 over the crossings runs from 14.713 to 22.632 MHz in the baseline (1.538 times, 53.8%) and from 12.804
MHz (ss_hot) to 19.744 MHz (ff_cold) in the attempt (1.542 times, 54.2%). The lowest code-7 f0 over the highest
code-1 f0 is 4.45 in the baseline and 22.251/4.9972 = 4.45 in the attempt.

## Outcome

f0_code1 is met at every crossing (4.9972 MHz at most), and f0_code7 now misses at ss_hot (22.251 MHz), at
ff_high_rc (22.775 MHz) and at the locked slow corner (24.71 MHz). Recentring moves the miss from one row to the
other and into a locked corner, as predicted. Centred between the two limits instead, the present tank would leave
code 1 at about 5.30 MHz and code 7 at about 23.6 MHz at their worst crossings (the baseline's ratio of 4.45 taken
evenly, by arithmetic, not run). The change was not kept.

## Why the rows stay out of reach

The three attempts agree with the hand model to within 0.2% in the spread. Between ss_hot and ff_cold, f0 at one
code moves 1.24 times by the MIM's corner, and G moves by a mix of R's corner and temperature (1.35 times) and 2/gm
(1.20 times, of which about 1.13 to 1.14 is temperature and 1.05 is process and supply). The 6.85:1 code range
leaves 1.37 times over 5 to 25 MHz. After the MIM's 1.24, that leaves G no more than 1.10 times between the two
crossings.

- No degeneration share reaches this. x near 0 leaves 1.49 times by the hand model, and attempts 1 and 2 measured
  1.512 times at x near 0.14 and 1.560 times at x near 0.46.
- A tail current that rises with temperature, made inside the bias block so that gm holds over temperature with no
  other corner, would give 1.41 times at L 10 and 1.36 times at L 3 by the same model. That is a margin ratio of
  about 5.04 at best, with nothing left for mismatch. The block's only reference is iref, however, so the current's
  slope must come from a device. A PTAT current from the Vgs difference of two pairs over a poly resistor brings R's
  corner into gm, and the model then gives 1.71 times, worse than now. A MOS resistor brings the process corner
  instead. Neither was built.
- Only a loop that sets G against the tank's own C, such as a background tuning loop against a master tank, which is
  beyond the present specification, takes out the MIM's 1.24 together with the rest.

So finding C4 of the design review stands. f0_code1 and f0_code7 at the crossings remain pending with these three
attempts.
