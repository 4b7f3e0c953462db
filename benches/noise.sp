noise: output noise over the -3 dB passband
.include ../spice/biquad.spice
.include fixture/common.spice
* Sparse 1.3, not KLU as the other benches: KLU breaks .noise.
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=4 qcode=4

* INPUT
ven ens 0 {vdd}
vcm icm 0 0.9
vid id 0 dc 0 ac 1
eip sp icm id 0 0.5
ein sn icm id 0 -0.5

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 1e6 100e6
let h = v(outp) - v(outn)
wrdata passband.dat h
noise v(outp,outn) vid dec 200 1e6 100e6
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
