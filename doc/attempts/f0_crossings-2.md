# f0 at the crossings, attempt 2: larger degeneration share

This attempt takes the other direction from attempt 1. A cell whose G is set mostly by its resistor loses most of
gm's drift with temperature, since res_high_po moves only +0.05% per K while 2/gm rises about 14% from 0 to 85 C.
The kit, however, pairs R's corner with C's (high R with high C), and R's corner ratio between ss_hot and ff_cold
(1.35) is larger than 2/gm's (1.20). The hand model of attempt 1 therefore expected this direction to widen the
spread. The attempt was run to check the sign and size of that prediction at the largest share that the plan allows
(x at most 0.5).

## Change

Every change was made in a scratch clone of commit cd573ea and simulated on the schematic.

| Part | As built | Attempt |
|---|---|---|
| gm_cell degeneration R1, res_high_po W 0.69 | L 10 | L 20 |
| Output load copy in the benches' fixture (xl1r to xl7r) | L 10 | L 20 |
| Every npair instance in negr | as built | W/L of pair, tail and load 0.784 times, rl divided by 0.784 |
| gm_in slice resistors R1_0, R1_1, R1_2, W 0.35 | L 160, 80, 40 | L 219.2, 109.8, 55.1 |
| Tank MIM sides, C1 and C2 | 28.09 and 26.83 um | 24.64 and 23.19 um |

The factor 0.784 is G's fall from L 10 to L 20 by the hand model (x 0.31 at L 10, from attempt 1's typical run, and
0.46 at L 20). Widths shrink first, down to each device's minimum, and then lengths grow. The MIM was set from two
runs at typical (18.511, then 18.479 MHz at code 4, against 18.486 MHz for the unchanged schematic).

## Prediction

By the hand model of attempt 1, made before the runs:

- f0 at code 4 spreads 1.557 times over the crossings, from 1.538 times.
- The lowest code-7 f0 over the highest code-1 f0, over the seven crossings and typical, slow and fast, falls from
  4.45 to 4.40 (5 is needed).
- Code 1 reads 5.80 MHz at ff_cold and code 7 reads 25.49 MHz at ss_hot.

## Runs

The same three commands as attempt 1, from the clone's root, each with its own --out folder:

```
signoff sim signoff/crossings.toml f0 --corner ss_hot,ff_cold,ss_low_rc,ff_high_rc,fs_hot,sf_cold,ff_hot_low_supply --samples 0 --schematic
signoff sim signoff/biquad.toml f0 --corner typ,slow,fast --samples 0 --schematic
signoff sim signoff/biquad.toml q --corner typ --samples 0 --schematic
```

Every corner ran at its own temperature, without errors. The baseline is the unchanged clone under the same
commands. All figures are in MHz, from the schematic, without mismatch.

| Corner | Baseline, code 1 | Baseline, code 7 | Attempt, code 1 | Attempt, code 7 |
|---|---|---|---|---|
| ss_hot | 3.7166 | 25.539 | 3.6993 | 25.461 |
| ff_cold | 5.7379 | 39.175 | 5.7917 | 39.599 |
| ff_hot_low_supply | 5.0623 | 34.624 | 5.1827 | 35.502 |
| ss_low_rc | 5.5585 | 37.797 | 5.6653 | 38.587 |
| ff_high_rc | 3.7931 | 26.164 | 3.7417 | 25.842 |
| fs_hot | 5.0356 | 34.424 | 5.1812 | 35.462 |
| sf_cold | 4.2084 | 28.873 | 4.1036 | 28.213 |
| typ | 4.6799 | 32.037 | 4.6731 | 32.041 |
| slow | 4.1383 | 28.364 | 4.063 | 27.901 |
| fast | 5.0877 | 34.845 | 5.2096 | 35.728 |

f0 at code 4 over the crossings runs from 14.713 to 22.632 MHz in the baseline (1.538 times, 53.8%) and from 14.659
MHz (ss_hot) to 22.866 MHz (ff_cold) in the attempt (1.560 times, 56.0%). The lowest code-7 f0 over the highest
code-1 f0 is 4.45 in the baseline and 25.461/5.7917 = 4.40 in the attempt.

Q at typical (q bench, schematic) moved as follows.

| Figure | Baseline | Attempt |
|---|---|---|
| Q at qc 4, fc 1, 4 and 7 | 10.716, 12.139, 11.693 | 10.228, 10.388, 9.6503 |
| q_spread | 13.28% | 7.649% |
| Smallest 1/Q at qc 7 (q_top, at least 0.01) | 0.018534 | 0.032716 |
| Best Q at fc 4 (q_code4) | 53.954 | 30.567 |

Q fell most at the upper codes, the opposite of attempt 1. This matches more phase lead from the longer resistor
with the source nodes' capacitance. The design notes record +0.44 to +1.05 degree of lead at 30 MHz on the extracted
OTA with L 18.1 (Phase lead from the drawn source nodes). cell_phase was not run here.

## Outcome

The spread widened as predicted (1.560 against 1.557 times). Code 1 still misses at the same four crossings, each by
more, and at fast on the schematic (5.2096 MHz). The margin ratio fell to 4.40. A larger share moves f0 the wrong
way, and it would also undo the fix for the cells' phase lead. The change was not kept.
