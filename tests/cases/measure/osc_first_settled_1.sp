Measurement test: period 1 settled (period 3 also), dead time A shorter than B
* The osc bench's measurements on the stand-in, with known edges (tests/test_measures.py has the
* answers): periods 1 and 3 within 1 % of the settled mean, period 2 not; the settled periods 6 to 9
* unequal, period 10 far off; dead time A 2.7 % and B 5.4 % (+ ea) of period 7.
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=3u p1=1.004u p2=1.05u p3=1.003u p4=1.02u p5=0.999u
+ p6=0.99u p7=1.01u p8=0.995u p9=1.005u p10=1.2u p11=1u fa0=0.02 fa1=0.001 fb0=0.04 fb1=0.002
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
