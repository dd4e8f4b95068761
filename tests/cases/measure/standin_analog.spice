* Stand-in for arits_analog in the measurement tests: ideal sources that draw the nets the benches
* measure (osc, ramp_a, ramp_b, veb, rst_a, rst_b, the supply current, and xcore.vb and
* xcore.xptat.qe for the core current) with edges at known times. Stimulus only.
*
* phi counts periods: -0.3 before the first edge, then k - 1 at rising osc edge k (times t1 ..
* t12, from the periods p1 .. p11), linear in time between edges. Within period k (phi from k-1
* to k) y = phi - floor(phi) runs from 0 to 1, and:
*   osc     rises through vdd/2 at y = 0 (4 ns wide linear edge at a 1 us period), falls at y = 0.5
*   rst_a   falls (A released) at y = ea, rises (A reset) at y = ya + fa_k
*   ramp_a  from 0 at y = ea, linear, through ka*veb at y = ya, back to 0 at y = ya + fa_k (ka < 1:
*           a comparator whose negative offset resets the ramp before it reaches veb)
*   rst_b   rises (B reset) at y = ea, falls (B released) at y = ya + fa_k
*   ramp_b  from 0 at y = ya + fa_k, linear, through veb at y = 1 - fb_k, held high from the
*           period's end until y = ea of the next period
* with fa_k = fa0 + fa1*k and fb_k = fb0 + fb1*k, so that in period k
*   dead A = fa_k * P_k   and   dead B = fb_k * P_k + ea * P_(k+1).
* Supply current: i0 + i1*k in period k (i0 before the first edge). Core: vb - qe =
* vr0*(1 + vr1*(vdd - 1.62)/0.36)*(1 + time/drift) + vcs*chf. hold_b = 1 keeps rst_b high from
* period 7 on.
* chop (an output here: it stands in for the controller's too) is 0 before y = yc of period 1 and
* toggles at y = yc of every period, so it is high in the odd periods; cinv = 1 inverts it, still = 1
* holds it at 0. chf follows chop (-1 low, +1 high) through a first-order lag of tauc.
* Start-up: xcore.xsu.sn is sn_pre until phi = -0.05 (just before edge 1), then sn0, plus snk
* while phi is within kphi to kphi + 0.2 (a kick); xcore.kg = vdd*clamp((sn - 0.4)/0.2, 0, 1).
.subckt standin_analog vdd vss run chop osc t1=3u p1=1u p2=1u p3=1u p4=1u p5=1u p6=1u p7=1u p8=1u
+ p9=1u p10=1u p11=1u ea=0.005 ya=0.45 fa0=0.02 fa1=0.001 fb0=0.03 fb1=0.001 i0=20u i1=1u
+ vr0=50m vr1=0 hold_b=0 ka=1 yc=0.08 cinv=0 still=0 vcs=0 tauc=50n drift=100u
+ sn_pre=0.9 sn0=20m snk=0 kphi=5.5
.param t2={t1+p1} t3={t2+p2} t4={t3+p3} t5={t4+p4} t6={t5+p5} t7={t6+p6} t8={t7+p7}
.param t9={t8+p8} t10={t9+p9} t11={t10+p10} t12={t11+p11}
.param w=0.004 veb=0.6
vphi phi vss pwl(0 -0.3 {t1-0.3*p1} -0.3 {t1} 0 {t2} 1 {t3} 2 {t4} 3 {t5} 4 {t6} 5 {t7} 6 {t8} 7
+ {t9} 8 {t10} 9 {t11} 10 {t12} 11 {t12+1000*p11} 1011)
rphi phi vss 1meg
vveb veb vss {veb}
* period index k and phase y within the period
bk k vss v = floor(v(phi)) + 1
by y vss v = v(phi) - floor(v(phi))
bx x vss v = v(phi) - floor(v(phi) + 0.5)
bfa fa vss v = fa0 + fa1*v(k)
bfb fb vss v = fb0 + fb1*v(k)
bosc osc vss v = v(vdd)*min(max(0.5 + v(x)/w, 0), 1)
brsta rst_a vss v = v(vdd)*max(min(max(0.5 - (v(y) - ea)/w, 0), 1),
+ 1 - min(max(0.5 - (v(y) - ya - v(fa))/w, 0), 1))
brstb rst_b vss v = (hold_b > 0.5 && v(k) > 6.5) ? v(vdd) : v(vdd)*min(1 - min(max(0.5 - (v(y) -
+ ea)/w, 0), 1), min(max(0.5 - (v(y) - ya - v(fa))/w, 0), 1))
brampa ramp_a vss v = (v(y) >= ea && v(y) < ya + v(fa)) ? ka*veb*(v(y) - ea)/(ya - ea) : 0
brampb ramp_b vss v = v(y) < ea ? v(vdd) : (v(y) < ya + v(fa) ? 0 : veb*(v(y) - ya - v(fa))/(1 -
+ v(fb) - ya - v(fa)))
bidd vdd vss i = v(phi) < 0 ? i0 : i0 + i1*v(k)
* chop: q toggles counted, its parity
bq q vss v = floor(v(phi) - yc) + 1
bchop chop vss v = still > 0.5 ? 0 : v(vdd)*abs(cinv - (v(q) - 2*floor(v(q)/2)))
bchs chs vss v = 2*v(chop)/v(vdd) - 1
rchf chs chf 1k
cchf chf vss {tauc/1k}
xcore vdd vss chf phi standin_core vr0={vr0} vr1={vr1} vcs={vcs} drift={drift} sn_pre={sn_pre}
+ sn0={sn0} snk={snk} kphi={kphi}
.ends standin_analog

.subckt standin_core vdd vss chf phi vr0=50m vr1=0 vcs=0 drift=100u sn_pre=0.9 sn0=20m snk=0
+ kphi=5.5
xptat vdd vss chf vb standin_ptat vr0={vr0} vr1={vr1} vcs={vcs} drift={drift}
rvb vb vss 1meg
xsu vdd vss phi kg standin_startup sn_pre={sn_pre} sn0={sn0} snk={snk} kphi={kphi}
.ends standin_core

.subckt standin_startup vdd vss phi kg sn_pre=0.9 sn0=20m snk=0 kphi=5.5
bsn sn vss v = v(phi) < -0.05 ? sn_pre : sn0 + ((v(phi) >= kphi && v(phi) < kphi + 0.2) ? snk : 0)
bkg kg vss v = v(vdd)*min(max((v(sn) - 0.4)/0.2, 0), 1)
.ends standin_startup

.subckt standin_ptat vdd vss chf vb vr0=50m vr1=0 vcs=0 drift=100u
vqe qe vss 0.7
bvb vb vss v = v(qe) + vr0*(1 + vr1*(v(vdd) - 1.62)/0.36)*(1 + time/drift) + vcs*v(chf)
.ends standin_ptat
