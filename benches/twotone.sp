twotone: two-tone intermodulation about f0 against the output amplitude a tone
.include ../spice/biquad.spice
.include fixture/common.spice
.option klu
xdut vdd 0 inp inn outp outn iref en fc0 fc1 fc2 qc0 qc1 qc2 biquad
.param fcode=4 qcode=4
.option method=trap

* INPUT
* Two equal tones in series, each set by its own source.
ven ens 0 {vdd}
vcm icm 0 0.9
vt1 t1 icm dc 0 ac 1 sin(0 1m 16e6)
vt2 t2 t1 dc 0 sin(0 1m 17e6)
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
let mag = abs(v(outp) - v(outn))
let slope = deriv(mag)
meas ac fpeak when slope=0 fall=1
echo "$&fpeak" > f0.txt

* TONES
* f0/40.5 apart, at 40 and 41 times the spacing, so that they sit either side of f0 and the products fall on 39
* and 42 times it. echo and set keep six digits, so the spacing is rounded to 100 Hz, which every tone then
* holds exactly.
let spacing = 100 * floor(fpeak / 40.5 / 100 + 0.5)
let f1 = 40 * spacing
let f2 = 41 * spacing
set f1 = "$&f1"
set f2 = "$&f2"
echo "$&f1 $&f2" > tones.txt
meas ac gain1 find mag at=$f1
meas ac gain2 find mag at=$f2
let ratio = 2 / (gain1 + gain2)
set ratio = "$&ratio"

* TIMES
* Twelve time constants of the tank to settle, then one period of the spacing, which holds whole cycles of both
* tones and of both products. The first point saved can fall a step after the start asked for, so the record
* starts a few steps early.
let period = 1 / spacing
let tstep = period / (42 * 64)
let tstop = 2.5e-6 + period
let tsave = 2.5e-6 - 4 * tstep
set tstop = "$&tstop"
set tsave = "$&tsave"
set tstep = "$&tstep"

* AMPLITUDES
* The pairs compress, so each tone's input is corrected on the transient output until the mean of the two tones
* is within 0.2% of the amplitude asked for, and the last run is the record. Each amplitude starts from the input
* over output of the one before. Values pass from run to run as strings, since each run's vectors stay in its
* own plot. The netlist is read again once, by reset, after the ac run.
reset
foreach mv 5 10 20 30 50
  repeat 6
    let half = $mv / 1000 * $ratio
    set half = "$&half"
    alter @vt1[sin] = [ 0 $half $f1 ]
    alter @vt2[sin] = [ 0 $half $f2 ]
    tran $tstep $tstop $tsave $tstep
    let vd = v(outp) - v(outn)
    let c1 = integ(vd * cos(2 * pi * $f1 * time))
    let s1 = integ(vd * sin(2 * pi * $f1 * time))
    let c2 = integ(vd * cos(2 * pi * $f2 * time))
    let s2 = integ(vd * sin(2 * pi * $f2 * time))
    let last = length(vd) - 1
    let span = time[last] - time[0]
    let reached = (sqrt(c1[last]^2 + s1[last]^2) + sqrt(c2[last]^2 + s2[last]^2)) / span
    let ratio = $half / reached
    set ratio = "$&ratio"
    let miss = abs(1000 * reached / $mv - 1)
    if miss < 0.002
      break
    end
  end
  let reached = 1000 * reached
  echo "tone_mv_at_{$mv}mv = $&reached"
  wrdata twotone_{$mv}mv.dat v(outp) v(outn)
end
.endc
.end
