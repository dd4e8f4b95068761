Measurement test: power-down current, run shorter than the window
* As sleep_known, but the run ends at 15 us, inside the window 10 to 20 us: the figure must fail
.include standin_sleep.spice

vdd vdd 0 1.8
vrun runsrc 0 0
rrun runsrc run 1k
xdut vdd 0 run osc standin_sleep i0=5n di=10n
cosc osc 0 10f

.control
set num_threads=1
tran 20n 15u
let win_from = 10u
let win_to = 20u
.endc
.include ../../../benches/measure/supply_current.ctl
.control
let idd_off_na = idd_a*1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
