# Crossings

The locked corners pair slow transistors with high R and C at low supply and cold, and fast transistors with low R
and C at high supply and hot. Seven crossings take the pairs apart, the last two with NMOS and PMOS moved apart
(design review of the drawn OTA, F1):

| Name | Process (NMOS, PMOS) | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | 0 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_low_rc | ss | 1.62 V | 0 C | low |
| ff_high_rc | ff | 1.98 V | 85 C | high |
| fs_hot | fs (fast NMOS, slow PMOS) | 1.98 V | 85 C | low |
| sf_cold | sf (slow NMOS, fast PMOS) | 1.62 V | 0 C | high |

signoff/crossings.toml holds the short rows at each crossing and runs in CI: function, cm_level, cm_spread, the
three headroom rows, q_code4, q_spread, q_top and the f0 rows without mismatch. `make crossings` runs every analog
bench of signoff/biquad.toml, the model bench too, once at each crossing, outside CI, seven crossings side by side,
and writes build/crossings/table.md. The OTA is the extracted one, the other blocks are schematics, and no run has
mismatch.

## What held and what missed

Every figure below is from one `make crossings` run of commit c2606cb (about 20 min of wall time on this machine's
8 cores). Every bench ran at every crossing; the f0 bench exited non-zero at four crossings, where its rows miss.

- f0 misses at four of the seven crossings, as the design review's C4 expects. Code 1 reads 5.31 MHz at ff_cold
  and 5.11 MHz at ss_low_rc (at most 5), and code 7 reads 23.80 MHz at ss_hot and 24.58 MHz at ff_high_rc (at
  least 25). f0 at code 4 runs from 13.70 MHz (ss_hot) to 20.98 MHz (ff_cold), a spread of 53.1 %, while the code
  range of 6.9:1 leaves 1.37 times over 5 to 25 MHz. The four misses are listed in signoff/pending. At the two
  skewed crossings f0 holds: 4.65 to 31.80 MHz at fs_hot and 3.94 to 27.03 MHz at sf_cold.
- cm_cross_peak, a project row of signoff/biquad.toml, reads 0.174 at ss_low_rc (at most 0.1), as it misses at
  slow (0.164); it is 0.053 or less at the other six crossings. It stands in signoff/pending under the biquad row,
  out of reach (doc/attempts/cm_cross_peak-1 to -4). Its 10 kHz value, e, is 0.0169 or less at every crossing.
- Everything else held at every crossing:
  - function 24.16 dB or more (sf_cold);
  - output CM 0.872 V (sf_cold) to 0.964 V (fs_hot), inside cm_level's 0.80 to 1.00 V at both skewed crossings,
    where the review of the drawn OTA had found 1.005 to 1.026 V at fs_hot; spread over the codes 23.6 mV or less
    (sf_cold);
  - tail headroom 111.4 mV or more at rest (ss_low_rc) and 80.0 mV or more at the crest (fs_hot), CMFB pairs
    0.421 V or more (sf_cold);
  - q_code4 33.0 or more (sf_cold); q_spread 12.6 % or less (fs_hot); smallest 1/Q at the top code 0.0192 or more
    (fs_hot); Q against amplitude 8.3 % or less (ss_low_rc);
  - kick at fc 4 over every Q code: envelope ratio 0.301 or less (fs_hot), early envelope 2.18 mV or more;
  - cmfb_pm at fc 4 over every Q code: 78.0 deg or more (ff_cold), for both OTAs;
  - hd3 -55.1 dBc or lower (ff_cold); wake 0.94 us or less (ss_low_rc); idd 642 uA or less (ff_high_rc); ipd
    0.0081 uA or less (ff_high_rc); noise 349 uV or less (fs_hot); cell_phase -0.087 to +0.174 deg (ff_high_rc);
  - the model's f0 within 0.037 % and its Q within 0.19 % of the transistor biquad's at fc 4 (ss_low_rc), its
    noise 0.985 to 1.000 of .noise's, its smallest f0 rise a code 16.2 % and its Q spread over the codes 14.1 % or
    less.

## Code step at the crossings

The codestep bench was added after that run and was run once at each crossing on commit 5872c27, one crossing
after the other, each with a configuration written by scripts/crossings_config.py as `make crossings` writes it
(`signoff sim CONFIG codestep --corner C --samples 0`, extracted OTA, no mismatch). The row codestep_cm (at most 1.5 us) held at all seven:

