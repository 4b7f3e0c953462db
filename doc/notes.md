# Design notes

Each design failure met while building the circuit, with its cause and fix. Figures are schematic
simulations at the typical corner unless a note says otherwise.

## Multi-finger devices stopped the models

A gm_cell with nf = 2 on the input pair and nf = 4 on the tails gave fatal model errors (negative Vsat
and Pclm) and a zero operating point. The widths per finger fell into bins that the kit's models
do not cover at those lengths. Every device is drawn with nf = 1 for now. The layout may fold the
devices again, with the bins checked first.

## Unboosted Q of 3 and a top Q of 8

The first cut gave Q of 3.2 at Q code 0 and only 7.9 at code 7. Two causes: the 1 um tails sat at
Vds = 0.19 V, close to triode, so the pair's drain resistance was low, and the damping pair ran at
gm/Id near 25, which gave 9.3 uS a side at fc 1 instead of the 7 uS planned. The tails went to
L = 2 um (W = 20 um, same density), the damping pair to 6 units, and the cross-coupled step to
1.3 units. Q at fc 4 then ran from 6.9 at code 3 to 31 at code 7.

## Passband gain of 7.5 dB at Q 11

gm_in's slice of weight 1 gave 0.43 G instead of G/5. Its degeneration went from 29 kOhm to about
120 kOhm (res_high_po W = 0.35 um, L = 115 um in the slice of weight 1), which gives about 0 dB at Q 9.

## Top Q code oscillated once the schematics were in

With the leaf cells netlisted from xschem and the control logic as kit cells, Q code 7 gave a
growing tank at every frequency code (Q of -63 to -90) and code 6 gave 51 at fc 4, where the SPICE
prototype had given 31 at code 7. The cause was not isolated. The schematics carry nrd and nrs of
0.14/W and the logic drives the switches, both of which differ from the prototype. The cross-coupled
step was cut from 1.3 to 1.08 units, scaled from the measured slope of 1/Q against the code. Q at
fc 4 now runs from 4.3 at code 0 to 38 at code 7.

## Centre frequency 14% high

The first tank capacitors (two 25 um MIM squares a side) put code 1 at 4.96 MHz. They went to 27 um
(integrator node) and 26 um (output node), which puts code 1 at 4.29 MHz and code 7 at 29.5 MHz.

## Deck values lost between analyses

In an ngspice control block, a vector made with `let` belongs to the plot that was current, so
after the next `ac` or `tran` it is gone and `alterparam x = $&vector` fails. The benches copy
such values into control variables (`set`) before the next analysis.

## CM loops at the slow corner

At slow, every cmfb_pm run gave a loop gain that starts at -180 degrees. The pfet_01v8 diode that
sets cmo sits at 0.33 V (ss, 1.62 V, 0 C), which puts the CMFB pairs in triode, and the cell tails
sit at the edge of saturation, so the two OTAs' common modes couple through each other. Three
attempts are recorded in doc/attempts (cmfb_pm-1 to cmfb_pm-3). lvt loads fixed the low codes but
cost too much Q. Cascoded loads fixed Q's corner spread but strengthened the cross coupling. The first
cut was kept until the common mode was rebuilt (see CM loops closed through each other).

## Kicks read 3x high over mismatch

Six of the 30 decay_mismatch runs stopped with an early envelope of 10 to 16 mV. The kick held both
tank nodes at their common mode during the operating point. That removed each sample's own
differential offset, which then relaxed at the tank's own rate and added to the ringing. Each node is
now held at its own operating point, with the kick added on the integrator node, and the
20 runs at fc 1 and 4 read 0.13 to 0.39.

## CM loops closed through each other

The first circuit's cell tails sat 27 to 39 mV above Vdsat at slow, so each OTA's output CM moved the other's
through its tails, and with one CMFB broken the rest of the circuit was unstable (design review C1). The common
mode was rebuilt: tails with 0.1 V of headroom at rest, most of the load current in fixed pfets on a line vbp that a
replica half cell on the OTA's own inputs makes, and lvt loads on the CMFB line carrying the rest. cm_cross now
reads e of about 0.01 at 10 kHz at every corner.

## CMFB pairs short of headroom at ss and 0 C

With pfet_01v8 devices in the CMFB mirror and the CM slice, the Vsg at ss, 1.62 V, 0 C left the CMFB pairs with
too little Vds. The mirror, the slice diodes and the CMFB load devices are pfet_01v8_lvt, and the headroom bench's
cmfb_pair row now reads 0.45 V or more at slow.

## Phase lead from the drawn source nodes

With the OTA drawn and extracted, each unit's source nodes carried about 33 fF of wiring from the centroid's finger
spread, and cell_phase read +0.44 to +1.05 degree at 30 MHz against 0.2. Q at qc 4 then fell with fc, and the top
Q code reached only 18.6 at slow. The degeneration resistor went from L 18.1 to L 10 (x from about 0.43 to 0.3),
which puts the zero that the source capacitance makes with it well above 30 MHz. The tank capacitors and every
negr cell grew by the same 1.22 to keep f0 and Q.

