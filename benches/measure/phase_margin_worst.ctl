* The worse of the two chop phases' margins, after phase_margin.ctl has run once with
* pm_tag = _chop0 and once with pm_tag = _chop1; each run leaves its margin in pm_last, which the
* deck keeps as pm_chop0 and pm_chop1. Prints phase_margin_deg. A phase whose read failed leaves its
* variable unset or unread, and this fails with it. The names here are not phase_margin.ctl's, so
* none of its vectors can stand in for one.
.control
let pm_phase0 = $pm_chop0
let pm_phase1 = $pm_chop1
let pm_worse = pm_phase0 + 0*pm_phase1
if pm_phase1 < pm_phase0
  let pm_worse = pm_phase1
end
echo "phase_margin_deg = $&pm_worse"
.endc