| Crossing | CM time, up step | Worst CM excursion, up step | Lowest vbn | Tone within 1 dB, down step | 2.2 x 2Q/w0 at code 1 |
|---|---|---|---|---|---|
| ss_hot | 0.86 us | 790 mV | 0.245 V | 1.66 us | 2.06 us |
| ff_cold | 0.68 us | 808 mV | 0.260 V | 0.94 us | 1.38 us |
| ff_hot_low_supply | 0.70 us | 789 mV | 0.234 V | 1.19 us | 1.52 us |
| ss_low_rc | 1.01 us | 819 mV | 0.257 V | 0.98 us | 1.41 us |
| ff_high_rc | 0.67 us | 744 mV | 0.239 V | 1.75 us | 2.06 us |
| fs_hot | 0.69 us | 811 mV | 0.254 V | 1.14 us | 1.56 us |
| sf_cold | 0.82 us | 805 mV | 0.254 V | 1.49 us | 1.83 us |

After the step down the CM stayed inside its 20 mV band at every crossing (CM time 0).

## What each run covers

`signoff sim` at a crossing runs a bench at the codes that its deck sets, because the crossing configuration holds
no rows with codes for these benches. So kick and cmfb_pm ran at fc 4 over every Q code, and cm_cross at fc 7,
qc 7. cmfb_pm at fc 1, where the margin is smallest at slow, was not run at the crossings. offset without mismatch
reads zero and says nothing here. The degeneration was chosen for cell_phase (res_high_po L 10); a sweep of the
degeneration for the smallest f0 spread over the crossings was not run.

## Table

The table is build/crossings/table.md of that run, with long cells cut to the figures that the rows judge.

| Bench | ss_hot | ff_cold | ff_hot_low_supply | ss_low_rc | ff_high_rc | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| function: sel_db, f0 tone mV | 24.52, 72.3 | 24.46, 71.4 | 24.44, 74.6 | 24.26, 74.6 | 24.37, 66.3 | 24.76, 80.4 | 24.16, 63.2 |
| cm: vocm_v, spread_mv | 0.940..0.957, 16.2 | 0.878..0.895, 16.1 | 0.888..0.904, 15.2 | 0.931..0.953, 21.5 | 0.884..0.908, 23.3 | 0.942..0.964, 19.8 | 0.872..0.898, 23.6 |
| f0: code 1, 4, 7 in MHz | 3.46, 13.70, 23.80 | 5.31, 20.98, 36.33 | 4.69, 18.54, 32.13 | 5.11, 20.13, 34.82 | 3.56, 14.13, 24.58 | 4.65, 18.35, 31.80 | 3.94, 15.57, 27.03 |
| q: q_best, q_spread_pct, inv_q_min | 37.1, 10.36, 0.0269 | 43.2, 7.80, 0.0231 | 44.5, 9.78, 0.0225 | 39.9, 9.65, 0.0251 | 38.8, 8.90, 0.0258 | 52.0, 12.63, 0.0192 | 33.0, 9.65, 0.0303 |
| kick at fc 4, every qc: env_ratio | 0.186 | 0.236 | 0.246 | 0.209 | 0.201 | 0.301 | 0.152 |
| cmfb_pm at fc 4, every qc: pm_deg | 82.3..85.2 | 78.0..81.7 | 79.1..82.8 | 80.7..81.5 | 80.4..83.5 | 79.1..82.6 | 82.4..85.2 |
| hd3: hd3_dbc | -59.9 | -55.1 | -57.1 | -55.8 | -59.1 | -57.2 | -57.5 |
| wake: t_wake_us | 0.678 | 0.592 | 0.692 | 0.942 | 0.541 | 0.538 | 0.830 |
| idd: idd_ua | 600 | 638 | 620 | 580 | 642 | 632 | 602 |
| ipd: ipd_ua | 0.0028 | 0.0013 | 0.0063 | 0.00049 | 0.0081 | 0.0044 | 0.00051 |
| noise: vn_uvrms | 320 | 297 | 342 | 303 | 322 | 349 | 276 |
| offset without mismatch: vos_mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| headroom: rest_mv, crest_mv, cmfb_pair_v | 118.0, 82.8, 0.545 | 119.9, 108.8, 0.985 | 124.2, 117.9, 0.696 | 111.4, 85.1, 0.470 | 124.5, 110.0, 1.046 | 113.3, 80.0, 1.096 | 111.7, 106.4, 0.421 |
| cm_cross: e, e_peak | 0.0087, 0.053 | 0.0105, 0.041 | 0.0076, 0.036 | 0.0094, 0.174 | 0.0125, 0.042 | 0.0122, 0.038 | 0.0169, 0.037 |
| cell_phase: phase_deg | 0.112 | -0.014 | -0.087 | -0.059 | 0.174 | -0.056 | 0.149 |
| qlin: q_lin_pct | 0.81 | 5.54 | 3.83 | 8.28 | 1.36 | 4.95 | 1.87 |
| model: f0_err_pct, q_err_pct, noise_ratio | 0.011, 0.10, 0.999 | 0.017, 0.08, 1.000 | 0.027, 0.10, 0.999 | 0.037, 0.19, 0.985 | 0.016, 0.07, 1.000 | 0.017, 0.08, 1.000 | 0.012, 0.09, 1.000 |
