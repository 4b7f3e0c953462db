f0: centre frequency at every frequency code
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=1 qcode=4

* INPUT
ven ens 0 {vdd}
vcm icm 0 0.9
vid id 0 dc 0 ac 1
eip sp icm id 0 0.5
ein sn icm id 0 -0.5

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
foreach code 1 2 3 4 5 6 7
  * CODE
  * Set on the code sources with alter, so that the netlist is expanded once for the whole sweep.
  foreach bit 0 1 2
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    let volts = $supply * level
    alter vfc$bit dc = $&volts
    alter @elg{$bit}[gain] = $&level
  end
  ac dec 100 1e6 100e6
  let h = v(outp) - v(outn)
  wrdata f0_fc{$code}.dat h
end
.endc
.end
