codestep: output common mode and tone after the frequency code steps from 1 to 7 and back, filter running
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=1 qcode=4
.param ftone=4.35e6 atone=0.02
.option method=trap

* INPUT
ven ens 0 {vdd}
vcm icm 0 0.9
vt1 t1 icm dc 0 ac 1 sin(0 {atone/2} {ftone})
eip sp icm t1 icm 1
ein sn icm t1 icm -1

* SAVED NODES
.save v(outp) v(outn) v(xdut.xcore.vbn) v(xdut.xcore.vcmref)

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
set wr_singlescale
set wr_vecnames

* TANK AT CODE 1
* The tone sits on code 1's peak, and its input gives 100 mV peak there by the ac gain.
ac dec 200 2e6 60e6
let h = v(outp) - v(outn)
wrdata ac_fc1.dat h
let mag = abs(h)
let slope = deriv(mag)
meas ac fpeak when slope=0 fall=1
meas ac gain max mag
let atone = 0.2 / gain
set atone = "$&atone"
set ftone = "$&fpeak"
echo "$&fpeak" > tone.txt
let tstep = 1 / (64 * fpeak)
set tstep = "$&tstep"

* TANK AT CODE 7
* Set as the f0 bench sets it. The reset below brings code 1 back.
foreach bit 1 2
  alter vfc$bit dc = $supply
  alter @elg{$bit}[gain] = 1
end
ac dec 200 2e6 60e6
let h = v(outp) - v(outn)
wrdata ac_fc7.dat h

* INPUT FOR 100 MV AT THE OUTPUT
* The pairs compress at this level, so the ac gain leaves the output short of 100 mV. One transient at code 1
* corrects the input, from the swing over the last 3 cycles of 4 us, where the tank is within about 2% of its
* settled swing at typical. The netlist is read again first, since a transient straight after an ac run is slower.
reset
let half = $atone / 2
set half = "$&half"
alter @vt1[sin] = [ 0 $half $ftone ]
let tfrom = 4e-6 - 3 / $ftone
set tfrom = "$&tfrom"
tran $tstep 4u 0 $tstep
let vd = v(outp) - v(outn)
meas tran swing pp vd from=$tfrom to=4u
let atone = $atone * 0.2 / swing
echo "atone_v = $&atone"
set atone = "$&atone"
let half = $atone / 2
set half = "$&half"
alter @vt1[sin] = [ 0 $half $ftone ]

* CODE STEPS
* Bits 1 and 2 rise at 2 us (code 7) and fall at 5 us (code 1), with 1 ns edges through the fixture's 1 kOhm,
* and the load copy's units follow them.
alter @vfs1[pwl] = [ 0 0 2u 0 2.001u $supply 5u $supply 5.001u 0 ]
alter @vfs2[pwl] = [ 0 0 2u 0 2.001u $supply 5u $supply 5.001u 0 ]
tran $tstep 9u 0 $tstep
wrdata codestep.dat v(outp) v(outn) v(xdut.xcore.vbn) v(xdut.xcore.vcmref)
.endc
.end
