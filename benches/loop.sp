ARITS core loop: phase margin of the op-amp loop (Middlebrook double injection at the op-amp output)
* The core is instantiated from its leaf cells as in spice/arits_core.spice, with the loop broken
* between the op-amp output (oo) and the mirror gate (vg) by a 0 V probe source vz and a current
* probe iz: the DC path stays closed, so the AC runs at the real operating point.
* T = (Tv*Ti - 1)/(Tv + Ti + 2): Tv from voltage injection, Ti from current injection (the
* measurement is benches/measure/phase_margin.ctl, which the tests in tests/ also run).
* The start-up cell is in place, so the operating point is the running one; the bench prints the
* core current and the start-up sense node to show it (ith_ua about 2 at tt, delta-V_EB across R1
* about 54 mV, sn near 0: the kick is off).
* The rest of the sensor is represented by its DC loads: ramps at mid-swing, comparator bias diodes.
* The loop is read in both chop phases (the op-amp's pair and mirror swap sides, so the loop
* differs between them by the mismatch only): phase_margin_chop0_deg, phase_margin_chop1_deg, and
* phase_margin_deg, the worse of the two. The op-amp's offset moves the core current by opposite
* amounts in the two phases: core_vr1_mv and core_vr1_chop1_mv show it.

vdd vdd 0 {vdd}
vpd pd 0 0
* chop phase: 0 V, then the supply (set from the control block)
vchop chop 0 0
* core, as in arits_core, with the probe between op-amp out and vg
xptat  vdd 0 pd vg va vb vc arits_ptat
xop    vdd 0 pd iop vb va oo kg chop arits_opamp
* the start-up's vg pin through a 0 V ammeter: its leakage into the running core
xsu    vdd 0 pd vgsu icopy iop kg arits_startup
vsu    vg vgsu 0
xbias  vdd 0 pd vg veb ith ia ib iop icmpa icmpb icopy rdy vc arits_bias
* the threshold branch, through a 0 V ammeter: its current is a copy of the core current
vith   ith ithq 0
xvbe   vdd 0 pd ithq veb arits_vbe
* estimated wire loads, as in arits_core
cw_vg    vg    0 5f
cw_va    va    0 3f
cw_vb    vb    0 3f
cw_vc    vc    0 5f
cw_iop   iop   0 2f
cw_icopy icopy 0 2f
cw_kg    kg    0 2f
* loop probe: vz in series (oo -> vg), iz into the driver side
vz vg oo dc 0 ac 1
iz 0 oo dc 0 ac 0
* loads of the copies: ramp capacitors at mid-swing, comparator bias diodes
vla ia 0 0.45
vlb ib 0 0.45
vca icmpa 0 0.6
vcb icmpb 0 0.6
.control
set num_threads=1
op
* running state: the voltage across R1 is delta-V_EB (about 54 mV at tt), the copy carries about 2 uA
let vr1 = 1000*(v(vb)-v(xptat.qe))
echo "core_vr1_mv = $&vr1"
let ith = 1e6*i(vith)
echo "ith_ua = $&ith"
echo "vg_v = $&v(vg)"
echo "startup_sn_v = $&v(xsu.sn)"
let leak = 100*abs(i(vsu))/i(vith)
echo "startup_leak_pct = $&leak"
let idd = -1e6*i(vdd)
echo "idd_ua = $&idd"
set vdd_now = "$&v(vdd)"
set pm_tag = _chop0
.endc
* the loop gain and phase margin by double injection at vz and iz (benches/measure/), chop 0
.include measure/phase_margin.ctl
.control
set pm_chop0 = "$pm_last"
* chop 1
alter vchop dc = $vdd_now
op
let vr1 = 1000*(v(vb)-v(xptat.qe))
echo "core_vr1_chop1_mv = $&vr1"
echo "chop_v = $&v(chop)"
set pm_tag = _chop1
.endc
.include measure/phase_margin.ctl
.control
set pm_chop1 = "$pm_last"
.endc
.include measure/phase_margin_worst.ctl
.end
