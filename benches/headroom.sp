headroom: tail and CMFB pair headroom at rest and at the crest of a 100 mV peak tone, every frequency code
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=1 qcode=4
.param ftone=4e6 atone=0.1
.option method=trap noinit

* INPUT
ven ens 0 {vdd}
vcm icm 0 0.9
vt1 t1 icm dc 0 ac 1 sin(0 {atone/2} {ftone})
eip sp icm t1 icm 1
ein sn icm t1 icm -1

* SAVED NODES
* One unit of each OTA (1, 2 or 4, whichever is on), every gm_in slice, the damping cell of every negr slice, and
* both CMFB blocks. The OTA is simulated from its extracted netlist, whose inner nets carry the layout's probe
* labels (x1_s1, xcm_sa). Each tail's Vdsat is read off the bias diode of its line, which has the same gate voltage
* and current density, because the extracted devices carry no schematic names.
.save v(outp) v(outn) v(xdut.cmo1) v(xdut.cmo2) v(xdut.xcore.vcmref)
.save v(xdut.xcore.xota1.x1_s1) v(xdut.xcore.xota1.x1_s2) v(xdut.xcore.xota2.x1_s1) v(xdut.xcore.xota2.x1_s2)
.save v(xdut.xcore.xota1.x2_s1) v(xdut.xcore.xota1.x2_s2) v(xdut.xcore.xota2.x2_s1) v(xdut.xcore.xota2.x2_s2)
.save v(xdut.xcore.xota1.x4_s1) v(xdut.xcore.xota1.x4_s2) v(xdut.xcore.xota2.x4_s1) v(xdut.xcore.xota2.x4_s2)
.save v(xdut.xcore.xin.s1_0) v(xdut.xcore.xin.s2_0) v(xdut.xcore.xin.s1_1) v(xdut.xcore.xin.s2_1)
.save v(xdut.xcore.xin.s1_2) v(xdut.xcore.xin.s2_2)
.save v(xdut.xcore.xnegr1.xd0.sa) v(xdut.xcore.xnegr1.xd0.sb) v(xdut.xcore.xnegr2.xd0.sa) v(xdut.xcore.xnegr2.xd0.sb)
.save v(xdut.xcore.xnegr1.xd1.sa) v(xdut.xcore.xnegr1.xd1.sb) v(xdut.xcore.xnegr2.xd1.sa) v(xdut.xcore.xnegr2.xd1.sb)
.save v(xdut.xcore.xnegr1.xd2.sa) v(xdut.xcore.xnegr1.xd2.sb) v(xdut.xcore.xnegr2.xd2.sa) v(xdut.xcore.xnegr2.xd2.sb)
.save v(xdut.xcore.xota1.xcm_sa) v(xdut.xcore.xota1.xcm_sb) v(xdut.xcore.xota1.xcm_rs) v(xdut.xcore.xota1.xcm_dx)
.save v(xdut.xcore.xota2.xcm_sa) v(xdut.xcore.xota2.xcm_sb) v(xdut.xcore.xota2.xcm_rs) v(xdut.xcore.xota2.xcm_dx)
.save @m.xdut.xcore.xbias.xdn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xbias.xdc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xdq.msky130_fd_pr__nfet_01v8[vdsat]

