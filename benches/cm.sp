cm: output common mode of each gyrator OTA at every code
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=1 qcode=0

* INPUT AT ITS COMMON MODE
ven ens 0 {vdd}
vsp sp 0 0.9
vsn sn 0 0.9

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
let low1 = 10
let high1 = -10
let low2 = 10
let high2 = -10
foreach frequency 1 2 3 4 5 6 7
  foreach quality 0 1 2 3 4 5 6 7
    * CODES
    * Set on the code sources with alter, so that the netlist is expanded once for the whole sweep.
    foreach bit 0 1 2
      let level = floor($frequency / 2^$bit) - 2 * floor($frequency / 2^($bit + 1))
      let volts = $supply * level
      alter vfc$bit dc = $&volts
      alter @elg{$bit}[gain] = $&level
      let level = floor($quality / 2^$bit) - 2 * floor($quality / 2^($bit + 1))
      let volts = $supply * level
      alter vqc$bit dc = $&volts
    end
    op
    let cm1 = (v(xdut.intp) + v(xdut.intn)) / 2
    let cm2 = (v(outp) + v(outn)) / 2
    echo "vocm_v = $&cm1"
    echo "vocm_v = $&cm2"
    if cm1 < low1
      let low1 = cm1
    end
    if cm1 > high1
      let high1 = cm1
    end
    if cm2 < low2
      let low2 = cm2
    end
    if cm2 > high2
      let high2 = cm2
    end
  end
end
let spread1 = 1000 * (high1 - low1)
let spread2 = 1000 * (high2 - low2)
echo "spread_mv = $&spread1"
echo "spread_mv = $&spread2"
.endc
.end
