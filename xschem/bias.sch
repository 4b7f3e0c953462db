v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE INPUT} -60 -110 0 0 0.4 0.4 {}
T {opens iref in power-down} 175 -25 0 0 0.2 0.2 {}
T {20 uA at the cells' tail density} 175 215 0 0 0.2 0.2 {}
T {vbn to vss in power-down} 875 215 0 0 0.2 0.2 {}
T {PMOS LINE} 1340 -110 0 0 0.4 0.4 {}
T {vbr diode at 20 uA} 1575 -25 0 0 0.2 0.2 {}
T {vbr to vdd in power-down} 2275 -25 0 0 0.2 0.2 {}
T {copy of iref from vbn} 1575 215 0 0 0.2 0.2 {}
T {CMFB TAIL LINE} -60 610 0 0 0.4 0.4 {}
T {10 uA from vbr} 175 695 0 0 0.2 0.2 {}
T {vbc diode, same size as a CMFB tail} 175 935 0 0 0.2 0.2 {}
T {vbc to vss in power-down} 875 935 0 0 0.2 0.2 {}
T {Q TAIL LINE} 1340 610 0 0 0.4 0.4 {}
T {5 uA from vbr} 1575 695 0 0 0.2 0.2 {}
T {vbq diode at 5 uA} 1575 935 0 0 0.2 0.2 {}
T {vbq to vss in power-down} 2275 935 0 0 0.2 0.2 {}
T {CM REFERENCE} 2740 -110 0 0 0.4 0.4 {}
T {5 uA from vbr} 2975 -25 0 0 0.2 0.2 {}
T {nfet_01v8 diode at 5 uA drives the
lvt follower, its width sets the CM level} 2975 215 0 0 0.2 0.2 {}
T {g1 to vss in power-down} 2975 455 0 0 0.2 0.2 {}
T {wide, so it runs in weak inversion on
the vbp replica's current, and vs sits
about 0.25 V up for the tail's Vdsat
and margin} 3675 215 0 0 0.2 0.2 {}
T {sinks XLR's 12 uA, a cell tail} 3675 515 0 0 0.2 0.2 {}
T {12 uA into XLR} 4375 -25 0 0 0.2 0.2 {}
T {lvt diode at the cell pair's density
stacks the pair's Vgs on vs} 4375 215 0 0 0.2 0.2 {}
T {vcmref to vss in power-down} 5075 215 0 0 0.2 0.2 {}
T {nrd and nrs use the model's default of 0.14 / W,
not the symbol's 0.29 / W.} -540 30 0 0 0.2 0.2 {}
T {VBP REPLICA} 5660 -110 0 0 0.4 0.4 {}
T {pfet diode near XRP's density, so vx
sits where vbp does, 7 uA at typical} 5915 -25 0 0 0.2 0.2 {}
T {with XTX sets the replica current
from vx} 5915 215 0 0 0.2 0.2 {}
T {triode on pdb: its share of the load
follows the nfet corner and temperature,
and it opens the branch in power-down} 5915 455 0 0 0.2 0.2 {}
T {vx to vdd in power-down} 6615 -25 0 0 0.2 0.2 {}
T {copy of the replica current} 7315 -25 0 0 0.2 0.2 {}
T {diode for XKX, weak inversion} 7315 215 0 0 0.2 0.2 {}
T {nx to vss in power-down} 7315 455 0 0 0.2 0.2 {}
T {sinks the follower's current, which
rises with vbp and so pulls vs down
where the CMFB replica pair has room} 8015 215 0 0 0.2 0.2 {}
N 20 -50 20 -30 {lab=iref}
N -40 0 -20 0 {lab=pdb}
N 20 30 20 50 {lab=vbn}
N 20 0 120 0 {lab=vss}
N 20 190 20 210 {lab=vbn}
N -40 240 -20 240 {lab=vbn}
N 20 270 20 290 {lab=vss}
N 20 240 120 240 {lab=vss}
N 720 190 720 210 {lab=vbn}
N 660 240 680 240 {lab=pd}
N 720 270 720 290 {lab=vss}
N 720 240 820 240 {lab=vss}
N 1420 -50 1420 -30 {lab=vdd}
N 1360 0 1380 0 {lab=vbr}
N 1420 30 1420 50 {lab=vbr}
N 1420 0 1520 0 {lab=vdd}
N 2120 -50 2120 -30 {lab=vdd}
N 2060 0 2080 0 {lab=pdb}
N 2120 30 2120 50 {lab=vbr}
N 2120 0 2220 0 {lab=vdd}
N 1420 190 1420 210 {lab=vbr}
N 1360 240 1380 240 {lab=vbn}
N 1420 270 1420 290 {lab=vss}
N 1420 240 1520 240 {lab=vss}
N 20 670 20 690 {lab=vdd}
N -40 720 -20 720 {lab=vbr}
N 20 750 20 770 {lab=vbc}
N 20 720 120 720 {lab=vdd}
N 20 910 20 930 {lab=vbc}
N -40 960 -20 960 {lab=vbc}
N 20 990 20 1010 {lab=vss}
N 20 960 120 960 {lab=vss}
N 720 910 720 930 {lab=vbc}
N 660 960 680 960 {lab=pd}
N 720 990 720 1010 {lab=vss}
N 720 960 820 960 {lab=vss}
N 1420 670 1420 690 {lab=vdd}
N 1360 720 1380 720 {lab=vbr}
N 1420 750 1420 770 {lab=vbq}
N 1420 720 1520 720 {lab=vdd}
N 1420 910 1420 930 {lab=vbq}
N 1360 960 1380 960 {lab=vbq}
N 1420 990 1420 1010 {lab=vss}
N 1420 960 1520 960 {lab=vss}
N 2120 910 2120 930 {lab=vbq}
N 2060 960 2080 960 {lab=pd}
N 2120 990 2120 1010 {lab=vss}
N 2120 960 2220 960 {lab=vss}
N 2820 -50 2820 -30 {lab=vdd}
N 2760 0 2780 0 {lab=vbr}
N 2820 30 2820 50 {lab=g1}
N 2820 0 2920 0 {lab=vdd}
N 2820 190 2820 210 {lab=g1}
N 2760 240 2780 240 {lab=g1}
N 2820 270 2820 290 {lab=vss}
N 2820 240 2920 240 {lab=vss}
N 2820 430 2820 450 {lab=g1}
N 2760 480 2780 480 {lab=pd}
N 2820 510 2820 530 {lab=vss}
N 2820 480 2920 480 {lab=vss}
N 3520 190 3520 210 {lab=vdd}
N 3460 240 3480 240 {lab=g1}
N 3520 270 3520 290 {lab=vs}
N 3520 240 3620 240 {lab=vss}
N 3520 490 3520 510 {lab=vs}
N 3460 540 3480 540 {lab=vbn}
N 3520 570 3520 590 {lab=vss}
N 3520 540 3620 540 {lab=vss}
N 4220 -50 4220 -30 {lab=vdd}
N 4160 0 4180 0 {lab=vbr}
N 4220 30 4220 50 {lab=vcmref}
N 4220 0 4320 0 {lab=vdd}
N 4220 190 4220 210 {lab=vcmref}
N 4160 240 4180 240 {lab=vcmref}
N 4220 270 4220 290 {lab=vs}
N 4220 240 4320 240 {lab=vss}
N 4920 190 4920 210 {lab=vcmref}
N 4860 240 4880 240 {lab=pd}
N 4920 270 4920 290 {lab=vss}
N 4920 240 5020 240 {lab=vss}
N 5760 -50 5760 -30 {lab=vdd}
N 5700 0 5720 0 {lab=vx}
N 5760 30 5760 50 {lab=vx}
N 5760 0 5860 0 {lab=vdd}
N 5750 240 5770 240 {lab=vx}
N 5830 240 5850 240 {lab=rx}
N 5800 200 5800 220 {lab=vss}
N 5760 430 5760 450 {lab=rx}
N 5700 480 5720 480 {lab=pdb}
N 5760 510 5760 530 {lab=vss}
N 5760 480 5860 480 {lab=vss}
N 6460 -50 6460 -30 {lab=vdd}
N 6400 0 6420 0 {lab=pdb}
N 6460 30 6460 50 {lab=vx}
N 6460 0 6560 0 {lab=vdd}
N 7160 -50 7160 -30 {lab=vdd}
N 7100 0 7120 0 {lab=vx}
N 7160 30 7160 50 {lab=nx}
N 7160 0 7260 0 {lab=vdd}
N 7160 190 7160 210 {lab=nx}
N 7100 240 7120 240 {lab=nx}
N 7160 270 7160 290 {lab=vss}
N 7160 240 7260 240 {lab=vss}
N 7160 430 7160 450 {lab=nx}
N 7100 480 7120 480 {lab=pd}
N 7160 510 7160 530 {lab=vss}
N 7160 480 7260 480 {lab=vss}
N 7860 190 7860 210 {lab=vs}
N 7800 240 7820 240 {lab=nx}
N 7860 270 7860 290 {lab=vss}
N 7860 240 7960 240 {lab=vss}
C {devices/iopin.sym} -520 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -520 -240 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -520 -210 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -520 -180 0 0 {name=p5 lab=pdb}
C {devices/opin.sym} -520 -150 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -520 -120 0 0 {name=p7 lab=vbr}
C {devices/opin.sym} -520 -90 0 0 {name=p8 lab=vbc}
C {devices/opin.sym} -520 -60 0 0 {name=p9 lab=vbq}
C {devices/opin.sym} -520 -30 0 0 {name=p10 lab=vcmref}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=SI
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=pdb}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=DN
W=30
L=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} -40 240 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 240 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=PN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 660 240 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 720 290 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 240 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=DR
W=33.33
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=vbr}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l15 lab=vbr}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=UR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l19 lab=vbr}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MR
W=30
L=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l21 lab=vbr}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=PC
W=16.67
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -40 720 0 0 {name=l26 lab=vbr}
C {devices/lab_pin.sym} 20 770 0 1 {name=l27 lab=vbc}
C {devices/lab_pin.sym} 120 720 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=DC
W=25
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l29 lab=vbc}
C {devices/lab_pin.sym} -40 960 0 0 {name=l30 lab=vbc}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 960 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=NC
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 910 0 1 {name=l33 lab=vbc}
C {devices/lab_pin.sym} 660 960 0 0 {name=l34 lab=pd}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 960 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 720 0 0 {name=PQ
W=8.333
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1360 720 0 0 {name=l38 lab=vbr}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l39 lab=vbq}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=DQ
W=12.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l41 lab=vbq}
C {devices/lab_pin.sym} 1360 960 0 0 {name=l42 lab=vbq}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=NQ
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l45 lab=vbq}
C {devices/lab_pin.sym} 2060 960 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2220 960 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=PV
W=8.333
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l50 lab=vbr}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l51 lab=g1}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 240 0 0 {name=MV
W=2.6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l53 lab=g1}
C {devices/lab_pin.sym} 2760 240 0 0 {name=l54 lab=g1}
C {devices/lab_pin.sym} 2820 290 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2920 240 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=NV
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l57 lab=g1}
C {devices/lab_pin.sym} 2760 480 0 0 {name=l58 lab=pd}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2920 480 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 240 0 0 {name=FV
W=30
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3520 190 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3460 240 0 0 {name=l62 lab=g1}
C {devices/lab_pin.sym} 3520 290 0 1 {name=l63 lab=vs}
C {devices/lab_pin.sym} 3620 240 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 540 0 0 {name=KV
W=18
L=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3520 490 0 1 {name=l65 lab=vs}
C {devices/lab_pin.sym} 3460 540 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 3520 590 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3620 540 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=PR
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 4160 0 0 0 {name=l70 lab=vbr}
C {devices/lab_pin.sym} 4220 50 0 1 {name=l71 lab=vcmref}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 240 0 0 {name=LR
W=3
L=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l73 lab=vcmref}
C {devices/lab_pin.sym} 4160 240 0 0 {name=l74 lab=vcmref}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l75 lab=vs}
C {devices/lab_pin.sym} 4320 240 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4900 240 0 0 {name=NR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4920 190 0 1 {name=l77 lab=vcmref}
C {devices/lab_pin.sym} 4860 240 0 0 {name=l78 lab=pd}
C {devices/lab_pin.sym} 4920 290 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 5020 240 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5740 0 0 0 {name=PX
W=13.4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5760 -50 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 5700 0 0 0 {name=l82 lab=vx}
C {devices/lab_pin.sym} 5760 50 0 1 {name=l83 lab=vx}
C {devices/lab_pin.sym} 5860 0 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 5800 240 1 0 {name=RX
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5750 240 0 0 {name=l85 lab=vx}
C {devices/lab_pin.sym} 5850 240 0 1 {name=l86 lab=rx}
C {devices/lab_pin.sym} 5800 200 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5740 480 0 0 {name=TX
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5760 430 0 1 {name=l88 lab=rx}
C {devices/lab_pin.sym} 5700 480 0 0 {name=l89 lab=pdb}
C {devices/lab_pin.sym} 5760 530 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 5860 480 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6440 0 0 0 {name=UX
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6460 -50 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 6400 0 0 0 {name=l93 lab=pdb}
C {devices/lab_pin.sym} 6460 50 0 1 {name=l94 lab=vx}
C {devices/lab_pin.sym} 6560 0 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7140 0 0 0 {name=MX
W=13.4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 7160 -50 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 7100 0 0 0 {name=l97 lab=vx}
C {devices/lab_pin.sym} 7160 50 0 1 {name=l98 lab=nx}
C {devices/lab_pin.sym} 7260 0 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7140 240 0 0 {name=DX
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 7160 190 0 1 {name=l100 lab=nx}
C {devices/lab_pin.sym} 7100 240 0 0 {name=l101 lab=nx}
C {devices/lab_pin.sym} 7160 290 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 7260 240 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7140 480 0 0 {name=NX
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 7160 430 0 1 {name=l104 lab=nx}
C {devices/lab_pin.sym} 7100 480 0 0 {name=l105 lab=pd}
C {devices/lab_pin.sym} 7160 530 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 7260 480 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7840 240 0 0 {name=KX
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 7860 190 0 1 {name=l108 lab=vs}
C {devices/lab_pin.sym} 7800 240 0 0 {name=l109 lab=nx}
C {devices/lab_pin.sym} 7860 290 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 7960 240 0 1 {name=l111 lab=vss}
