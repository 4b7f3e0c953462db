# f0 at the crossings, attempt 1: smaller degeneration share

The rows f0_code1 and f0_code7 of the crossings configuration miss because f0 at one code spreads more over the
crossings than the code range leaves room for (design review, C4). Each cell's transconductance is G = 1/(R + 2/gm),
and f0 follows G over the node capacitance. At the two crossings that bound f0, ss_hot (lowest) and ff_cold
(highest), R, 2/gm and the MIM all move f0 the same way, so the spread between them is the capacitance ratio times a
mean of R's ratio and 2/gm's ratio, weighted by the degeneration share x = R/(R + 2/gm). R moves more than 2/gm
between these two crossings, so a smaller x should narrow the spread. This attempt cuts x from about 0.31 to about
0.14.

## Change

Every change was made in a scratch clone of commit cd573ea and simulated on the schematic, since the drawn OTA no
longer matches a changed cell.

| Part | As built | Attempt |
|---|---|---|
| gm_cell degeneration R1, res_high_po W 0.69 | L 10 | L 3 |
| Output load copy in the benches' fixture (xl1r to xl7r) | L 10 | L 3 |
| Every npair instance in negr | as built | W/L of pair, tail and load 1.239 times, rl divided by 1.239 |
| gm_in slice resistors R1_0, R1_1, R1_2, W 0.35 | L 160, 80, 40 | L 118.5, 59.1, 29.5 |
| Tank MIM sides, C1 and C2 | 28.09 and 26.83 um | 31.50 and 30.38 um |

G rose by 1.239 with the cell's and the copy's resistors alone shortened: f0 at code 4 at typical went from 18.486
to 22.906 MHz in `signoff sim signoff/biquad.toml f0 --corner typ --samples 0 --schematic`. With the kit's
res_high_po (about 5.2 kOhm at L 10, 1.9 kOhm at L 3) this puts x at 0.31 at L 10 and 0.14 at L 3. The negr cells
and gm_in were scaled by the same factor to hold Q and the passband gain (gm_in's own share was taken as 0.75). The
MIM was set from two runs at typical (18.359, then 18.489 MHz at code 4, against 18.486 MHz for the unchanged
schematic).

## Prediction

We predicted the attempt by hand, before the runs, from the unchanged schematic's f0 at code 4 at all ten corners. R
at each corner comes from the kit's res_high_po model (body sheet 325 ohm/sq, +45 and -48 at high and low R, the
head 12.5% either way, +0.514e-3 per K from 30 C, and the fet corner's poly width, about 1.6%). The MIM comes from
the kit (2.0 fF/um2, +0.23 and -0.22 at high and low C, edge 0.15 um, 0.095 um either way), taken as 0.9 of each
node's capacitance. 2/gm at each corner was then solved from the baseline's f0. Between ss_hot and ff_cold this
gives a capacitance ratio of 1.24, an R ratio of 1.35 and a 2/gm ratio of 1.20. A first pass with x at 0.27 (from
the kit's R and the extracted OTA's gm) gave a spread of 1.518 times where the list below has 1.514.

- f0 at code 4 spreads 1.514 times over the crossings, from 1.538 times.
- The lowest code-7 f0 over the highest code-1 f0, taken over the seven crossings and typical, slow and fast, rises
  from 4.45 to 4.52. No tank can meet both rows unless this ratio is 5 or more.
- Code 1 reads 5.67 MHz at ff_cold and code 7 reads 25.63 MHz at ss_hot.
- Even x = 0 would leave 1.49 times, so no degeneration share can close the rows.

## Runs

From the clone's root, each command with its own --out folder. The baseline is the same three commands on the
unchanged clone.

```
signoff sim signoff/crossings.toml f0 --corner ss_hot,ff_cold,ss_low_rc,ff_high_rc,fs_hot,sf_cold,ff_hot_low_supply --samples 0 --schematic
signoff sim signoff/biquad.toml f0 --corner typ,slow,fast --samples 0 --schematic
signoff sim signoff/biquad.toml q --corner typ --samples 0 --schematic
```

Every corner's run log shows its own temperature, and no run has an error. All figures are in MHz, from the
schematic, without mismatch.

| Corner | Baseline, code 1 | Baseline, code 7 | Attempt, code 1 | Attempt, code 7 |
|---|---|---|---|---|
| ss_hot | 3.7166 | 25.539 | 3.7369 | 25.64 |
| ff_cold | 5.7379 | 39.175 | 5.6708 | 38.661 |
| ff_hot_low_supply | 5.0623 | 34.624 | 4.9251 | 33.642 |
| ss_low_rc | 5.5585 | 37.797 | 5.4322 | 36.886 |
| ff_high_rc | 3.7931 | 26.164 | 3.8565 | 26.562 |
| fs_hot | 5.0356 | 34.424 | 4.8746 | 33.293 |
| sf_cold | 4.2084 | 28.873 | 4.3343 | 29.669 |
| typ | 4.6799 | 32.037 | 4.6853 | 32.024 |
| slow | 4.1383 | 28.364 | 4.2272 | 28.917 |
| fast | 5.0877 | 34.845 | 4.9506 | 33.866 |

f0 at code 4 over the crossings runs from 14.713 MHz (ss_hot) to 22.632 MHz (ff_cold) in the baseline, a spread of
1.538 times (53.8%). In the attempt it runs from 14.78 MHz (ss_hot) to 22.346 MHz (ff_cold), 1.512 times (51.2%).
The lowest code-7 f0 over the highest code-1 f0 is 25.539/5.7379 = 4.45 in the baseline and 25.64/5.6708 = 4.52 in
the attempt.

Note that the schematic reads about 7% above the extracted OTA (5.7379 against 5.31 MHz at code 1, ff_cold, in run B
of the results), because the drawn OTA's wiring capacitance is absent. This is why code 1 at fast misses on the
unchanged schematic (5.0877 MHz, against 4.82 MHz or less over 20 samples on the extracted OTA in run A). The ratios
above do not depend on this offset.

Q at typical (q bench, schematic) moved as follows.

| Figure | Baseline | Attempt |
|---|---|---|
| Q at qc 4, fc 1, 4 and 7 | 10.716, 12.139, 11.693 | 10.864, 13.412, 13.06 |
| q_spread | 13.28% | 23.459% |
| Smallest 1/Q at qc 7 (q_top, at least 0.01) | 0.018534 | 0.010796 |
| Best Q at fc 4 (q_code4) | 53.954 | 92.623 |

Q rose at fc 4 and 7 much more than at fc 1. This matches less phase lead from the cells' source nodes at the upper
codes, since the shorter resistor moves their zero up (design notes, Phase lead from the drawn source nodes).
cell_phase was not run. The top Q code now sits close to q_top's limit.

## Outcome

The spread narrowed as predicted (1.512 against 1.514 times), but only by 0.026. Code 1 still misses at ff_cold
(5.6708 MHz) and ss_low_rc (5.4322 MHz). The ratio of 4.52 is still far from the 5 that any tank would need. On the
schematic the locked corners hold (code 1 at most 4.9506 MHz at fast, code 7 at least 28.917 MHz at slow). The
change also cost Q margin at the top code, 27% more MIM area, and linearity from the weaker degeneration (hd3 was
not run). It was not kept.
