qlin: Q at 100 mV and at 10 mV peak from a kicked tank, frequency codes 1 and 4, Q codes 4 and 7
.include ../spice/biquad.spice
.include fixture/common.spice
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=4 qcode=7
.param intp0=0.9 intn0=0.9 outp0=0.9 outn0=0.9 kick=0
.option method=trap noinit

* INPUT AT ITS COMMON MODE
ven ens 0 {vdd}
vcm icm 0 0.9
vid id 0 dc 0 ac 1
eip sp icm id 0 0.5
ein sn icm id 0 -0.5

* KICK
* The integrator node is split by 0.5 V at t = 0, so that the output rings from about 0.25 V peak down through
* 100 mV and 10 mV. Both nodes are held at their own operating point otherwise.
.ic v(xdut.intp)={intp0+kick/2} v(xdut.intn)={intn0-kick/2} v(outp)={outp0} v(outn)={outn0}
.save v(outp) v(outn) v(xdut.intp) v(xdut.intn)

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
foreach frequency 1 4
  foreach quality 4 7
    * CODES
    * Set with alter for the op and ac runs, and with alterparam for the netlist that the kick's reset expands. The
    * initial conditions act on the transient alone, so the op and ac runs need no reset of their own.
    alterparam fcode = $frequency
    alterparam qcode = $quality
    foreach bit 0 1 2
      let level = floor($frequency / 2^$bit) - 2 * floor($frequency / 2^($bit + 1))
      let volts = $supply * level
      alter vfc$bit dc = $&volts
      alter @elg{$bit}[gain] = $&level
      let level = floor($quality / 2^$bit) - 2 * floor($quality / 2^($bit + 1))
      let volts = $supply * level
      alter vqc$bit dc = $&volts
    end

    * OPERATING POINT
    op
    let level = v(xdut.intp)
    set intp0 = "$&level"
    let level = v(xdut.intn)
    set intn0 = "$&level"
    let level = v(outp)
    set outp0 = "$&level"
    let level = v(outn)
    set outn0 = "$&level"

    * F0 AND Q FOR THE RECORD LENGTH
    ac dec 200 1e6 100e6
    let mag = abs(v(outp) - v(outn))
    meas ac peak max mag
    let edge = peak / sqrt(2)
    meas ac lower when mag=edge rise=1
    meas ac upper when mag=edge fall=last
    let fring = sqrt(lower * upper)
    let quality = fring / (upper - lower)
    let tstop = (4.5 * quality / 3.14159 + 4) / fring
    let tstep = 1 / (40 * fring)
    set tstop = "$&tstop"
    set tstep = "$&tstep"

    * RINGING
    alterparam intp0 = $intp0
    alterparam intn0 = $intn0
    alterparam outp0 = $outp0
    alterparam outn0 = $outn0
    alterparam kick = 0.5
    reset
    tran $tstep $tstop 0 $tstep
    wrdata qlin_fc{$frequency}_qc{$quality}.dat v(outp) v(outn)
  end
end
.endc
.end
