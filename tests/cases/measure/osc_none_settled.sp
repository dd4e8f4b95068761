Measurement test: none of periods 1 to 5 settled
* Periods 1 to 5 all more than 1 % off the settled mean (period 1 20 % short): the first settled
* period is period 6 (tests/test_measures.py has the answers).
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=4u p1=0.8u p2=1.1u p3=0.9u p4=1.015u p5=0.985u
+ p6=1u p7=1u p8=1u p9=1u p10=1u p11=1u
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
