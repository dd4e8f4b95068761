ARITS latch: set pulse to release of the other ramp

vdd vdd 0 {vdd}
vrun runi 0 pwl(0 0 10n 0 11n {vdd})
rrun runi run 1k
vrdy rdyi 0 pwl(0 0 60n 0 61n {vdd})
rrdy rdyi rdy 2k

* comparator output stages
vsa sai 0 pwl(0 {vdd} 150n {vdd} 151n 0 170n 0 171n {vdd})
vsb sbi 0 pwl(0 {vdd} 300n {vdd} 301n 0 320n 0 321n {vdd})
rsa sai sag 1k
rsb sbi sbg 1k
xpa set_a sag vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna set_a sag 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb set_b sbg vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb set_b sbg 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwsa set_a 0 3f
cwsb set_b 0 3f

xdut vdd 0 run pd set_a set_b rdy rst_a rst_b osc arits_latch

* loads: reset switch gates and wire, osc, power-down inputs
xra 0 rst_a 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb 0 rst_b 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwra rst_a 0 3f
cwrb rst_b 0 3f
cosc osc 0 10f
cpd pd 0 100f

.control
set num_threads=1
tran 10p 400n
let vh = 0.5*v(vdd)[0]
meas tran tsa when v(set_a)=$&vh rise=1
meas tran trb when v(rst_b)=$&vh fall=1
meas tran tsb when v(set_b)=$&vh rise=1
meas tran tra when v(rst_a)=$&vh fall=2
let a_to_b_ns = (trb - tsa)*1e9
let b_to_a_ns = (tra - tsb)*1e9
let release_ns = (a_to_b_ns + b_to_a_ns + abs(a_to_b_ns - b_to_a_ns))/2
echo "a_to_b_ns = $&a_to_b_ns"
echo "b_to_a_ns = $&b_to_a_ns"
echo "release_ns = $&release_ns"
.endc
.end
