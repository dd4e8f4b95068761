Measurement test: a kick after edge 10
* the same kick in period 10, after edge 10: outside the window, the maxima read 20 mV and 0 V
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=3u snk=0.5 kphi=9.5
cosc osc 0 10f

.control
set num_threads=1
save v(run) v(vdd) v(osc) v(xdut.xcore.xsu.sn) v(xdut.xcore.kg)
tran 1n 15u 0 1n
.endc
.include ../../../benches/measure/periods.ctl
.include ../../../benches/measure/startup_sense.ctl
.end
