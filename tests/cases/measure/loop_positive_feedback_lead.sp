Measurement test: loop of the wrong sign with a lead, unstable, whose crossing shows a wide angle
* T = -0.5*(1 + s/wz)/(1 + s/wp), fz = 1 kHz, fp = 100 kHz: positive feedback at DC, the phase at
* 10 Hz just past 180 degrees (principal value near -179.4). |T| rises through 1 once, near
* 1.7 kHz, where 180 + phase (referred to -180 at 10 Hz) is about +59 degrees; yet 1 + T has a
* zero at s = +wz/0.98, a real pole in the right half-plane: the crossing must read -59.
* The loop is broken as in the loop bench: vz from vg to oo, iz into oo. Load side: rin from vg;
* driver side: E-sources (ideal gain and buffers, stimulus only) and ro into oo, so that
* T = -A(s)*rin/(rin + ro), with A(s) the gain from vg to the driver's source
* (tests/test_measures.py has the answers from the same formula).
.param a0=0.6666667 fz=1k fp=100k
.param twopi=6.283185307179586
vz vg oo dc 0 ac 1
iz 0 oo dc 0 ac 0
rin vg 0 3k
e0 n0 0 vg 0 {a0*fp/fz}
* lead: r1 || c1 in series, r2 to ground: (r2/(r1 + r2))*(1 + s*r1*c1)/(1 + s*(r1 || r2)*c1)
r1 n0 m1 {1k*(fp/fz - 1)}
c1 n0 m1 {1/(twopi*fz*1k*(fp/fz - 1))}
r2 m1 0 1k
e1 nd 0 m1 0 1
ro nd oo 1k

.control
set num_threads=1
.endc
.include ../../../benches/measure/phase_margin.ctl
.end