## Centre frequency dropped with extraction

The first extracted OTA put the centre frequency about 7% below the schematic, from the drawn OTA's wiring
capacitance. The tank capacitors were reduced by the same share, and estimated wire loads for the OTA's own wiring were removed from
the top netlist.

## Kicks out of range at low Q

At typ, fc 2, qc 0 and 22 other low-Q runs the kick left only 2 mV in cycles 5 to 10, under the 2 mV floor of the
measurement, because the kick is sized from Q by its -3 dB width. The kick factor went from 0.005 to 0.007 and the
ac run that finds the width to 200 points a decade. The 64 decay runs at typical then all gave a figure.

## CM spread from the slice ratio

cm_spread read 36.6 mV at slow. The CM slice's diode and the lvt load it mirrors were of different widths (W 1 and
W 2), whose current ratio moves with the corner, most likely by the narrow-width shift of the W 1 device. Both are
now W 2, and the slice
sink was set to W 4.5, between the runs at 4.1 (33 mV at slow, falling with the code) and 5.4 (49 mV at fast, rising
with it).

## CM loop margin at fc 1

With the reworked common mode on the extracted OTA, cmfb_pm read 37.6 deg at slow, fc 1, and 55 deg or more at
every other code. The loop's crossover stays near 4 MHz at every code, but at fc 1 the CMFB output node (cmo) is
loaded by one unit's slice diode against about 215 fF of wiring on cmo and 68 fF on vlg, which do not scale with
the code, so its pole fell near the crossover. The slice diode went to the width of the lvt load it mirrors (W 2)
and the CMFB to 20 uA a side, which doubles cmo's conductance and the CMFB's transconductance together. cmfb_pm
now reads 59.2 deg at slow (doc/attempts/cmfb_pm-4 to -6).

## Tank CM dips at wake

The review of commit 38d0d20 found the wake row met (1.01 us at slow), but not along the plan's wake budget. In power-down every tail and load is
off, so the tank nodes float: 0.56 V at slow, 1.73 V at typical and 1.98 V at fast. When enable rises at slow, the
tails come on before the CMFB has pulled the loads up, and the output CM falls to about 0.08 V some 0.35 us after
enable. Every tail is in triode there and the tank carries no signal. The CM loops then overshoot to 1.05 V and
settle, so the CM transient and not the tank envelope sets the wake time at slow. The model's burst settling starts
from the floated tank and carries this dip. The cure is to hold the tank near its CM in power-down, within the 2 uA
of ipd, and to start the loads no later than the tails. It is left for later work, with wake under 0.5 us at every
corner as the goal.

## Output CM above 1 V with fast NMOS and slow PMOS

At fs, 85 C, 1.98 V with low R and C the output CM of both OTAs read 1.005 to 1.026 V at every code, outside
cm_level, and at the locked corners it sat 40 to 70 mV above 0.9 V. vcmref was the lvt pair's Vgs stacked on a
threshold step between nfet_01v8 and nfet_01v8_lvt, and the step grew with supply and with fast NMOS, which is
where the tails need least. At fs the pair's Vgs is 60 mV above ff, so vcmref rose to 0.998 V and left the tails
with 172 to 180 mV of headroom where about 110 mV is needed. The CMFB's static error and the PMOS loads were not
the cause. Where the CMFB's fixed-load line vbp is low (0.34 V at sf, 0 C), the CMFB replica pair runs at low Vds
and needs more room than the cells, so that tail sets the headroom there.

The follower of the threshold step now runs on a current that copies vbp: a pfet diode near the density of the
CMFB's vbp diode, over res_high_po in series with a triode nfet on pdb, whose spreads cancel. Where vbp is low the
follower's current falls, vs rises and the CM goes up. The CM at typical is 0.907 to 0.923 V, and 0.872 to
0.964 V over the three corners and seven crossings, with at least 111 mV of rest headroom at each (signoff sim cm
and headroom at each of the ten, on the schematic with the extracted OTA).

## Output load lighter than a copy of the OTA input

