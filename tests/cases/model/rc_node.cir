rc_node: a tank node of 2 pF and 100 kOhm a side, driven and read as the model bench reads a block
* Per-side current over differential voltage: 5 uS and 1 pF. Run with `ngspice -b rc_node.cir` here.
vcm cm 0 0.9
vmd md 0 dc 0 ac 1
e1 d1 cm md 0 0.5
e2 d2 cm md 0 -0.5
v1 d1 p 0
v2 d2 n 0
c1 p 0 2p
r1 p 0 100k
c2 n 0 2p
r2 n 0 100k
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e5 1e8
let y = (i(v1) - i(v2)) / 2 / (v(p) - v(n))
wrdata rc_node_ac.dat y
.endc
.end
