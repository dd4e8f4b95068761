ARITS supply sensitivity: settled period and core current at 1.62 V and at 1.98 V
* The whole analog sensor wakes from power-down at 1.62 V, and again (reset) at 1.98 V, at the
* bench's temperature (27 C). Each run: the controller (RTL in Icarus through d_cosim, as in the osc
* bench, navg = 4) raises run on its third clk32 edge after en rises at 1.9 us, and drives chop as
* in a conversion, toggled on every synchronised rising osc edge; run and chop reach the sensor
* through the output bridge (1 ns edge) and 1 kOhm. The settled period is the mean of periods 6 to
* 9 after run rises (rising osc edges, two in each chop phase), the
* core current is read as the voltage across R1 in the PTAT cell (vb to Q2's emitter qe),
* averaged over the same periods. The measurements are the scripts in benches/measure/
* (periods.ctl, as in the osc bench, core_current.ctl and supply_shift.ctl):
*   period_shift_pct = |Ps(1.98) - Ps(1.62)| / Ps(1.62) * 100
*   iptat_shift_pct  = |V_R1(1.98) - V_R1(1.62)| / V_R1(1.62) * 100
* reltol 1e-5, as in the osc bench: the period must be resolved to far better than 0.1 %.
* 130 us holds 10 edges after the core's settling at ss process (P about 9.3 us at 27 C).

.include ../spice/arits_analog.spice
.options reltol=1e-5

vdd vdd 0 {vdd}

* clk32 (32 MHz, first rising edge at 5 ns) and en through 1 kOhm with 1 ns edges; navg = 4
vclk clks 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
rclk clks clk 1k
ven ens 0 pwl(0 0 1.9u 0 1.901u {vdd})
ren ens en 1k
vn2 navg2 0 {vdd}
vn1 navg1 0 0
vn0 navg0 0 0

* the controller: inputs clk en navg[2:0] osc, outputs run chop count[15:0] done, in port order;
* run and chop drive the analog sensor, count and done are left unread
abin [clk en navg2 navg1 navg0 osc] [dclk den dn2 dn1 dn0 dosc] bin
.model bin adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [dclk den dn2 dn1 dn0 dosc] [drun dchop dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4
+ dc3 dc2 dc1 dc0 ddone] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arits_ctrl.vvp"]
about [drun dchop] [runb chopb] bout
.model bout dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rrun runb run 1k
rchop chopb chop 1k

xdut vdd 0 run chop osc arits_analog
* load of the controller's osc input and its wire
cosc osc 0 10f

* start from power-down with every node at a rail
.ic v(xdut.xcore.vg)={vdd} v(xdut.xcore.va)=0 v(xdut.xcore.vb)=0 v(xdut.ramp_a)=0 v(xdut.ramp_b)=0 v(osc)=0

.control
set num_threads=1
save v(vdd) v(run) v(chop) v(osc) v(xdut.xcore.vb) v(xdut.xcore.xptat.qe)
* ---- 1.62 V
alterparam vdd=1.62
reset
tran 5n 130u 0 10n
.endc
.include measure/periods.ctl
.include measure/core_current.ctl
.control
set ps_lo = "$&ps"
set vr_lo = "$&vr1avg"
let period_162_us = ps*1e6
let vr1_162_mv = vr1avg*1e3
echo "period_162_us = $&period_162_us"
echo "vr1_162_mv = $&vr1_162_mv"
* ---- 1.98 V: a new plot, so no measure of the first run can stand in for one that fails here
alterparam vdd=1.98
reset
tran 5n 130u 0 10n
.endc
.include measure/periods.ctl
.include measure/core_current.ctl
.control
let period_198_us = ps*1e6
let vr1_198_mv = vr1avg*1e3
echo "period_198_us = $&period_198_us"
echo "vr1_198_mv = $&vr1_198_mv"
.endc
.include measure/supply_shift.ctl
.end
