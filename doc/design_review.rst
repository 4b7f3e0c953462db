Design review
=============

Each finding below comes from the design review of the plan, made before design work from the
specification and the plan alone, or from a second reading of the plan. The table gives the fix that the
design carries and the bench or run that shows it, naming the locked row or project row that holds the
case and the corner at which it is run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A weak-inversion Gneg from a fixed current moves 1.31x from 0 to 85 C while gds does not, more than the
       whole Q window.
     - high
     - Each tank node's loss is set by a damping pair of the same nfet_01v8_lvt as the cross-coupled pair, both in
       weak inversion and fed from one vbq mirror, so Gneg/Gloss is a current ratio.
     - q bench, row q_code4, at every corner. kick bench at slow, fc 7, qc 7 (rows decay, decay_mismatch).
   * - R2
     - negr at 60 uA gives Gneg of 0.89 mS against 56 uS of loss, so the tank oscillates at every Q code above 0.
     - high
     - negr runs on 70 nA tail units, about 1 uA in a slice of weight 1 at the top Q code.
     - kick bench at every code and corner (row decay).
   * - R3
     - 1 degree of excess phase per OTA at 28 MHz takes 0.035 off 1/Q, more than the margin of the top Q code.
     - high
     - No resistor on a tank node, and the cell degeneration short enough (res_high_po L 10, share x near 0.3)
       that the drawn source nodes' capacitance leads by less than 0.2 degree at 30 MHz.
     - Holds now: cell_phase on the extracted OTA reads -0.12 to +0.15 degree over typ, slow and fast, and the top
       Q code keeps 1/Q of 0.0196 or more (row q_top, worst at fast). Before the shorter degeneration the same
       bench read +0.42 to +1.03 degree.
   * - R4
     - f0 at code 7 lands at 24.7 to 25.1 MHz at slow when the range is centred at 4.0 and 28 MHz.
     - high
     - Centred at 4.36 and 29.9 MHz at typical, degeneration share x near 0.3 (at most 0.5 by the plan).
     - Holds now: over 20 samples, f0_code7 is 25.89 MHz or more at slow and f0_code1 at most 4.84 MHz at fast
       (f0 bench, extracted OTA). The crossings miss, as C4 expects (doc/crossings.md).
   * - R5
     - At fc 0 every cell is off, so a kicked tank has no f0.
     - high
     - ctrl decodes fc 0 as fc 1.
     - kick at fc 0 for every Q code and corner (row decay). ctrl_sim checks the decode over all 128 vectors.
   * - R6
     - A large kick settles toward a limit cycle set by the pairs' tanh and reads as decaying.
     - high
     - The kick bench takes Q from an ac run at the same corner and sets the initial split of the integrator node
       for 5 mV five cycles later. measure/kick.py fails outside 2 to 10 mV and takes its windows from the record's
       own zero crossings.
     - kick bench (rows decay, decay_mismatch). pytest cases for a growing, a decaying, a too large and a too small
       kick.
   * - R7
     - vcmref from iref R alone gives 1.01 V at slow, and vdd/2 gives 0.81 V at 1.62 V.
     - high
     - vcmref comes from a divider that mixes vdd/4 with 3/4 of a mirrored iref R, so the supply and resistor
       corners cancel.
     - cm bench at every corner (rows cm_level, cm_spread) and at the five crossings (C3).
   * - R8
     - Setting the input from the ac gain gives about 80 mV at the output, not 100 mV, because the pairs compress.
     - medium
     - hd3 and wake run a first transient, set the input from the measured output swing, and print the amplitude
       with the figure (amp_mv).
     - hd3 and wake benches at every corner.
   * - R9
     - The tank does not filter the gyrator cells' HD3 by 28 dB, since the OTAs carry Q times the input current.
     - medium
     - Each cell is degenerated for about -52 dBc of output current HD3 at 100 mV peak input (a dc sweep of one
       cell at typical, outside CI).
     - hd3 bench at every corner. The model's block bench is not built yet.
   * - R10
     - One fixed step set by fc 7 makes fc 1 kicks 25,000 steps, past the CI budget on 2 cores.
     - medium
     - Kick stop time is 34 cycles of the code's own f0 at 40 steps a cycle, from the operating point. Faults will
       be aimed at short benches.
     - Whole CI run timed on this machine (README). Not yet timed on 2 cores.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - One damping and one cross-coupled pair per node whose current follows fc cannot keep gm/I constant, so a Q code
       that gives 10 at fc 7 gives about 6.5 at fc 1, and the pairs are not linear to 100 mV.
     - high
     - negr is built in three slices of weight 1, 2 and 4 on fc, each with its own damping pair, cross pair and
       tails at the same current density. Both pairs run in weak inversion, so the net conductance still
       compresses at 100 mV. The net loss is small at the codes that matter, and the tank filters its third
       harmonic.
     - Project row q_spread (q bench, Q at the Q-10 code over fc 1, 4 and 7): 25.9 % at typical, 15.2 % at fast,
       41.5 % at slow, so it is pending. Q against amplitude at fc 1 is not measured yet and is pending too.
   * - S2
     - If gm_in's load gates sit on the CMFB side of the break, cmfb_pm reads about 51 degrees for a true 40.
     - high
     - gm_in's load gates are on ota2's load-gate line (vlg2), beyond the break, and the probe sits directly at the
       CMFB output (cmo2).
     - cmfb_pm bench at every code and corner.

