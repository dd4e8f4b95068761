v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_opamp: two-stage Miller op-amp of the core loop, lvt NMOS pair, biased from a core copy} -900 -680 0 0 0.4 0.4 {}
T {inp = vb, inn = va, out = vg: mirror-loaded pair, PMOS second stage M6 with sink M7, Miller CC with zero resistor RZ; M7's gate filtered} -900 -630 0 0 0.25 0.25 {}
N -900 -440 1950 -440 {lab=vdd}
N -900 700 1950 700 {lab=vss}
C {iopin.sym} -900 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 700 0 1 {name=p2 lab=vss}
C {ipin.sym} -900 -240 0 0 {name=p3 lab=pd}
C {ipin.sym} -900 -110 0 0 {name=p5 lab=inp}
C {ipin.sym} -900 -60 0 0 {name=p6 lab=inn}
C {ipin.sym} -900 40 0 0 {name=p4 lab=ibias}
C {opin.sym} 1000 200 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -780 -440 -780 -330 {lab=vdd}
N -780 -300 -780 -330 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 -180 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -780 -180 -780 -150 {lab=vss}
C {lab_pin.sym} -780 -150 0 1 {name=l1 lab=vss}
N -820 -300 -820 -180 {lab=pd}
N -900 -240 -820 -240 {lab=pd}
N -780 -270 -780 -210 {lab=pdb}
N -780 -240 -700 -240 {lab=pdb}
N -700 -240 -700 -480 {lab=pdb}
N -700 -480 980 -480 {lab=pdb}
C {lab_wire.sym} -620 -480 0 0 {name=l2 lab=pdb}
T {pd inverter} -730 -340 0 0 0.2 0.2 {}
N -900 40 1220 40 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} -500 150 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 120 -480 40 {lab=ibias}
N -480 150 -480 700 {lab=vss}
C {lab_pin.sym} -520 150 0 0 {name=l3 lab=pd}
T {ibias to vss
in power-down} -470 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=MB1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 120 -180 40 {lab=ibias}
N -220 150 -220 100 {lab=ibias}
N -220 100 -180 100 {lab=ibias}
N -180 150 -180 700 {lab=vss}
T {bias diode,
1 uA from ibias} -170 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MT L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 270 70 270 0 {lab=tail}
N 230 100 230 40 {lab=ibias}
N 270 100 270 700 {lab=vss}
T {tail 1 uA, low V_DSsat for
0.45 V common mode; unfiltered,
so the first stage wakes at once} 280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 570 70 570 0 {lab=tail}
N 570 100 570 700 {lab=vss}
C {lab_pin.sym} 530 100 0 0 {name=l4 lab=pd}
T {tail to vss
in power-down} 580 150 0 0 0.2 0.2 {}
N 120 -30 120 0 {lab=tail}
N 420 -30 420 0 {lab=tail}
N 120 0 570 0 {lab=tail}
C {lab_wire.sym} 200 0 0 0 {name=l5 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=M1 L=5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 120 -60 210 -60 {lab=vss}
C {lab_pin.sym} 210 -60 0 1 {name=l6 lab=vss}
N 0 -60 80 -60 {lab=g1}
C {lab_pin.sym} 0 -60 0 0 {name=l21 lab=g1}
T {input pair, lvt for 0.45 V
common mode, large area
for sigma(Vos)} -120 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=M2 L=5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -60 510 -60 {lab=vss}
C {lab_pin.sym} 510 -60 0 1 {name=l7 lab=vss}
N 300 -60 380 -60 {lab=g2}
C {lab_pin.sym} 300 -60 0 0 {name=l22 lab=g2}
T {input pair} 430 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -350 0 1 {name=M3A L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 120 -440 120 -380 {lab=vdd}
N 120 -350 120 -380 {lab=vdd}
T {lvt load, upper half of an
L = 16 device: strong inversion,
so its mismatch counts little} -160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -250 0 1 {name=M3B L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 120 -320 120 -280 {lab=n0a}
N 120 -250 30 -250 {lab=vdd}
C {lab_pin.sym} 30 -250 0 0 {name=l8 lab=vdd}
T {lvt load, lower half} -160 -210 0 0 0.2 0.2 {}
N 120 -220 120 -90 {lab=da}
C {lab_wire.sym} 120 -150 0 1 {name=l9 lab=da}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -350 0 0 {name=M4A L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -440 420 -380 {lab=vdd}
N 420 -350 420 -380 {lab=vdd}
T {lvt load, upper half} 430 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M4B L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -320 420 -280 {lab=n1a}
N 420 -250 500 -250 {lab=vdd}
C {lab_pin.sym} 500 -250 0 1 {name=l10 lab=vdd}
T {lvt load, lower half} 430 -220 0 0 0.2 0.2 {}
N 160 -350 380 -350 {lab=n0}
N 160 -250 270 -250 {lab=n0}
N 270 -250 380 -250 {lab=n0}
N 270 -350 270 -250 {lab=n0}
N 270 -250 270 -170 {lab=n0}
C {lab_pin.sym} 270 -170 3 0 {name=l23 lab=n0}
N 420 -220 420 -90 {lab=db}
C {lab_wire.sym} 420 -150 0 1 {name=l24 lab=db}
N 470 -190 760 -190 {lab=n1}
C {lab_pin.sym} 470 -190 0 0 {name=l25 lab=n1}
C {lab_wire.sym} 640 -190 0 0 {name=l11 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 540 -330 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 560 -440 560 -360 {lab=vdd}
N 560 -330 560 -360 {lab=vdd}
N 560 -300 560 -190 {lab=n1}
N 520 -330 520 -480 {lab=pdb}
T {n1 to vdd in power-down (M6 off);
n0 stays on its diode: precharged
to vdd it held M4 off at wake} 570 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -440 820 -330 {lab=vdd}
N 820 -300 820 -330 {lab=vdd}
N 760 -190 760 -300 {lab=n1}
N 760 -300 780 -300 {lab=n1}
T {second stage 2 uA: M4's current
density (small systematic offset),
short L for a far second pole} 830 -260 0 0 0.2 0.2 {}
N 820 -270 820 530 {lab=out}
N 820 200 1000 200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -440 1020 -330 {lab=vdd}
N 1020 -300 1020 -330 {lab=vdd}
N 1020 -270 1020 -230 {lab=out}
N 1020 -230 820 -230 {lab=out}
N 980 -300 980 -480 {lab=pdb}
T {out (vg) to vdd
in power-down} 1030 -260 0 0 0.2 0.2 {}
N 470 -190 470 -120 {lab=n1}
N 470 -120 530 -120 {lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -120 3 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 590 -120 670 -120 {lab=nz}
C {lab_wire.sym} 640 -120 0 0 {name=l16 lab=nz}
C {sky130_fd_pr/res_high_po.sym} 700 -120 1 0 {name=RZ W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
N 730 -120 820 -120 {lab=out}
C {lab_pin.sym} 700 -140 0 1 {name=l12 lab=vss}
T {CC: Miller, about 0.3 pF: the
mirror units' source resistors
cut the loop's gain about 2.5
times, CC with it (crossover
0.8 MHz at tt)} 840 -158 0 0 0.2 0.2 {}
T {RZ: Miller zero, about 540 kOhm:
a left-half-plane zero near 1.1
MHz, below the output pole that
vg's load (the core's W 4 L 8
units) pulls in: PM over 60 deg
at tt, ss, ff (loop bench)} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=M7A L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 560 820 700 {lab=vss}
N 780 560 780 640 {lab=m7g}
T {sink 1 of 2 (2 uA)} 830 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=M7B L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 530 1020 480 {lab=out}
N 1020 480 820 480 {lab=out}
N 1020 560 1020 700 {lab=vss}
N 980 560 980 640 {lab=m7g}
T {sink 2 of 2} 1030 600 0 0 0.2 0.2 {}
N 780 640 1630 640 {lab=m7g}
C {lab_wire.sym} 900 640 0 0 {name=l13 lab=m7g}
N 1220 40 1220 70 {lab=ibias}
C {sky130_fd_pr/res_high_po.sym} 1220 100 0 0 {name=RF1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1200 100 1180 100 {lab=vss}
N 1220 130 1220 150 {lab=rf1}
C {sky130_fd_pr/res_high_po.sym} 1220 180 0 0 {name=RF2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1200 180 1180 180 {lab=vss}
N 1220 210 1220 230 {lab=rf2}
C {sky130_fd_pr/res_high_po.sym} 1220 260 0 0 {name=RF3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1200 260 1180 260 {lab=vss}
N 1220 290 1220 310 {lab=rf3}
C {sky130_fd_pr/res_high_po.sym} 1220 340 0 0 {name=RF4 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1200 340 1180 340 {lab=vss}
N 1220 370 1220 390 {lab=rf4}
C {sky130_fd_pr/res_high_po.sym} 1220 420 0 0 {name=RF5 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1200 420 1180 420 {lab=vss}
N 1220 450 1220 470 {lab=rf5}
C {sky130_fd_pr/res_high_po.sym} 1220 500 0 0 {name=RF6 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1200 500 1180 500 {lab=vss}
N 1180 100 1180 600 {lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l14 lab=vss}
N 1220 530 1220 560 {lab=rf6}
N 1220 560 1440 560 {lab=rf6}
N 1440 560 1440 530 {lab=rf6}
C {sky130_fd_pr/res_high_po.sym} 1440 500 2 0 {name=RF7 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1460 500 1480 500 {lab=vss}
N 1440 470 1440 450 {lab=rf7}
C {sky130_fd_pr/res_high_po.sym} 1440 420 2 0 {name=RF8 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1460 420 1480 420 {lab=vss}
N 1440 390 1440 370 {lab=rf8}
C {sky130_fd_pr/res_high_po.sym} 1440 340 2 0 {name=RF9 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1460 340 1480 340 {lab=vss}
N 1440 310 1440 290 {lab=rf9}
C {sky130_fd_pr/res_high_po.sym} 1440 260 2 0 {name=RF10 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1460 260 1480 260 {lab=vss}
N 1440 230 1440 210 {lab=rf10}
C {sky130_fd_pr/res_high_po.sym} 1440 180 2 0 {name=RF11 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1460 180 1480 180 {lab=vss}
N 1440 150 1440 130 {lab=rf11}
C {sky130_fd_pr/res_high_po.sym} 1440 100 2 0 {name=RF12 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 1460 100 1480 100 {lab=vss}
N 1480 100 1480 600 {lab=vss}
C {lab_pin.sym} 1480 600 0 1 {name=l18 lab=vss}
N 1440 70 1440 40 {lab=m7g}
N 1440 40 1560 40 {lab=m7g}
N 1560 40 1560 640 {lab=m7g}
T {filter R: 12 res_high_po units in
series, about 1.2 MOhm, down RF1 to
RF6 and up RF7 to RF12. A resistor,
not a triode stack: a stack with its
gates on vdd lost half its resistance
from 1.62 to 1.98 V, which took the
loop's phase margin from 67 to 38 deg
(ff, -40 C, high R and C). ibias
follows vg, and a fast path from
ibias to out is positive feedback} 1580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 560 0 0 {name=MCF L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1630 560 1630 640 {lab=m7g}
N 1670 530 1670 700 {lab=vss}
T {filter C (MOS): with the filter R
keeps the ibias-to-M7 path (positive
feedback) out of the crossover region} 1680 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MP6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 410 1820 380 {lab=m7g}
N 1820 380 1560 380 {lab=m7g}
N 1820 440 1820 700 {lab=vss}
C {lab_pin.sym} 1780 440 0 0 {name=l15 lab=pd}
T {m7g to vss
in power-down} 1830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -330 0 0 {name=MBI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -440 1220 -360 {lab=vdd}
N 1220 -330 1220 -360 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -230 0 0 {name=MBI2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -230 1220 -200 {lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l20 lab=vss}
N 1180 -330 1180 -200 {lab=byp}
C {ipin.sym} 1140 -200 0 0 {name=p8 lab=byp}
N 1140 -200 1180 -200 {lab=byp}
N 1220 -300 1220 -260 {lab=bypb}
N 1220 -280 1360 -280 {lab=bypb}
N 1360 -280 1360 -330 {lab=bypb}
N 1360 -330 1380 -330 {lab=bypb}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -330 0 0 {name=MNC L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 -440 1420 -360 {lab=vdd}
N 1420 -330 1420 -360 {lab=vdd}
N 1420 -300 1420 -170 {lab=n1}
N 1420 -170 760 -170 {lab=n1}
N 760 -190 760 -170 {lab=n1}
T {byp inverter} 1100 -400 0 0 0.2 0.2 {}
T {byp (kg) is high while the start-up
kicks: MNC holds n1 at vdd, so M6 is
off and cannot fight the kick, nor
throw vg up when the kick ends} 1440 -300 0 0 0.2 0.2 {}
N 1950 -440 3300 -440 {lab=vdd}
N 1950 700 3300 700 {lab=vss}
T {chopper: chop (1.8 V logic) swaps the pair's inputs and, with them,
the pair's drains and the mirror's drains between n0 and n1} 2050 -630 0 0 0.3 0.3 {}
C {ipin.sym} 2050 -280 0 0 {name=p9 lab=chop}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -330 0 0 {name=MCP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2170 -440 2170 -360 {lab=vdd}
N 2170 -330 2170 -360 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -230 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2170 -230 2170 -200 {lab=vss}
C {lab_pin.sym} 2170 -200 0 1 {name=l31 lab=vss}
N 2130 -330 2130 -230 {lab=chop}
N 2050 -280 2130 -280 {lab=chop}
N 2170 -300 2170 -260 {lab=chopb}
N 2170 -280 2260 -280 {lab=chopb}
C {lab_pin.sym} 2260 -280 0 1 {name=l32 lab=chopb}
T {chopb: minimum inverter, about
1 ns edges into the 12 switch gates
(about 30 fF a phase); chop is 0
in power-down, so it draws nothing} 2290 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -20 0 0 {name=MSI1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -20 0 1 {name=MSI1P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2120 -50 2240 -50 {lab=inn}
N 2120 10 2240 10 {lab=g1}
N 2180 -50 2180 -100 {lab=inn}
C {lab_pin.sym} 2180 -100 3 0 {name=l33 lab=inn}
N 2180 10 2180 60 {lab=g1}
C {lab_pin.sym} 2180 60 1 0 {name=l34 lab=g1}
C {lab_pin.sym} 2120 -20 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2240 -20 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2080 -20 0 0 {name=l37 lab=chopb}
C {lab_pin.sym} 2280 -20 0 1 {name=l38 lab=chop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -20 0 0 {name=MSI2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -20 0 1 {name=MSI2P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2420 -50 2540 -50 {lab=inp}
N 2420 10 2540 10 {lab=g1}
N 2480 -50 2480 -100 {lab=inp}
C {lab_pin.sym} 2480 -100 3 0 {name=l39 lab=inp}
N 2480 10 2480 60 {lab=g1}
C {lab_pin.sym} 2480 60 1 0 {name=l40 lab=g1}
C {lab_pin.sym} 2420 -20 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2540 -20 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2380 -20 0 0 {name=l43 lab=chop}
C {lab_pin.sym} 2580 -20 0 1 {name=l44 lab=chopb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -20 0 0 {name=MSI3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 -20 0 1 {name=MSI3P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2720 -50 2840 -50 {lab=inp}
N 2720 10 2840 10 {lab=g2}
N 2780 -50 2780 -100 {lab=inp}
C {lab_pin.sym} 2780 -100 3 0 {name=l45 lab=inp}
N 2780 10 2780 60 {lab=g2}
C {lab_pin.sym} 2780 60 1 0 {name=l46 lab=g2}
C {lab_pin.sym} 2720 -20 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2840 -20 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 2680 -20 0 0 {name=l49 lab=chopb}
C {lab_pin.sym} 2880 -20 0 1 {name=l50 lab=chop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -20 0 0 {name=MSI4N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3160 -20 0 1 {name=MSI4P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3020 -50 3140 -50 {lab=inn}
N 3020 10 3140 10 {lab=g2}
N 3080 -50 3080 -100 {lab=inn}
C {lab_pin.sym} 3080 -100 3 0 {name=l51 lab=inn}
N 3080 10 3080 60 {lab=g2}
C {lab_pin.sym} 3080 60 1 0 {name=l52 lab=g2}
C {lab_pin.sym} 3020 -20 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 3140 -20 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2980 -20 0 0 {name=l55 lab=chop}
C {lab_pin.sym} 3180 -20 0 1 {name=l56 lab=chopb}
T {input chopper: chop 0 puts inn on M1 (g1) and inp on M2 (g2), chop 1 the reverse.
lvt transmission gates: one of the two conducts over the 0.4 to 0.9 V input common
mode with 1.62 V of gate drive (at ss, -40 C the inputs sit at 0.86 V, where both
are weak, but no DC current flows: g1 and g2 follow va and vb within a few mV).
Small, for little charge injection} 2050 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 400 0 0 {name=MSO1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2170 370 2170 320 {lab=n0}
C {lab_pin.sym} 2170 320 3 0 {name=l57 lab=n0}
N 2170 430 2170 480 {lab=da}
C {lab_pin.sym} 2170 480 1 0 {name=l58 lab=da}
C {lab_pin.sym} 2170 400 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2130 400 0 0 {name=l60 lab=chop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 400 0 0 {name=MSO2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2470 370 2470 320 {lab=n1}
C {lab_pin.sym} 2470 320 3 0 {name=l61 lab=n1}
N 2470 430 2470 480 {lab=db}
C {lab_pin.sym} 2470 480 1 0 {name=l62 lab=db}
C {lab_pin.sym} 2470 400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2430 400 0 0 {name=l64 lab=chop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2750 400 0 0 {name=MSO3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2770 370 2770 320 {lab=n1}
C {lab_pin.sym} 2770 320 3 0 {name=l65 lab=n1}
N 2770 430 2770 480 {lab=da}
C {lab_pin.sym} 2770 480 1 0 {name=l66 lab=da}
C {lab_pin.sym} 2770 400 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2730 400 0 0 {name=l68 lab=chopb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3050 400 0 0 {name=MSO4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3070 370 3070 320 {lab=n0}
C {lab_pin.sym} 3070 320 3 0 {name=l69 lab=n0}
N 3070 430 3070 480 {lab=db}
C {lab_pin.sym} 3070 480 1 0 {name=l70 lab=db}
C {lab_pin.sym} 3070 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3030 400 0 0 {name=l72 lab=chopb}
T {output chopper: da (M1 with the load M3) and db (M2 with M4) go to the diode node n0
and the output n1, swapped by chop, so the pair and the mirror load change sides
together and the load's mismatch changes sign too. lvt transmission gates: a PMOS
alone lost the mirror's diode when da fell during the start-up kick (ss, -40 C,
1.62 V), and the core locked at five times its current; the NMOS holds it there.
No DC current flows through them (n0 holds only the mirror gates, n1 only M6's
gate and CC), so they set only a far pole with n0's gate load} 2050 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2290 400 0 1 {name=MSO1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2170 370 2270 370 {}
N 2170 430 2270 430 {}
C {lab_pin.sym} 2270 400 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2310 400 0 1 {name=l62 lab=chopb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2590 400 0 1 {name=MSO2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2470 370 2570 370 {}
N 2470 430 2570 430 {}
C {lab_pin.sym} 2570 400 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2610 400 0 1 {name=l64 lab=chopb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2890 400 0 1 {name=MSO3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2770 370 2870 370 {}
N 2770 430 2870 430 {}
C {lab_pin.sym} 2870 400 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2910 400 0 1 {name=l66 lab=chop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3190 400 0 1 {name=MSO4N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3070 370 3170 370 {}
N 3070 430 3170 430 {}
C {lab_pin.sym} 3170 400 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 3210 400 0 1 {name=l68 lab=chop}
