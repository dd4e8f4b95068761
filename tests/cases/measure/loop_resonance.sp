Measurement test: loop whose gain rises above 1 again after its crossing
* T = 750/(1 + s/w1) * 1/(1 + s/(q*w0) + (s/w0)^2), f1 = 1 kHz, f0 = 10 MHz, q = 30: the first
* crossing (near 750 kHz) has a margin near 90 degrees; the resonance lifts |T| to about 2 near
* 10 MHz, where the phase passes -180 degrees: crossings there have negative margins.
* The loop is broken as in the loop bench: vz from vg to oo, iz into oo. Load side: rin from vg;
* driver side: E-sources (ideal gain and buffers, stimulus only) and ro into oo, so that
* T = -A(s)*rin/(rin + ro), with A(s) the gain from vg to the driver's source
* (tests/test_measures.py has the answers from the same formula).
.param a0=1000 f1=1k f0=10meg q=30
.param twopi=6.283185307179586
vz vg oo dc 0 ac 1
iz 0 oo dc 0 ac 0
rin vg 0 3k
e0 n0 0 vg 0 {-a0}
r1 n0 m1 1k
c1 m1 0 {1/(twopi*1k*f1)}
e1 n1 0 m1 0 1
* resonant low-pass: H = 1/(1 + s/(q*w0) + (s/w0)^2), C = 1 nF
lr n1 lm {1/((twopi*f0)^2*1n)}
rr lm m2 {sqrt(1/((twopi*f0)^2*1n)/1n)/q}
cr m2 0 1n
e2 nd 0 m2 0 1
ro nd oo 1k

.control
set num_threads=1
.endc
.include ../../../benches/measure/phase_margin.ctl
.end
