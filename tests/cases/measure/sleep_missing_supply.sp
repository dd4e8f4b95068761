Measurement test: power-down current with the supply source under another name
* As sleep_known, but the supply source is vsup, so i(vdd) does not exist: the figure must fail.
.include standin_sleep.spice

vsup vdd 0 1.8
vrun runsrc 0 0
rrun runsrc run 1k
xdut vdd 0 run osc standin_sleep i0=5n di=10n
cosc osc 0 10f

.control
set num_threads=1
tran 20n 20u
let win_from = 10u
let win_to = 20u
.endc
.include ../../../benches/measure/supply_current.ctl
.control
let idd_off_na = idd_a*1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
