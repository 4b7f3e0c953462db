ipd: supply and reference-input current with enable low, from a settled transient
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=7 qcode=7

* ENABLE LOW, INPUT AT ITS COMMON MODE
ven ens 0 0
vsp sp 0 0.9
vsn sn 0 0.9

* SAVED CURRENTS
.save i(vdd) i(viref)

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
tran 5n 5u
meas tran supply avg i(vdd) from=4u to=5u
meas tran reference avg i(viref) from=4u to=5u
let ipd = 1e6 * (reference - supply)
let iref_na = 1e9 * reference
echo "ipd_ua = $&ipd"
echo "iref_na = $&iref_na"
.endc
.end
