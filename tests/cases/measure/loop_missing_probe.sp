Measurement test: loop broken by a probe of another name
* As loop_two_pole, but the voltage probe is vprobe, not vz: the figure must fail.
* The loop is broken as in the loop bench: vz from vg to oo, iz into oo. Load side: rin from vg;
* driver side: E-sources (ideal gain and buffers, stimulus only) and ro into oo, so that
* T = -A(s)*rin/(rin + ro), with A(s) the gain from vg to the driver's source
* (tests/test_measures.py has the answers from the same formula).
.param a0=1000 f1=1k f2=1meg
.param twopi=6.283185307179586
vprobe vg oo dc 0 ac 1
iz 0 oo dc 0 ac 0
rin vg 0 3k
e0 n0 0 vg 0 {-a0}
r1 n0 m1 1k
c1 m1 0 {1/(twopi*1k*f1)}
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
