ARITS oscillator start-up, dead time and first period
* The whole analog sensor wakes from power-down: run is low for 2 us (every block held by pd, the
* core's mirror gate at vdd, its emitters and both ramps at 0, the latch in its A-next state), then
* rises through 1 kOhm with a 1 ns edge. Periods run from rising osc edge to rising edge. The
* measurements are the scripts in benches/measure/, which the tests in tests/ also run:
*   settled period     Ps = mean of periods 6 to 9 after run rises (periods.ctl)
*   first settled      the first period whose length is within 1 % of Ps (searched over 1 to 5)
*   startup_us         run rising to the start of the first settled period (startup.ctl)
*   first_period_error_pct = |P1 - Ps| / Ps * 100
*   dead_time_pct      (ramp_a crossing veb to the release of ramp B, plus ramp_b crossing veb to
*                      the release of ramp A) / P * 100, in period 7 (release: rst falling
*                      through vdd/2) (dead_time.ctl)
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
xdut vdd 0 run osc arits_analog
* load of the controller's osc input and its wire
cosc osc 0 10f

* start from power-down with every node at a rail (the operating point with run low is the
* power-down state; these hold it there while it is found)
.ic v(xdut.xcore.vg)={vdd} v(xdut.xcore.va)=0 v(xdut.xcore.vb)=0 v(xdut.ramp_a)=0 v(xdut.ramp_b)=0 v(osc)=0

.control
set num_threads=1
save v(run) v(vdd) i(vdd) v(osc) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.veb) v(xdut.rst_a) v(xdut.rst_b)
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
