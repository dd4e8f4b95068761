ARITS conversion: the whole sensor with its controller (RTL in Icarus through d_cosim), N = 8
* clk32 (32 MHz) and en through 1 kOhm with 1 ns edges; navg = 1 (N = 8). The controller's run
* drives the analog's run pin through its output bridge (1 ns edge) and 1 kOhm. The run stops
* when done rises. count_error_lsb = |count - reference|, where the reference is the number of
* clk rising edges between the 5th and the 13th rising osc edge after en (four discarded
* periods, eight counted), from the measured osc edge times and the clk phase:
*   reference = floor((t13 - t_clk0) / T_clk) - floor((t5 - t_clk0) / T_clk)
* A missing done prints done = 0 and no count_error_lsb: a failure, never a zero.

.include ../spice/arits_analog.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vdd}

* stimulus: clk32 with its first rising edge at 5 ns, en rising at 200 ns, navg = 1
vclk clks 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
rclk clks clk 1k
ven ens 0 pwl(0 0 200n 0 201n {vdd})
ren ens en 1k
vn2 navg2 0 0
vn1 navg1 0 0
vn0 navg0 0 {vdd}

* the controller: inputs clk en navg[2:0] osc, outputs run count[15:0] done, in port order
abin [clk en navg2 navg1 navg0 osc] [dclk den dn2 dn1 dn0 dosc] bin
.model bin adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [dclk den dn2 dn1 dn0 dosc] [drun dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arits_ctrl.vvp"]
about [drun ddone dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [runb done c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] bout
.model bout dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rrun runb run 1k

* the analog sensor
xana vdd vss run osc arits_analog

.control
set num_threads=1
save v(clk) v(osc) v(done) v(vref) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* stop once done is high; 230 us holds 13 periods of 16 us (ss, -40 C) and the start-up
stop when v(done) > 1.5
tran 5n 230u
let last = length(v(done)) - 1
let vh = v(vref)[0] / 2
let tclk = 31.25n
let tclk0 = -1
let t5 = -1
let t13 = -1
meas tran tclk0 when v(clk)=$&vh rise=1
meas tran t5 when v(osc)=$&vh rise=5
meas tran t13 when v(osc)=$&vh rise=13
let dn = v(done)[last] gt vh
echo "done = $&dn"
if dn > 0
  let cnt = 0
let cnt = cnt + 32768 * (v(c15)[last] gt vh)
let cnt = cnt + 16384 * (v(c14)[last] gt vh)
let cnt = cnt + 8192 * (v(c13)[last] gt vh)
let cnt = cnt + 4096 * (v(c12)[last] gt vh)
let cnt = cnt + 2048 * (v(c11)[last] gt vh)
let cnt = cnt + 1024 * (v(c10)[last] gt vh)
let cnt = cnt + 512 * (v(c9)[last] gt vh)
let cnt = cnt + 256 * (v(c8)[last] gt vh)
let cnt = cnt + 128 * (v(c7)[last] gt vh)
let cnt = cnt + 64 * (v(c6)[last] gt vh)
let cnt = cnt + 32 * (v(c5)[last] gt vh)
let cnt = cnt + 16 * (v(c4)[last] gt vh)
let cnt = cnt + 8 * (v(c3)[last] gt vh)
let cnt = cnt + 4 * (v(c2)[last] gt vh)
let cnt = cnt + 2 * (v(c1)[last] gt vh)
let cnt = cnt + 1 * (v(c0)[last] gt vh)
  echo "count = $&cnt"
  if t13 > 0
    let nref = floor((t13 - tclk0) / tclk) - floor((t5 - tclk0) / tclk)
    let err = abs(cnt - nref)
    echo "count_reference = $&nref"
    echo "count_error_lsb = $&err"
  end
end
.endc
.end
