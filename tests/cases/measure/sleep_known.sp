Measurement test: power-down current of a known supply current
* The sleep bench's measurement on the stand-in: 5 nA rising to 15 nA over 20 us, so 12.5 nA over
* the second half (tests/test_measures.py has the answer).
.include standin_sleep.spice

vdd vdd 0 1.8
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
