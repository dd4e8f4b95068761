* Loop gain and phase margin by Middlebrook's double injection. The loop is broken by a 0 V source
* vz (from vg to oo, ac 1) and a current source iz into oo (ac 0); the driver side is oo, the load
* side vg. Two AC sweeps, 10 Hz to 1 GHz at 40 points a decade:
*   Tv = -v(oo)/v(vg) with vz injecting, Ti = -(iff - 1)/iff with iz injecting (iff = -i(vz)),
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2)
* Prints loop_gain_dc_db (at 10 Hz), ugf_hz (the first 0 dB crossing of T) and phase_margin_deg =
* 180 + the continuous phase of T there, wrapped into (-180, 180]: a loop that is positive feedback
* at its crossing must read negative, never as 180 + 360 - x. vz and iz are left as found.
.control
ac dec 40 10 1g
let tv = -v(oo)/v(vg)
set tvplot = $curplot
alter vz acmag=0
alter iz acmag=1
ac dec 40 10 1g
alter vz acmag=1
alter iz acmag=0
let iff = -i(vz)
let ti = -(iff-1)/iff
let tl = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let tdc = tdb[0]
echo "loop_gain_dc_db = $&tdc"
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
let pm = 180 + phu
if pm > 180
  let pm = pm - 360
end
if pm <= -180
  let pm = pm + 360
end
* ugf rests on phu: a meas of a vector that does not exist reads 0 instead of failing
let ugf = fu + 0*phu
echo "ugf_hz = $&ugf"
echo "phase_margin_deg = $&pm"
.endc