Findings of the first circuit's review
--------------------------------------

These come from the review of the first whole circuit and of the revised plan. The figures are from
`signoff run signoff/biquad.toml` in the `.ci/run` of commit 0b140f8, with the OTA extracted
from its layout and the other blocks from their schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At slow the cell tails sat 27 to 39 mV above Vdsat, so the two OTAs closed a CM loop through each other and
       cmfb_pm had no figure.
     - high
     - Tails with 0.1 V of headroom at rest, fixed loads on a replica line vbp, CMFB on a fifth of the load current.
     - headroom at slow: 121 mV at rest, 79 mV at the crest (rows headroom_rest, headroom_crest). cm_cross at slow:
       e of 0.011. cmfb_pm at every code and corner: 59.2 deg or more.
   * - C2
     - One cell led by 0.52 degree at 25 MHz at typical and 0.89 at slow, and q_spread read 41.5% at slow.
     - high
     - Tail headroom, then a shorter degeneration (L 10) once the drawn source nodes' capacitance was known.
     - cell_phase at typ, slow and fast: -0.12 to +0.15 degree. q_spread: 10.6% at slow, 8.7% at typical.
   * - C3
     - vcmref left its window at the crossings (output CM 0.145 V at ss, 0 C, 1.62 V, low R and C, and 1.09 V at ff,
       85 C, 1.98 V, high R and C).
     - high
     - vcmref from a threshold step between device types, with no resistor term.
     - cm and headroom at the five crossings, rows of signoff/crossings.toml (doc/crossings.md).
   * - C4
     - f0 at one code spreads 1.58 times over the crossings, more than the code range can cover.
     - high
     - Out of reach with three bits. The f0 rows run at the crossings without samples, the spread at code 4 is
       printed, and the misses are listed. Three recorded attempts on the schematic (degeneration share 0.14 and
       0.46, a recentred tank) gave spreads of 1.51 and 1.56 times and moved the miss from code 1 to code 7, as
       the hand analysis predicted. The cure is a tuning loop against a master tank.
     - f0 at the seven crossings (signoff/crossings.toml, doc/crossings.md) and doc/attempts/f0_crossings-1 to
       -3.
   * - C5
     - The top Q code gave 1/Q of 0.0106 at fast, and decay over mismatch ran at typical only.
     - high
     - 1/Q at the top code held at 0.01 or more; decay over mismatch at fast too.
     - q_top at every corner: 0.0196 or more (fast). decay_mismatch_fast, fc 1 and 7, qc 7, 10 samples: 0.21.
   * - C6
     - `make` on a fresh machine stopped for want of Python packages that only .ci/run installed.
     - medium
     - `make` installs requirements.txt with pip before anything else (target deps).
     - `make` in a clean clone of commit 079594f, with a fresh Python environment that held none of the packages
       and an empty HOME: it installed them and exited 0.
   * - C7
     - The table called R3 covered while the phase budget was exceeded, and R4 hid the cost of gm R near 1.1.
     - low
     - R3 and R4 above say what holds now.
     - Read at the next review.
   * - C8
     - hd3 and wake ran at 96 to 97 mV instead of 100 mV.
     - low
     - Both correct their input until the output is within 1% of 100 mV peak.
     - hd3 and wake print amp_mv at every corner.
   * - D1
     - At slow with the CM at 0.85 V and the tone on, the tail fell short of Vdsat + 0.1 V at rest and of Vdsat +
       0.05 V at the crest.
     - high
     - Headroom for every kind of tail at rest and at the crest, and for the CMFB pairs.
     - headroom at slow: 121 mV at rest, 79 mV at the crest, CMFB pairs 0.46 V; also at the crossings.
   * - D2
     - cm_cross with both CMFB loops broken reads about 64 times e.
     - high
     - e measured with one OTA's CMFB broken and the other's closed, at 10 kHz.
     - cm_cross at every corner (0.011 at slow). Its peak up to 5 MHz is a project row, cm_cross_peak, which
       misses at slow (0.144) and is pending.
   * - D3
     - lvt loads of L near 3 um on the CMFB line put a pole near 3 MHz on vlg, and a fixed CMFB current left large
       CM error at fc 1.
     - high
     - Fixed loads carry most of the current, the CMFB drives lvt loads of L 1 for a fifth of it, and a CM slice in
       each unit scales cmo's conductance with the code.
     - cmfb_pm at slow, every code: 59.2 deg or more. cm at slow: 25.7 mV of spread.
   * - D4
     - A wider pair at the same G raises x to about 0.6, which widens the corner f0 spread and the source lead.
     - high
     - x near 0.3 (at most 0.5).
     - f0 at slow and fast with 20 samples (f0_code1 4.84 MHz, f0_code7 25.89 MHz); cell_phase as C2; q_top at fast.
   * - D5
     - Bare weak-inversion negr pairs compress by 0.66 to 0.74 at 100 mV, so Q moves with amplitude.
     - high
     - negr pairs degenerated like the cells.
     - qlin, fc 1 and 4, qc 4 and 7: Q changes by at most 2.7% between 10 and 100 mV (fast).

