ARITS oscillator start-up, dead time and first period

.include ../spice/arits_analog.spice
* at the default reltol the period wanders by 0.1 % from step to step
.options reltol=1e-5

vdd vdd 0 {vdd}

* wake from power-down: run low for 2 us, then high through 1 kOhm
vrun runsrc 0 pwl(0 0 2u 0 2.001u {vdd})
rrun runsrc run 1k

* clk32 reaches only the chop logic, so it is a digital clock: an analog clock's 1 ns edges set
* the time step and tripled the run's cost
vclkc clkc 0 1
aclk clkc dclk clk32
.model clk32 d_osc cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-9 fall_delay=1e-9

* chop as the controller makes it: synchroniser, edge, toggle flop, cleared while run is low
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

* start from power-down with every node at a rail (the operating point with run low is the
* power-down state; these hold it there while it is found)
.ic v(xdut.xcore.vg)={vdd} v(xdut.xcore.va)=0 v(xdut.xcore.vb)=0 v(xdut.ramp_a)=0 v(xdut.ramp_b)=0 v(osc)=0

.control
set num_threads=1
save v(run) v(chop) v(vdd) i(vdd) v(osc) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.veb) v(xdut.rst_a) v(xdut.rst_b)
+ v(xdut.xcore.vb) v(xdut.xcore.xptat.qe) v(xdut.xcore.xsu.sn) v(xdut.xcore.kg)
* 200 us holds 11 edges at ss, -40 C after the core's settling
tran 5n 200u 0 10n
* start-up waveform for the datasheet's plot (scripts/plots.py)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(run) v(osc) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.veb)
.endc
* measure periods, start-up, dead time and each chop phase's period
.include measure/periods.ctl
.include measure/startup.ctl
.include measure/dead_time.ctl
.include measure/chop_periods.ctl
* check that the start-up stays off while the oscillator runs
.include measure/startup_sense.ctl
* measure the analog supply current over period 7
.control
let win_from = e7
let win_to = e8
.endc
.include measure/supply_current.ctl
.control
let idd_analog_ua = idd_a*1e6
echo "idd_analog_ua = $&idd_analog_ua"
.endc
.end
