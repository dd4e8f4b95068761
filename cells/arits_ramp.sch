v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_ramp: two ramps, C_R with reset and power-down switches} -200 -640 0 0 0.4 0.4 {}
T {P = 2 C_R V_EB / I_R + 2 t_d, about 7 to 8 us at tt 27 C} -200 -590 0 0 0.2 0.2 {}
T {Layout: the eight units common-centroid in a ring of 16 dummy units whose plates are both on vss;
the dummies are left off this sheet, as LVS drops shorted capacitors} -200 -560 0 0 0.2 0.2 {}
N -200 -480 1840 -480 {lab=vdd}
C {iopin.sym} -200 -480 0 1 {name=p1 lab=vdd}
N -200 240 1840 240 {lab=vss}
C {iopin.sym} -200 240 0 1 {name=p2 lab=vss}
T {ramp A} 340 -450 0 0 0.3 0.3 {}
C {ipin.sym} -120 -380 0 0 {name=p4 lab=ia}
N -120 -380 120 -380 {lab=ia}
N 120 -380 120 -330 {lab=ia}
N 120 -300 170 -300 {lab=ia}
N 170 -300 170 -380 {lab=ia}
N 120 -380 170 -380 {lab=ia}
C {ipin.sym} -120 -300 0 0 {name=p3 lab=pd}
N -120 -300 80 -300 {lab=pd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MSA L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {series switch, off in power-down;
lvt W 4 L 0.35, well on ia:
no body effect} 220 -360 0 0 0.2 0.2 {}
N 120 -270 120 -160 {lab=ramp_a}
N 120 -160 800 -160 {lab=ramp_a}
C {opin.sym} 800 -160 0 0 {name=p8 lab=ramp_a}
N 120 -160 120 -70 {lab=ramp_a}
C {ipin.sym} -120 -40 0 0 {name=p6 lab=rst_a}
N -120 -40 80 -40 {lab=rst_a}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MRA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -10 120 240 {lab=vss}
N 120 -40 170 -40 {lab=vss}
N 170 -40 170 240 {lab=vss}
T {reset switch W 2 L 0.15:
R_on 0.5 kOhm, pedestal and
injection under 1 mV;
empties C_R in about 3 ns} -180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -40 0 0 {name=CA1 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 430 -40 0 0 {name=CA2 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -40 0 0 {name=CA3 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 730 -40 0 0 {name=CA4 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
N 280 -160 280 -70 {lab=ramp_a}
N 430 -160 430 -70 {lab=ramp_a}
N 580 -160 580 -70 {lab=ramp_a}
N 730 -160 730 -70 {lab=ramp_a}
N 280 -10 280 240 {lab=vss}
N 430 -10 430 240 {lab=vss}
N 580 -10 580 240 {lab=vss}
N 730 -10 730 240 {lab=vss}
T {C_R: four MIM units 25.5 x 25.5 um,
5.3 pF at tt (5.9 ss, 4.7 ff);
one instance each, own mismatch} 300 -260 0 0 0.2 0.2 {}
T {ramp B} 1340 -450 0 0 0.3 0.3 {}
C {ipin.sym} 880 -380 0 0 {name=p5 lab=ib}
N 880 -380 1120 -380 {lab=ib}
N 1120 -380 1120 -330 {lab=ib}
N 1120 -300 1170 -300 {lab=ib}
N 1170 -300 1170 -380 {lab=ib}
N 1120 -380 1170 -380 {lab=ib}
C {lab_pin.sym} 980 -300 0 0 {name=l1 lab=pd}
N 980 -300 1080 -300 {lab=pd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MSB L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as MSA, well on ib} 1220 -340 0 0 0.2 0.2 {}
N 1120 -270 1120 -160 {lab=ramp_b}
N 1120 -160 1800 -160 {lab=ramp_b}
C {opin.sym} 1800 -160 0 0 {name=p9 lab=ramp_b}
N 1120 -160 1120 -70 {lab=ramp_b}
C {ipin.sym} 880 -40 0 0 {name=p7 lab=rst_b}
N 880 -40 1080 -40 {lab=rst_b}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -40 0 0 {name=MRB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -10 1120 240 {lab=vss}
N 1120 -40 1170 -40 {lab=vss}
N 1170 -40 1170 240 {lab=vss}
T {as MRA} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -40 0 0 {name=CB1 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1430 -40 0 0 {name=CB2 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -40 0 0 {name=CB3 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1730 -40 0 0 {name=CB4 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
N 1280 -160 1280 -70 {lab=ramp_b}
N 1430 -160 1430 -70 {lab=ramp_b}
N 1580 -160 1580 -70 {lab=ramp_b}
N 1730 -160 1730 -70 {lab=ramp_b}
N 1280 -10 1280 240 {lab=vss}
N 1430 -10 1430 240 {lab=vss}
N 1580 -10 1580 240 {lab=vss}
N 1730 -10 1730 240 {lab=vss}
T {C_R as ramp A, interleaved with it
common-centroid in the layout} 1300 -260 0 0 0.2 0.2 {}
