ARITS core op-amp: open-loop gain, phase margin and input-pair saturation at 0.90 V common mode

vdd vdd 0 {vdd}
vpd pd 0 0
vchop chop 0 0
ib vdd ibias 0.7u
vp inp 0 dc 0.9 ac 1
* byp low: no start-up kick, n1 free
xop vdd 0 pd ibias inp inn out 0 chop arits_opamp
cl out 0 0.405p
* DC servo: inn = out + 0.145 V at DC, open at AC
lfb out fbl 1g
vsh inn fbl dc 0.145
cin inn 0 1

.control
set num_threads=1
op
echo "vout_v = $&v(out)"
echo "vinn_v = $&v(inn)"
let vos = 1000*(v(inp)-v(inn))
echo "vos_chop0_mv = $&vos"
set vos0 = "$&vos"
let m1 = @m.xop.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xop.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2 = @m.xop.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xop.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mt = @m.xop.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xop.xmt.msky130_fd_pr__nfet_01v8[vdsat]
echo "pair_m1_sat_margin_v = $&m1"
echo "pair_m2_sat_margin_v = $&m2"
echo "tail_sat_margin_v = $&mt"
echo "tail_v = $&v(xop.tail)"
let idd = -1e6*i(vdd)
echo "idd_ua = $&idd"
* chop 1, then back to 0 for the AC run
set vdd_now = "$&v(vdd)"
alter vchop dc = $vdd_now
op
let vos1 = 1000*(v(inp)-v(inn))
echo "vos_chop1_mv = $&vos1"
let vosm = (vos1 + $vos0)/2
echo "vos_mv = $&vosm"
alter vchop dc = 0
ac dec 40 1 1g
let g = db(v(out))
let p = 180/pi*cph(v(out))
let gdc = g[0]
echo "gain_db = $&gdc"
meas ac ugf when g=0
meas ac pu find p when g=0
let pm = 180 + pu
echo "unity_gain_hz = $&ugf"
echo "follower_phase_margin_deg = $&pm"
.endc
.end
