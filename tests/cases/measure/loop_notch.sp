Measurement test: loop with a notch below its crossing, the first crossing the worst
* T = 750/((1 + s/w1)(1 + s/w2)) * (1 + (s/w0)^2)/(1 + s/(q*w0) + (s/w0)^2), f1 = 1 kHz,
* f2 = 2 MHz, f0 = 100 kHz, q = 1: |T| dips below 1 into the notch (margin near 8 degrees), comes
* back out of it (near 172) and crosses last near 750 kHz (near 77).
* The loop is broken as in the loop bench: vz from vg to oo, iz into oo. Load side: rin from vg;
* driver side: E-sources (ideal gain and buffers, stimulus only) and ro into oo, so that
* T = -A(s)*rin/(rin + ro), with A(s) the gain from vg to the driver's source
* (tests/test_measures.py has the answers from the same formula).
.param a0=1000 f1=1k f2=2meg f0=100k q=1
.param twopi=6.283185307179586
vz vg oo dc 0 ac 1
iz 0 oo dc 0 ac 0
rin vg 0 3k
e0 n0 0 vg 0 {-a0}
r1 n0 m1 1k
c1 m1 0 {1/(twopi*1k*f1)}
e1 n1 0 m1 0 1
r2 n1 m2 1k
c2 m2 0 {1/(twopi*1k*f2)}
e2 n2 0 m2 0 1
* notch: H = (1 + (s/w0)^2)/(1 + s/(q*w0) + (s/w0)^2), series L-C to ground behind R, C = 1 nF
rn n2 m3 {sqrt(1/((twopi*f0)^2*1n)/1n)/q}
ln m3 lm {1/((twopi*f0)^2*1n)}
cn lm 0 1n
e3 nd 0 m3 0 1
ro nd oo 1k

.control
set num_threads=1
.endc
.include ../../../benches/measure/phase_margin.ctl
.end
