Measurement test: loop with a right-half-plane pole, its phase leading at the crossing
* T = 750/((1 - s/wp)(1 + s/w2)), fp = 1 kHz, f2 = 10 MHz: the gain falls 20 dB a decade above
* fp while the phase rises toward +90 degrees (a Miller capacitor on the wrong node of an op-amp
* gives such a pole). At the crossing, near 750 kHz, the phase is about +86: 180 + phase would
* read 266, wrapped -94. 1 + T has a zero in the right half-plane (its constant term is negative):
* unstable, and the crossing must read negative, here -86.
* The loop is broken as in the loop bench: vz from vg to oo, iz into oo. Load side: rin from vg;
* driver side: E-sources (ideal gain and buffers, stimulus only) and ro into oo, so that
* T = -A(s)*rin/(rin + ro), with A(s) the gain from vg to the driver's source
* (tests/test_measures.py has the answers from the same formula).
.param a0=1000 fp=1k f2=10meg
.param twopi=6.283185307179586
vz vg oo dc 0 ac 1
iz 0 oo dc 0 ac 0
rin vg 0 3k
e0 n0 0 vg 0 {-a0}
* right-half-plane pole: r1 from u = 2*v(m1) - v(n0) to m1, c1 to ground, so that
* c1*dv(m1)/dt = (v(m1) - v(n0))/r1 and v(m1) = v(n0)/(1 - s*r1*c1)
ea na 0 m1 0 2
eb nu na n0 0 -1
r1 nu m1 1k
c1 m1 0 {1/(twopi*1k*fp)}
e1 n1 0 m1 0 1
r2 n1 m2 1k
c2 m2 0 {1/(twopi*1k*f2)}
e2 nd 0 m2 0 1
ro nd oo 1k

.control
set num_threads=1
.endc
.include ../../../benches/measure/phase_margin.ctl
.end
