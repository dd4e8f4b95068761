* Loop gain and phase margin by Middlebrook's double injection. The loop is broken by a 0 V source
* vz (from vg to oo, ac 1) and a current source iz into oo (ac 0); the driver side is oo, the load
* side vg. Two AC sweeps, 10 Hz to 1 GHz at 1000 points a decade (0.23 % apart: a resonance of Q
* up to a few hundred lifting |T| above 1 is resolved; at 40 points a decade, 5.9 % apart, a Q of
* 30 was missed by degrees):
*   Tv = -v(oo)/v(vg) with vz injecting, Ti = -(iff - 1)/iff with iz injecting (iff = -i(vz)),
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2)
* Prints loop_gain_dc_db (at 10 Hz), ugf_hz (the first 0 dB crossing of T), phase_margin_deg (the
* worst over every 0 dB crossing, down or up) and pm_hz (where it is read).
* The phase is the continuous phase of T, never wrapped, referred to its value at 10 Hz: a
* negative-feedback loop starts near 0 degrees there, one more than 90 degrees from 0 is positive
* feedback and is referred to +-180 (the nearer). d is the phase's turn from that reference at a
* crossing, negative for lag. A negative-feedback crossing with lag reads 180 + d (a phase past
* -360, -387 say, reads -207, not +153); one with lead (d > 0) reads -d: falling gain with rising
* phase is a right-half-plane pole's (a Miller capacitor on the wrong node gives one), and Nyquist
* then needs the open-loop poles, which T alone does not give. A positive-feedback crossing reads
* -|d|, 0 or below. The margin is read between the sweep's points by linear interpolation in
* frequency, as meas does. vz and iz are left as found.
* A deck that reads the loop more than once (the chop phases) sets pm_tag first (pm_tag = _chop0):
* each name then carries it before its unit (phase_margin_chop0_deg, ugf_chop0_hz, pm_chop0_hz,
* loop_gain_dc_chop0_db), and pm_last holds the margin for the deck to compare.
.control
unset pm_last
if $?pm_tag
  set pm_sfx = $pm_tag
else
  set pm_sfx = ""
end
ac dec 1000 10 1g
let tv = -v(oo)/v(vg)
set tvplot = $curplot
alter vz acmag=0
alter iz acmag=1
ac dec 1000 10 1g
alter vz acmag=1
alter iz acmag=0
let iff = -i(vz)
let ti = -(iff-1)/iff
let tl = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let tdc = tdb[0]
echo "loop_gain_dc{$pm_sfx}_db = $&tdc"
* the first crossing; it fails when |T| never crosses 1, and every figure below rests on it
meas ac fu when tdb=0
* the reference: 0, or +-180 for positive feedback (pf = 1)
let ph0 = tph[0]
let pf = abs(ph0) gt 90
let tph = tph - pf*180*((ph0 gt 0) - (ph0 lt 0))
* every crossing: between points k and k+1 where |T| - 1 changes sign (cr = 1), at the fraction x
* of the interval, d there, and its margin; the others are kept out of the minimum by 1e9
let n = length(tdb)
let ta = tdb[0,n-2]
let tb = tdb[1,n-1]
let cr = abs((ta gt 0) - (tb gt 0))
let x = cr*ta/(ta - tb + 1e30*(1 - cr))
let fr = real(frequency)
let fx = fr[0,n-2] + x*(fr[1,n-1] - fr[0,n-2])
let dx = tph[0,n-2] + x*(tph[1,n-1] - tph[0,n-2])
let lag = dx le 0
let pmx = (1 - pf)*(lag*(180 + dx) - (1 - lag)*dx) - pf*abs(dx)
let pmw = vecmin(pmx*cr + 1e9*(1 - cr))
let fw = vecmax((pmx eq pmw)*cr*fx)
let ugf = fu + 0*pmw
let pm = pmw + 0*fu
let pmf = fw + 0*fu
echo "ugf{$pm_sfx}_hz = $&ugf"
echo "phase_margin{$pm_sfx}_deg = $&pm"
echo "pm{$pm_sfx}_hz = $&pmf"
set pm_last = "$&pm"
.endc
