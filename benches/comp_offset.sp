ARITS comparator alone: input offset from a slow ramp through V_EB

bdv rtop 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xr1a rtop r1 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1b r1 r2 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1c r2 r3 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1d r3 r4 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
xr1e r4 r5 0 sky130_fd_pr__res_high_po W=0.35 L=4.55
vptat r5 0 0
fib 0 ibias vptat 1
fth 0 inn vptat 1
xq3 0 0 inn sky130_fd_pr__pnp_05v5_W3p40L3p40
bramp inp 0 v = v(inn) - 15m + 1e3*time

vdd vdd 0 {vdd}
vpd pd 0 0
xc vdd 0 pd ibias inp inn out arits_comp
cout out 0 5f

.control
set num_threads=1
tran 2n 30u 0 20n
let vh = 0.5*v(vdd)[0]
meas tran tout when v(out)=$&vh rise=1
let vos_mv = (-15m + 1e3*tout)*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
