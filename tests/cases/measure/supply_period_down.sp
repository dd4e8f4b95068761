Measurement test: supply bench, period and core voltage falling with the supply
* The supply bench's measurements on the stand-in (tests/test_measures.py has the answers): every
* period 1 us at 1.62 V and 10 % shorter at 1.98 V; the core voltage vr0 = 50 mV, 3 % lower at
* 1.98 V, and rising with time (1 % every us), so that its mean depends on the window.
.include standin_analog.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vrun runsrc 0 pwl(0 0 2u 0 2.001u {vdd})
rrun runsrc run 1k
.param per={1u*(1 - 0.1*(vdd - 1.62)/0.36)}
xdut vdd 0 run chop osc standin_analog t1=3u p1={per} p2={per} p3={per} p4={per} p5={per} p6={per}
+ p7={per} p8={per} p9={per} p10={per} p11={per} vr0=50m vr1=-0.03
cosc osc 0 10f

.control
set num_threads=1
save v(vdd) v(osc) v(xdut.xcore.vb) v(xdut.xcore.xptat.qe)
alterparam vdd=1.62
reset
tran 1n 15u 0 1n
.endc
.include ../../../benches/measure/periods.ctl
.include ../../../benches/measure/core_current.ctl
.control
set ps_lo = "$&ps"
set vr_lo = "$&vr1avg"
alterparam vdd=1.98
reset
tran 1n 15u 0 1n
.endc
.include ../../../benches/measure/periods.ctl
.include ../../../benches/measure/core_current.ctl
.include ../../../benches/measure/supply_shift.ctl
.end
