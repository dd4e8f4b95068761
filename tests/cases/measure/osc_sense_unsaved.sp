Measurement test: start-up sense node not saved
* as osc_sense_quiet, but the start-up nodes are not saved: the measure must fail
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=3u
cosc osc 0 10f

.control
set num_threads=1
save v(run) v(vdd) v(osc)
tran 1n 15u 0 1n
.endc
.include ../../../benches/measure/periods.ctl
.include ../../../benches/measure/startup_sense.ctl
.end
