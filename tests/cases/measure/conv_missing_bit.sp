Measurement test: output bit 8 not saved
* As conv_known (count 641, bit 8 clear), but v(c8) is left out of the saved vectors: the count
* must fail, not read the other fifteen bits.
* The controller (RTL through d_cosim, as in the conversion bench) with the stand-in analog sensor.
* Run from the project's root (ngspice -b tests/cases/measure/conv_known.sp): the controller's
* build/rtl/arits_ctrl.vvp is found from the working folder.
.include standin_conversion.spice

vdd vdd 0 1.8
vss vss 0 0
vref vref 0 1.8

* as the bench: clk32 with its first rising edge (through 0.9 V) at 5.5 ns, en at 200 ns, N = 8,
* cont low, trip 0, hot_rst_n low for the first 100 ns
vclk clks 0 pulse(0 1.8 5n 1n 1n 14.625n 31.25n)
rclk clks clk 1k
ven ens 0 pwl(0 0 200n 0 201n 1.8)
ren ens en 1k
vn2 navg2 0 0
vn1 navg1 0 0
vn0 navg0 0 1.8
vcont cont 0 0
vtrip trip 0 0
vhr hrs 0 pwl(0 0 100n 0 101n 1.8)
rhr hrs hot_rst_n 1k

abin [clk en navg2 navg1 navg0 cont trip hot_rst_n osc] [dclk den dn2 dn1 dn0 dcont dtrip dhr dosc] bin
.model bin adc_bridge in_low=0.9 in_high=0.9
actrl [dclk den dn2 dn1 dn0 dcont dtrip dtrip dtrip dtrip dtrip dtrip dtrip dtrip dtrip dtrip dtrip
+ dtrip dtrip dtrip dtrip dtrip dhr dosc]
+ [drun dchop dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dhot] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/arits_ctrl.vvp"]
about [drun dchop ddone dhot dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [runb chopb done hot c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] bout
.model bout dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
rrun runb run 1k
rchop chopb chop 1k

* the stop: 40 ns after done rises, so that the bits are read settled half a clk period after it
aone done_hi one
.model one d_pullup
ad1 done_hi ddone dnull dnull dd1 dnd1 dffl
anull dnull zero
.model zero d_pulldown
.model dffl d_dff clk_delay=40n set_delay=1n reset_delay=1n ic=0
abstop [dd1] [stopped] bout

xana vdd vss run chop osc arits_analog t1=1.2u p1=2.47u p2=2.54u p3=2.51u p4=2.49u p5=2.5013u
+ p6=2.4871u p7=2.5522u p8=2.449u p9=2.5371u p10=2.5008u p11=2.4777u p12=2.5192u

.control
set num_threads=1
save v(stopped) v(clk) v(osc) v(done) v(vref) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
stop when v(stopped) > 1.5
tran 5n 40u
let tclk = 31.25n
.endc
.include ../../../benches/measure/count.ctl
.end
