Measurement test: period 3 the first settled, dead time A longer than B
* Periods 1 (20 % long), 2 and 4 more than 1 % off the settled mean, periods 3 and 5 within it
* (the mean of each parity among periods 6 to 9 is the settled mean too);
* dead time A 6.4 % and B 1.7 % (+ ea) of period 7 (tests/test_measures.py has the answers).
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=2.5u p1=1.2u p2=0.98u p3=1.006u p4=1.02u p5=1.0u
+ p6=1.01u p7=0.99u p8=0.99u p9=1.01u p10=0.8u p11=1u fa0=0.05 fa1=0.002 fb0=0.01 fb1=0.001
cosc osc 0 10f

.control
set num_threads=1
save v(run) v(vdd) i(vdd) v(osc) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.veb) v(xdut.rst_a) v(xdut.rst_b)
tran 1n 15u 0 1n
.endc
.include ../../../benches/measure/periods.ctl
.include ../../../benches/measure/startup.ctl
.include ../../../benches/measure/dead_time.ctl
.control
let win_from = e7
let win_to = e8
.endc
.include ../../../benches/measure/supply_current.ctl
.control
let idd_analog_ua = idd_a*1e6
echo "idd_analog_ua = $&idd_analog_ua"
.endc
.end
