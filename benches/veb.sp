ARITS threshold: V_EB of Q3 (arits_vbe) at its PTAT current I_th, from the core
* The core (spice/arits_core.spice) sources I_th into arits_vbe, as in the sensor; the bench prints
* V_EB at the veb pin (after the RC filter: no DC drop, the comparator inputs draw no current) and I_th.
* Run with --at temp=-40,27,125 at each corner for the V_EB(T) table.
* The veb detector in arits_bias (h falls once veb is up) sees its input through bdet, which the
* operating point holds at veb itself. A DC sweep of that input from half of veb to veb then gives
* the fraction of the settled veb at which h falls (veb_detector_trip_pct); it must trip at or
* under 93 %, or at the hottest corners h never falls and rdy never rises.
.include ../spice/arits_core.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vchop chop 0 0
xcore vdd 0 pd chop vdet ith ia ib icmpa icmpb rdy arits_core
bdet vdet 0 v = v(veb)*v(kdet)
vkdet kdet 0 1
bhalf half 0 v = 0.5*v(vdd)
vith ith ithq 0
xvbe vdd 0 pd ithq veb arits_vbe
* DC loads of the other copies: ramp capacitors at mid-swing, comparator bias diodes
vla ia 0 0.45
vlb ib 0 0.45
vca icmpa 0 0.6
vcb icmpb 0 0.6
.control
set num_threads=1
op
let ithu = 1e6*i(vith)
echo "veb_v = $&v(veb)"
echo "ith_ua = $&ithu"
dc vkdet 0.5 1.0 0.004
meas dc kh when v(xcore.xbias.h)=v(half) fall=1
let veb_detector_trip_pct = 100*kh
echo "veb_detector_trip_pct = $&veb_detector_trip_pct"
.endc
.end
