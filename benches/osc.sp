ARITS oscillator start-up, dead time and first period
* The whole analog sensor wakes from power-down: run is low for 2 us (every block held by pd, the
* core's mirror gate at vdd, its emitters and both ramps at 0, the latch in its A-next state), then
* rises through 1 kOhm with a 1 ns edge. chop comes from the controller's own chop logic in XSPICE
* gates, as in the supply bench: osc through two synchronising flops on clk32, the rising edge found
* against a third, and a toggle flop, all cleared while run is low, so chop changes on the third
* clk32 edge after each rising osc edge, as in a conversion, and reaches the sensor through the
* output bridge (1 ns edge) and 1 kOhm. Periods run from rising osc edge to rising edge. The
* measurements are the scripts in benches/measure/, which the tests in tests/ also run:
*   settled period     Ps = mean of periods 6 to 9 after run rises (periods.ctl), two in each
*                      chop phase
*   phase settled      the mean of the two periods among 6 to 9 of the same parity: chop toggles
*                      every period, so each period is judged against its own phase's length
*   first settled      the first period within 1 % of its phase's settled length (searched over
*                      1 to 5)
*   startup_us         run rising to the start of the first settled period (startup.ctl)
*   first_period_error_pct = |P1 - P1's phase settled| / that * 100
*   dead_time_pct      (ramp_a crossing veb to the release of ramp B, plus ramp_b crossing veb to
*                      the release of ramp A) / P * 100, in period 7 (release: rst falling
*                      through vdd/2) (dead_time.ctl)
*   period_chop0_us, period_chop1_us  the settled period in each chop phase, and the core's
*                      settling after the toggle in period 7 (chop_periods.ctl)
* idd_analog_ua: supply current of the analog sensor over period 7 (for its budget; no row;
* supply_current.ctl)
* reltol 1e-5: at the default the period wanders by 0.1 % from step to step and the comparator
* delay is half lost, both larger than what the bench must resolve.
* 200 us holds 11 edges at ss, -40 C (P about 13.6 us) after the core's settling.

.include ../spice/arits_analog.spice
.options reltol=1e-5

vdd vdd 0 {vdd}

vrun runsrc 0 pwl(0 0 2u 0 2.001u {vdd})
rrun runsrc run 1k

* clk32 reaches only the chop logic, so it is a digital clock (d_osc held at 32 MHz, first rising
* edge near 5 ns): an analog clock's 1 ns edges set the time step and tripled the run's cost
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

* start from power-down with every node at a rail (the operating point with run low is the
* power-down state; these hold it there while it is found)
.ic v(xdut.xcore.vg)={vdd} v(xdut.xcore.va)=0 v(xdut.xcore.vb)=0 v(xdut.ramp_a)=0 v(xdut.ramp_b)=0 v(osc)=0

.control
set num_threads=1
save v(run) v(chop) v(vdd) i(vdd) v(osc) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.veb) v(xdut.rst_a) v(xdut.rst_b)
+ v(xdut.xcore.vb) v(xdut.xcore.xptat.qe)
tran 5n 200u 0 10n
* start-up waveform for the datasheet's plot (scripts/plots.py)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(run) v(osc) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.veb)
.endc
* the measurements (benches/measure/), run in this order after the transient
.include measure/periods.ctl
.include measure/startup.ctl
.include measure/dead_time.ctl
.include measure/chop_periods.ctl
* supply current of the whole analog sensor over the same settled period (for the budget)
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
