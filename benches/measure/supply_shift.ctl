* Supply sensitivity, after the run at 1.98 V: the settled period ps and core voltage vr1avg of
* that run against those of the run at 1.62 V, kept in the variables ps_lo and vr_lo.
* Prints:
*   period_shift_pct = |Ps(1.98) - Ps(1.62)| / Ps(1.62) * 100
*   iptat_shift_pct  = |V_R1(1.98) - V_R1(1.62)| / V_R1(1.62) * 100
.control
let period_shift_pct = abs(ps - $ps_lo)/$ps_lo*100
let iptat_shift_pct = abs(vr1avg - $vr_lo)/$vr_lo*100
echo "period_shift_pct = $&period_shift_pct"
echo "iptat_shift_pct = $&iptat_shift_pct"
.endc
