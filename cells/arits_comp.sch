v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_comp: ramp comparator} -500 -860 0 0 0.5 0.5 {}
T {lvt NMOS pair on a lvt PMOS mirror, PMOS common-source second stage, two inverters; hysteresis on the falling trip only} -500 -800 0 0 0.25 0.25 {}
T {The ramp (inp) drives M2 on the mirror output side: while it is low, M1 takes the whole tail and d2 rests at vdd, so nothing starves.} -500 -770 0 0 0.2 0.2 {}
T {ibias: 2 uA PTAT; tail 5 units (10 uA), second stage 1 unit (2 uA), drawn only near a decision. Gates outside the signal path at L 0.5 for leakage at 125 C.} -500 -745 0 0 0.2 0.2 {}
T {Hysteresis: while out is high, MHS adds M3H beside the diode M3; the falling trip sits a few mV low, the rising trip keeps zero offset and delay.} -500 -720 0 0 0.2 0.2 {}
T {Power-down: pd pulls the bias and o2 to vss, pdb pulls d1 and d2 to vdd, MS5 opens: no current, out low.} -500 -695 0 0 0.2 0.2 {}
T {MPB: pd pulls the
bias gates to vss} -480 380 0 0 0.2 0.2 {}
T {MB0: bias diode, W 2 L 2:
2 uA PTAT from the core} -170 380 0 0 0.2 0.2 {}
T {MIP, MIN: pd inverter,
L 0.5 for low leakage} 140 60 0 0 0.2 0.2 {}
T {MPL: pd pulls the
mirror gates to vdd} 430 -400 0 0 0.2 0.2 {}
T {MHS: hysteresis switch,
on while out is high} 640 -405 0 0 0.2 0.2 {}
T {M3H: hysteresis unit, W/L 1/10
of M3: about 4 mV} 640 -335 0 0 0.2 0.2 {}
T {M3, M4: mirror load, W 4 L 4 (2 fingers):
area and a low gm/I (V_SG 0.9 V) cut its
share of the offset to about 0.75 mV} 915 -330 0 0 0.2 0.2 {}
T {M1, M2: input pair, lvt, W 50 L 2.4
(4 fingers): 120 um2 for 0.8 mV of
offset; weak inversion keeps V_GS low,
the tail saturated at V_EB 0.45 V, 125 C} 915 -130 0 0 0.2 0.2 {}
T {MT1 to MT5: tail,
5 units: 10 uA} 1515 380 0 0 0.2 0.2 {}
T {CT: tail to vss, 1.3 pF: holds
the tail when the other ramp is
reset, so the pair does not kick
veb (one ramp unit, 25.5 um)} 1560 580 0 0 0.2 0.2 {}
T {MPO: pd pulls d2
to vdd, M5 off} 1440 -400 0 0 0.2 0.2 {}
T {MS5: pd switch on M5:
cuts its lvt leakage
at 125 C} 1850 -400 0 0 0.2 0.2 {}
T {M5: W 1.2 L 1, short and small on d2:
it outruns the 1-unit sink before d2
has fallen to d1, so less swing and
less delay for about -2 mV of offset} 1840 -205 0 0 0.2 0.2 {}
T {M6: second-stage
sink, 1 unit: 2 uA} 1830 380 0 0 0.2 0.2 {}
T {MPN: pd: o2
low, out low} 1980 380 0 0 0.2 0.2 {}
T {MOP1, MON1: small,
light load on o2} 2135 200 0 0 0.2 0.2 {}
T {MOP2, MON2: drive
the latch; L 0.35
for leakage} 2380 200 0 0 0.2 0.2 {}
N -340 330 -340 550 {lab=vss}
N -340 300 -340 330 {lab=vss}
N -180 330 -180 550 {lab=vss}
N -180 300 -180 330 {lab=vss}
N 120 -600 120 -130 {lab=vdd}
N 120 -130 120 -100 {lab=vdd}
N 120 180 120 550 {lab=vss}
N 120 150 120 180 {lab=vss}
N 420 -600 420 -480 {lab=vdd}
N 420 -480 420 -450 {lab=vdd}
N 620 -600 620 -480 {lab=vdd}
N 620 -480 620 -450 {lab=vdd}
N 620 -250 680 -250 {lab=}
N 900 -600 900 -480 {lab=vdd}
N 900 -480 900 -450 {lab=vdd}
N 1200 -600 1200 -480 {lab=vdd}
N 1200 -480 1200 -450 {lab=vdd}
N 900 0 970 0 {lab=}
N 1130 0 1200 0 {lab=}
N 900 330 900 550 {lab=vss}
N 900 300 900 330 {lab=vss}
N 1050 330 1050 550 {lab=vss}
N 1050 300 1050 330 {lab=vss}
N 1200 330 1200 550 {lab=vss}
N 1200 300 1200 330 {lab=vss}
N 1350 330 1350 550 {lab=vss}
N 1350 300 1350 330 {lab=vss}
N 1500 330 1500 550 {lab=vss}
N 1500 300 1500 330 {lab=vss}
N 1420 -600 1420 -480 {lab=vdd}
N 1420 -480 1420 -450 {lab=vdd}
N 1820 -600 1820 -480 {lab=vdd}
N 1820 -480 1820 -450 {lab=vdd}
N 1820 -250 1880 -250 {lab=}
N 1820 330 1820 550 {lab=vss}
N 1820 300 1820 330 {lab=vss}
N 1970 330 1970 550 {lab=vss}
N 1970 300 1970 330 {lab=vss}
N 2120 -600 2120 -130 {lab=vdd}
N 2120 -130 2120 -100 {lab=vdd}
N 2120 180 2120 550 {lab=vss}
N 2120 150 2120 180 {lab=vss}
N 2370 -600 2370 -130 {lab=vdd}
N 2370 -130 2370 -100 {lab=vdd}
N 2370 180 2370 550 {lab=vss}
N 2370 150 2370 180 {lab=vss}
N -180 220 -180 270 {lab=ibias}
N -500 220 -340 220 {lab=ibias}
N -340 220 -240 220 {lab=ibias}
N -240 220 -180 220 {lab=ibias}
N -240 220 -240 300 {lab=ibias}
N -240 300 -220 300 {lab=ibias}
N -340 220 -340 270 {lab=ibias}
N -500 25 80 25 {lab=pd}
N 80 -100 80 25 {lab=pd}
N 80 25 80 150 {lab=pd}
N 120 -70 120 25 {lab=pdb}
N 120 25 120 120 {lab=pdb}
N 120 25 300 25 {lab=pdb}
N 300 -150 300 25 {lab=pdb}
N 300 -450 300 -150 {lab=pdb}
N 300 -450 380 -450 {lab=pdb}
N 300 -150 1340 -150 {lab=pdb}
N 1340 -450 1340 -150 {lab=pdb}
N 1340 -450 1380 -450 {lab=pdb}
N 420 -420 420 -180 {lab=d1}
N 420 -180 560 -180 {lab=d1}
N 560 -180 620 -180 {lab=d1}
N 620 -180 900 -180 {lab=d1}
N 560 -250 580 -250 {lab=d1}
N 560 -250 560 -180 {lab=d1}
N 620 -220 620 -180 {lab=d1}
N 620 -420 620 -280 {lab=hs}
N 940 -450 1050 -450 {lab=d1}
N 1050 -450 1160 -450 {lab=d1}
N 1050 -450 1050 -350 {lab=d1}
N 900 -350 1050 -350 {lab=d1}
N 900 -420 900 -350 {lab=d1}
N 900 -350 900 -180 {lab=d1}
N 900 -180 900 -30 {lab=d1}
N 1200 -420 1200 -250 {lab=d2}
N 1200 -250 1200 -30 {lab=d2}
N 1200 -250 1420 -250 {lab=d2}
N 1420 -250 1780 -250 {lab=d2}
N 1420 -420 1420 -250 {lab=d2}
N 900 30 900 120 {lab=tail}
N 900 120 1050 120 {lab=tail}
N 1050 120 1200 120 {lab=tail}
N 1200 30 1200 120 {lab=tail}
N 1050 120 1050 200 {lab=tail}
N 900 200 900 270 {lab=tail}
N 900 200 1050 200 {lab=tail}
N 1050 200 1200 200 {lab=tail}
N 1050 200 1050 270 {lab=tail}
N 1200 200 1200 270 {lab=tail}
N 1200 200 1350 200 {lab=tail}
N 1350 200 1500 200 {lab=tail}
N 1350 200 1350 270 {lab=tail}
N 1500 200 1500 270 {lab=tail}
N 1820 -420 1820 -280 {lab=s5}
N 1820 -220 1820 25 {lab=o2}
N 1820 25 1820 200 {lab=o2}
N 1820 200 1820 270 {lab=o2}
N 1970 200 1970 270 {lab=o2}
N 1820 200 1970 200 {lab=o2}
N 1820 25 2080 25 {lab=o2}
N 2080 -100 2080 25 {lab=o2}
N 2080 25 2080 150 {lab=o2}
N 2120 -70 2120 25 {lab=o2b}
N 2120 25 2120 120 {lab=o2b}
N 2120 25 2250 25 {lab=o2b}
N 2250 25 2330 25 {lab=o2b}
N 2330 -100 2330 25 {lab=o2b}
N 2330 25 2330 150 {lab=o2b}
N 2250 -680 2250 25 {lab=o2b}
N 580 -680 2250 -680 {lab=o2b}
N 580 -680 580 -450 {lab=o2b}
N 2370 -70 2370 25 {lab=out}
N 2370 25 2370 120 {lab=out}
N 2370 25 2500 25 {lab=out}
N 780 0 860 0 {lab=inn}
N 1240 0 1320 0 {lab=inp}
N -500 -600 120 -600 {lab=vdd}
N 120 -600 420 -600 {lab=vdd}
N 420 -600 620 -600 {lab=vdd}
N 620 -600 900 -600 {lab=vdd}
N 900 -600 1200 -600 {lab=vdd}
N 1200 -600 1420 -600 {lab=vdd}
N 1420 -600 1820 -600 {lab=vdd}
N 1820 -600 2120 -600 {lab=vdd}
N 2120 -600 2370 -600 {lab=vdd}
N -500 550 -340 550 {lab=vss}
N -340 550 -180 550 {lab=vss}
N -180 550 120 550 {lab=vss}
N 120 550 900 550 {lab=vss}
N 900 550 1050 550 {lab=vss}
N 1050 550 1200 550 {lab=vss}
N 1200 550 1350 550 {lab=vss}
N 1350 550 1500 550 {lab=vss}
N 1500 550 1650 550 {lab=vss}
N 1650 550 1820 550 {lab=vss}
N 1650 450 1650 550 {lab=vss}
N 1500 200 1650 200 {lab=tail}
N 1650 200 1650 390 {lab=tail}
N 1820 550 1970 550 {lab=vss}
N 1970 550 2120 550 {lab=vss}
N 2120 550 2370 550 {lab=vss}
C {iopin.sym} -500 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 550 0 1 {name=p2 lab=vss}
C {ipin.sym} -500 25 0 0 {name=p3 lab=pd}
C {ipin.sym} -500 220 0 0 {name=p4 lab=ibias}
C {ipin.sym} 1320 0 0 1 {name=p5 lab=inp}
C {ipin.sym} 780 0 0 0 {name=p6 lab=inn}
C {opin.sym} 2500 25 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} -360 300 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=MB0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 0 {name=MPL L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=MHS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=M3H L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -450 0 1 {name=M3 L=4 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -450 0 0 {name=M4 L=4 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=M1 L=2.4 W=50 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 0 0 1 {name=M2 L=2.4 W=50 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1030 300 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 300 0 0 {name=MT3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1330 300 0 0 {name=MT4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=MT5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=MPO L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=MS5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -250 0 0 {name=M5 L=1 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 420 0 0 {name=CT model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1950 300 0 0 {name=MPN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MOP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MON1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -100 0 0 {name=MOP2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2350 150 0 0 {name=MON2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 -150 0 0 {name=w5 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 620 -280 0 0 {name=w6 sig_type=std_logic lab=hs}
C {lab_wire.sym} 900 -180 0 0 {name=w8 sig_type=std_logic lab=d1}
C {lab_wire.sym} 1050 120 0 0 {name=w9 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1200 -250 0 0 {name=w10 sig_type=std_logic lab=d2}
C {lab_wire.sym} 1820 -280 0 0 {name=w12 sig_type=std_logic lab=s5}
C {lab_wire.sym} 1820 25 0 0 {name=w13 sig_type=std_logic lab=o2}
C {lab_wire.sym} 2250 25 0 0 {name=w14 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 680 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 970 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1130 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 1880 -250 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -380 300 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 860 300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 1010 300 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 1160 300 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 1310 300 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 1460 300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1780 300 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 1780 -450 0 0 {name=l12 lab=pd}
C {lab_pin.sym} 1930 300 0 0 {name=l13 lab=pd}
