* ARITS analog sensor: PTAT core, V_EB threshold, two-ramp relaxation oscillator
* Hand-written level above the leaf cells. run (1.8 V logic, high = convert) and chop (the op-amp's
* chopper phase, toggled on every synchronised rising osc edge) come from the controller; osc goes
* back to it. The latch makes pd = NOT run for every block.
*
* Ramp A charges C_R with ia from 0 V; when it crosses veb, comparator A fires set_a, the latch
* resets ramp A and releases ramp B, which does the same through comparator B and set_b:
*   P = 2 C_R V_EB / I_R + 2 t_d   (about 8 us at tt, 27 C)
* osc is high while ramp A runs. Until rdy both ramps are held in reset and osc is low; rdy
* releases ramp A, the rising osc edge that starts period 1.

.include arits_core.spice

.subckt arits_analog vdd vss run chop osc
* latch, reset drivers, osc buffer and the pd buffer
xlatch vdd vss run pd set_a set_b rdy rst_a rst_b osc arits_latch
* PTAT core with its op-amp, start-up and PTAT copies: ia, ib to the ramps, icmpa, icmpb to the
* comparators, ith to the threshold; rdy once the core and V_EB have settled
xcore  vdd vss pd chop veb ith ia ib icmpa icmpb rdy arits_core
* threshold V_EB(T) from Q3 on ith
xvbe   vdd vss pd ith veb arits_vbe
* two ramp capacitors with reset and power-down switches
xramp  vdd vss pd ia ib rst_a rst_b ramp_a ramp_b arits_ramp
* comparators: out high when the ramp is above veb
xcmpa  vdd vss pd icmpa ramp_a veb set_a arits_comp
xcmpb  vdd vss pd icmpb ramp_b veb set_b arits_comp

* estimated wire loads on the nets between the blocks (no layout yet)
cw_pd     pd     vss 20f
cw_veb    veb    vss 5f
cw_ith    ith    vss 3f
cw_ia     ia     vss 3f
cw_ib     ib     vss 3f
cw_icmpa  icmpa  vss 3f
cw_icmpb  icmpb  vss 3f
cw_rdy    rdy    vss 3f
cw_ramp_a ramp_a vss 3f
cw_ramp_b ramp_b vss 3f
cw_set_a  set_a  vss 3f
cw_set_b  set_b  vss 3f
cw_rst_a  rst_a  vss 3f
cw_rst_b  rst_b  vss 3f
cw_osc    osc    vss 5f
cw_chop   chop   vss 5f
.ends arits_analog
