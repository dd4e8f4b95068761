ARITS threshold: V_EB of Q3 (arits_vbe) at its PTAT current I_th, from the core

.include ../spice/arits_core.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vchop chop 0 0
* core; its veb detector sees kdet times veb
xcore vdd 0 pd chop vdet ith ia ib icmpa icmpb rdy arits_core
bdet vdet 0 v = v(veb)*v(kdet)
vkdet kdet 0 1
bhalf half 0 v = 0.5*v(vdd)
* threshold on I_th through an ammeter
vith ith ithq 0
xvbe vdd 0 pd ithq veb arits_vbe
* DC loads of the other copies: ramp capacitors at mid-swing, comparator bias diodes
vla ia 0 0.45
vlb ib 0 0.45
vca icmpa 0 0.6
vcb icmpb 0 0.6
.control
set num_threads=1
* find the running state with no hints
op
let ithu = 1e6*i(vith)
echo "veb_v = $&v(veb)"
echo "ith_ua = $&ithu"
* sweep the detector's input from half of veb to veb
dc vkdet 0.5 1.0 0.004
meas dc kh when v(xcore.xbias.h)=v(half) fall=1
let veb_detector_trip_pct = 100*kh
echo "veb_detector_trip_pct = $&veb_detector_trip_pct"
.endc
.end
