ARITS ramps: times from release to V_EB on equal currents

* PTAT current and its copies
bdv rtop 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xr1a rtop r1 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1b r1 r2 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1c r2 r3 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1d r3 r4 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1e r4 r5 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
vptat r5 0 0
fth 0 veb vptat 1
fa 0 ia vptat 0.5
fb 0 ib vptat 0.5
roa ia 0 200meg
rob ib 0 200meg
fta 0 taila vptat -3
ftb 0 tailb vptat -3

* threshold: Q3
xq3 0 0 veb sky130_fd_pr__pnp_05v5_W3p40L3p40

* supplies, power-down low, reset drivers: A held until 0.2 us, then swapped at A's crossing
vdd vdd 0 {vdd}
vpd pdi 0 0
rpd pdi pd 1k
vhold hold 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
strig vdd trig ramp_a veb swtrig
ctrig trig 0 1p
rtrig trig 0 1e12
shold vdd trig trig hold swhold
.model swtrig sw vt=0 vh=1m ron=1k roff=1e15
.model swhold sw vt=0.3 vh=0.1 ron=1k roff=1e15
brsta rsta 0 v = v(hold) > v(trig) ? v(hold) : v(trig)
brstb rstb 0 v = {vdd} - v(trig)
rra rsta rst_a 2k
rrb rstb rst_b 2k

xdut vdd 0 pd ia ib rst_a rst_b ramp_a ramp_b arits_ramp

* comparator input pairs, the ramp on one side and V_EB on the other
xm1a vdd veb taila 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2a vdd ramp_a taila 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm1b vdd veb tailb 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2b vdd ramp_b tailb 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* wire between the ramp and the comparators
cwa ramp_a 0 3f
cwb ramp_b 0 3f

.options reltol=1e-6 vntol=1e-8 abstol=1e-15
.control
set num_threads=1
tran 1n 18u 0 2n
let vh = 0.5*v(vdd)[0]
meas tran trela when v(rst_a)=$&vh fall=1
meas tran trelb when v(rst_b)=$&vh fall=1
meas tran vth find v(veb) at=0.2u
meas tran ta when v(ramp_a)=v(veb) rise=1
meas tran tb when v(ramp_b)=v(veb) rise=1
let ramp_a_us = (ta - trela)*1e6
let ramp_b_us = (tb - trelb)*1e6
let mismatch_pct = 200*abs(ramp_a_us - ramp_b_us)/(ramp_a_us + ramp_b_us)
echo "veb_v = $&vth"
echo "ramp_a_us = $&ramp_a_us"
echo "ramp_b_us = $&ramp_b_us"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
