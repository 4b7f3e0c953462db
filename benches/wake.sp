wake: settling of the output tone and common mode after enable rises
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=4 qcode=4
.param ftone=17e6 atone=0.1 enstart={vdd}
.option method=trap

* ENABLE
* High while the input is set, then low until 200 ns and a 1 ns edge.
ven ens 0 pwl(0 {enstart} 200n {enstart} 201n {vdd})

* INPUT
vcm icm 0 0.9
vt1 t1 icm dc 0 ac 1 sin(0 {atone/2} {ftone})
eip sp icm t1 icm 1
ein sn icm t1 icm -1

* SAVED NODES
.save v(outp) v(outn)

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
set wr_singlescale
set wr_vecnames

* CENTRE FREQUENCY
ac dec 200 5e6 60e6
let mag = abs(v(outp) - v(outn))
let slope = deriv(mag)
meas ac fpeak when slope=0 fall=1
meas ac gain max mag
let atone = 0.2 / gain
set atone = "$&atone"
echo "$&fpeak" > f0.txt
set ftone = "$&fpeak"

* INPUT FOR 100 MV AT THE OUTPUT
* The pairs compress at this level, so the input is corrected on the transient output until the output is within
* 1% of 100 mV peak. A transient straight after an ac run needed more iterations and about a third more time, so the
* netlist is read again once, by reset, and the tone and the enable are then set with alter for each run.
let tstop = 3e-6
let tfrom = tstop - 20 / fpeak
let tstep = 1 / (64 * fpeak)
set tstop = "$&tstop"
set tfrom = "$&tfrom"
set tstep = "$&tstep"
reset
repeat 5
  let half = $atone / 2
  set half = "$&half"
  alter @vt1[sin] = [ 0 $half $ftone ]
  tran $tstep $tstop 0 $tstep
  let vd = v(outp) - v(outn)
  meas tran swing pp vd from=$tfrom to=$tstop
  let miss = abs(swing / 0.2 - 1)
  if miss < 0.01
    break
  end
  let atone = $atone * 0.2 / swing
  echo "atone_v = $&atone"
  set atone = "$&atone"
end

* WAKE FROM ENABLE
alter @ven[pwl] = [ 0 0 200n 0 201n $supply ]
tran $tstep 4.2e-6 0 $tstep
wrdata wake.dat v(outp) v(outn)
.endc
.end
