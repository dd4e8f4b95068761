* Start-up and first period, after periods.ctl, from the same transient.
* Needs v(run) saved. Prints:
*   startup_us             run rising (through vh) to the start of the first settled period: the
*                          first of periods 1 to 5 whose length is within 1 % of ps; if none,
*                          period 6 (the first of the settled mean)
*   first_period_error_pct |per1 - ps| / ps * 100
*   first_period_us, settled_period_us
.control
meas tran trun when v(run)=$&vh rise=1
let first_period_error_pct = abs(per1 - ps)/ps*100
* searched from period 5 down to period 1, so that the first one within 1 % stands last. tfs rests
* on ps: without a settled period each test below would only read false and leave a plausible e6.
let tfs = e6 + 0*ps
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
let settled_period_us = ps*1e6
let first_period_us = per1*1e6
echo "settled_period_us = $&settled_period_us"
echo "first_period_us = $&first_period_us"
echo "startup_us = $&startup_us"
echo "first_period_error_pct = $&first_period_error_pct"
.endc
