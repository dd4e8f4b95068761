* Stand-in for the controller's outputs in the conversion measurement tests: done and count[15:0]
* as the controller shows up to two results. Stimulus only: it counts nothing.
* done rises at td1 with the first result n1 on count (count reads 0 before), falls at tf2 for tlow
* with count changing to n2 on that edge, and rises again; each edge is a 1 ns ramp centred on its
* time. The first result's bits may change tlag after done rises. Each output leaves through 1 kOhm, as from the bench's bridges, so that a case can load a
* bit to a level between 0 and vdd. tf2 past the end of a run shows one result.
.subckt standin_results vdd vss done c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ td1=10u tf2=1 tlow=31.25n n1=0 n2=0 tlag=0
.param h=0.5n
vs1 s1 vss pwl(0 0 {td1-h} 0 {td1+h} 1)
vs2 s2 vss pwl(0 0 {tf2-h} 0 {tf2+h} 1)
vs3 s3 vss pwl(0 0 {tf2+tlow-h} 0 {tf2+tlow+h} 1)
rs1 s1 vss 1meg
vb1 sb1 vss pwl(0 0 {td1+tlag-h} 0 {td1+tlag+h} 1)
rb1 sb1 vss 1meg
rs2 s2 vss 1meg
rs3 s3 vss 1meg
bdone dd vss v = v(vdd)*(v(s1) - v(s2) + v(s3))
rdone dd done 1k
* bit k of a count: floor(n/2^k) - 2 floor(n/2^(k+1))
.param a0={floor(n1/1) - 2*floor(n1/2)} b0={floor(n2/1) - 2*floor(n2/2)}
.param a1={floor(n1/2) - 2*floor(n1/4)} b1={floor(n2/2) - 2*floor(n2/4)}
.param a2={floor(n1/4) - 2*floor(n1/8)} b2={floor(n2/4) - 2*floor(n2/8)}
.param a3={floor(n1/8) - 2*floor(n1/16)} b3={floor(n2/8) - 2*floor(n2/16)}
.param a4={floor(n1/16) - 2*floor(n1/32)} b4={floor(n2/16) - 2*floor(n2/32)}
.param a5={floor(n1/32) - 2*floor(n1/64)} b5={floor(n2/32) - 2*floor(n2/64)}
.param a6={floor(n1/64) - 2*floor(n1/128)} b6={floor(n2/64) - 2*floor(n2/128)}
.param a7={floor(n1/128) - 2*floor(n1/256)} b7={floor(n2/128) - 2*floor(n2/256)}
.param a8={floor(n1/256) - 2*floor(n1/512)} b8={floor(n2/256) - 2*floor(n2/512)}
.param a9={floor(n1/512) - 2*floor(n1/1024)} b9={floor(n2/512) - 2*floor(n2/1024)}
.param a10={floor(n1/1024) - 2*floor(n1/2048)} b10={floor(n2/1024) - 2*floor(n2/2048)}
.param a11={floor(n1/2048) - 2*floor(n1/4096)} b11={floor(n2/2048) - 2*floor(n2/4096)}
.param a12={floor(n1/4096) - 2*floor(n1/8192)} b12={floor(n2/4096) - 2*floor(n2/8192)}
.param a13={floor(n1/8192) - 2*floor(n1/16384)} b13={floor(n2/8192) - 2*floor(n2/16384)}
.param a14={floor(n1/16384) - 2*floor(n1/32768)} b14={floor(n2/16384) - 2*floor(n2/32768)}
.param a15={floor(n1/32768) - 2*floor(n1/65536)} b15={floor(n2/32768) - 2*floor(n2/65536)}
bc15 dc15 vss v = v(vdd)*(a15*v(sb1) + (b15 - a15)*v(s2))
rc15 dc15 c15 1k
bc14 dc14 vss v = v(vdd)*(a14*v(sb1) + (b14 - a14)*v(s2))
rc14 dc14 c14 1k
bc13 dc13 vss v = v(vdd)*(a13*v(sb1) + (b13 - a13)*v(s2))
rc13 dc13 c13 1k
bc12 dc12 vss v = v(vdd)*(a12*v(sb1) + (b12 - a12)*v(s2))
rc12 dc12 c12 1k
bc11 dc11 vss v = v(vdd)*(a11*v(sb1) + (b11 - a11)*v(s2))
rc11 dc11 c11 1k
bc10 dc10 vss v = v(vdd)*(a10*v(sb1) + (b10 - a10)*v(s2))
rc10 dc10 c10 1k
bc9 dc9 vss v = v(vdd)*(a9*v(sb1) + (b9 - a9)*v(s2))
rc9 dc9 c9 1k
bc8 dc8 vss v = v(vdd)*(a8*v(sb1) + (b8 - a8)*v(s2))
rc8 dc8 c8 1k
bc7 dc7 vss v = v(vdd)*(a7*v(sb1) + (b7 - a7)*v(s2))
rc7 dc7 c7 1k
bc6 dc6 vss v = v(vdd)*(a6*v(sb1) + (b6 - a6)*v(s2))
rc6 dc6 c6 1k
bc5 dc5 vss v = v(vdd)*(a5*v(sb1) + (b5 - a5)*v(s2))
rc5 dc5 c5 1k
bc4 dc4 vss v = v(vdd)*(a4*v(sb1) + (b4 - a4)*v(s2))
rc4 dc4 c4 1k
bc3 dc3 vss v = v(vdd)*(a3*v(sb1) + (b3 - a3)*v(s2))
rc3 dc3 c3 1k
bc2 dc2 vss v = v(vdd)*(a2*v(sb1) + (b2 - a2)*v(s2))
rc2 dc2 c2 1k
bc1 dc1 vss v = v(vdd)*(a1*v(sb1) + (b1 - a1)*v(s2))
rc1 dc1 c1 1k
bc0 dc0 vss v = v(vdd)*(a0*v(sb1) + (b0 - a0)*v(s2))
rc0 dc0 c0 1k
.ends standin_results
