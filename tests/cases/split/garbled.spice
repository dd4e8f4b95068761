* A cell that never ends, a device with a broken parameter
.subckt pair vdd vss vg out1 out2
XM1 out1 vg s1 vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 ad='int((nf+1)/2) * W/nf
XR1 s1 vdd vdd sky130_fd_pr__res_high_po w=0.35 l=180
