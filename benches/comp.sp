ARITS comparator alone: delay from a ramp's crossing of V_EB

* PTAT current and its copies
bdv rtop 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xr1a rtop r1 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1b r1 r2 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1c r2 r3 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1d r3 r4 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1e r4 r5 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
vptat r5 0 0
fib 0 ibias vptat 1
fth 0 inn vptat 1
fr 0 inp vptat 0.5

* threshold: Q3
xq3 0 0 inn sky130_fd_pr__pnp_05v5_W3p40L3p40

* ramp capacitor, held, released, reset
xcr1 inp 0 sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 MF=1
xcr2 inp 0 sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 MF=1
xcr3 inp 0 sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 MF=1
xcr4 inp 0 sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 MF=1
bst vstart 0 v = v(inn) - 0.1
vhold hold 0 pwl(0 1 0.2u 1 0.201u 0)
vrst rst 0 pwl(0 0 1.3u 0 1.301u 1)
shold inp vstart hold 0 swi
srst inp 0 rst 0 swi
.model swi sw vt=0.5 vh=0.1 ron=100 roff=1e13

vdd vdd 0 {vdd}
vpd pd 0 0
xc vdd 0 pd ibias inp inn out arits_comp
* load of the latch's set input and its wire
cout out 0 5f

.control
set num_threads=1
tran 0.1n 1.5u
let vh = 0.5*v(vdd)[0]
meas tran vth find v(inn) at=0.2u
meas tran ib find i(vptat) at=0.2u
meas tran v1 find v(inp) at=0.25u
meas tran v2 find v(inp) at=0.3u
meas tran tcross when v(inp)=v(inn) rise=1
meas tran tout when v(out)=$&vh rise=1
meas tran tfall when v(out)=$&vh fall=1
meas tran iavg avg i(vdd) from=0.05u to=0.2u
let slope = (v2 - v1)/0.05u
let ibias_ua = ib*1e6
let period_us = 2*vth/slope*1e6
let delay_ns = (tout - tcross)*1e9
let delay_pct = (tout - tcross)/(2*vth/slope)*100
let fall_ns = (tfall - 1.3u)*1e9
let idd_ua = -iavg*1e6
echo "veb_v = $&vth"
echo "ibias_ua = $&ibias_ua"
echo "period_us = $&period_us"
echo "delay_ns = $&delay_ns"
echo "delay_pct = $&delay_pct"
echo "fall_ns = $&fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
