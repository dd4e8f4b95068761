Measurement test: loop read in two chop phases, the second without a crossing
* The two-pole loop of loop_two_pole.sp, read as the loop bench reads it: once with pm_tag = _chop0,
* then with its second pole moved from f2 to f2b (c2 altered) with pm_tag = _chop1; phase_margin_deg
* is the worse of the two. Here the second read's gain is cut below 1 (e0 altered), so it has no
* crossing: its figures and phase_margin_deg must fail.
.param a0=1000 f1=1k f2=1e+06 f2b=3e+06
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
e2 nd 0 m2 0 1
ro nd oo 1k

.control
set num_threads=1
set pm_tag = _chop0
.endc
.include ../../../benches/measure/phase_margin.ctl
.control
set pm_chop0 = "$pm_last"
alter e0 gain = -0.5
alter c2 = 5.305164770e-11
set pm_tag = _chop1
.endc
.include ../../../benches/measure/phase_margin.ctl
.control
set pm_chop1 = "$pm_last"
.endc
.include ../../../benches/measure/phase_margin_worst.ctl
.end
