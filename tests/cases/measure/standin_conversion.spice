* Stand-in for arits_analog in the conversion measurement tests: an ideal source that draws osc
* with rising edges through vdd/2 at known times, once run is high. Stimulus only.
* Rising osc edge k (k = 1 .. 22) at t_k: t1, then t_(k+1) = t_k + p_k; each edge is a 1 ns linear
* ramp centred on its time, and osc falls half a period later. The pattern is gated by run, so
* osc stays low before run rises and after it falls (as the sensor's oscillator stops). chop, the
* controller's chopper phase, is loaded as the sensor's pin and not used.
.subckt arits_analog vdd vss run chop osc t1=1.2u p1=2.5u p2=2.5u p3=2.5u p4=2.5u p5=2.5u p6=2.5u
+ p7=2.5u p8=2.5u p9=2.5u p10=2.5u p11=2.5u p12=2.5u p13=2.5u p14=2.5u p15=2.5u p16=2.5u p17=2.5u
+ p18=2.5u p19=2.5u p20=2.5u p21=2.5u p22=2.5u
.param t2={t1+p1} t3={t2+p2} t4={t3+p3} t5={t4+p4} t6={t5+p5} t7={t6+p6} t8={t7+p7} t9={t8+p8}
.param t10={t9+p9} t11={t10+p10} t12={t11+p11} t13={t12+p12} t14={t13+p13} t15={t14+p14}
.param t16={t15+p15} t17={t16+p16} t18={t17+p17} t19={t18+p18} t20={t19+p19} t21={t20+p20}
.param t22={t21+p21}
.param h=0.5n
vpat pat vss pwl(0 0
+ {t1-h} 0 {t1+h} 1 {t1+p1/2-h} 1 {t1+p1/2+h} 0
+ {t2-h} 0 {t2+h} 1 {t2+p2/2-h} 1 {t2+p2/2+h} 0
+ {t3-h} 0 {t3+h} 1 {t3+p3/2-h} 1 {t3+p3/2+h} 0
+ {t4-h} 0 {t4+h} 1 {t4+p4/2-h} 1 {t4+p4/2+h} 0
+ {t5-h} 0 {t5+h} 1 {t5+p5/2-h} 1 {t5+p5/2+h} 0
+ {t6-h} 0 {t6+h} 1 {t6+p6/2-h} 1 {t6+p6/2+h} 0
+ {t7-h} 0 {t7+h} 1 {t7+p7/2-h} 1 {t7+p7/2+h} 0
+ {t8-h} 0 {t8+h} 1 {t8+p8/2-h} 1 {t8+p8/2+h} 0
+ {t9-h} 0 {t9+h} 1 {t9+p9/2-h} 1 {t9+p9/2+h} 0
+ {t10-h} 0 {t10+h} 1 {t10+p10/2-h} 1 {t10+p10/2+h} 0
+ {t11-h} 0 {t11+h} 1 {t11+p11/2-h} 1 {t11+p11/2+h} 0
+ {t12-h} 0 {t12+h} 1 {t12+p12/2-h} 1 {t12+p12/2+h} 0
+ {t13-h} 0 {t13+h} 1 {t13+p13/2-h} 1 {t13+p13/2+h} 0
+ {t14-h} 0 {t14+h} 1 {t14+p14/2-h} 1 {t14+p14/2+h} 0
+ {t15-h} 0 {t15+h} 1 {t15+p15/2-h} 1 {t15+p15/2+h} 0
+ {t16-h} 0 {t16+h} 1 {t16+p16/2-h} 1 {t16+p16/2+h} 0
+ {t17-h} 0 {t17+h} 1 {t17+p17/2-h} 1 {t17+p17/2+h} 0
+ {t18-h} 0 {t18+h} 1 {t18+p18/2-h} 1 {t18+p18/2+h} 0
+ {t19-h} 0 {t19+h} 1 {t19+p19/2-h} 1 {t19+p19/2+h} 0
+ {t20-h} 0 {t20+h} 1 {t20+p20/2-h} 1 {t20+p20/2+h} 0
+ {t21-h} 0 {t21+h} 1 {t21+p21/2-h} 1 {t21+p21/2+h} 0
+ {t22-h} 0 {t22+h} 1 {t22+p22/2-h} 1 {t22+p22/2+h} 0)
rpat pat vss 1meg
cchop chop vss 30f
* run through 30 % to 70 % of the supply opens the gate
bosc osc vss v = v(vdd)*v(pat)*min(max((v(run) - 0.3*v(vdd))/(0.4*v(vdd)), 0), 1)
.ends arits_analog
