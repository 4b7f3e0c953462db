* Gyrator band-pass biquad, top level.
* biquad_core brings out both CM loops (cmo, vlg) and each OTA's inputs (a1, a2), so that cmfb_pm and cm_cross can
* break them. biquad joins them.
.include ctrl.spice
* ota, gm_in, negr and bias are listed cells, so each run gets them, npair included, from signoff's cell netlists.

.subckt biquad_core vdd vss inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 cmo1 vlg1 cmo2 vlg2 intp intn
+ a1p a1n a2p a2n
* CONTROL AND BIAS
XCTRL vdd vss en fc0 fc1 fc2 qc0 qc1 qc2 on0 on1 on2 onb0 onb1 onb2 qon0 qon1 qon2 qonb0 qonb1 qonb2 pd pdb ctrl
XBIAS vdd vss iref pd pdb vbn vbr vbc vbq vcmref bias

* INPUT TRANSCONDUCTOR
* Its CMFB loads sit on ota2's load-gate line, beyond the CMFB break.
XIN vdd vss inp inn outp outn vbn pdb vlg2 on0 on1 on2 onb0 onb1 onb2 gm_in

* GYRATOR
* ota1 takes out to int without inversion. ota2 takes int back to out inverted (its outputs are swapped).
XOTA1 vdd vss a1p a1n intp intn vbn vbc vcmref pdb cmo1 vlg1 on0 on1 on2 onb0 onb1 onb2 ota
XOTA2 vdd vss a2p a2n outn outp vbn vbc vcmref pdb cmo2 vlg2 on0 on1 on2 onb0 onb1 onb2 ota

* Q SETTING
XNEGR1 vdd vss intp intn vbq vbr on0 on1 on2 onb0 onb1 onb2 qon0 qon1 qon2 qonb0 qonb1 qonb2 negr
XNEGR2 vdd vss outp outn vbq vbr on0 on1 on2 onb0 onb1 onb2 qon0 qon1 qon2 qonb0 qonb1 qonb2 negr

* TANK CAPACITORS
* MIM of about 3.2 pF a side on each node, which with the devices and the drawn OTA's wiring gives 4.35 MHz at
* code 1 and 29.8 MHz at code 7 at typical (signoff sim f0, no mismatch).
* C2 is smaller than C1 by the output load (a copy of the OTA input, with its wiring, and 200 fF), so that both nodes
* carry the same total and swing alike.
XC1PA intp vss sky130_fd_pr__cap_mim_m3_1 W=28.09 L=28.09
XC1PB intp vss sky130_fd_pr__cap_mim_m3_1 W=28.09 L=28.09
XC1NA intn vss sky130_fd_pr__cap_mim_m3_1 W=28.09 L=28.09
XC1NB intn vss sky130_fd_pr__cap_mim_m3_1 W=28.09 L=28.09
XC2PA outp vss sky130_fd_pr__cap_mim_m3_1 W=26.83 L=26.83
XC2PB outp vss sky130_fd_pr__cap_mim_m3_1 W=26.83 L=26.83
XC2NA outn vss sky130_fd_pr__cap_mim_m3_1 W=26.83 L=26.83
XC2NB outn vss sky130_fd_pr__cap_mim_m3_1 W=26.83 L=26.83

* ESTIMATED WIRE LOADS
* Ideal capacitors for the routing between blocks, until the rest is drawn and extracted. The OTA's own wiring,
* vlg1 included, comes from its extracted netlist. vlg2 keeps the route to gm_in.
cw_intp intp vss 40f
cw_intn intn vss 40f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_vlg2 vlg2 vss 10f
cw_vbn vbn vss 30f
cw_vbr vbr vss 20f
cw_vbc vbc vss 10f
cw_vbq vbq vss 20f
cw_vcmref vcmref vss 10f
.ends biquad_core

.subckt biquad vdd vss inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2
XCORE vdd vss inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 cmo1 cmo1 cmo2 cmo2 intp intn outp outn intp intn
+ biquad_core
.ends biquad
