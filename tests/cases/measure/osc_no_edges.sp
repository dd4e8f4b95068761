Measurement test: no osc edge in the run
* The first edge comes after the run ends: every measurement must fail.
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=20u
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