.control
* One thread a run, since the runs of a bench already share the cores.
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
* The pairs compress alike at every code, so each code starts from the input that the last code needed over its ac
* gain, and most codes then need one transient.
set boost = 1
foreach code 1 2 3 4 5 6 7
  * CODE
  * Set with alter for the op and ac runs, and with alterparam for the netlist that is read again before the
  * transients.
  foreach bit 0 1 2
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    let volts = $supply * level
    alter vfc$bit dc = $&volts
    alter @elg{$bit}[gain] = $&level
  end

  * UNIT AND SLICE ON AT THIS CODE
  if $code = 1 | $code = 3 | $code = 5 | $code = 7
    set unit = 1
  else
    if $code = 2 | $code = 6
      set unit = 2
    else
      set unit = 4
    end
  end
  set slice = 0
  if $code = 2 | $code = 3 | $code = 6 | $code = 7
    set slice = 1
  end
  if $code = 4 | $code = 5
    set slice = 2
  end

  * AT REST
  set rest_low = 1000
  set crest_low = 1000
  op
  let sat_cell = @m.xdut.xcore.xbias.xdn.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_cmfb = @m.xdut.xcore.xbias.xdc.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_negr = @m.xdut.xcore.xbias.xdq.msky130_fd_pr__nfet_01v8[vdsat]
  set sat_cell = "$&sat_cell"
  set sat_cmfb = "$&sat_cmfb"
  set sat_negr = "$&sat_negr"
  let cell = min(min(v(xdut.xcore.xota1.x{$unit}_s1), v(xdut.xcore.xota1.x{$unit}_s2)), min(v(xdut.xcore.xota2.x{$unit}_s1), v(xdut.xcore.xota2.x{$unit}_s2)))
  let rest = 1000 * (cell - $sat_cell)
  echo "rest_cell_mv = $&rest"
  let lowest = min($rest_low, rest)
  set rest_low = "$&lowest"
  let gmin = min(v(xdut.xcore.xin.s1_{$slice}), v(xdut.xcore.xin.s2_{$slice}))
  let rest = 1000 * (gmin - $sat_cell)
  echo "rest_gmin_mv = $&rest"
  let lowest = min($rest_low, rest)
  set rest_low = "$&lowest"
  let negr = min(min(v(xdut.xcore.xnegr1.xd{$slice}.sa), v(xdut.xcore.xnegr1.xd{$slice}.sb)), min(v(xdut.xcore.xnegr2.xd{$slice}.sa), v(xdut.xcore.xnegr2.xd{$slice}.sb)))
  let rest = 1000 * (negr - $sat_negr)
  echo "rest_negr_mv = $&rest"
  let lowest = min($rest_low, rest)
  set rest_low = "$&lowest"
  let cmfb = min(min(v(xdut.xcore.xota1.xcm_sa), v(xdut.xcore.xota1.xcm_sb)), min(v(xdut.xcore.xota2.xcm_sa), v(xdut.xcore.xota2.xcm_sb)))
  let rest = 1000 * (cmfb - $sat_cmfb)
  echo "rest_cmfb_mv = $&rest"
  let lowest = min($rest_low, rest)
  set rest_low = "$&lowest"
  let replica = min(v(xdut.xcore.xota1.xcm_rs), v(xdut.xcore.xota2.xcm_rs))
  let rest = 1000 * (replica - $sat_cell)
  echo "rest_replica_mv = $&rest"
  let lowest = min($rest_low, rest)
  set rest_low = "$&lowest"
  echo "rest_mv = $rest_low"
  let vcmref = v(xdut.xcore.vcmref)
  echo "vcmref_v = $&vcmref"

  * TONE FOR ABOUT 100 MV PEAK AT THE OUTPUT
  ac dec 100 1e6 100e6
  let mag = abs(v(outp) - v(outn))
  let slope = deriv(mag)
  meas ac fpeak when slope=0 fall=1
  meas ac gain max mag
  let atone = $boost * 0.2 / gain
  set peak_gain = "$&gain"
  * The tone settles within 0.3% by cycle 20 at Q code 4 (Q near 11), so cycles 20 to 26 are measured.
  let tstop = 26 / fpeak
  let tfrom = 20 / fpeak
  let tstep = 1 / (40 * fpeak)
  set atone = "$&atone"
  set ftone = "$&fpeak"
  set tstop = "$&tstop"
  set tfrom = "$&tfrom"
  set tstep = "$&tstep"

  * A transient straight after an ac run needed more iterations and about a third more time, so the netlist is read
  * again once here, by reset, and the tone is then set with alter for each run.
  alterparam fcode = $code
  reset
  repeat 3
    let half = $atone / 2
    set half = "$&half"
    alter @vt1[sin] = [ 0 $half $ftone ]
    tran $tstep $tstop 0 $tstep
    let vd = v(outp) - v(outn)
    meas tran swing pp vd from=$tfrom to=$tstop
    let miss = abs(swing / 0.2 - 1)
    if miss < 0.05
      break
    end
    let atone = $atone * 0.2 / swing
    set atone = "$&atone"
  end
  let boost = $atone * $peak_gain / 0.2
  set boost = "$&boost"
  let amp = 500 * swing
  echo "amp_mv = $&amp"

  * AT THE CREST
  let cell = min(min(v(xdut.xcore.xota1.x{$unit}_s1), v(xdut.xcore.xota1.x{$unit}_s2)), min(v(xdut.xcore.xota2.x{$unit}_s1), v(xdut.xcore.xota2.x{$unit}_s2)))
  meas tran low min cell from=$tfrom to=$tstop
  let crest = 1000 * (low - $sat_cell)
  echo "crest_cell_mv = $&crest"
  let lowest = min($crest_low, crest)
  set crest_low = "$&lowest"
  let gmin = min(v(xdut.xcore.xin.s1_{$slice}), v(xdut.xcore.xin.s2_{$slice}))
  meas tran low min gmin from=$tfrom to=$tstop
  let crest = 1000 * (low - $sat_cell)
  echo "crest_gmin_mv = $&crest"
  let lowest = min($crest_low, crest)
  set crest_low = "$&lowest"
  let negr = min(min(v(xdut.xcore.xnegr1.xd{$slice}.sa), v(xdut.xcore.xnegr1.xd{$slice}.sb)), min(v(xdut.xcore.xnegr2.xd{$slice}.sa), v(xdut.xcore.xnegr2.xd{$slice}.sb)))
  meas tran low min negr from=$tfrom to=$tstop
  let crest = 1000 * (low - $sat_negr)
  echo "crest_negr_mv = $&crest"
  let lowest = min($crest_low, crest)
  set crest_low = "$&lowest"
  let cmfb = min(min(v(xdut.xcore.xota1.xcm_sa), v(xdut.xcore.xota1.xcm_sb)), min(v(xdut.xcore.xota2.xcm_sa), v(xdut.xcore.xota2.xcm_sb)))
  meas tran low min cmfb from=$tfrom to=$tstop
  let crest = 1000 * (low - $sat_cmfb)
  echo "crest_cmfb_mv = $&crest"
  let lowest = min($crest_low, crest)
  set crest_low = "$&lowest"
  let replica = min(v(xdut.xcore.xota1.xcm_rs), v(xdut.xcore.xota2.xcm_rs))
  meas tran low min replica from=$tfrom to=$tstop
  let crest = 1000 * (low - $sat_cell)
  echo "crest_replica_mv = $&crest"
  let lowest = min($crest_low, crest)
  set crest_low = "$&lowest"
  let pair = min(min(v(xdut.xcore.xota1.xcm_dx) - v(xdut.xcore.xota1.xcm_sa), v(xdut.cmo1) - v(xdut.xcore.xota1.xcm_sb)), min(v(xdut.xcore.xota2.xcm_dx) - v(xdut.xcore.xota2.xcm_sa), v(xdut.cmo2) - v(xdut.xcore.xota2.xcm_sb)))
  meas tran low min pair from=$tfrom to=$tstop
  echo "cmfb_pair_v = $&low"
  echo "crest_mv = $crest_low"
end
.endc
.end
