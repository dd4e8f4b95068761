ARITS comparator alone: a ramp at the real slope against a fixed threshold
* Run it at the ss corner (1.62 V, -40 C), where V_EB is highest: inn sits at 0.90 V, the top of the
* threshold range, and ibias is the core's copy there (1.5 uA). The ramp rises at 0.12 V/us, the
* slope of I_R/C_R at ss, through 1 kOhm. The output drives the latch's set input and its wire.

vdd vdd 0 {vdd}
vpd pd 0 0
iib 0 ibias 1.5u
vinn inn 0 0.9
vramp ramps 0 pwl(0 0 0.5u 0 8.5u 0.96 8.501u 0)
rramp ramps inp 1k
xc vdd 0 pd ibias inp inn out arits_comp
* load of the latch's set input and its wire
cout out 0 5f

.control
set num_threads=1
tran 0.1n 9.5u
let vh = 0.5*v(vdd)[0]
meas tran tcross when v(inp)=0.9 rise=1
meas tran tout when v(out)=$&vh rise=1
meas tran iavg avg i(vdd) from=0.1u to=7.8u
let delay_ns = (tout - tcross)*1e9
let idd_ua = -iavg*1e6
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
