ARITS oscillator start-up, dead time and first period
* The whole analog sensor wakes from power-down: run is low for 2 us (every block held by pd, the
* core's mirror gate at vdd, its emitters and both ramps at 0, the latch in its A-next state), then
* rises through 1 kOhm with a 1 ns edge. Periods run from rising osc edge to rising edge.
*   settled period     Ps = mean of periods 6 to 9 after run rises
*   first settled      the first period whose length is within 1 % of Ps (searched over 1 to 5)
*   startup_us         run rising to the start of the first settled period
*   first_period_error_pct = |P1 - Ps| / Ps * 100
*   dead_time_pct      (ramp_a crossing veb to the release of ramp B, plus ramp_b crossing veb to
*                      the release of ramp A) / P * 100, in period 7 (release: rst falling
*                      through vdd/2)
* idd_analog_ua: supply current of the analog sensor over period 7 (for its budget; no row)
* reltol 1e-5: at the default the period wanders by 0.1 % from step to step and the comparator
* delay is half lost, both larger than what the bench must resolve.
* 200 us holds 11 edges at ss, -40 C (P about 16 us) after the core's settling.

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
let vh = 0.5*v(vdd)[0]
meas tran trun when v(run)=$&vh rise=1
* rising osc edges 1 to 11: periods 1 to 10
meas tran e1 when v(osc)=$&vh rise=1
meas tran e2 when v(osc)=$&vh rise=2
meas tran e3 when v(osc)=$&vh rise=3
meas tran e4 when v(osc)=$&vh rise=4
meas tran e5 when v(osc)=$&vh rise=5
meas tran e6 when v(osc)=$&vh rise=6
meas tran e7 when v(osc)=$&vh rise=7
meas tran e8 when v(osc)=$&vh rise=8
meas tran e9 when v(osc)=$&vh rise=9
meas tran e10 when v(osc)=$&vh rise=10
let ps = (e10 - e6)/4
let per1 = e2 - e1
let per2 = e3 - e2
let per3 = e4 - e3
let per4 = e5 - e4
let per5 = e6 - e5
let first_period_error_pct = abs(per1 - ps)/ps*100
* first settled period among 1 to 5; if none, period 6 (the first of the settled mean)
let tfs = e6
if abs(per5 - ps) <= 0.01*ps
  let tfs = e5
end
if abs(per4 - ps) <= 0.01*ps
  let tfs = e4
end
if abs(per3 - ps) <= 0.01*ps
  let tfs = e3
end
if abs(per2 - ps) <= 0.01*ps
  let tfs = e2
end
if abs(per1 - ps) <= 0.01*ps
  let tfs = e1
end
let startup_us = (tfs - trun)*1e6
* dead time in period 7 (e7 to e8); each 'from' lies far from the crossing it finds
let dra = v(xdut.ramp_a) - v(xdut.veb)
let drb = v(xdut.ramp_b) - v(xdut.veb)
meas tran tca when dra=0 rise=1 from=$&e7
meas tran trb when v(xdut.rst_b)=$&vh fall=1 from=$&e7
meas tran tcb when drb=0 rise=1 from=$&e7
meas tran tra when v(xdut.rst_a)=$&vh fall=1 from=$&trb
let dead_time_pct = ((trb - tca) + (tra - tcb))/(e8 - e7)*100
let settled_period_us = ps*1e6
let dead_a_ns = (trb - tca)*1e9
let dead_b_ns = (tra - tcb)*1e9
let p1_us = per1*1e6
* supply current of the whole analog sensor over the same settled period (for the budget)
meas tran iavg avg i(vdd) from=$&e7 to=$&e8
let idd_analog_ua = -iavg*1e6
echo "settled_period_us = $&settled_period_us"
echo "first_period_us = $&p1_us"
echo "dead_a_ns = $&dead_a_ns"
echo "dead_b_ns = $&dead_b_ns"
echo "idd_analog_ua = $&idd_analog_ua"
echo "startup_us = $&startup_us"
echo "dead_time_pct = $&dead_time_pct"
echo "first_period_error_pct = $&first_period_error_pct"
.endc
.end
