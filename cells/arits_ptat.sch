v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_ptat: delta-V_EB PTAT core, Q1 x1 and Q2 x8 with R1, cascoded PMOS mirror on vg} -300 -700 0 0 0.4 0.4 {}
T {Two equal branches of 2 uA: va = V_EB(Q1), vb = V_EB(Q2) + I R1; the op-amp holds va = vb.} -300 -650 0 0 0.25 0.25 {}
N -300 -540 2260 -540 {lab=vdd}
N -300 640 2260 640 {lab=vss}
C {iopin.sym} -300 -540 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 640 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p4 lab=vg}
C {ipin.sym} -300 -100 0 0 {name=p7 lab=vc}
C {ipin.sym} -300 560 0 0 {name=p3 lab=pd}
C {lab_pin.sym} -280 560 0 1 {name=l1 lab=pd}
N -300 560 -280 560 {lab=pd}
N -300 -260 880 -260 {lab=vg}
N -300 -100 880 -100 {lab=vc}
C {opin.sym} 340 -40 0 0 {name=p5 lab=va}
C {opin.sym} 1000 -40 0 0 {name=p6 lab=vb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=MA1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -540 20 -480 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 20 -450 0 0 {name=RSA1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 0 -450 -20 -450 {lab=vdd}
N -20 -450 -20 -540 {lab=vdd}
N 20 -420 20 -370 {lab=ra1}
N 20 -340 90 -340 {lab=vdd}
C {lab_pin.sym} 90 -340 0 1 {name=lb0 lab=vdd}
N -20 -340 -20 -260 {lab=vg}
N 20 -310 20 -200 {lab=sa}
T {A unit 1 of 2, 1 uA; lvt W 4 L 8:
four times the other copies'
W 2 L 4, same W/L: sigma V_T
halves, gm/I and I R_S stay.
Its ratio error is an offset
(kT/q) eps on delta-V_EB} 80 -330 0 0 0.18 0.18 {}
T {R_S of unit A1: 180 kOhm, I R_S
0.18 V at 27 C (five n kT/q), so
a V_T step moves the current
about 2.2 times less. Kept at
W 0.35 L 180: its mismatch
moves the current by a share
that holds over T, a gain
error the trim takes out} 30 -500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -340 0 0 {name=MA2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 240 -540 240 -480 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 240 -450 0 0 {name=RSA2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 220 -450 200 -450 {lab=vdd}
N 200 -450 200 -540 {lab=vdd}
N 240 -420 240 -370 {lab=ra2}
N 240 -340 310 -340 {lab=vdd}
C {lab_pin.sym} 310 -340 0 1 {name=lb1 lab=vdd}
N 200 -340 200 -260 {lab=vg}
N 240 -310 240 -200 {lab=sa}
T {A unit 2 of 2, W 4 L 8} 300 -330 0 0 0.18 0.18 {}
T {R_S of A2} 250 -500 0 0 0.18 0.18 {}
N 20 -230 240 -230 {lab=sa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -170 0 0 {name=MCA1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -170 130 -170 {lab=vdd}
C {lab_pin.sym} 130 -170 0 1 {name=l2 lab=vdd}
N -20 -170 -20 -100 {lab=vc}
N 20 -140 20 -40 {lab=va}
T {cascode A 1 of 2:
equal mirror V_DS} 30 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -170 0 0 {name=MCA2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 240 -170 350 -170 {lab=vdd}
C {lab_pin.sym} 350 -170 0 1 {name=l3 lab=vdd}
N 200 -170 200 -100 {lab=vc}
N 240 -140 240 -40 {lab=va}
T {cascode A 2 of 2,
the copies' unit} 250 -130 0 0 0.18 0.18 {}
N 20 -40 340 -40 {lab=va}
N 120 -40 120 390 {lab=va}
C {sky130_fd_pr/pnp_05v5.sym} 100 420 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 80 420 60 420 {lab=vss}
N 60 420 60 640 {lab=vss}
N 120 450 120 640 {lab=vss}
T {Q1 x1, 2 uA} 130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 250 280 200 {lab=va}
N 120 200 280 200 {lab=va}
N 280 280 280 640 {lab=vss}
C {lab_pin.sym} 240 280 0 0 {name=l4 lab=pd}
T {va to vss
in power-down} 300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -340 0 0 {name=MB1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -540 680 -480 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 680 -450 0 0 {name=RSB1 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 660 -450 640 -450 {lab=vdd}
N 640 -450 640 -540 {lab=vdd}
N 680 -420 680 -370 {lab=rb1}
N 680 -340 750 -340 {lab=vdd}
C {lab_pin.sym} 750 -340 0 1 {name=lb2 lab=vdd}
N 640 -340 640 -260 {lab=vg}
N 680 -310 680 -200 {lab=sb}
T {B unit 1 of 2, W 4 L 8 as A} 740 -330 0 0 0.18 0.18 {}
T {R_S of B1} 690 -500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -340 0 0 {name=MB2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 900 -540 900 -480 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 900 -450 0 0 {name=RSB2 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 880 -450 860 -450 {lab=vdd}
N 860 -450 860 -540 {lab=vdd}
N 900 -420 900 -370 {lab=rb2}
N 900 -340 970 -340 {lab=vdd}
C {lab_pin.sym} 970 -340 0 1 {name=lb3 lab=vdd}
N 860 -340 860 -260 {lab=vg}
N 900 -310 900 -200 {lab=sb}
T {B unit 2 of 2, W 4 L 8} 960 -330 0 0 0.18 0.18 {}
T {R_S of B2} 910 -500 0 0 0.18 0.18 {}
N 680 -230 900 -230 {lab=sb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -170 0 0 {name=MCB1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -170 790 -170 {lab=vdd}
C {lab_pin.sym} 790 -170 0 1 {name=l5 lab=vdd}
N 640 -170 640 -100 {lab=vc}
N 680 -140 680 -40 {lab=vb}
T {cascode B 1 of 2} 690 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -170 0 0 {name=MCB2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 900 -170 1010 -170 {lab=vdd}
C {lab_pin.sym} 1010 -170 0 1 {name=l6 lab=vdd}
N 860 -170 860 -100 {lab=vc}
N 900 -140 900 -40 {lab=vb}
T {cascode B 2 of 2} 910 -130 0 0 0.18 0.18 {}
N 680 -40 1000 -40 {lab=vb}
N 780 -40 780 -10 {lab=vb}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 30 520 -20 {lab=vb}
N 520 -20 780 -20 {lab=vb}
N 520 60 520 640 {lab=vss}
C {lab_pin.sym} 480 60 0 0 {name=l7 lab=pd}
T {vb to vss
in power-down} 380 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 20 0 0 {name=R1a W=0.35 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 780 100 0 0 {name=R1b W=0.35 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 780 180 0 0 {name=R1c W=0.35 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 780 260 0 0 {name=R1d W=0.35 L=4.55 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 780 340 0 0 {name=R1e W=0.35 L=4.55 model=res_high_po spiceprefix=X mult=1}
N 780 50 780 70 {lab=r1}
N 780 130 780 150 {lab=r2}
N 780 210 780 230 {lab=r3}
N 780 290 780 310 {lab=r4}
N 760 20 740 20 {lab=vss}
N 760 100 740 100 {lab=vss}
N 760 180 740 180 {lab=vss}
N 760 260 740 260 {lab=vss}
N 760 340 740 340 {lab=vss}
N 740 20 740 640 {lab=vss}
T {R1 unit 1 of 5; R1 about
27 kOhm in all: 2 uA
at tt, 27 C} 880 0 0 0 0.2 0.2 {}
T {R1 unit 2 of 5} 880 90 0 0 0.2 0.2 {}
T {R1 unit 3 of 5} 880 170 0 0 0.2 0.2 {}
T {R1 unit 4 of 5} 880 250 0 0 0.2 0.2 {}
T {R1 unit 5 of 5} 880 330 0 0 0.2 0.2 {}
N 780 370 780 400 {lab=qe}
C {lab_wire.sym} 830 400 0 0 {name=l8 lab=qe}
N 780 400 2210 400 {lab=qe}
C {sky130_fd_pr/nfet_01v8.sym} 940 500 0 0 {name=MPQ L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 470 960 400 {lab=qe}
N 960 500 960 640 {lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l9 lab=pd}
T {Q2 emitter to vss
in power-down} 970 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1140 460 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1290 460 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1440 460 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1590 460 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1740 460 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1890 460 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2040 460 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2190 460 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 1160 400 1160 430 {lab=qe}
N 1310 400 1310 430 {lab=qe}
N 1460 400 1460 430 {lab=qe}
N 1610 400 1610 430 {lab=qe}
N 1760 400 1760 430 {lab=qe}
N 1910 400 1910 430 {lab=qe}
N 2060 400 2060 430 {lab=qe}
N 2210 400 2210 430 {lab=qe}
N 1160 490 1160 640 {lab=vss}
N 1310 490 1310 640 {lab=vss}
N 1460 490 1460 640 {lab=vss}
N 1610 490 1610 640 {lab=vss}
N 1760 490 1760 640 {lab=vss}
N 1910 490 1910 640 {lab=vss}
N 2060 490 2060 640 {lab=vss}
N 2210 490 2210 640 {lab=vss}
N 1120 460 1100 460 {lab=vss}
N 1270 460 1250 460 {lab=vss}
N 1420 460 1400 460 {lab=vss}
N 1570 460 1550 460 {lab=vss}
N 1720 460 1700 460 {lab=vss}
N 1870 460 1850 460 {lab=vss}
N 2020 460 2000 460 {lab=vss}
N 2170 460 2150 460 {lab=vss}
N 1100 460 1100 640 {lab=vss}
N 1250 460 1250 640 {lab=vss}
N 1400 460 1400 640 {lab=vss}
N 1550 460 1550 640 {lab=vss}
N 1700 460 1700 640 {lab=vss}
N 1850 460 1850 640 {lab=vss}
N 2000 460 2000 640 {lab=vss}
N 2150 460 2150 640 {lab=vss}
T {Q2 units 1 to 8 (x8 of Q1), each its own instance: separate mismatch draws} 1100 340 0 0 0.2 0.2 {}
T {Q2 1/8} 1170 540 0 0 0.18 0.18 {}
T {Q2 2/8} 1320 540 0 0 0.18 0.18 {}
T {Q2 3/8} 1470 540 0 0 0.18 0.18 {}
T {Q2 4/8} 1620 540 0 0 0.18 0.18 {}
T {Q2 5/8} 1770 540 0 0 0.18 0.18 {}
T {Q2 6/8} 1920 540 0 0 0.18 0.18 {}
T {Q2 7/8} 2070 540 0 0 0.18 0.18 {}
T {Q2 8/8} 2220 540 0 0 0.18 0.18 {}
