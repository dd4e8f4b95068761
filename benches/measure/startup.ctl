* Start-up and first period, after periods.ctl, from the same transient.
* Needs v(run) saved. The controller toggles chop on every rising osc edge, so the periods of one
* parity share a chop phase, and the op-amp's offset, which chop turns over, makes the two phases'
* lengths differ by up to a few per cent over mismatch. Each period is judged against the settled
* length of its own phase, the mean of the two periods among 6 to 9 of its parity:
*   ps_odd  = (per7 + per9)/2 for periods 1, 3 and 5,   ps_even = (per6 + per8)/2 for 2 and 4
* (with chop held still both are ps to within the settled spread). Prints:
*   startup_us             run rising (through vh) to the start of the first settled period: the
*                          first of periods 1 to 5 whose length is within 1 % of its phase's; if
*                          none, period 6 (the first of the settled mean)
*   first_period_error_pct |per1 - ps_odd| / ps_odd * 100
*   first_period_us, settled_period_us (ps, both phases)
.control
meas tran trun when v(run)=$&vh rise=1
let ps_odd = ((e8 - e7) + (e10 - e9))/2
let ps_even = ((e7 - e6) + (e9 - e8))/2
let first_period_error_pct = abs(per1 - ps_odd)/ps_odd*100
* searched from period 5 down to period 1, so that the first one within 1 % stands last. tfs rests
* on ps: without a settled period each test below would only read false and leave a plausible e6.
let tfs = e6 + 0*ps
if abs(per5 - ps_odd) <= 0.01*ps_odd
  let tfs = e5
end
if abs(per4 - ps_even) <= 0.01*ps_even
  let tfs = e4
end
if abs(per3 - ps_odd) <= 0.01*ps_odd
  let tfs = e3
end
if abs(per2 - ps_even) <= 0.01*ps_even
  let tfs = e2
end
if abs(per1 - ps_odd) <= 0.01*ps_odd
  let tfs = e1
end
let startup_us = (tfs - trun)*1e6
let settled_period_us = ps*1e6
let first_period_us = per1*1e6
echo "settled_period_us = $&settled_period_us"
echo "first_period_us = $&first_period_us"
echo "startup_us = $&startup_us"
echo "first_period_error_pct = $&first_period_error_pct"
.endc
