v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_latch: SR latch of NOR gates, ready gating, reset drivers, osc and pd buffers} -260 -1000 0 0 0.4 0.4 {}
T {q high: ramp A runs (osc high). set_a clears q, set_b sets it. rdyb = NOT(rdy AND run) forces q high (A next)
and holds both ramps in reset with osc low; rdy rising releases ramp A, the rising osc edge of period 1.
Logic at L 0.25 for low leakage at ff 125 C; gate delays stay under 1 ns.} -260 -950 0 0 0.2 0.2 {}
N -260 -800 3360 -800 {lab=vdd}
C {iopin.sym} -260 -800 0 1 {name=p1 lab=vdd}
N -260 300 3360 300 {lab=vss}
C {iopin.sym} -260 300 0 1 {name=p2 lab=vss}
T {run buffer and pd driver} 0 -620 0 0 0.3 0.3 {}
T {ready gate} 800 -620 0 0 0.3 0.3 {}
T {set_a half} 1400 -620 0 0 0.3 0.3 {}
T {set_b half, mirrored} 2580 -620 0 0 0.3 0.3 {}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=run}
N -200 -280 -20 -280 {lab=run}
N -20 -400 -20 -150 {lab=run}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -400 40 -400 {lab=vdd}
N 40 -400 40 -430 {lab=vdd}
N 40 -430 20 -430 {lab=vdd}
N 20 -150 40 -150 {lab=vss}
N 40 -150 40 -120 {lab=vss}
N 40 -120 20 -120 {lab=vss}
N 20 -430 20 -800 {lab=vdd}
N 20 -120 20 300 {lab=vss}
N 20 -370 20 -180 {lab=runb}
N 20 -280 180 -280 {lab=runb}
N 180 -400 180 -150 {lab=runb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP2 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MN2 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -400 240 -400 {lab=vdd}
N 240 -400 240 -430 {lab=vdd}
N 240 -430 220 -430 {lab=vdd}
N 220 -150 240 -150 {lab=vss}
N 240 -150 240 -120 {lab=vss}
N 240 -120 220 -120 {lab=vss}
N 220 -430 220 -800 {lab=vdd}
N 220 -120 220 300 {lab=vss}
N 220 -370 220 -180 {lab=runi}
N 220 -280 380 -280 {lab=runi}
N 300 -280 300 -760 {lab=runi}
N 380 -400 380 -150 {lab=runi}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP3 L=0.25 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MN3 L=0.25 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -400 440 -400 {lab=vdd}
N 440 -400 440 -430 {lab=vdd}
N 440 -430 420 -430 {lab=vdd}
N 420 -150 440 -150 {lab=vss}
N 440 -150 440 -120 {lab=vss}
N 440 -120 420 -120 {lab=vss}
N 420 -430 420 -800 {lab=vdd}
N 420 -120 420 300 {lab=vss}
N 420 -370 420 -180 {lab=pd}
N 420 -280 540 -280 {lab=pd}
C {opin.sym} 540 -280 0 0 {name=p4 lab=pd}
T {MP1, MN1: small,
run comes through
1 kOhm} -60 330 0 0 0.2 0.2 {}
T {MP2, MN2:
run buffered} 160 330 0 0 0.2 0.2 {}
T {MP3, MN3 W 4 / 2:
pd drives about 20 gates,
100 fF, under 1 ns} 360 330 0 0 0.2 0.2 {}
C {ipin.sym} 700 -280 0 0 {name=p5 lab=rdy}
N 700 -280 780 -280 {lab=rdy}
N 780 -400 780 -180 {lab=rdy}
N 300 -760 880 -760 {lab=runi}
N 880 -760 880 -400 {lab=runi}
N 880 -400 880 -80 {lab=runi}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPRA L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPRB L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MNRA L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MNRB L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -400 840 -400 {lab=vdd}
N 840 -400 840 -430 {lab=vdd}
N 840 -430 820 -430 {lab=vdd}
N 920 -400 940 -400 {lab=vdd}
N 940 -400 940 -430 {lab=vdd}
N 940 -430 920 -430 {lab=vdd}
N 820 -180 850 -180 {lab=vss}
N 850 -180 850 300 {lab=vss}
N 920 -80 940 -80 {lab=vss}
N 940 -80 940 -50 {lab=vss}
N 940 -50 920 -50 {lab=vss}
N 820 -430 820 -800 {lab=vdd}
N 920 -430 920 -800 {lab=vdd}
N 820 -370 820 -210 {lab=rdyb}
N 920 -370 920 -320 {lab=rdyb}
N 820 -320 920 -320 {lab=rdyb}
N 820 -150 820 -130 {lab=xR}
N 820 -130 920 -130 {lab=xR}
N 920 -130 920 -110 {lab=xR}
N 920 -50 920 300 {lab=vss}
N 920 -320 1080 -320 {lab=rdyb}
N 1000 -320 1000 -720 {lab=rdyb}
N 1080 -400 1080 -150 {lab=rdyb}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MP4 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=MN4 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -400 1140 -400 {lab=vdd}
N 1140 -400 1140 -430 {lab=vdd}
N 1140 -430 1120 -430 {lab=vdd}
N 1120 -150 1140 -150 {lab=vss}
N 1140 -150 1140 -120 {lab=vss}
N 1140 -120 1120 -120 {lab=vss}
N 1120 -430 1120 -800 {lab=vdd}
N 1120 -120 1120 300 {lab=vss}
N 1120 -370 1120 -180 {lab=rdyi}
N 1120 -280 1200 -280 {lab=rdyi}
N 1200 -280 1200 -700 {lab=rdyi}
T {MPRA to MNRB:
rdyb = NOT(rdy AND run)} 760 330 0 0 0.2 0.2 {}
T {MP4, MN4: rdyi} 1060 330 0 0 0.2 0.2 {}
C {ipin.sym} 1280 -280 0 0 {name=p6 lab=set_a}
N 1280 -280 1340 -280 {lab=set_a}
N 1340 -480 1340 -150 {lab=set_a}
N 1340 -480 1380 -480 {lab=set_a}
N 1340 -150 1380 -150 {lab=set_a}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=MPQ0 L=0.25 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -380 0 1 {name=MPQ1 L=0.25 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MNQ0 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=MNQ1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 -480 1440 -480 {lab=vdd}
N 1440 -480 1440 -510 {lab=vdd}
N 1440 -510 1420 -510 {lab=vdd}
C {lab_pin.sym} 1420 -380 0 0 {name=l1 lab=vdd}
N 1420 -150 1440 -150 {lab=vss}
N 1440 -150 1440 -120 {lab=vss}
N 1440 -120 1420 -120 {lab=vss}
N 1520 -150 1540 -150 {lab=vss}
N 1540 -150 1540 -120 {lab=vss}
N 1540 -120 1520 -120 {lab=vss}
N 1420 -510 1420 -800 {lab=vdd}
N 1420 -450 1420 -410 {lab=yQ0}
N 1420 -350 1420 -180 {lab=q}
N 1520 -180 1520 -250 {lab=q}
N 1420 -250 1680 -250 {lab=q}
N 1420 -120 1420 300 {lab=vss}
N 1520 -120 1520 300 {lab=vss}
N 1460 -660 1460 -380 {lab=qb}
N 1460 -380 1460 -150 {lab=qb}
N 1460 -150 1480 -150 {lab=qb}
N 1560 -250 1560 -680 {lab=q}
N 1560 -680 2780 -680 {lab=q}
N 1460 -660 2820 -660 {lab=qb}
T {MPQ0 to MNQ1:
q = NOR(set_a, qb)} 1300 330 0 0 0.2 0.2 {}
N 1680 -400 1680 -180 {lab=q}
N 1200 -700 2620 -700 {lab=rdyi}
N 1780 -700 1780 -400 {lab=rdyi}
N 1780 -400 1780 -80 {lab=rdyi}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MPAA L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPAB L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MNAA L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MNAB L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 -400 1740 -400 {lab=vdd}
N 1740 -400 1740 -430 {lab=vdd}
N 1740 -430 1720 -430 {lab=vdd}
N 1820 -400 1840 -400 {lab=vdd}
N 1840 -400 1840 -430 {lab=vdd}
N 1840 -430 1820 -430 {lab=vdd}
N 1720 -180 1750 -180 {lab=vss}
N 1750 -180 1750 300 {lab=vss}
N 1820 -80 1840 -80 {lab=vss}
N 1840 -80 1840 -50 {lab=vss}
N 1840 -50 1820 -50 {lab=vss}
N 1720 -430 1720 -800 {lab=vdd}
N 1820 -430 1820 -800 {lab=vdd}
N 1720 -370 1720 -210 {lab=rst_a}
N 1820 -370 1820 -320 {lab=rst_a}
N 1720 -320 1820 -320 {lab=rst_a}
N 1720 -150 1720 -130 {lab=xA}
N 1720 -130 1820 -130 {lab=xA}
N 1820 -130 1820 -110 {lab=xA}
N 1820 -50 1820 300 {lab=vss}
N 1820 -320 1980 -320 {lab=rst_a}
N 1900 -320 1900 200 {lab=rst_a}
C {opin.sym} 1900 200 0 0 {name=p7 lab=rst_a}
T {MPAA to MNAB: rst_a = NAND(q, rdyi),
drives reset switch A and osc buffer} 1660 330 0 0 0.2 0.2 {}
N 1980 -400 1980 -150 {lab=rst_a}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MP5 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=MN5 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 -400 2040 -400 {lab=vdd}
N 2040 -400 2040 -430 {lab=vdd}
N 2040 -430 2020 -430 {lab=vdd}
N 2020 -150 2040 -150 {lab=vss}
N 2040 -150 2040 -120 {lab=vss}
N 2040 -120 2020 -120 {lab=vss}
N 2020 -430 2020 -800 {lab=vdd}
N 2020 -120 2020 300 {lab=vss}
N 2020 -370 2020 -180 {lab=osc}
N 2020 -280 2100 -280 {lab=osc}
C {opin.sym} 2100 -280 0 0 {name=p8 lab=osc}
T {MP5, MN5: osc buffer,
10 fF and wire} 1980 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 1 {name=MPBBA L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 1 {name=MPBBB L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -180 0 1 {name=MNBBA L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -80 0 1 {name=MNBBB L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2680 -400 2660 -400 {lab=vdd}
N 2660 -400 2660 -430 {lab=vdd}
N 2660 -430 2680 -430 {lab=vdd}
N 2580 -400 2560 -400 {lab=vdd}
N 2560 -400 2560 -430 {lab=vdd}
N 2560 -430 2580 -430 {lab=vdd}
N 2680 -180 2650 -180 {lab=vss}
N 2650 -180 2650 300 {lab=vss}
N 2580 -80 2560 -80 {lab=vss}
N 2560 -80 2560 -50 {lab=vss}
N 2560 -50 2580 -50 {lab=vss}
N 2680 -430 2680 -800 {lab=vdd}
N 2580 -430 2580 -800 {lab=vdd}
N 2680 -370 2680 -210 {lab=rst_b}
N 2580 -370 2580 -320 {lab=rst_b}
N 2580 -320 2680 -320 {lab=rst_b}
N 2680 -150 2680 -130 {lab=xBB}
N 2580 -130 2680 -130 {lab=xBB}
N 2580 -130 2580 -110 {lab=xBB}
N 2580 -50 2580 300 {lab=vss}
N 2720 -400 2720 -180 {lab=qb}
N 2620 -700 2620 -400 {lab=rdyi}
N 2620 -400 2620 -80 {lab=rdyi}
N 2500 -320 2580 -320 {lab=rst_b}
N 2500 -320 2500 200 {lab=rst_b}
C {opin.sym} 2500 200 0 0 {name=p9 lab=rst_b}
T {MPBBA to MNBBB: rst_b = NAND(qb, rdyi),
drives reset switch B} 2440 330 0 0 0.2 0.2 {}
N 1000 -720 2880 -720 {lab=rdyb}
N 2720 -250 3140 -250 {lab=qb}
N 2820 -250 2820 -660 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -560 0 1 {name=MPB0 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -460 0 0 {name=MPB1 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -360 0 0 {name=MPB2 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -150 0 1 {name=MNB0 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -150 0 0 {name=MNB1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=MNB2 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3140 -560 3120 -560 {lab=vdd}
N 3120 -560 3120 -590 {lab=vdd}
N 3120 -590 3140 -590 {lab=vdd}
C {lab_pin.sym} 3140 -460 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 3140 -360 0 1 {name=l3 lab=vdd}
N 3140 -150 3120 -150 {lab=vss}
N 3120 -150 3120 -120 {lab=vss}
N 3120 -120 3140 -120 {lab=vss}
N 2920 -150 2940 -150 {lab=vss}
N 2940 -150 2940 -120 {lab=vss}
N 2940 -120 2920 -120 {lab=vss}
N 2820 -150 2840 -150 {lab=vss}
N 2840 -150 2840 -120 {lab=vss}
N 2840 -120 2820 -120 {lab=vss}
N 3140 -590 3140 -800 {lab=vdd}
N 3140 -530 3140 -490 {lab=yB0}
N 3140 -430 3140 -390 {lab=yB1}
N 3140 -330 3140 -180 {lab=qb}
N 2920 -180 2920 -250 {lab=qb}
N 2820 -180 2820 -250 {lab=qb}
N 3140 -120 3140 300 {lab=vss}
N 2920 -120 2920 300 {lab=vss}
N 2820 -120 2820 300 {lab=vss}
N 2880 -720 2880 -460 {lab=rdyb}
N 2880 -460 3100 -460 {lab=rdyb}
N 2880 -460 2880 -150 {lab=rdyb}
N 2780 -680 2780 -360 {lab=q}
N 2780 -360 3100 -360 {lab=q}
N 2780 -360 2780 -150 {lab=q}
C {ipin.sym} 3300 -280 0 1 {name=p10 lab=set_b}
N 3220 -280 3300 -280 {lab=set_b}
N 3220 -560 3220 -150 {lab=set_b}
N 3180 -560 3220 -560 {lab=set_b}
N 3180 -150 3220 -150 {lab=set_b}
T {MPB0 to MNB2: qb = NOR(set_b, rdyb, q),
rdyb forces A next} 2780 380 0 0 0.2 0.2 {}
