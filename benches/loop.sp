ARITS core loop: phase margin of the op-amp loop (Middlebrook double injection at the op-amp output)

vdd vdd 0 {vdd}
vpd pd 0 0
* chop phase: 0 V, then the supply (set from the control block)
vchop chop 0 0
* core as in arits_core, the loop broken between op-amp out (oo) and vg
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
* loop probe: vz in series (oo -> vg), iz into the driver side; the DC path stays closed
vz vg oo dc 0 ac 1
iz 0 oo dc 0 ac 0
* loads of the copies: ramp capacitors at mid-swing, comparator bias diodes
vla ia 0 0.45
vlb ib 0 0.45
vca icmpa 0 0.6
vcb icmpb 0 0.6
.control
set num_threads=1
* find the running state with no hints: the start-up makes it the only DC point
op
* show the running state: delta-V_EB across R1, the copy's current, the start-up off
let vr1 = 1000*(v(vb)-v(xptat.qe))
echo "core_vr1_mv = $&vr1"
let ith = 1e6*i(vith)
echo "ith_ua = $&ith"
echo "vg_v = $&v(vg)"
let sn = 1000*v(xsu.sn)
echo "startup_sn_mv = $&sn"
let leak = 1e6*abs(i(vsu))/i(vith)
echo "startup_leak_ppm = $&leak"
let idd = -1e6*i(vdd)
echo "idd_ua = $&idd"
set vdd_now = "$&v(vdd)"
set pm_tag = _chop0
.endc
* measure the loop gain and phase margin by double injection, chop 0
.include measure/phase_margin.ctl
.control
set pm_chop0 = "$pm_last"
* again in chop 1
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
* keep the worse phase
.include measure/phase_margin_worst.ctl
.end
