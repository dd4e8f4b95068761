* Two cells: a mirror pair with source resistors, and a ramp capacitor under a parent
.subckt pair vdd vss vg out1 out2
XM1 out1 vg s1 vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XR1 s1 vdd vdd sky130_fd_pr__res_high_po w=0.35 l=180 mult=1 m=1
XM2 out2 vg s2 vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 mult=1 m=1
XR2 s2 vdd vdd sky130_fd_pr__res_high_po w=0.35 l=180 mult=1 m=1
Cw0 out1 vss 1f
.ends pair
.subckt ramp vdd vss ia ramp
X0 ramp vss sky130_fd_pr__cap_mim_m3_1 l=25.5 w=25.5
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=25.5 w=25.5
X2 ramp 0 ia ia sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
.ends ramp
.subckt top vdd vss vg ramp
xp vdd vss vg ia n2 pair
xr vdd vss ia ramp ramp
.ends top
