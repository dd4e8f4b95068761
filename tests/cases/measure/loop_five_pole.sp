Measurement test: loop with five poles, phase past -360 degrees at the crossing
* T = 2000/(1 + s/w1)^5, f1 = 10 kHz: unstable (the phase passes -180 degrees where |T| is about
* 700); at the crossing it is about -387 degrees, so 180 + phase = -207.
* The loop is broken as in the loop bench: vz from vg to oo, iz into oo. Load side: rin from vg;
* driver side: E-sources (ideal gain and buffers, stimulus only) and ro into oo, so that
* T = -A(s)*rin/(rin + ro), with A(s) the gain from vg to the driver's source
* (tests/test_measures.py has the answers from the same formula).
.param a0=2666.6667 f1=10k
.param twopi=6.283185307179586
vz vg oo dc 0 ac 1
iz 0 oo dc 0 ac 0
rin vg 0 3k
e0 n0 0 vg 0 {-a0}
r1 n0 m1 1k
c1 m1 0 {1/(twopi*1k*f1)}
e1 n1 0 m1 0 1
r2 n1 m2 1k
c2 m2 0 {1/(twopi*1k*f1)}
e2 n2 0 m2 0 1
r3 n2 m3 1k
c3 m3 0 {1/(twopi*1k*f1)}
e3 n3 0 m3 0 1
r4 n3 m4 1k
c4 m4 0 {1/(twopi*1k*f1)}
e4 n4 0 m4 0 1
r5 n4 m5 1k
c5 m5 0 {1/(twopi*1k*f1)}
e5 nd 0 m5 0 1
ro nd oo 1k

.control
set num_threads=1
.endc
.include ../../../benches/measure/phase_margin.ctl
.end
