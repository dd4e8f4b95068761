v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_bias: cascoded PTAT copies, cascode bias vc, rdy timer} -700 -760 0 0 0.4 0.4 {}
T {Each copy is a mirror unit on vg with a cascode on vc. rdy: once veb is up (h low), CT charges with I_t and rdy rises when t passes tr = I_r RT, after CT RT I_r / I_t: vdd drops out, and the PTAT current nearly so.} -700 -710 0 0 0.25 0.25 {}
N -700 -480 3800 -480 {lab=vdd}
N -700 560 3800 560 {lab=vss}
C {iopin.sym} -700 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 560 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -330 0 0 {name=p4 lab=vg}
C {ipin.sym} -700 -40 0 0 {name=p3 lab=pd}
C {opin.sym} -300 -160 0 1 {name=p14 lab=vc}
N -300 -330 3300 -330 {lab=vg}
N -300 -160 3300 -160 {lab=vc}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -480 -480 -480 -130 {lab=vdd}
N -480 -100 -480 -130 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 20 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 20 -480 560 {lab=vss}
N -520 -100 -520 20 {lab=pd}
N -700 -40 -520 -40 {lab=pd}
N -480 -70 -480 -10 {lab=pdb}
N -480 -40 -400 -40 {lab=pdb}
N -400 100 -400 -540 {lab=pdb}
N -400 -540 3430 -540 {lab=pdb}
C {lab_wire.sym} -300 -540 0 0 {name=l1 lab=pdb}
T {pd inverter} -640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -230 0 0 {name=MPVC L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 -480 -180 -260 {lab=vdd}
N -180 -230 -180 -260 {lab=vdd}
N -180 -200 -180 -160 {lab=vc}
N -400 -230 -220 -230 {lab=pdb}
T {vc to vdd in power-down: every
cascode off, so each off mirror is
a stack of two (lvt leaks at 125 C)} -330 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MMvc L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -480 20 -430 {lab=vdd}
N 20 -400 20 -430 {lab=vdd}
N -20 -400 -20 -330 {lab=vg}
N 20 -370 20 -260 {lab=svc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -230 0 0 {name=MCvc L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -230 110 -230 {lab=vdd}
C {lab_pin.sym} 110 -230 0 1 {name=lbvc lab=vdd}
N -20 -230 -20 -160 {lab=vc}
T {cascode bias 0.5 uA} 30 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MMth1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 -480 220 -430 {lab=vdd}
N 220 -400 220 -430 {lab=vdd}
N 180 -400 180 -330 {lab=vg}
N 220 -370 220 -260 {lab=sth1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -230 0 0 {name=MCth1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 -230 310 -230 {lab=vdd}
C {lab_pin.sym} 310 -230 0 1 {name=lbth1 lab=vdd}
N 180 -230 180 -160 {lab=vc}
T {ith unit 1 of 2, 1 uA;
W 2 L 4 as the core units
(ith, ia, ib set the period)} 230 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MMth2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -480 420 -430 {lab=vdd}
N 420 -400 420 -430 {lab=vdd}
N 380 -400 380 -330 {lab=vg}
N 420 -370 420 -260 {lab=sth2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -230 0 0 {name=MCth2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -230 510 -230 {lab=vdd}
C {lab_pin.sym} 510 -230 0 1 {name=lbth2 lab=vdd}
N 380 -230 380 -160 {lab=vc}
T {ith unit 2 of 2: two core
units, so ith stays the
core current at any vdd} 430 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MMa L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -480 620 -430 {lab=vdd}
N 620 -400 620 -430 {lab=vdd}
N 580 -400 580 -330 {lab=vg}
N 620 -370 620 -260 {lab=sa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -230 0 0 {name=MCa L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -230 710 -230 {lab=vdd}
C {lab_pin.sym} 710 -230 0 1 {name=lba lab=vdd}
N 580 -230 580 -160 {lab=vc}
T {ia 1 uA, one core unit:
another width drifts in
ratio as V_DS follows vdd} 630 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MMb L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -480 820 -430 {lab=vdd}
N 820 -400 820 -430 {lab=vdd}
N 780 -400 780 -330 {lab=vg}
N 820 -370 820 -260 {lab=sb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -230 0 0 {name=MCb L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -230 910 -230 {lab=vdd}
C {lab_pin.sym} 910 -230 0 1 {name=lbb lab=vdd}
N 780 -230 780 -160 {lab=vc}
T {ib 1 uA, one core unit} 830 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MMop L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -480 1020 -430 {lab=vdd}
N 1020 -400 1020 -430 {lab=vdd}
N 980 -400 980 -330 {lab=vg}
N 1020 -370 1020 -260 {lab=sop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -230 0 0 {name=MCop L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -230 1110 -230 {lab=vdd}
C {lab_pin.sym} 1110 -230 0 1 {name=lbop lab=vdd}
N 980 -230 980 -160 {lab=vc}
T {iop 1 uA} 1030 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MMca L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -480 1220 -430 {lab=vdd}
N 1220 -400 1220 -430 {lab=vdd}
N 1180 -400 1180 -330 {lab=vg}
N 1220 -370 1220 -260 {lab=sca}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -230 0 0 {name=MCca L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -230 1310 -230 {lab=vdd}
C {lab_pin.sym} 1310 -230 0 1 {name=lbca lab=vdd}
N 1180 -230 1180 -160 {lab=vc}
T {icmpa 2 uA} 1230 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MMcb L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1420 -480 1420 -430 {lab=vdd}
N 1420 -400 1420 -430 {lab=vdd}
N 1380 -400 1380 -330 {lab=vg}
N 1420 -370 1420 -260 {lab=scb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -230 0 0 {name=MCcb L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1420 -230 1510 -230 {lab=vdd}
C {lab_pin.sym} 1510 -230 0 1 {name=lbcb lab=vdd}
N 1380 -230 1380 -160 {lab=vc}
T {icmpb 2 uA} 1430 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=MMcp L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1620 -480 1620 -430 {lab=vdd}
N 1620 -400 1620 -430 {lab=vdd}
N 1580 -400 1580 -330 {lab=vg}
N 1620 -370 1620 -260 {lab=scp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -230 0 0 {name=MCcp L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1620 -230 1710 -230 {lab=vdd}
C {lab_pin.sym} 1710 -230 0 1 {name=lbcp lab=vdd}
N 1580 -230 1580 -160 {lab=vc}
T {icopy 0.25 uA} 1630 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -400 0 0 {name=MMh L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1920 -480 1920 -430 {lab=vdd}
N 1920 -400 1920 -430 {lab=vdd}
N 1880 -400 1880 -330 {lab=vg}
N 1920 -370 1920 -260 {lab=sh}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -230 0 0 {name=MCh L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1920 -230 2010 -230 {lab=vdd}
C {lab_pin.sym} 2010 -230 0 1 {name=lbh lab=vdd}
N 1880 -230 1880 -160 {lab=vc}
T {veb detector pull-up
about 0.1 uA, L 8: h falls
at 87 to 93 % of veb hot} 1930 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=MMt L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2220 -480 2220 -430 {lab=vdd}
N 2220 -400 2220 -430 {lab=vdd}
N 2180 -400 2180 -330 {lab=vg}
N 2220 -370 2220 -260 {lab=st}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -230 0 0 {name=MCt L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2220 -230 2310 -230 {lab=vdd}
C {lab_pin.sym} 2310 -230 0 1 {name=lbt lab=vdd}
N 2180 -230 2180 -160 {lab=vc}
T {timer charge I_t 0.1 uA} 2230 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -400 0 0 {name=MMr L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2520 -480 2520 -430 {lab=vdd}
N 2520 -400 2520 -430 {lab=vdd}
N 2480 -400 2480 -330 {lab=vg}
N 2520 -370 2520 -260 {lab=sr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -230 0 0 {name=MCr L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2520 -230 2610 -230 {lab=vdd}
C {lab_pin.sym} 2610 -230 0 1 {name=lbr lab=vdd}
N 2480 -230 2480 -160 {lab=vc}
T {timer reference I_r about
1 uA (tt), small gate:
every copy loads vg} 2530 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -400 0 0 {name=MMk L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2820 -480 2820 -430 {lab=vdd}
N 2820 -400 2820 -430 {lab=vdd}
N 2780 -400 2780 -330 {lab=vg}
N 2820 -370 2820 -200 {lab=ks}
T {comparator tail about
0.4 uA, short L; no
cascode: ks stays in
range at 125 C, 1.62 V} 2830 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -400 0 0 {name=MMr1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3320 -480 3320 -430 {lab=vdd}
N 3320 -400 3320 -430 {lab=vdd}
N 3280 -400 3280 -330 {lab=vg}
N 3320 -370 3320 -260 {lab=sr1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -230 0 0 {name=MCr1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3320 -230 3410 -230 {lab=vdd}
C {lab_pin.sym} 3410 -230 0 1 {name=lbr1 lab=vdd}
N 3280 -230 3280 -160 {lab=vc}
T {gain stage pull-up
about 0.4 uA, short L} 3330 -150 0 0 0.18 0.18 {}
N 20 -200 20 -160 {lab=vc}
N 20 -160 20 -30 {lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MVC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 0 -20 -60 {lab=vc}
N -20 -60 20 -60 {lab=vc}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l2 lab=vss}
N 20 30 20 70 {lab=vcs}
T {vc = V_GS of a wide
lvt diode, near V_T} -170 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MVCS L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 100 20 560 {lab=vss}
N -400 100 -20 100 {lab=pdb}
T {diode foot, off in power-down
(wide: a few mV drop)} 30 140 0 0 0.18 0.18 {}
N 220 -200 220 -100 {lab=ith}
N 420 -200 420 -100 {lab=ith}
N 220 -100 420 -100 {lab=ith}
N 320 -100 320 -60 {lab=ith}
C {opin.sym} 320 -60 1 0 {name=p6 lab=ith}
N 620 -200 620 -60 {lab=ia}
C {opin.sym} 620 -60 1 0 {name=p7 lab=ia}
N 820 -200 820 -60 {lab=ib}
C {opin.sym} 820 -60 1 0 {name=p8 lab=ib}
N 1020 -200 1020 -60 {lab=iop}
C {opin.sym} 1020 -60 1 0 {name=p9 lab=iop}
N 1220 -200 1220 -60 {lab=icmpa}
C {opin.sym} 1220 -60 1 0 {name=p10 lab=icmpa}
N 1420 -200 1420 -60 {lab=icmpb}
C {opin.sym} 1420 -60 1 0 {name=p11 lab=icmpb}
N 1620 -200 1620 -60 {lab=icopy}
C {opin.sym} 1620 -60 1 0 {name=p12 lab=icopy}
N 1920 -200 1920 70 {lab=h}
C {lab_wire.sym} 1920 -80 0 1 {name=l3 lab=h}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 0 0 {name=MV L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1920 100 1920 560 {lab=vss}
C {ipin.sym} 1820 100 0 0 {name=p5 lab=veb}
N 1820 100 1880 100 {lab=veb}
T {veb detector, W 4: at
fs, 125 C, W 1 sank no more
than the 0.6 uA pull-up at
the settled veb (0.517 V)} 1930 140 0 0 0.18 0.18 {}
N 1920 0 2140 0 {lab=h}
N 2220 -200 2220 220 {lab=t}
C {lab_wire.sym} 2220 -80 0 1 {name=l5 lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 2160 150 0 0 {name=MHT L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 0 2140 150 {lab=h}
N 2180 120 2180 60 {lab=t}
N 2180 60 2220 60 {lab=t}
N 2180 150 2180 560 {lab=vss}
T {holds the timer at 0
until veb is up} 2060 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=MPT L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 120 2320 60 {lab=t}
N 2320 60 2220 60 {lab=t}
N 2320 150 2320 560 {lab=vss}
C {lab_pin.sym} 2280 150 0 0 {name=l6 lab=pd}
T {timer to vss in
power-down} 2330 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 250 0 0 {name=CT model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
N 2220 280 2220 560 {lab=vss}
T {CT: timer capacitor, about 1.6 pF: rdy
2.4 to 6.9 us after run over the 40
crossings (osc bench start-up)} 2230 380 0 0 0.18 0.18 {}
N 2520 -200 2520 70 {lab=tr}
C {lab_wire.sym} 2520 -80 0 1 {name=l7 lab=tr}
C {sky130_fd_pr/res_high_po.sym} 2520 100 0 0 {name=RTa W=0.35 L=51 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2520 180 0 0 {name=RTb W=0.35 L=51 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2520 260 0 0 {name=RTc W=0.35 L=51 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2520 340 0 0 {name=RTd W=0.35 L=51 model=res_high_po spiceprefix=X mult=1}
N 2520 130 2520 150 {lab=rt1}
N 2520 210 2520 230 {lab=rt2}
N 2520 290 2520 310 {lab=rt3}
N 2520 370 2520 560 {lab=vss}
N 2500 100 2480 100 {lab=vss}
N 2500 180 2480 180 {lab=vss}
N 2500 260 2480 260 {lab=vss}
N 2500 340 2480 340 {lab=vss}
N 2480 100 2480 560 {lab=vss}
T {RT: 4 units in series,
about 205 kOhm: tr 0.12 V
(ss, -40 C), 0.21 V (tt) to
0.32 V (ff, 125 C), low
enough for the PMOS pair} 2540 400 0 0 0.18 0.18 {}
N 2820 -200 2820 0 {lab=ks}
N 2720 0 2940 0 {lab=ks}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 60 0 0 {name=MK1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2720 30 2720 0 {lab=ks}
N 2720 60 2810 60 {lab=vdd}
C {lab_pin.sym} 2810 60 0 1 {name=l8 lab=vdd}
N 2220 -40 2660 -40 {lab=t}
N 2660 -40 2660 60 {lab=t}
N 2660 60 2680 60 {lab=t}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 60 0 0 {name=MK2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2940 30 2940 0 {lab=ks}
N 2940 60 3030 60 {lab=vdd}
C {lab_pin.sym} 3030 60 0 1 {name=l9 lab=vdd}
N 2520 -20 2870 -20 {lab=tr}
N 2870 -20 2870 60 {lab=tr}
N 2870 60 2900 60 {lab=tr}
T {timer comparator pair, lvt
PMOS: inputs at 0.12 to 0.33 V;
MK1 twice MK2: kb stays low
while t and tr are both near 0} 2735 100 0 0 0.18 0.18 {}
N 2720 90 2720 170 {lab=ka}
C {sky130_fd_pr/nfet_01v8.sym} 2740 200 0 1 {name=MK3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 200 2720 560 {lab=vss}
N 2760 200 2760 140 {lab=ka}
N 2760 140 2720 140 {lab=ka}
N 2760 200 2900 200 {lab=ka}
T {load diode} 2600 240 0 0 0.18 0.18 {}
N 2940 90 2940 170 {lab=kb}
C {sky130_fd_pr/nfet_01v8.sym} 2920 200 0 0 {name=MK4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2940 200 2940 560 {lab=vss}
T {load mirror: kb high
once t passes tr} 2950 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 320 0 0 {name=MPK L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3080 290 3080 130 {lab=kb}
N 2940 130 3200 130 {lab=kb}
N 3080 320 3080 560 {lab=vss}
C {lab_pin.sym} 3040 320 0 0 {name=l10 lab=pd}
T {kb to vss in
power-down} 3090 360 0 0 0.18 0.18 {}
N 3320 -200 3320 120 {lab=r1}
C {lab_wire.sym} 3320 -80 0 1 {name=l11 lab=r1}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3320 150 3320 560 {lab=vss}
N 3200 130 3200 150 {lab=kb}
N 3200 150 3280 150 {lab=kb}
T {gain stage: kb swings only to
the tail, so an NMOS against the
0.4 uA pull-up makes it full swing} 3330 400 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -300 0 0 {name=MPR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3470 -480 3470 -330 {lab=vdd}
N 3470 -300 3470 -330 {lab=vdd}
N 3470 -270 3470 -100 {lab=r1}
N 3470 -100 3320 -100 {lab=r1}
N 3430 -540 3430 -300 {lab=pdb}
T {r1 to vdd in
power-down: rdy low} 3480 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MR3 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -480 3620 -30 {lab=vdd}
N 3620 0 3620 -30 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 120 0 0 {name=MR4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 120 3620 560 {lab=vss}
N 3580 0 3580 120 {lab=r1}
N 3320 60 3580 60 {lab=r1}
N 3620 30 3620 90 {lab=rdy}
N 3620 60 3780 60 {lab=rdy}
C {opin.sym} 3780 60 0 0 {name=p13 lab=rdy}
T {output inverter, L 0.5:
low leakage at 125 C} 3630 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -60 0 0 {name=MPH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2080 -60 2080 -90 {lab=vdd}
C {lab_pin.sym} 2080 -90 0 1 {name=l4 lab=vdd}
N 2080 -30 2080 0 {lab=h}
N 2040 -60 2040 -540 {lab=pdb}
T {MPH: h to vdd in power-down,
so the timer is held at 0
from wake until veb is up} 1930 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 150 0 1 {name=MRL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3480 120 3480 60 {lab=r1}
N 3480 150 3440 150 {lab=vss}
C {lab_pin.sym} 3440 150 0 0 {name=l12 lab=vss}
N 3480 180 3480 220 {lab=rl}
C {sky130_fd_pr/nfet_01v8.sym} 3500 250 0 1 {name=MRL2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3480 250 3480 560 {lab=vss}
N 3430 -540 3560 -540 {lab=pdb}
N 3560 -540 3560 250 {lab=pdb}
N 3560 250 3520 250 {lab=pdb}
N 3700 60 3700 210 {lab=rdy}
N 3700 210 3540 210 {lab=rdy}
N 3540 210 3540 150 {lab=rdy}
N 3540 150 3520 150 {lab=rdy}
T {rdy hold: once rdy is high r1 stays low
until pd; MRL2 opens it in pd, so no
operating point can start with rdy high} 3580 300 0 0 0.18 0.18 {}
