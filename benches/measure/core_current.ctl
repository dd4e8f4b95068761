* Core current, after periods.ctl, from the same transient: the voltage across R1 of the PTAT cell
* (vb to Q2's emitter qe, saved as v(xdut.xcore.vb) and v(xdut.xcore.xptat.qe)), averaged over
* periods 6 to 9 (e6 to e10). Gives vr1avg (V).
.control
let vr1 = v(xdut.xcore.vb) - v(xdut.xcore.xptat.qe)
meas tran vr1avg avg vr1 from=$&e6 to=$&e10
.endc
