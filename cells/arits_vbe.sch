v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arits_vbe: threshold V_EB(T) of Q3 on I_th, RC filtered} -220 -330 0 0 0.4 0.4 {}
N -200 -220 760 -220 {lab=vdd}
N -200 220 760 220 {lab=vss}
C {iopin.sym} -200 -220 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 220 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p4 lab=ith}
C {ipin.sym} 100 110 0 0 {name=p3 lab=pd}
C {opin.sym} 760 120 0 0 {name=p5 lab=veb}
N -200 0 360 0 {lab=ith}
C {sky130_fd_pr/pnp_05v5.sym} 0 60 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 20 0 20 30 {lab=ith}
N 20 90 20 220 {lab=vss}
N -20 60 -40 60 {lab=vss}
N -40 60 -40 220 {lab=vss}
T {Q3: large emitter,
lower V_EB at ss cold} -190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 110 0 0 {name=MPE L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 100 110 140 110 {lab=pd}
N 180 0 180 80 {lab=ith}
N 180 110 180 220 {lab=vss}
T {MPE: ith to vss
in power-down} 200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 60 0 0 {name=RF W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
N 360 0 360 30 {lab=ith}
N 360 90 360 120 {lab=veb}
N 340 60 320 60 {lab=vss}
N 320 60 320 220 {lab=vss}
T {RF: filter resistor,
about 22 kOhm} 380 -60 0 0 0.2 0.2 {}
N 360 120 760 120 {lab=veb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 150 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 560 180 560 220 {lab=vss}
T {CF: veb decoupling against
comparator kick-back, about
1.8 pF: tau about 40 ns} 580 20 0 0 0.2 0.2 {}
