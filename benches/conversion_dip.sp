ARITS conversion with a supply dip: the analog sensor's vdd down to vdip for 2 us in the count, N = 8

.include ../spice/arits_analog.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vdd}
* the analog sensor's own supply: down to vdip from 60 us (the third counted period at tt) with
* 20 ns edges, 2 us at vdip, back at 62.04 us; the controller and its bridges stay on vdd
vdda vdda 0 pwl(0 {vdd} 60u {vdd} 60.02u {vdip} 62.02u {vdip} 62.04u {vdd})

* stimulus: clk32 with its first rising edge at 5 ns, en rising at 200 ns, navg = 1; cont low (one
* conversion), trip 0 (one static level for all sixteen bits), hot_rst_n low for the first 100 ns
vclk clks 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
rclk clks clk 1k
ven ens 0 pwl(0 0 200n 0 201n {vdd})
ren ens en 1k
vn2 navg2 0 0
vn1 navg1 0 0
vn0 navg0 0 {vdd}
vcont cont 0 0
vtrip trip 0 0
vhr hrs 0 pwl(0 0 100n 0 101n {vdd})
rhr hrs hot_rst_n 1k

* the controller: inputs clk en navg[2:0] cont trip[15:0] hot_rst_n osc, outputs run chop
* count[15:0] done hot, in port order
abin [clk en navg2 navg1 navg0 cont trip hot_rst_n osc] [dclk den dn2 dn1 dn0 dcont dtrip dhr dosc] bin
.model bin adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [dclk den dn2 dn1 dn0 dcont dtrip dtrip dtrip dtrip dtrip dtrip dtrip dtrip dtrip dtrip dtrip
+ dtrip dtrip dtrip dtrip dtrip dhr dosc]
+ [drun dchop dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dhot] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arits_ctrl.vvp"]
about [drun dchop ddone dhot dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [runb chopb done hot c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] bout
.model bout dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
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

* the analog sensor, on the dipped supply
xana vdda vss run chop osc arits_analog

.control
set num_threads=1
save v(stopped) v(clk) v(osc) v(done) v(hot) v(vref) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* stop 40 ns after done rises; 230 us holds the start-up and 13 periods at tt (8.4 us each), the only
* corner this deck runs at, with room for a dip that slows the oscillator
stop when v(stopped) > 1.5
tran 5n 230u
* the clk period of vclk
let tclk = 31.25n
.endc
.include measure/count.ctl
.end
