Measurement test: the second continuous result one osc edge late
* As cont_known, but the second result is 657, the clk edges between osc edges 14 and 22: period
* 21 (2.23 us) counted in place of period 13 (2.83 us), 19 edges short.
.include standin_conversion.spice
.include standin_results.spice

vdd vdd 0 1.8
vss vss 0 0
vref vref 0 1.8

* clk32 as in the benches: first rising edge (through 0.9 V) at 5.5 ns
vclk clks 0 pulse(0 1.8 5n 1n 1n 14.625n 31.25n)
rclk clks clk 1k
vrun run 0 pwl(0 0 100n 0 101n 1.8)

rchop chop 0 1meg

* osc rising edges 1 to 22 at known times: periods 5 to 12 sum to 641 clk edges, 13 to 20 to 676
xana vdd vss run chop osc arits_analog t1=1.2u p1=2.47u p2=2.54u p3=2.51u p4=2.39u p5=2.5013u p6=2.4871u
+ p7=2.5522u p8=2.449u p9=2.5371u p10=2.5008u p11=2.4777u p12=2.5192u p13=2.83u p14=2.6013u p15=2.6871u p16=2.6522u
+ p17=2.549u p18=2.6371u p19=2.6008u p20=2.5777u p21=2.23u p22=2.5u
xres vdd vss done c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 standin_results
+ td1=31.3u tf2=52.4u n1=641 n2=657

.control
set num_threads=1
save v(clk) v(osc) v(done) v(vref) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 5n 53u
let tclk = 31.25n
.endc
.include ../../../benches/measure/count_cont.ctl
.end
