* Dead time in period 7 (e7 to e8), after periods.ctl, from the same transient.
* Needs v(xdut.ramp_a), v(xdut.ramp_b), v(xdut.veb), v(xdut.rst_a), v(xdut.rst_b) saved.
*   dead A  ramp A crossing veb (rising) to the release of ramp B (rst_b falling through vh)
*   dead B  ramp B crossing veb (rising) to the release of ramp A (rst_a falling through vh)
* Each 'from' lies far from the crossing it finds: A's release that starts period 7 lies at e7
* itself, so A's next release is searched from B's release.
* Prints dead_a_ns, dead_b_ns and dead_time_pct = (dead A + dead B)/(e8 - e7)*100.
.control
let dra = v(xdut.ramp_a) - v(xdut.veb)
let drb = v(xdut.ramp_b) - v(xdut.veb)
meas tran tca when dra=0 rise=1 from=$&e7
meas tran trb when v(xdut.rst_b)=$&vh fall=1 from=$&e7
meas tran tcb when drb=0 rise=1 from=$&e7
meas tran tra when v(xdut.rst_a)=$&vh fall=1 from=$&trb
let dead_time_pct = ((trb - tca) + (tra - tcb))/(e8 - e7)*100
let dead_a_ns = (trb - tca)*1e9
let dead_b_ns = (tra - tcb)*1e9
echo "dead_a_ns = $&dead_a_ns"
echo "dead_b_ns = $&dead_b_ns"
echo "dead_time_pct = $&dead_time_pct"
.endc
