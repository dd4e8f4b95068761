Measurement test: start-up sense node quiet while running
* sn is 0.9 V until just before edge 1 (the start-up's kick) and 20 mV after it: the maxima over
* edges 1 to 10 read 20 mV and 0 V
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=3u
cosc osc 0 10f

.control
set num_threads=1
save v(run) v(vdd) v(osc) v(xdut.xcore.xsu.sn) v(xdut.xcore.kg)
tran 1n 15u 0 1n
.endc
.include ../../../benches/measure/periods.ctl
.include ../../../benches/measure/startup_sense.ctl
.end
