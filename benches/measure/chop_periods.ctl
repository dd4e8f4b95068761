* Settled period in each chop phase, and the core's settling after a toggle, after periods.ctl,
* from the same transient. Needs v(chop), v(xdut.xcore.vb) and v(xdut.xcore.xptat.qe) saved.
* chop is read at the middle of periods 6 and 7. Where it alternates, as the controller drives it
* (toggled on every synchronised rising osc edge), prints chop_alternates = 1 and
*   period_chop0_us, period_chop1_us  the mean of the two periods among 6 to 9 in that phase
*   chop_step_pct     the change of the core's voltage across R1 (vb to qe) over period 7, its value
*                     at the end of the period against that at its start, in % of the former
*   chop_settle_us    from chop's edge in period 7 (through vh) until that voltage stays within
*                     0.1 % of its value at the end of the period; 0 if it never leaves the band
*   chop_settle_pct   chop_settle_us over period 7, in %
* Where chop does not alternate it prints chop_alternates = 0 and none of the figures above.
.control
let m6 = (e6 + e7)/2
let m7 = (e7 + e8)/2
meas tran chop6 find v(chop) at=$&m6
meas tran chop7 find v(chop) at=$&m7
let h6 = chop6 gt vh
let h7 = chop7 gt vh
let alt = h6 ne h7
echo "chop_alternates = $&alt"
if alt > 0
  let pev = ((e7 - e6) + (e9 - e8))/2
  let pod = ((e8 - e7) + (e10 - e9))/2
  let period_chop1_us = (h6*pev + h7*pod)*1e6
  let period_chop0_us = (h7*pev + h6*pod)*1e6
  echo "period_chop0_us = $&period_chop0_us"
  echo "period_chop1_us = $&period_chop1_us"

  * the core's voltage across R1 in period 7, from chop's edge to the period's end
  let vr1 = v(xdut.xcore.vb) - v(xdut.xcore.xptat.qe)
  meas tran tchop when v(chop)=$&vh cross=1 from=$&e7
  meas tran vr_start find vr1 at=$&e7
  meas tran vr_end find vr1 at=$&e8
  let chop_step_pct = (vr_end - vr_start)/vr_start*100
  let band = 1e-3*abs(vr_end)
  let outside = (time ge tchop)*(time le e8)*(abs(vr1 - vr_end) gt band)
  let tlast = vecmax(outside*time)
  if tlast < tchop
    let tlast = tchop
  end
  let chop_settle_us = (tlast - tchop)*1e6
  let chop_settle_pct = (tlast - tchop)/(e8 - e7)*100
  echo "chop_step_pct = $&chop_step_pct"
  echo "chop_settle_us = $&chop_settle_us"
  echo "chop_settle_pct = $&chop_settle_pct"
end
.endc
