* Dead time in period 7 (e7 to e8), after periods.ctl, from the same transient.
* Needs v(xdut.ramp_a), v(xdut.ramp_b), v(xdut.veb), v(xdut.rst_a), v(xdut.rst_b) saved.
*   dead A  ramp A reaching veb (rising) to the release of ramp B (rst_b falling through vh)
*   dead B  ramp B reaching veb (rising) to the release of ramp A (rst_a falling through vh)
* A ramp reaches veb where the straight line through its crossings of 0.8 and 0.95 veb meets veb
* (veb as it stands at e7, before the comparators kick it). The line stands where the ramp itself
* would fail: a comparator whose offset is negative resets its ramp below veb. It also counts the
* ramp's bend in its last 5 %, where the comparator's input starts to load it, as dead time: at tt
* about 4 ns an edge more than the ramp's own crossing of veb. It does not remove the offset: each mV of it still reads as about 5 ns of
* delay, so this figure is held at the corners only, never over mismatch samples.
* Each 'from' lies a quarter period from the crossing it finds, where the ramp rests in reset: a
* 'from' just before a crossing can return a wrong time.
* Prints dead_a_ns, dead_b_ns and dead_time_pct = (dead A + dead B)/(e8 - e7)*100.
.control
let p7 = e8 - e7
meas tran vebv find v(xdut.veb) at=$&e7
let lo = 0.8*vebv
let hi = 0.95*vebv

* ramp A, released at e7
let from_a = e7 - p7/4
meas tran ta_lo when v(xdut.ramp_a)=$&lo rise=1 from=$&from_a
meas tran ta_hi when v(xdut.ramp_a)=$&hi rise=1 from=$&from_a
let tca = ta_hi + (vebv - hi)*(ta_hi - ta_lo)/(hi - lo)
meas tran trb when v(xdut.rst_b)=$&vh fall=1 from=$&e7

* ramp B, released at trb
let from_b = e7 + p7/4
meas tran tb_lo when v(xdut.ramp_b)=$&lo rise=1 from=$&from_b
meas tran tb_hi when v(xdut.ramp_b)=$&hi rise=1 from=$&from_b
let tcb = tb_hi + (vebv - hi)*(tb_hi - tb_lo)/(hi - lo)
meas tran tra when v(xdut.rst_a)=$&vh fall=1 from=$&trb

let dead_time_pct = ((trb - tca) + (tra - tcb))/p7*100
let dead_a_ns = (trb - tca)*1e9
let dead_b_ns = (tra - tcb)*1e9
echo "dead_a_ns = $&dead_a_ns"
echo "dead_b_ns = $&dead_b_ns"
echo "dead_time_pct = $&dead_time_pct"
.endc
