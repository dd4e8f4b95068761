v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_opamp: two-stage Miller op-amp of the core loop, lvt NMOS pair, biased from a core copy} -900 -680 0 0 0.4 0.4 {}
T {inp = vb, inn = va, out = vg: mirror-loaded pair, PMOS second stage M6 with sink M7, Miller CC with zero resistor RZ; M7's gate filtered} -900 -630 0 0 0.25 0.25 {}
N -900 -440 1600 -440 {lab=vdd}
N -900 700 1600 700 {lab=vss}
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
N -700 -480 1160 -480 {lab=pdb}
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
N -900 -60 80 -60 {lab=inn}
T {input pair, lvt for 0.45 V
common mode, large area
for sigma(Vos)} -120 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=M2 L=5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -60 510 -60 {lab=vss}
C {lab_pin.sym} 510 -60 0 1 {name=l7 lab=vss}
N -900 -110 360 -110 {lab=inp}
N 360 -110 360 -60 {lab=inp}
N 360 -60 380 -60 {lab=inp}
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
N 120 -220 120 -90 {lab=n0}
C {lab_wire.sym} 120 -150 0 1 {name=l9 lab=n0}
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
N 120 -170 270 -170 {lab=n0}
N 420 -220 420 -90 {lab=n1}
N 420 -190 760 -190 {lab=n1}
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
in power-down} 1030 -210 0 0 0.2 0.2 {}
N 470 -190 470 -120 {lab=n1}
N 470 -120 530 -120 {lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -120 3 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 590 -120 670 -120 {lab=nz}
C {lab_wire.sym} 640 -120 0 0 {name=l16 lab=nz}
C {sky130_fd_pr/res_high_po.sym} 700 -120 1 0 {name=RZ W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
N 730 -120 820 -120 {lab=out}
C {lab_pin.sym} 700 -140 0 1 {name=l12 lab=vss}
T {CC: Miller, about 0.5 pF:
crossover near 1 MHz} 840 -170 0 0 0.2 0.2 {}
T {RZ: Miller zero, about 120 kOhm:
PM 63 to 80 deg (loop bench)} 840 -110 0 0 0.2 0.2 {}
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
N 780 640 1330 640 {lab=m7g}
C {lab_wire.sym} 900 640 0 0 {name=l13 lab=m7g}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MRF1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MRF2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=MRF3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MRF4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MRF5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 90 1220 40 {lab=ibias}
N 1220 150 1220 170 {lab=mf1}
N 1220 230 1220 250 {lab=mf2}
N 1220 310 1220 330 {lab=mf3}
N 1220 390 1220 410 {lab=mf4}
N 1220 470 1220 640 {lab=m7g}
N 1180 120 1160 120 {lab=pdb}
N 1180 200 1160 200 {lab=pdb}
N 1180 280 1160 280 {lab=pdb}
N 1180 360 1160 360 {lab=pdb}
N 1180 440 1160 440 {lab=pdb}
N 1160 -480 1160 440 {lab=pdb}
N 1220 120 1300 120 {lab=vss}
N 1220 200 1300 200 {lab=vss}
N 1220 280 1300 280 {lab=vss}
N 1220 360 1300 360 {lab=vss}
N 1220 440 1300 440 {lab=vss}
N 1300 120 1300 470 {lab=vss}
C {lab_pin.sym} 1300 470 0 1 {name=l14 lab=vss}
T {filter R (triode), 5 devices: ibias
follows vg, and a fast path from
ibias to out is positive feedback} 1320 130 0 0 0.2 0.2 {}
T {MRF1 to MRF5 in series} 1320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 560 0 0 {name=MCF L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1330 560 1330 640 {lab=m7g}
N 1370 530 1370 700 {lab=vss}
T {filter C (MOS): with the filter R
keeps the ibias-to-M7 path (positive
feedback) out of the crossover region} 1380 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MP6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 410 1520 390 {lab=m7g}
N 1520 390 1460 390 {lab=m7g}
N 1460 390 1460 500 {lab=m7g}
N 1220 500 1460 500 {lab=m7g}
N 1520 440 1520 700 {lab=vss}
C {lab_pin.sym} 1480 440 0 0 {name=l15 lab=pd}
T {m7g to vss
in power-down} 1530 470 0 0 0.2 0.2 {}
