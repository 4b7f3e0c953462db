idd: supply current at the top frequency and Q codes, from a settled transient
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=7 qcode=7

* INPUT AT ITS COMMON MODE
ven ens 0 {vdd}
vsp sp 0 0.9
vsn sn 0 0.9

* SAVED CURRENT
.save i(vdd)

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
tran 2n 3u
meas tran supply avg i(vdd) from=2u to=3u
let idd = -1e6 * supply
echo "idd_ua = $&idd"
.endc
.end
