ARITS supply sensitivity: settled period and core current at 1.62 V and at 1.98 V

.include ../spice/arits_analog.spice
.options reltol=1e-5

vdd vdd 0 {vdd}

* wake from power-down: run low for 2 us, then high through 1 kOhm
vrun runsrc 0 pwl(0 0 2u 0 2.001u {vdd})
rrun runsrc run 1k

* clk32 reaches only the chop logic, so it is a digital clock (d_osc held at 32 MHz): an analog
* clock's 1 ns edges set the time step and tripled the run's cost
vclkc clkc 0 1
aclk clkc dclk clk32
.model clk32 d_osc cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-9 fall_delay=1e-9

* the controller's chop logic: synchroniser os1, os2, edge against os3, toggle flop; clear = run low
abin [run osc] [drun dosc] bin
.model bin adc_bridge in_low={vdd/2} in_high={vdd/2}
azero dzero zero
.model zero d_pulldown
aclr drun dclr inv
.model inv d_inverter rise_delay=0.1n fall_delay=0.1n
aos1 dosc dclk dzero dclr dos1 dnos1 dff
aos2 dos1 dclk dzero dclr dos2 dnos2 dff
aos3 dos2 dclk dzero dclr dos3 dnos3 dff
.model dff d_dff clk_delay=0.3n set_delay=0.3n reset_delay=0.3n rise_delay=0.1n fall_delay=0.1n
aedge [dos2 dnos3] dedge and2
.model and2 d_and rise_delay=0.1n fall_delay=0.1n
anext [dedge dchop] dnext xor2
.model xor2 d_xor rise_delay=0.1n fall_delay=0.1n
achop dnext dclk dzero dclr dchop dnchop dff
about [dchop] [chopb] bout
.model bout dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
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