Findings of the review of the reworked common mode
--------------------------------------------------

A fresh reviewer read the specification, the plan, its earlier review and a description of the reworked common
mode, and worked six cases by hand with no simulation. Each is answered below by a run of this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The CM slice's transmission gate sits below threshold at slow (about 150 kOhm), and cmo's fixed capacitance
       does not scale with the code, so cmfb_pm at fc 1 falls to about 30 deg.
     - high
     - The gate passes cmo only to the slice diode's gate, so its resistance makes a pole with about 10 fF and not
       with cmo. The fixed capacitance was real: cmfb_pm read 37.6 deg at slow, fc 1. The slice diode and the CMFB
       current were doubled (doc/attempts/cmfb_pm-6).
     - cmfb_pm at slow, fc 1: 59.2 deg or more.
   * - E2
     - The corners move f0 up at fast more than down at slow, so code 1 at fast reaches 5 MHz over mismatch.
     - high
     - Codes placed at 4.36 and 29.9 MHz at typical on the extracted OTA.
     - f0 with 20 samples: 4.84 MHz at fast (code 1), 25.89 MHz at slow (code 7).
   * - E3
     - The load sizes do not balance the tail, so the CM error grows with the code, up to about 1.03 V at slow.
     - high
     - The slice sink was set from runs at three widths for a flat CM over the codes.
     - cm at every corner: 0.943 to 0.969 V, spread 25.7 mV at slow.
   * - E4
     - Charging vbn and vbp takes the wake margin at slow (about 1.3 to 1.6 us).
     - medium
     - None beyond the bias currents of the plan.
     - wake at slow: 1.01 us (limit 1.5).
   * - E5
     - The smallest negr slices' long resistors have substrate capacitance that moves 1/Q at the top code.
     - medium
     - Not taken up. negr stays a schematic, and the kit's res_high_po model carries no distributed capacitance, so
       no row shows this.
     - Open. q_top at fast reads 0.0196 on the schematic, which leaves the 0.003 that the review estimates.
   * - E6
     - gm_in's tails run short of headroom at an input CM of 0.8 V at slow.
     - low
     - The port table states an input CM of 0.9 V; a lower input CM is not run.
     - Open. headroom runs at an input CM of 0.9 V.

