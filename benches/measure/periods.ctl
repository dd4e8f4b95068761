* Oscillator periods, from the transient just run: rising osc edges through half the supply.
* Needs the vectors v(vdd) and v(osc) saved. Gives:
*   vh             half the supply at t = 0 (the threshold of every edge the benches time)
*   e1 .. e10      times of rising osc edges 1 to 10 (periods 1 to 9)
*   per1 .. per5   periods 1 to 5 (from rising edge to rising edge)
*   ps             the settled period: the mean of periods 6 to 9, (e10 - e6)/4
* A run with fewer than 10 edges fails here: its measure fails and nothing below it is computed.
.control
let vh = 0.5*v(vdd)[0]
meas tran e1 when v(osc)=$&vh rise=1
meas tran e2 when v(osc)=$&vh rise=2
meas tran e3 when v(osc)=$&vh rise=3
meas tran e4 when v(osc)=$&vh rise=4
meas tran e5 when v(osc)=$&vh rise=5
meas tran e6 when v(osc)=$&vh rise=6
meas tran e7 when v(osc)=$&vh rise=7
meas tran e8 when v(osc)=$&vh rise=8
meas tran e9 when v(osc)=$&vh rise=9
meas tran e10 when v(osc)=$&vh rise=10
let ps = (e10 - e6)/4
let per1 = e2 - e1
let per2 = e3 - e2
let per3 = e4 - e3
let per4 = e5 - e4
let per5 = e6 - e5
.endc
