# cm_cross_peak, attempt 4: longer replica tail, CM slice retuned

This attempt was aimed at the row alone. It starts from the centred common mode (vcmref that follows the tails'
need), where `signoff sim signoff/biquad.toml cm_cross --corner slow` on the extracted OTA read e_peak 0.164 and e
0.011 at 10 kHz.

The CMFB's replica tail (RT, which sets vbp and with it the fixed loads' share of the load current) was first
swept on the schematic OTA (`--schematic`, slow). At the same W/L a longer RT lowered the peak (L 2.5: 0.099,
L 3: 0.068, L 3.5: 0.056, L 4: 0.049), a shorter one raised it (L 2: 0.20), and a narrower one at L 3 (less
current) raised it to 0.21. RT went to W 28.8, L 4 (two fingers) in xschem/cmfb.sch and layout/ota.tcl, and the
CM slice sink (ND, which sets how the CM error moves with the frequency code) was swept with it. Every figure below
is from the extracted OTA at slow, in a scratch copy of the project.

| RT | ND width | Output CM, V | cm_spread, mV | e at 10 kHz | e_peak |
|---|---|---|---|---|---|
| W 18, L 2.5 (as built) | 4.5 | 0.932 to 0.957 | 25.3 | 0.011 | 0.164 |
| W 28.8, L 4 | 4.5 | 0.966 to 1.024 | 57.6 | 0.026 | 0.080 |
| W 28.8, L 4 | 4.0 | 0.958 to 1.003 | 40.5 | 0.021 | 0.091 |
| W 28.8, L 4 | 3.5 | 0.947 to 0.983 | 23.7 | 0.015 | 0.108 |
| W 28.8, L 4 | 3.0 | 0.932 to 0.963 | 27.7 | 0.009 | 0.134 |

Each setting that brings e_peak under 0.1 lifts the output CM at the top code to 1.0 V or more and misses cm_level
and cm_spread, and the sink width that holds the common mode leaves e_peak at 0.108. The change was not kept.

## Analysis

e is the product of two CM gains: the broken OTA's input to output CM gain a/G (0.58 at slow, flat to about
1 MHz) and the closed OTA's a/(G + K(f)), which rises from 0.018 at 10 kHz toward 0.3 as the CMFB's loop gain K
falls near its crossover (about 4 MHz at slow). a is the output CM current that the input CM drives through the
tails' drain conductance, so e follows gds squared. Across the runs above e_peak tracks the CM level at frequency
code 7 (0.080 at 1.024 V, 0.134 at 0.963 V), that is the tails' headroom, and centring the CM on 0.9 V took it from
0.144 to 0.164. Bringing it under 0.1 at slow needs either a CM that cm_level does not allow at the top code, or
tails of lower gds at the same headroom (longer cell tails), which add drain capacitance on the cells' source
nodes against the cell_phase budget of 0.2 degree (+0.146 degree at slow now).

The row exists to bound how far the cross path can move the measured CM loop margin. A loop gain changed by a
relative amount e can move its phase by at most asin(e), 9.4 degrees for e = 0.164, and cmfb_pm reads 59.2 degrees
or more at slow, so the margin stays above 45 degrees with the cross path's worst share included. The row stays
printed as unmet, with its best figure, 0.144 (before the CM was centred) and 0.164 now.