Findings of the review of the drawn OTA
---------------------------------------

A review of the circuit with its OTA drawn and extracted, with held-out runs that the project had not seen (the
short benches at two crossings with NMOS and PMOS moved apart, kicks at 20 times the bench's amplitude, a
frequency-code step while a tone runs). Each finding is answered below; the runs are named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With NMOS fast and PMOS slow (fs, 85 C, 1.98 V, low R and C) the output CM read 1.005 to 1.026 V at every
       code, outside cm_level, and at the locked corners it sat 40 to 70 mV above 0.9 V.
     - high
     - vcmref is the pair's Vgs on a threshold step whose follower runs on a copy of the CMFB's vbp line, so the
       CM follows what the tails need and not the NMOS-PMOS skew (doc/notes.md).
     - cm and headroom at typ, slow, fast and at the seven crossings of signoff/crossings.toml, which now hold
       fs_hot and sf_cold with cm_level, cm_spread and the three headroom rows. In the `.ci/run` of commit c4a83cb
       the CM reads 0.907 to 0.923 V at typ and 0.877 to 0.957 V over typ, slow and fast; over the seven
       crossings 0.872 V (sf_cold) to 0.964 V (fs_hot), where fs_hot had read 1.005 to 1.026 V. The headroom rows
       hold there: at rest 113.3 mV (fs_hot) and 111.7 mV (sf_cold), at the crest 80.0 and 106.4 mV, CMFB pairs
       1.096 and 0.421 V.
   * - F2
     - In power-down the tank floats to 0.56 to 1.98 V, and at slow the output CM falls to 0.08 V after enable,
       so the CM transient and not the tank sets the wake.
     - medium
     - Recorded in doc/notes.md and carried by the model's burst settling (start deck from power-down). The cure,
       holding the tank near its CM in power-down, is later work.
     - wake at every corner (row wake). In the `make records` run of commit a999a79 the model bench reproduces
       the dip at slow: float 0.556 V, lowest CM 0.071 V, overshoot 1.042 V, against 0.556, 0.074 and 1.038 V in
       the same run's wake bench record (read from its output by hand).
   * - F3
     - CI took 220 min of CPU, about 110 of CI's 120 minutes on 2 cores.
     - high
     - decay and cmfb_pm run every Q code in one run; the benches read the netlist again only where needed,
       save only what they read, skip the plain Newton iteration of each operating point, and use KLU where it
       gives the same figures.
     - The `.ci/run` of commit c4a83cb on a clean clone with an empty HOME, with the model bench in at three
       corners: 125.5 min of CPU (121.9 user, 3.6 system) and 18 min 11 s of wall time on 8 cores, inside the
       160 min budget (README). A pytest case fails the post scripts when the record of one Q code is missing.
   * - F4
     - The layout fault's patch applied only with fuzz 2 and moved the second input device of every unit, not of
       one as the README said.
     - low
     - The patch was regenerated against layout/ota.tcl, and the README describes it as it is.
     - The ota configuration's fault run; `patch -p1 --dry-run` on a clean copy applies it with no fuzz.
   * - F5
     - The fixture's copy of the OTA input had the cells' degeneration at L 18.1 against L 10.
     - low
     - The copy takes the cell's sizes. The model bench then showed the copy still 71 fF a side lighter than
       the extracted OTA's input (its wiring and CMFB replica gates), so that much was added to it and taken
       off C2's MIM (doc/notes.md).
     - The model bench's block results at typ: OTA input 105.6, 118.1 and 130.6 fF a side at fc 1, 4 and 7,
       against 104.8, 117.9 and 130.9 fF for the fixture's load less its 200 fF.
   * - F6
     - Every run warned that npair was defined twice.
     - low
     - spice/biquad.spice no longer includes negr.spice, since signoff supplies the listed cells.
     - Run logs: no redefinition warning.
   * - F7
     - The kick deck printed q_ac 38 at fast, fc 4, qc 7 where the q bench reads 51.
     - low
     - It is named q_est and its comment says that it is an estimate that only sizes the kick.
     - kick at every corner.
   * - F8
     - cm_cross_peak's second and third attempts came from changes made for other rows.
     - low
     - A fourth attempt aimed at the row (longer CMFB replica tail, CM slice retuned) met it only with the CM at
       the top code above 1.0 V. The row is out of reach with its analysis (doc/attempts/cm_cross_peak-4).
     - cm_cross at slow on the extracted OTA: 0.164 as built, 0.080 to 0.134 over the attempt's settings.
   * - F9
     - A frequency-code step from 1 to 7 with a tone running throws the output CM 0.51 to 0.76 V off for 0.41 to
       0.81 us.
     - medium
     - The codestep bench steps the code from 1 to 7 and back with a tone running, and the project row
       codestep_cm holds the CM's settling after each step to 1.5 us, as wake does. The datasheet states how
       long after a code change the output is usable. The cause is F10, whose cure is next circuit work.
     - codestep at typ, slow and fast (row codestep_cm): the CM is back within 20 mV 0.75, 1.10 and 0.67 us after
       the up step and never leaves the band after the down step (doc/notes.md).

