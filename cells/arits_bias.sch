v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_bias: cascoded PTAT copies, cascode bias vc, rdy timer} -700 -1200 0 0 0.4 0.4 {}
T {Each copy is a count of a unit (a W 2 L 4 lvt PMOS on vg over its own 180 kOhm R_S) with a cascode on vc; less than one unit is whole units in series. The ratio-critical copies ith, ia and ib use the core's W 4 L 8 unit (same W/L, four times the area). rdy: once veb is up (h low), CT charges with I_t and rdy rises when t passes tr = I_r RT, after CT RT I_r / I_t: vdd drops out, and the PTAT current nearly so.} -700 -1150 0 0 0.25 0.25 {}
N -700 -1040 5000 -1040 {lab=vdd}
N -700 560 5000 560 {lab=vss}
C {iopin.sym} -700 -1040 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 560 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -330 0 0 {name=p4 lab=vg}
C {ipin.sym} -700 -40 0 0 {name=p3 lab=pd}
C {opin.sym} -300 -160 0 1 {name=p14 lab=vc}
N -300 -330 3980 -330 {lab=vg}
N -300 -160 4500 -160 {lab=vc}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -480 -1040 -480 -130 {lab=vdd}
N -480 -100 -480 -130 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 20 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 20 -480 560 {lab=vss}
N -520 -100 -520 20 {lab=pd}
N -700 -40 -520 -40 {lab=pd}
N -480 -70 -480 -10 {lab=pdb}
N -480 -40 -400 -40 {lab=pdb}
N -400 100 -400 -230 {lab=pdb}
C {lab_pin.sym} -400 -230 0 0 {name=l1 lab=pdb}
T {pd inverter} -640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -230 0 0 {name=MPVC L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 -1040 -180 -260 {lab=vdd}
N -180 -230 -180 -260 {lab=vdd}
N -180 -200 -180 -160 {lab=vc}
N -400 -230 -220 -230 {lab=pdb}
T {vc to vdd in power-down: every
cascode off, so each off mirror is
a stack of two (lvt leaks at 125 C)} -330 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MMvc L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 -490 0 1 {name=RSvc W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 20 -1040 20 -520 {lab=vdd}
N 40 -490 90 -490 {lab=vdd}
C {lab_pin.sym} 90 -490 0 1 {name=lu1 lab=vdd}
N 20 -460 20 -430 {lab=rvc}
N 20 -400 90 -400 {lab=vdd}
C {lab_pin.sym} 90 -400 0 1 {name=lu2 lab=vdd}
N -20 -400 -20 -330 {lab=vg}
N 20 -370 20 -30 {lab=vcg}
T {vc replica: one unit} 110 -350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MMth1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 620 -490 0 1 {name=RSth1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 620 -1040 620 -520 {lab=vdd}
N 640 -490 690 -490 {lab=vdd}
C {lab_pin.sym} 690 -490 0 1 {name=lu3 lab=vdd}
N 620 -460 620 -430 {lab=rth1}
N 620 -400 690 -400 {lab=vdd}
C {lab_pin.sym} 690 -400 0 1 {name=lu4 lab=vdd}
N 580 -400 580 -330 {lab=vg}
N 620 -370 620 -260 {lab=sth1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -230 0 0 {name=MCth1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -230 710 -230 {lab=vdd}
C {lab_pin.sym} 710 -230 0 1 {name=lbth1 lab=vdd}
N 580 -230 580 -160 {lab=vc}
T {ith unit 1 of 2, 1 uA:
a core unit, W 4 L 8 over
its own R_S: ratio-critical,
four times the area of the
other copies' W 2 L 4} 630 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MMth2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 820 -490 0 1 {name=RSth2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 820 -1040 820 -520 {lab=vdd}
N 840 -490 890 -490 {lab=vdd}
C {lab_pin.sym} 890 -490 0 1 {name=lu5 lab=vdd}
N 820 -460 820 -430 {lab=rth2}
N 820 -400 890 -400 {lab=vdd}
C {lab_pin.sym} 890 -400 0 1 {name=lu6 lab=vdd}
N 780 -400 780 -330 {lab=vg}
N 820 -370 820 -260 {lab=sth2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -230 0 0 {name=MCth2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -230 910 -230 {lab=vdd}
C {lab_pin.sym} 910 -230 0 1 {name=lbth2 lab=vdd}
N 780 -230 780 -160 {lab=vc}
T {ith unit 2 of 2: two
units, so ith stays the
core current at any vdd} 830 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MMa L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1020 -490 0 1 {name=RSa W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 1020 -1040 1020 -520 {lab=vdd}
N 1040 -490 1090 -490 {lab=vdd}
C {lab_pin.sym} 1090 -490 0 1 {name=lu7 lab=vdd}
N 1020 -460 1020 -430 {lab=ra}
N 1020 -400 1090 -400 {lab=vdd}
C {lab_pin.sym} 1090 -400 0 1 {name=lu8 lab=vdd}
N 980 -400 980 -330 {lab=vg}
N 1020 -370 1020 -260 {lab=sa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -230 0 0 {name=MCa L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -230 1110 -230 {lab=vdd}
C {lab_pin.sym} 1110 -230 0 1 {name=lba lab=vdd}
N 980 -230 980 -160 {lab=vc}
T {ia 1 uA, one core unit,
W 4 L 8: another shape drifts
in ratio over process and T} 1030 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MMb L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1220 -490 0 1 {name=RSb W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 1220 -1040 1220 -520 {lab=vdd}
N 1240 -490 1290 -490 {lab=vdd}
C {lab_pin.sym} 1290 -490 0 1 {name=lu9 lab=vdd}
N 1220 -460 1220 -430 {lab=rb}
N 1220 -400 1290 -400 {lab=vdd}
C {lab_pin.sym} 1290 -400 0 1 {name=lu10 lab=vdd}
N 1180 -400 1180 -330 {lab=vg}
N 1220 -370 1220 -260 {lab=sb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -230 0 0 {name=MCb L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -230 1310 -230 {lab=vdd}
C {lab_pin.sym} 1310 -230 0 1 {name=lbb lab=vdd}
N 1180 -230 1180 -160 {lab=vc}
T {ib 1 uA, one core unit, W 4 L 8} 1230 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MMop L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1420 -490 0 1 {name=RSop W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 1420 -1040 1420 -520 {lab=vdd}
N 1440 -490 1490 -490 {lab=vdd}
C {lab_pin.sym} 1490 -490 0 1 {name=lu11 lab=vdd}
N 1420 -460 1420 -430 {lab=rop}
N 1420 -400 1490 -400 {lab=vdd}
C {lab_pin.sym} 1490 -400 0 1 {name=lu12 lab=vdd}
N 1380 -400 1380 -330 {lab=vg}
N 1420 -370 1420 -260 {lab=sop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -230 0 0 {name=MCop L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1420 -230 1510 -230 {lab=vdd}
C {lab_pin.sym} 1510 -230 0 1 {name=lbop lab=vdd}
N 1380 -230 1380 -160 {lab=vc}
T {iop 1 uA, one unit} 1430 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=MMca1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1620 -490 0 1 {name=RSca1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 1620 -1040 1620 -520 {lab=vdd}
N 1640 -490 1690 -490 {lab=vdd}
C {lab_pin.sym} 1690 -490 0 1 {name=lu13 lab=vdd}
N 1620 -460 1620 -430 {lab=rca1}
N 1620 -400 1690 -400 {lab=vdd}
C {lab_pin.sym} 1690 -400 0 1 {name=lu14 lab=vdd}
N 1580 -400 1580 -330 {lab=vg}
N 1620 -370 1620 -260 {lab=sca}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -230 0 0 {name=MCca L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1620 -230 1710 -230 {lab=vdd}
C {lab_pin.sym} 1710 -230 0 1 {name=lbca lab=vdd}
N 1580 -230 1580 -160 {lab=vc}
T {icmpa 2 uA: two units in
parallel, one cascode} 1630 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=MMcb1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2020 -490 0 1 {name=RScb1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2020 -1040 2020 -520 {lab=vdd}
N 2040 -490 2090 -490 {lab=vdd}
C {lab_pin.sym} 2090 -490 0 1 {name=lu15 lab=vdd}
N 2020 -460 2020 -430 {lab=rcb1}
N 2020 -400 2090 -400 {lab=vdd}
C {lab_pin.sym} 2090 -400 0 1 {name=lu16 lab=vdd}
N 1980 -400 1980 -330 {lab=vg}
N 2020 -370 2020 -260 {lab=scb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -230 0 0 {name=MCcb L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2020 -230 2110 -230 {lab=vdd}
C {lab_pin.sym} 2110 -230 0 1 {name=lbcb lab=vdd}
N 1980 -230 1980 -160 {lab=vc}
T {icmpb 2 uA: two units} 2030 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=MMcp4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2420 -400 2490 -400 {lab=vdd}
C {lab_pin.sym} 2490 -400 0 1 {name=lu27 lab=vdd}
N 2380 -400 2380 -330 {lab=vg}
N 2420 -370 2420 -260 {lab=scp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -230 0 0 {name=MCcp L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2420 -230 2510 -230 {lab=vdd}
C {lab_pin.sym} 2510 -230 0 1 {name=lbcp lab=vdd}
N 2380 -230 2380 -160 {lab=vc}
T {icopy 0.25 uA: four
units in series, their
R_S on top, so the stack
is one unit of 4 L, 4 R_S} 2430 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -400 0 0 {name=MMh4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2720 -400 2790 -400 {lab=vdd}
C {lab_pin.sym} 2790 -400 0 1 {name=lu35 lab=vdd}
N 2680 -400 2680 -330 {lab=vg}
N 2720 -370 2720 -260 {lab=sh}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -230 0 0 {name=MCh L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2720 -230 2810 -230 {lab=vdd}
C {lab_pin.sym} 2810 -230 0 1 {name=lbh lab=vdd}
N 2680 -230 2680 -160 {lab=vc}
T {veb detector pull-up
0.25 uA, four units in
series (R19)} 2730 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -400 0 0 {name=MMt4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3020 -400 3090 -400 {lab=vdd}
C {lab_pin.sym} 3090 -400 0 1 {name=lu43 lab=vdd}
N 2980 -400 2980 -330 {lab=vg}
N 3020 -370 3020 -260 {lab=st}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -230 0 0 {name=MCt L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3020 -230 3110 -230 {lab=vdd}
C {lab_pin.sym} 3110 -230 0 1 {name=lbt lab=vdd}
N 2980 -230 2980 -160 {lab=vc}
T {timer charge I_t
0.25 uA, four units
in series} 3030 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -400 0 0 {name=MMr1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3520 -490 0 1 {name=RSr1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 3520 -1040 3520 -520 {lab=vdd}
N 3540 -490 3590 -490 {lab=vdd}
C {lab_pin.sym} 3590 -490 0 1 {name=lu17 lab=vdd}
N 3520 -460 3520 -430 {lab=rr1}
N 3520 -400 3590 -400 {lab=vdd}
C {lab_pin.sym} 3590 -400 0 1 {name=lu18 lab=vdd}
N 3480 -400 3480 -330 {lab=vg}
N 3520 -370 3520 -260 {lab=sr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -230 0 0 {name=MCr L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3520 -230 3610 -230 {lab=vdd}
C {lab_pin.sym} 3610 -230 0 1 {name=lbr lab=vdd}
N 3480 -230 3480 -160 {lab=vc}
T {timer reference I_r
2 uA, two units: rdy
after 8 CT RT} 3530 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -400 0 0 {name=MMk L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4020 -490 0 1 {name=RSk W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 4020 -1040 4020 -520 {lab=vdd}
N 4040 -490 4090 -490 {lab=vdd}
C {lab_pin.sym} 4090 -490 0 1 {name=lu19 lab=vdd}
N 4020 -460 4020 -430 {lab=rk}
N 4020 -400 4090 -400 {lab=vdd}
C {lab_pin.sym} 4090 -400 0 1 {name=lu20 lab=vdd}
N 3980 -400 3980 -330 {lab=vg}
N 4020 -370 4020 -200 {lab=ks}
T {comparator tail 1 uA,
one unit; no cascode:
ks stays in range at
125 C, 1.62 V} 4030 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -400 0 0 {name=MPU L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4520 -1040 4520 -430 {lab=vdd}
N 4520 -400 4590 -400 {lab=vdd}
C {lab_pin.sym} 4590 -400 0 1 {name=lu55 lab=vdd}
C {lab_pin.sym} 4480 -400 0 0 {name=l17 lab=vss}
N 4520 -370 4520 -260 {lab=sr1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -230 0 0 {name=MCr1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4520 -230 4610 -230 {lab=vdd}
C {lab_pin.sym} 4610 -230 0 1 {name=lbr1 lab=vdd}
N 4480 -230 4480 -160 {lab=vc}
T {gain stage pull-up, off vg:
a copy here went from triode to
saturation as r1 fell at rdy and
kicked the core 0.6 % (ff); gate
on vss, 0.3 to 2 uA} 4530 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MVC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 0 -20 -60 {lab=vcg}
N -20 -60 20 -60 {lab=vcg}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l2 lab=vss}
N 20 30 20 70 {lab=vcs}
T {vcg: the replica's
current in a diode} -170 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MVCS L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 100 20 560 {lab=vss}
N -400 100 -20 100 {lab=pdb}
T {diode foot, off in power-down
(wide: a few mV drop)} 30 140 0 0 0.18 0.18 {}
N 620 -200 620 -100 {lab=ith}
N 820 -200 820 -100 {lab=ith}
N 620 -100 820 -100 {lab=ith}
N 720 -100 720 -60 {lab=ith}
C {opin.sym} 720 -60 1 0 {name=p6 lab=ith}
N 1020 -200 1020 -60 {lab=ia}
C {opin.sym} 1020 -60 1 0 {name=p7 lab=ia}
N 1220 -200 1220 -60 {lab=ib}
C {opin.sym} 1220 -60 1 0 {name=p8 lab=ib}
N 1420 -200 1420 -60 {lab=iop}
C {opin.sym} 1420 -60 1 0 {name=p9 lab=iop}
N 1620 -200 1620 -60 {lab=icmpa}
C {opin.sym} 1620 -60 1 0 {name=p10 lab=icmpa}
N 2020 -200 2020 -60 {lab=icmpb}
C {opin.sym} 2020 -60 1 0 {name=p11 lab=icmpb}
N 2420 -200 2420 -60 {lab=icopy}
C {opin.sym} 2420 -60 1 0 {name=p12 lab=icopy}
N 2720 -200 2720 70 {lab=h}
C {lab_wire.sym} 2720 -80 0 1 {name=l3 lab=h}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 0 {name=MV L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2720 100 2720 560 {lab=vss}
C {ipin.sym} 2620 100 0 0 {name=p5 lab=veb}
N 2620 100 2680 100 {lab=veb}
T {veb detector, W 10: 2.5 times
W 4 for 2.5 times the pull-up,
so h falls at the same fraction
of veb (veb bench prints it)} 2730 140 0 0 0.18 0.18 {}
N 2720 0 2940 0 {lab=h}
N 3020 -200 3020 220 {lab=t}
C {lab_wire.sym} 3020 -80 0 1 {name=l5 lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 2960 150 0 0 {name=MHT L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2940 0 2940 150 {lab=h}
N 2980 120 2980 60 {lab=t}
N 2980 60 3020 60 {lab=t}
N 2980 150 2980 560 {lab=vss}
T {holds the timer at 0
until veb is up} 2860 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 150 0 0 {name=MPT L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3120 120 3120 60 {lab=t}
N 3120 60 3020 60 {lab=t}
N 3120 150 3120 560 {lab=vss}
C {lab_pin.sym} 3080 150 0 0 {name=l6 lab=pd}
T {timer to vss in
power-down} 3130 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 250 0 0 {name=CT model=cap_mim_m3_1 W=47 L=47 MF=1 spiceprefix=X}
N 3020 280 3020 560 {lab=vss}
T {CT: timer capacitor, about 4.4 pF:
the degenerated core settles about
1 us slower from its start-up kick
(ss, -40 C), so rdy waits for it} 3030 380 0 0 0.18 0.18 {}
N 3520 -200 3520 70 {lab=tr}
C {lab_wire.sym} 3520 -80 0 1 {name=l7 lab=tr}
C {sky130_fd_pr/res_high_po.sym} 3520 100 0 0 {name=RTa W=0.35 L=51 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3520 180 0 0 {name=RTb W=0.35 L=51 model=res_high_po spiceprefix=X mult=1}
N 3520 130 3520 150 {lab=rt1}
N 3520 210 3520 560 {lab=vss}
N 3500 100 3480 100 {lab=vss}
N 3500 180 3480 180 {lab=vss}
N 3480 100 3480 560 {lab=vss}
T {RT: 2 units in series,
about 104 kOhm at 2 uA:
tr 0.15 V (ss, -40 C),
0.21 V (tt) to 0.29 V
(ff, 125 C), low enough
for the PMOS pair} 3540 400 0 0 0.18 0.18 {}
N 4020 -200 4020 0 {lab=ks}
N 3920 0 4140 0 {lab=ks}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 60 0 0 {name=MK1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3920 30 3920 0 {lab=ks}
N 3920 60 4010 60 {lab=vdd}
C {lab_pin.sym} 4010 60 0 1 {name=l8 lab=vdd}
N 3020 -40 3860 -40 {lab=t}
N 3860 -40 3860 60 {lab=t}
N 3860 60 3880 60 {lab=t}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4120 60 0 0 {name=MK2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4140 30 4140 0 {lab=ks}
N 4140 60 4230 60 {lab=vdd}
C {lab_pin.sym} 4230 60 0 1 {name=l9 lab=vdd}
N 3520 -20 4070 -20 {lab=tr}
N 4070 -20 4070 60 {lab=tr}
N 4070 60 4100 60 {lab=tr}
T {timer comparator pair, lvt
PMOS: inputs at 0.12 to 0.33 V;
MK1 twice MK2: kb stays low
while t and tr are both near 0} 3935 100 0 0 0.18 0.18 {}
N 3920 90 3920 170 {lab=ka}
C {sky130_fd_pr/nfet_01v8.sym} 3940 200 0 1 {name=MK3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3920 200 3920 560 {lab=vss}
N 3960 200 3960 140 {lab=ka}
N 3960 140 3920 140 {lab=ka}
N 3960 200 4100 200 {lab=ka}
T {load diode} 3600 240 0 0 0.18 0.18 {}
N 4140 90 4140 170 {lab=kb}
C {sky130_fd_pr/nfet_01v8.sym} 4120 200 0 0 {name=MK4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4140 200 4140 560 {lab=vss}
T {load mirror: kb high
once t passes tr} 4150 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 320 0 0 {name=MPK L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4280 290 4280 130 {lab=kb}
N 4140 130 4400 130 {lab=kb}
N 4280 320 4280 560 {lab=vss}
C {lab_pin.sym} 4240 320 0 0 {name=l10 lab=pd}
T {kb to vss in
power-down} 4290 360 0 0 0.18 0.18 {}
N 4520 -200 4520 120 {lab=r1}
C {lab_wire.sym} 4520 -80 0 1 {name=l11 lab=r1}
C {sky130_fd_pr/nfet_01v8.sym} 4500 150 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4520 150 4520 560 {lab=vss}
N 4400 130 4400 150 {lab=kb}
N 4400 150 4480 150 {lab=kb}
T {gain stage: kb swings only to
the tail, so an NMOS against the
pull-up makes it full swing} 4530 400 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4650 -300 0 0 {name=MPR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4670 -1040 4670 -330 {lab=vdd}
N 4670 -300 4670 -330 {lab=vdd}
N 4670 -270 4670 -100 {lab=r1}
N 4670 -100 4520 -100 {lab=r1}
C {lab_pin.sym} 4630 -300 0 0 {name=l14 lab=pdb}
T {r1 to vdd in
power-down: rdy low} 4680 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MR3 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4820 -1040 4820 -30 {lab=vdd}
N 4820 0 4820 -30 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 120 0 0 {name=MR4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4820 120 4820 560 {lab=vss}
N 4780 0 4780 120 {lab=r1}
N 4520 60 4780 60 {lab=r1}
N 4820 30 4820 90 {lab=rdy}
N 4820 60 4980 60 {lab=rdy}
C {opin.sym} 4980 60 0 0 {name=p13 lab=rdy}
T {output inverter, L 0.5:
low leakage at 125 C} 4830 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -60 0 0 {name=MPH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2880 -60 2880 -90 {lab=vdd}
C {lab_pin.sym} 2880 -90 0 1 {name=l4 lab=vdd}
N 2880 -30 2880 0 {lab=h}
C {lab_pin.sym} 2840 -60 0 0 {name=l13 lab=pdb}
T {MPH: h to vdd in power-down,
so the timer is held at 0
from wake until veb is up} 2730 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 150 0 1 {name=MRL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4680 120 4680 60 {lab=r1}
N 4680 150 4640 150 {lab=vss}
C {lab_pin.sym} 4640 150 0 0 {name=l12 lab=vss}
N 4680 180 4680 220 {lab=rl}
C {sky130_fd_pr/nfet_01v8.sym} 4700 250 0 1 {name=MRL2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4680 250 4680 560 {lab=vss}
C {lab_pin.sym} 4720 250 0 1 {name=l15 lab=pdb}
N 4900 60 4900 210 {lab=rdy}
N 4900 210 4740 210 {lab=rdy}
N 4740 210 4740 150 {lab=rdy}
N 4740 150 4720 150 {lab=rdy}
T {rdy hold: once rdy is high r1 stays low
until pd; MRL2 opens it in pd, so no
operating point can start with rdy high} 4780 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MMca2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1820 -490 0 1 {name=RSca2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 1820 -1040 1820 -520 {lab=vdd}
N 1840 -490 1890 -490 {lab=vdd}
C {lab_pin.sym} 1890 -490 0 1 {name=lu21 lab=vdd}
N 1820 -460 1820 -430 {lab=rca2}
N 1820 -400 1890 -400 {lab=vdd}
C {lab_pin.sym} 1890 -400 0 1 {name=lu22 lab=vdd}
N 1780 -400 1780 -330 {lab=vg}
N 1820 -370 1820 -300 {lab=}
N 1620 -300 1820 -300 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=MMcb2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2220 -490 0 1 {name=RScb2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2220 -1040 2220 -520 {lab=vdd}
N 2240 -490 2290 -490 {lab=vdd}
C {lab_pin.sym} 2290 -490 0 1 {name=lu23 lab=vdd}
N 2220 -460 2220 -430 {lab=rcb2}
N 2220 -400 2290 -400 {lab=vdd}
C {lab_pin.sym} 2290 -400 0 1 {name=lu24 lab=vdd}
N 2180 -400 2180 -330 {lab=vg}
N 2220 -370 2220 -300 {lab=}
N 2020 -300 2220 -300 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -400 0 0 {name=MMr2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3720 -490 0 1 {name=RSr2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 3720 -1040 3720 -520 {lab=vdd}
N 3740 -490 3790 -490 {lab=vdd}
C {lab_pin.sym} 3790 -490 0 1 {name=lu25 lab=vdd}
N 3720 -460 3720 -430 {lab=rr2}
N 3720 -400 3790 -400 {lab=vdd}
C {lab_pin.sym} 3790 -400 0 1 {name=lu26 lab=vdd}
N 3680 -400 3680 -330 {lab=vg}
N 3720 -370 3720 -300 {lab=}
N 3520 -300 3720 -300 {lab=}
N 2420 -1040 2420 -1000 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2420 -970 0 1 {name=RScp1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2440 -970 2490 -970 {lab=vdd}
C {lab_pin.sym} 2490 -970 0 1 {name=lu28 lab=vdd}
N 2420 -940 2420 -920 {lab=}
C {sky130_fd_pr/res_high_po.sym} 2420 -890 0 1 {name=RScp2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2440 -890 2490 -890 {lab=vdd}
C {lab_pin.sym} 2490 -890 0 1 {name=lu29 lab=vdd}
N 2420 -860 2420 -840 {lab=}
C {sky130_fd_pr/res_high_po.sym} 2420 -810 0 1 {name=RScp3 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2440 -810 2490 -810 {lab=vdd}
C {lab_pin.sym} 2490 -810 0 1 {name=lu30 lab=vdd}
N 2420 -780 2420 -760 {lab=}
C {sky130_fd_pr/res_high_po.sym} 2420 -730 0 1 {name=RScp4 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2440 -730 2490 -730 {lab=vdd}
C {lab_pin.sym} 2490 -730 0 1 {name=lu31 lab=vdd}
N 2420 -700 2420 -670 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -640 0 0 {name=MMcp1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2420 -640 2490 -640 {lab=vdd}
C {lab_pin.sym} 2490 -640 0 1 {name=lu32 lab=vdd}
N 2380 -640 2380 -560 {lab=vg}
N 2420 -610 2420 -590 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -560 0 0 {name=MMcp2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2420 -560 2490 -560 {lab=vdd}
C {lab_pin.sym} 2490 -560 0 1 {name=lu33 lab=vdd}
N 2380 -560 2380 -480 {lab=vg}
N 2420 -530 2420 -510 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -480 0 0 {name=MMcp3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2420 -480 2490 -480 {lab=vdd}
C {lab_pin.sym} 2490 -480 0 1 {name=lu34 lab=vdd}
N 2380 -480 2380 -400 {lab=vg}
N 2420 -450 2420 -430 {lab=}
N 2720 -1040 2720 -1000 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2720 -970 0 1 {name=RSh1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2740 -970 2790 -970 {lab=vdd}
C {lab_pin.sym} 2790 -970 0 1 {name=lu36 lab=vdd}
N 2720 -940 2720 -920 {lab=}
C {sky130_fd_pr/res_high_po.sym} 2720 -890 0 1 {name=RSh2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2740 -890 2790 -890 {lab=vdd}
C {lab_pin.sym} 2790 -890 0 1 {name=lu37 lab=vdd}
N 2720 -860 2720 -840 {lab=}
C {sky130_fd_pr/res_high_po.sym} 2720 -810 0 1 {name=RSh3 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2740 -810 2790 -810 {lab=vdd}
C {lab_pin.sym} 2790 -810 0 1 {name=lu38 lab=vdd}
N 2720 -780 2720 -760 {lab=}
C {sky130_fd_pr/res_high_po.sym} 2720 -730 0 1 {name=RSh4 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2740 -730 2790 -730 {lab=vdd}
C {lab_pin.sym} 2790 -730 0 1 {name=lu39 lab=vdd}
N 2720 -700 2720 -670 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -640 0 0 {name=MMh1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2720 -640 2790 -640 {lab=vdd}
C {lab_pin.sym} 2790 -640 0 1 {name=lu40 lab=vdd}
N 2680 -640 2680 -560 {lab=vg}
N 2720 -610 2720 -590 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -560 0 0 {name=MMh2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2720 -560 2790 -560 {lab=vdd}
C {lab_pin.sym} 2790 -560 0 1 {name=lu41 lab=vdd}
N 2680 -560 2680 -480 {lab=vg}
N 2720 -530 2720 -510 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -480 0 0 {name=MMh3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2720 -480 2790 -480 {lab=vdd}
C {lab_pin.sym} 2790 -480 0 1 {name=lu42 lab=vdd}
N 2680 -480 2680 -400 {lab=vg}
N 2720 -450 2720 -430 {lab=}
N 3020 -1040 3020 -1000 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3020 -970 0 1 {name=RSt1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 3040 -970 3090 -970 {lab=vdd}
C {lab_pin.sym} 3090 -970 0 1 {name=lu44 lab=vdd}
N 3020 -940 3020 -920 {lab=}
C {sky130_fd_pr/res_high_po.sym} 3020 -890 0 1 {name=RSt2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 3040 -890 3090 -890 {lab=vdd}
C {lab_pin.sym} 3090 -890 0 1 {name=lu45 lab=vdd}
N 3020 -860 3020 -840 {lab=}
C {sky130_fd_pr/res_high_po.sym} 3020 -810 0 1 {name=RSt3 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 3040 -810 3090 -810 {lab=vdd}
C {lab_pin.sym} 3090 -810 0 1 {name=lu46 lab=vdd}
N 3020 -780 3020 -760 {lab=}
C {sky130_fd_pr/res_high_po.sym} 3020 -730 0 1 {name=RSt4 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 3040 -730 3090 -730 {lab=vdd}
C {lab_pin.sym} 3090 -730 0 1 {name=lu47 lab=vdd}
N 3020 -700 3020 -670 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -640 0 0 {name=MMt1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3020 -640 3090 -640 {lab=vdd}
C {lab_pin.sym} 3090 -640 0 1 {name=lu48 lab=vdd}
N 2980 -640 2980 -560 {lab=vg}
N 3020 -610 3020 -590 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -560 0 0 {name=MMt2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3020 -560 3090 -560 {lab=vdd}
C {lab_pin.sym} 3090 -560 0 1 {name=lu49 lab=vdd}
N 2980 -560 2980 -480 {lab=vg}
N 3020 -530 3020 -510 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -480 0 0 {name=MMt3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3020 -480 3090 -480 {lab=vdd}
C {lab_pin.sym} 3090 -480 0 1 {name=lu50 lab=vdd}
N 2980 -480 2980 -400 {lab=vg}
N 3020 -450 3020 -430 {lab=}
N 420 -1040 420 -1000 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 420 -970 0 1 {name=RVC1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 440 -970 490 -970 {lab=vdd}
C {lab_pin.sym} 490 -970 0 1 {name=lu51 lab=vdd}
N 420 -940 420 -920 {lab=}
C {sky130_fd_pr/res_high_po.sym} 420 -890 0 1 {name=RVC2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 440 -890 490 -890 {lab=vdd}
C {lab_pin.sym} 490 -890 0 1 {name=lu52 lab=vdd}
N 420 -860 420 -840 {lab=}
C {sky130_fd_pr/res_high_po.sym} 420 -810 0 1 {name=RVC3 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 440 -810 490 -810 {lab=vdd}
C {lab_pin.sym} 490 -810 0 1 {name=lu53 lab=vdd}
N 420 -780 420 -730 {lab=}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=MDC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -700 490 -700 {lab=vdd}
C {lab_pin.sym} 490 -700 0 1 {name=lu54 lab=vdd}
N 380 -700 380 -650 {lab=vc}
N 380 -650 420 -650 {lab=vc}
N 420 -670 420 -160 {lab=vc}
N 420 -160 420 -30 {lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MVC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 0 510 0 {lab=vss}
C {lab_pin.sym} 510 0 0 1 {name=l16 lab=vss}
N 420 30 420 70 {lab=vcs}
N 20 70 420 70 {lab=vcs}
N 380 0 200 0 {lab=vcg}
N 200 0 200 -60 {lab=vcg}
N 200 -60 20 -60 {lab=vcg}
T {vc = vdd - 3 I R_S - V_SG(MDC): MDC is
a cascode unit at the unit current, so
every mirror unit keeps V_DS = 2 I R_S
(0.27 V at -40 C, 0.36 V at 27 C) and
the cascodes take the supply} 500 -780 0 0 0.18 0.18 {}
T {three R_S in series} 500 -960 0 0 0.18 0.18 {}
T {MVC2: the replica's current
into MDC} 520 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 470 0 0 {name=MHN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4380 440 4380 130 {lab=kb}
N 4380 470 4380 560 {lab=vss}
C {lab_pin.sym} 4340 470 0 0 {name=l18 lab=h}
T {MHN: kb low until veb is up;
with t and tr both near 0 at
fs, 125 C the pair's drains
starved and rdy rose at once} 4390 500 0 0 0.18 0.18 {}
