Measurement test: a kick in period 2
* sn rises by 0.5 V to 0.52 V in period 2 (phi 1.5 to 1.7): sn reads 0.52 V, kg 1.8*(0.52 - 0.4)/0.2
* = 1.08 V
.include standin_analog.spice

vdd vdd 0 1.8
vrun runsrc 0 pwl(0 0 2u 0 2.001u 1.8)
rrun runsrc run 1k
xdut vdd 0 run chop osc standin_analog t1=3u snk=0.5 kphi=1.5
cosc osc 0 10f

.control
set num_threads=1
save v(run) v(vdd) v(osc) v(xdut.xcore.xsu.sn) v(xdut.xcore.kg)
tran 1n 15u 0 1n
.endc
.include ../../../benches/measure/periods.ctl
.include ../../../benches/measure/startup_sense.ctl
.end