The model bench puts the extracted OTA's input capacitance at 105 to 131 fF a side, while the fixture's copy of
the OTA input (the seven units' input devices) gave 34 to 60 fF. The drawn OTA's input wiring and its CMFB replica
gates, about 71 fF a side at every code, were missing, so the benches read f0 about 0.9 % high, and C2 had been
sized for the lighter load. The fixture now adds 71 fF a side to the copy, which then matches the extracted OTA's
input within 1 fF, and each of C2's MIM squares went from 27.16 to 26.83 um, 71 fF less a side, so both tank
nodes again carry the same total. f0 at code 4 moved by 0.3 % at typical.

## Cross-loop peak rose with the centred CM

cm_cross_peak read 0.144 at slow before the CM was centred and 0.164 after it. The peak follows the cell tails'
gds at the top code, and the lower CM took about 10 mV of their headroom at slow. One attempt aimed at the row (a
longer CMFB replica tail with the CM slice retuned) brought it to 0.080 only where the CM at the top code passed
1.0 V, and to 0.108 where the CM rows held (doc/attempts/cm_cross_peak-4). The row is out of reach and stays
listed with its analysis.

## Output CM thrown off by a frequency-code step

Stepping the frequency code from 1 to 7 with the filter running turns on the tails of twelve gm_cell units (six in
each gyrator OTA) and gm_in's slices at once. Their tail gates charge from vbn, whose only source is the bias diode
on the 20 uA reference, so vbn falls by about 0.4 V within a few ns of the code's edge. vcmref's branches are
mirrored from vbn (the follower's tail directly, its load through vbr), so vcmref falls with it, both CMFB outputs
sit at the rail for about 90 ns (typical), and the output CM falls to 0.10 to 0.17 V over the corners before it
overshoots to about 1.2 V and settles. The step back from 7 to 1 only releases tails and moves the CM by tens of mV.

The codestep bench runs a tone at code 1's f0 (100 mV peak there, Q code 4), steps the code to 7 at 2 us and back at
5 us, with the fixture's 1 ns edges through 1 kOhm and the output load's units following the code pins. The CM time
is taken on the CM averaged over one tone period, within 20 mV of the value at the end of each segment. The figures
come from `signoff sim signoff/biquad.toml codestep --corner C --samples 0` at each corner, on the working tree over
commit cd573ea, schematic with the extracted OTA:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Lowest vbn after the up step | 0.256 V | 0.257 V | 0.239 V |
| Lowest vcmref after the up step | 0.568 V | 0.613 V | 0.511 V |
| Worst CM excursion, up step | 820 mV | 770 mV | 775 mV |
| CM time, up step | 0.75 us | 1.10 us | 0.67 us |
| Worst CM excursion, down step | 28.8 mV | 41.5 mV | 20.4 mV |
| CM time, down step | 0 | 0 | 0 |
| Tone within 1 dB, up step | 1.05 us | 1.19 us | 0.93 us |
| 2.2 x 2Q/w0 at code 7 | 0.24 us | 0.26 us | 0.23 us |
| Tone within 1 dB, down step | 1.33 us | 1.37 us | 1.27 us |
| 2.2 x 2Q/w0 at code 1 | 1.67 us | 1.87 us | 1.54 us |

The output CM's lowest and highest values above are read off the same records, and the CMFB outputs' time at the
rail off the hand run described at the end of this note. The row codestep_cm (at most 1.5 us) is met at all three
corners, with the least margin at slow. The cure is next circuit work: a tail-gate line that switching cannot pull
down, such as a low-impedance copy of vbn that drives only the switched tail gates, and a vcmref that does not
follow vbn's dips.

After the step back to code 1 the CM is quiet, and the tone time is the tank's own build-up. A tank driven on its
peak from rest comes within 1 dB after 2.2 x 2Q/w0 (Q and f0 from the bench's own ac run at code 1), so this time is
set by the filter's bandwidth and not by the step. The bench reads less than that figure because the envelope at 100
mV rises faster than the small-signal time constant, along the same course as the build-up from rest over the first
2 us of the record. After the up step the tone at code 7 is about 1.6 mV, far below that tank's peak, so its 1 dB
window is narrow and the time reads the tail of the step's transient rather than the build-up of code 7's tank.

The tone at the end of the record (95.2 mV at typical) is below the 98.4 mV that the same input gives at code 1 from
rest. The deck run by hand to 20 us, once without the steps and twice with them, saving the CMFB outputs and then the
units' tail nodes (ngspice on the bench's run deck, typical, working tree over cd573ea), shows why. An off unit's tail
is open, so its input pair charges the tail node up until it cuts off. Before the up step these nodes sat at 0.745
V. After the round trip they start near 0.24 V and reach only 0.67 V at 20 us, and while they rise the off pairs
still load the tank, so the tone stays some 3 % low and 6 degrees late and recovers over tens of us. It is well
inside the 1 dB window, but it is a memory of the last code that the tone times above do not show.

## Planted logic slip read as a crash

The first `.ci/run` with the planted logic fault (ctrl decoding the frequency code as fc or 1) failed: signoff
reported the fault as not caught, since the ctrl_sim target exited non-zero whenever the testbench counted a
failure, so the faulty copy gave no figure at all and a crash is no catch. The testbench had found 24 failures.
The target now fails only when the bench did not run to its count (no compile, a crash, no single `failures = N`
line), prints the count otherwise, and the row ctrl_bench holds it to zero. The next `.ci/run` (commit 91b8632)
caught the fault, and the clean tree still reads zero failures.
