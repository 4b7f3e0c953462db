cmfb_pm: common-mode loop gain of each gyrator OTA by Tian's probe at the CMFB output, each Q code in turn
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 cmo1 vlg1 cmo2 vlg2 intp intn outp outn intp intn
+ biquad_core
.param fcode=4 qcode=-1
.param avolt1=0 acur1=0 avolt2=0 acur2=0

* Q CODES
* qcode -1 runs every Q code in turn, and 0 to 7 runs that one alone.
.csparam asked = {qcode}

* INPUT AT ITS COMMON MODE
ven ens 0 {vdd}
vsp sp 0 0.9
vsn sn 0 0.9

* PROBES
* Each loop is broken between the CMFB output (cmo) and the load-gate line (vlg), with every load gate beyond
* the break. The voltage source runs from cmo to vlg and the current source feeds cmo.
vprobe1 cmo1 vlg1 dc 0 ac {avolt1}
iprobe1 0 cmo1 dc 0 ac {acur1}
vprobe2 cmo2 vlg2 dc 0 ac {avolt2}
iprobe2 0 cmo2 dc 0 ac {acur2}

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

* The sweep stops at 100 MHz, well above every crossover (3 to 7 MHz), since the margin is read where the loop
* gain first falls through 0 dB.
foreach code $codes
  * CODE
  * Set on the code sources with alter, which holds until the next code's alter.
  foreach bit 0 1 2
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    let volts = $supply * level
    alter vqc$bit dc = $&volts
  end

  * OTA1
  alter @vprobe1[acmag] = 1
  ac dec 40 1e4 1e8
  let vx = v(cmo1)
  let iv = i(vprobe1)
  wrdata ota1_v_qc{$code}.dat vx iv

  alter @vprobe1[acmag] = 0
  alter @iprobe1[acmag] = 1
  ac dec 40 1e4 1e8
  let vx = v(cmo1)
  let iv = i(vprobe1)
  wrdata ota1_i_qc{$code}.dat vx iv

  * OTA2
  alter @iprobe1[acmag] = 0
  alter @vprobe2[acmag] = 1
  ac dec 40 1e4 1e8
  let vx = v(cmo2)
  let iv = i(vprobe2)
  wrdata ota2_v_qc{$code}.dat vx iv

  alter @vprobe2[acmag] = 0
  alter @iprobe2[acmag] = 1
  ac dec 40 1e4 1e8
  let vx = v(cmo2)
  let iv = i(vprobe2)
  wrdata ota2_i_qc{$code}.dat vx iv

  * The probe stays altered into the next analysis, so it is cleared before the next code's first run.
  alter @iprobe2[acmag] = 0
  destroy all
end
.endc
.end
