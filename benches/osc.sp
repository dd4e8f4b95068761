ARITS oscillator start-up, dead time and first period
* The whole analog sensor wakes from power-down under its controller (RTL in Icarus through
* d_cosim, as in the conversion bench): en rises at 1.9 us, the controller raises run on its third
* clk32 edge after (run reaches the analog's pin through the output bridge, 1 ns edge, and 1 kOhm),
* and chop comes from it the same way, toggled on every synchronised rising osc edge, so the core
* runs here exactly as in a conversion. navg = 4 (N = 64), so run stays high for the whole run.
* Before run rises every block is held by pd: the core's mirror gate at vdd, its emitters and both
* ramps at 0, the latch in its A-next state. Periods run from rising osc edge to rising edge. The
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
