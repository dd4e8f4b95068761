Measurement test: settled period of each chop phase, and the core's settling after a toggle
* Periods alternate as a chopped op-amp's offset makes them: odd periods near 1.013 us, even
* near 0.988 us. Period 1 is 1.7 % off its phase's settled length, period 2 within 1 % of
* its own (and 2 % off the mean of both), so period 2 is the first settled. chop is high in the odd
* periods; the core voltage steps by 2 mV (1 mV each way around 50 mV) with a 50 ns lag
* (tests/test_measures.py has the answers).
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=3u p1=1.03u p2=0.98u p3=1.012u p4=0.987u p5=1.016u
+ p6=0.986u p7=1.014u p8=0.99u p9=1.012u p10=0.99u p11=1.01u vcs=1m tauc=50n drift=1
cosc osc 0 10f

.control
set num_threads=1
save v(run) v(vdd) i(vdd) v(osc) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.veb) v(xdut.rst_a) v(xdut.rst_b)
+ v(chop) v(xdut.xcore.vb) v(xdut.xcore.xptat.qe)
tran 1n 15u 0 1n
.endc
.include ../../../benches/measure/periods.ctl
.include ../../../benches/measure/startup.ctl
.include ../../../benches/measure/chop_periods.ctl
.end
