v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_startup: pulls vg down and kicks the op-amp bias while the core copy is low} -700 -720 0 0 0.4 0.4 {}
T {sn is high (weak pull-up wins) while icopy is below about 0.06 uA; then snb low turns on the bias kick into kb, and kg high the gentle kick on vg} -700 -670 0 0 0.25 0.25 {}
N -700 -540 1500 -540 {lab=vdd}
N -700 600 1500 600 {lab=vss}
C {iopin.sym} -700 -540 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 600 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 380 0 0 {name=p5 lab=icopy}
C {ipin.sym} -700 460 0 0 {name=p3 lab=pd}
C {iopin.sym} 1500 100 0 0 {name=p4 lab=vg}
C {opin.sym} 1500 60 0 0 {name=p6 lab=kb}
N -700 380 -220 380 {lab=icopy}
N -700 460 -420 460 {lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} -400 460 0 0 {name=MPI L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 430 -380 380 {lab=icopy}
N -380 460 -380 600 {lab=vss}
T {icopy to vss
in power-down} -370 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 460 0 1 {name=MD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -220 430 -220 380 {lab=icopy}
N -220 460 -220 600 {lab=vss}
N -180 460 -180 400 {lab=icopy}
N -180 400 -220 400 {lab=icopy}
T {diode on the core
copy (0.25 uA)} -330 310 0 0 0.2 0.2 {}
N -180 460 -180 540 {lab=icopy}
N -20 460 -20 540 {lab=icopy}
N 140 460 140 540 {lab=icopy}
N -180 540 140 540 {lab=icopy}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MS1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 460 20 600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 460 0 0 {name=MS2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 430 180 400 {lab=sn}
N 180 400 20 400 {lab=sn}
N 180 460 180 600 {lab=vss}
T {sense sinks 1 and 2 of 2: 2 x icopy
against the weak pull-up (0.12 uA)} 30 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MW1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 -480 -40 -480 {lab=vss}
N 20 -480 130 -480 {lab=vdd}
N 20 -450 20 -430 {lab=w1}
T {1 of 10} 150 -490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MW2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 -400 -40 -400 {lab=vss}
N 20 -400 130 -400 {lab=vdd}
N 20 -370 20 -350 {lab=w2}
T {2 of 10} 150 -410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MW3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 -320 -40 -320 {lab=vss}
N 20 -320 130 -320 {lab=vdd}
N 20 -290 20 -270 {lab=w3}
T {3 of 10} 150 -330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MW4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 -240 -40 -240 {lab=vss}
N 20 -240 130 -240 {lab=vdd}
N 20 -210 20 -190 {lab=w4}
T {4 of 10} 150 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MW5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 -160 -40 -160 {lab=vss}
N 20 -160 130 -160 {lab=vdd}
N 20 -130 20 -110 {lab=w5}
T {5 of 10} 150 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MW6 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 -80 -40 -80 {lab=vss}
N 20 -80 130 -80 {lab=vdd}
N 20 -50 20 -30 {lab=w6}
T {6 of 10} 150 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MW7 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 0 -40 0 {lab=vss}
N 20 0 130 0 {lab=vdd}
N 20 30 20 50 {lab=w7}
T {7 of 10} 150 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MW8 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 80 -40 80 {lab=vss}
N 20 80 130 80 {lab=vdd}
N 20 110 20 130 {lab=w8}
T {8 of 10} 150 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MW9 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 160 -40 160 {lab=vss}
N 20 160 130 160 {lab=vdd}
N 20 190 20 210 {lab=w9}
T {9 of 10} 150 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MW10 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 240 -40 240 {lab=vss}
N 20 240 130 240 {lab=vdd}
N 20 270 20 290 {lab=wb}
T {10 of 10} 150 230 0 0 0.18 0.18 {}
N 20 -540 20 -510 {lab=vdd}
N 130 -540 130 320 {lab=vdd}
N -40 -480 -40 340 {lab=vss}
C {lab_pin.sym} -40 340 0 0 {name=l1 lab=vss}
T {weak pull-up: 10 devices of
L = 8 in series, gates on vss,
about 0.12 uA} 210 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MWC L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -20 320 -40 320 {lab=vss}
N 20 320 130 320 {lab=vdd}
N 20 350 20 430 {lab=sn}
T {cascode: hides the stack's
capacitance from sn, so
the kick lets go fast} 150 300 0 0 0.2 0.2 {}
N 20 380 380 380 {lab=sn}
C {lab_wire.sym} 80 380 0 0 {name=l2 lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MV1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -540 420 270 {lab=vdd}
N 420 300 420 270 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MV2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 420 420 600 {lab=vss}
N 380 300 380 420 {lab=sn}
N 420 330 420 390 {lab=snb}
N 420 360 620 360 {lab=snb}
C {lab_wire.sym} 520 360 0 0 {name=l3 lab=snb}
T {inverter pair: a
clean on/off kick} 430 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=MV3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 660 -540 660 270 {lab=vdd}
N 660 300 660 270 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MV4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 420 660 600 {lab=vss}
N 620 300 620 420 {lab=snb}
N 660 330 660 390 {lab=kg}
N 660 360 1160 360 {lab=kg}
C {lab_wire.sym} 760 360 0 0 {name=l4 lab=kg}
T {inverter pair} 670 470 0 0 0.2 0.2 {}
N 620 0 620 300 {lab=snb}
N 620 0 760 0 {lab=snb}
C {sky130_fd_pr/pfet_01v8.sym} 780 -100 0 0 {name=MKB2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 -540 800 -130 {lab=vdd}
N 800 -100 800 -130 {lab=vdd}
C {lab_pin.sym} 760 -100 0 0 {name=l5 lab=pd}
N 800 -70 800 -30 {lab=kbs}
T {bias kick off
in power-down} 900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MKB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 0 890 0 {lab=vdd}
C {lab_pin.sym} 890 0 0 1 {name=l6 lab=vdd}
T {bias kick: about 2 uA into the
op-amp bias (kb), so the op-amp
itself pulls vg down} 940 -40 0 0 0.2 0.2 {}
N 800 30 800 60 {lab=kb}
N 800 60 1500 60 {lab=kb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MKa L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MKb L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MKc L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MK2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 130 1220 100 {lab=vg}
N 1220 100 1500 100 {lab=vg}
N 1220 190 1220 210 {lab=k2}
N 1220 270 1220 290 {lab=k3}
N 1220 350 1220 450 {lab=k1}
N 1220 510 1220 600 {lab=vss}
N 1180 160 1160 160 {lab=kg}
N 1180 240 1160 240 {lab=kg}
N 1180 320 1160 320 {lab=kg}
N 1160 160 1160 360 {lab=kg}
N 1220 160 1310 160 {lab=vss}
N 1220 240 1310 240 {lab=vss}
N 1220 320 1310 320 {lab=vss}
N 1220 480 1310 480 {lab=vss}
N 1310 160 1310 600 {lab=vss}
T {vg kick: 3 devices of L = 8
in series, about 1.8 uA in all,
gentle, so it does not wind
the op-amp up} 1330 180 0 0 0.2 0.2 {}
T {kick stack, off
in power-down} 1330 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 420 1020 390 {lab=vdd}
N 1020 390 1020 370 {lab=vdd}
C {lab_pin.sym} 1020 370 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 520 1020 600 {lab=vss}
N 980 420 980 520 {lab=pd}
N 960 470 980 470 {lab=pd}
C {lab_pin.sym} 960 470 0 0 {name=l8 lab=pd}
N 1020 450 1020 490 {lab=pdb}
N 1020 480 1180 480 {lab=pdb}
T {pd inverter} 880 540 0 0 0.2 0.2 {}
N 1160 160 1160 110 {lab=kg}
C {opin.sym} 1160 110 3 0 {name=p7 lab=kg}
T {no hold-off: the kick follows the core copy alone, so the
core's zero-current state is no DC point; running, the sinks
carry about four times the pull-up and sn sits near vss} 700 120 0 0 0.2 0.2 {}
