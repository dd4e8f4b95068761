ARITS power-down current

.include ../spice/arits_analog.spice

* Supply, and run and chop (both low in sleep, as the controller holds them) through their source
* impedance
vdd vdd 0 {vdd}
vrun runsrc 0 0
rrun runsrc run 1k
vchop chopsrc 0 0
rchop chopsrc chop 1k

xdut vdd 0 run chop osc arits_analog

* Load of the controller's osc input and its wire
cosc osc 0 10f

.control
set num_threads=1
tran 20n 20u
let win_from = 10u
let win_to = 20u
.endc
.include measure/supply_current.ctl
.control
let idd_off_na = idd_a*1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
