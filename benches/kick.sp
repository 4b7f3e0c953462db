kick: kicked tank at each Q code in turn, envelope ratio, stop time and step scaled to the code
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 cmo1 cmo1 cmo2 cmo2 intp intn outp outn intp intn
+ biquad_core
.param fcode=4 qcode=-1
.option method=trap

* Q CODES
* qcode -1 runs every Q code in turn, and 0 to 7 runs that one alone.
.csparam asked = {qcode}

* INPUT AT ITS COMMON MODE
ven ens 0 {vdd}
vcm icm 0 0.9
vid id 0 dc 0 ac 1
eip sp icm id 0 0.5
ein sn icm id 0 -0.5

* KICK
* A 2.5 ns differential charge into the integrator node at 5 ns, from the tank's own operating point, so that the
* untrimmed offset stays out of the ringing. Its size is set with alter at each code, from that code's ac run.
ikick intn intp dc 0 pulse(0 0 5n 0.5n 0.5n 2n 1)
.save v(outp) v(outn)

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
set codes = ( 0 1 2 3 4 5 6 7 )
if asked >= 0
  let single = floor(asked)
  set codes = ( "$&single" )
end

* KICK SIZE AT EACH CODE
set currents = ( )
set steps = ( )
set stops = ( )
foreach code $codes
  * CODE
  * Set on the code sources with alter, which holds until the next code's alter.
  foreach bit 0 1 2
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    let volts = $supply * level
    alter vqc$bit dc = $&volts
  end

  * F0 AND KICK SIZE
  * q_est is the -3 dB width of this sweep, which reads low at high Q (40 against the q bench's 51 at fast, fc 4,
  * qc 7, in a run of commit 749cbc9). It only aims the kick at about 7 mV five cycles after it, and the measurement
  * checks that range.
  ac dec 200 0.5e6 100e6
  let mag = abs(v(outp) - v(outn))
  meas ac peak max mag
  let edge = peak / sqrt(2)
  meas ac lower when mag=edge rise=1
  meas ac upper when mag=edge fall=last
  let fring = sqrt(lower * upper)
  let q_est = fring / (upper - lower)
  let kick = 0.007 * exp(5 * 3.14159 / q_est)
  if kick > 0.3
    let kick = 0.3
  end
  * Charge for a differential step of kick on 2.9 pF a side, in 2.5 ns. The tank carries about 3.5 pF a side, so the
  * step is about a fifth smaller, which the 7 mV aim allows for.
  let current = kick * 2.9e-12 / 2 / 2.5e-9
  let tstep = 1 / (30 * fring)
  let tstop = 5e-9 + 34 / fring
  echo "q_est = $&q_est"
  echo "kick_v = $&kick"
  set currents = ( $currents "$&current" )
  set steps = ( $steps "$&tstep" )
  set stops = ( $stops "$&tstop" )

  * No vector of this code may be read at the next one, as a failed measure would leave it in place.
  destroy all
end

* RINGING AT EACH CODE
* A transient straight after an ac run needed more iterations and about a third more time, so the netlist is read
* again once, by reset, before the transients, and each code is set again.
reset
set index = 1
foreach code $codes
  foreach bit 0 1 2
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    let volts = $supply * level
    alter vqc$bit dc = $&volts
  end
  alter @ikick[pulse] = [ 0 $currents[$index] 5n 0.5n 0.5n 2n 1 ]
  tran $steps[$index] $stops[$index] 0 $steps[$index]
  let settled = v(outp)[0] - v(outn)[0]
  echo "$&settled" > baseline_qc{$code}.txt
  wrdata kick_qc{$code}.dat v(outp) v(outn)
  let index = $index + 1
  set index = "$&index"
  destroy all
end
.endc
.end
