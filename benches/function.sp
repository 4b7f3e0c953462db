function: whole circuit from enable, equal tones at f0 and 2 f0
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=4 qcode=4
.param ftone=17e6 atone=0.08

* ENABLE
* High for the ac run. The burst starts with enable low for 100 ns, then a 1 ns edge.
.param enstart={vdd}
ven ens 0 pwl(0 {enstart} 100n {enstart} 101n {vdd})

* INPUT
* Two tones of equal amplitude, differential about 0.9 V.
vcm icm 0 0.9
vt1 t1 icm dc 0 ac 1 sin(0 {atone/2} {ftone})
vt2 t2 t1 sin(0 {atone/2} {2*ftone})
eip sp icm t2 icm 1
ein sn icm t2 icm -1

* SAVED NODES
.save v(outp) v(outn)

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
set wr_singlescale
set wr_vecnames

* CENTRE FREQUENCY
ac dec 200 5e6 60e6
let h = v(outp) - v(outn)
let mag = abs(h)
meas ac peak max mag
let slope = deriv(mag)
meas ac fpeak when slope=0 fall=1
echo "ftone = $&fpeak"
echo "$&fpeak" > f0.txt
set ftone = "$&fpeak"

* BURST FROM ENABLE
alterparam ftone = $ftone
alterparam enstart = 0
reset
* Steps of 0.75 ns, about 75 a cycle at f0 and 38 at 2 f0. Against 0.5 ns, the ratio moved by 0.007 dB and the f0
* tone by 0.13% at typ, slow and fast.
tran 0.75n 4.5u 0 0.75n
wrdata function.dat v(outp) v(outn)
.endc
.end
