* ARITS core: delta-V_EB PTAT core, its op-amp, start-up and bias copies
* Hand-written level above the leaf cells arits_ptat, arits_opamp, arits_startup, arits_bias.
* veb comes in from arits_vbe (the threshold), ith goes out to it; ia, ib feed the ramps,
* icmpa, icmpb the comparators; rdy (1.8 V logic) rises once the core and V_EB have settled.
* vc is the cascode gate made in arits_bias for every PMOS mirror on vg. chop (1.8 V logic, from the
* controller) sets the op-amp's chopper phase.

.subckt arits_core vdd vss pd chop veb ith ia ib icmpa icmpb rdy
* core: Q1 x1 on va, R1 over Q2 x8 on vb, PMOS mirror on vg
xptat  vdd vss pd vg va vb vc arits_ptat
* op-amp: inp = vb, inn = va; its output is the mirror gate vg; chop swaps its pair's sides
xop    vdd vss pd iop vb va vg kg chop arits_opamp
* start-up: while the core copy icopy is below its threshold, pulls vg down (weakly) and
* sources a kick current into the op-amp bias (iop), so the op-amp itself drives vg down;
* kg, high while it kicks, holds the op-amp's first-stage output high (second stage off);
* the kick follows the core copy alone, so the running state is the core's only DC point
xsu    vdd vss pd vg icopy iop kg arits_startup
* PTAT copies, the cascode bias vc and the ready timer
xbias  vdd vss pd vg veb ith ia ib iop icmpa icmpb icopy rdy vc arits_bias
* estimated wire loads on the nets between the blocks (no layout yet)
cw_vg    vg    vss 5f
cw_va    va    vss 3f
cw_vb    vb    vss 3f
cw_vc    vc    vss 5f
cw_iop   iop   vss 2f
cw_icopy icopy vss 2f
cw_kg    kg    vss 2f
.ends arits_core