Findings of the review of the model
-----------------------------------

A review of the circuit with its model, with held-out runs that the project had not seen (both skews at the other
temperature and supply, the model at corners it was never compared at, mismatch at a crossing, code and Q-code
steps while a tone runs, a short power-down, and kicks at 20 times the bench's amplitude). It found the cause of F9
and what the tone's settling after a code step is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F10
     - A frequency-code step from 1 to 7 (typ, tone at code 1) pulls vbn from 0.654 to 0.340 V within 20 ns,
       since the twelve newly enabled units' tail gates take their charge from the bias diode. vcmref follows it
       to 0.575 V, both CMFB outputs sit at the supply for about 100 ns, and the output CM falls to 0.09 V and
       overshoots to 1.21 V.
     - medium
     - Recorded with the codestep bench's figures (doc/notes.md). The cure is a tail-gate line that switching
       cannot pull down (a low-impedance copy of vbn) and a vcmref that does not follow vbn's dips. It is the
       next circuit work, with the wake's CM dip (F2), which looks alike.
     - codestep at typ, slow and fast with vbn and vcmref saved: vbn falls to 0.256, 0.257 and 0.239 V, vcmref to
       0.568, 0.613 and 0.511 V, and the CM moves up to 820 mV (typ) after the up step.
   * - F11
     - After the step back from 7 to 1 the tone takes 1.27 to 1.49 us to come within 1 dB, because the tank at
       code 1 builds its amplitude with its own time constant 2Q/w0. A row on the tone's settling would sit on
       that physics, not on the circuit.
     - low
     - The row codestep_cm holds the CM's settling. The tone's settling is printed beside 2.2 x 2Q/w0 of the
       final code, and the datasheet states both.
     - codestep at typ, slow and fast: the tone is within 1 dB 1.33, 1.37 and 1.27 us after the down step,
       against 2.2 x 2Q/w0 of 1.67, 1.87 and 1.54 us at code 1.
