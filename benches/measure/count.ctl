* One conversion, from the transient just run (stopped when done rose): the controller's count
* against the number of clk rising edges over the same eight osc periods. Needs v(vref) (the
* supply), v(clk), v(osc), v(done) and the output bits v(c15) .. v(c0) saved, and tclk (the clk
* period) set by the deck. Every edge passes through half the supply, the controller's threshold.
*   done             1 when done is high at the end of the run, else 0
*   count            the output bits at the end of the run (only when done)
*   count_reference  the clk rising edges between the 5th and the 13th rising osc edge after en
*                    (four periods discarded, eight counted), from the edge times and the phase of
*                    clk (its first rising edge tclk0, every tclk after):
*                      floor((t13 - tclk0)/tclk) - floor((t5 - tclk0)/tclk)
*   count_error_lsb  |count - count_reference|
* No count without done, no reference without the 13th edge: a missing done or edge prints no
* count_error_lsb, never a zero. The count is one expression of all sixteen bits, so that a
* missing bit fails the count instead of dropping out of it.
.control
let last = length(v(done)) - 1
let vh = v(vref)[0] / 2
meas tran tclk0 when v(clk)=$&vh rise=1
meas tran t5 when v(osc)=$&vh rise=5
meas tran t13 when v(osc)=$&vh rise=13
let dn = v(done)[last] gt vh
echo "done = $&dn"
if dn > 0
  let cnt = 32768*(v(c15)[last] gt vh) + 16384*(v(c14)[last] gt vh) + 8192*(v(c13)[last] gt vh)
+ + 4096*(v(c12)[last] gt vh) + 2048*(v(c11)[last] gt vh) + 1024*(v(c10)[last] gt vh)
+ + 512*(v(c9)[last] gt vh) + 256*(v(c8)[last] gt vh) + 128*(v(c7)[last] gt vh)
+ + 64*(v(c6)[last] gt vh) + 32*(v(c5)[last] gt vh) + 16*(v(c4)[last] gt vh)
+ + 8*(v(c3)[last] gt vh) + 4*(v(c2)[last] gt vh) + 2*(v(c1)[last] gt vh) + (v(c0)[last] gt vh)
  echo "count = $&cnt"
  let nref = floor((t13 - tclk0)/tclk) - floor((t5 - tclk0)/tclk)
  let err = abs(cnt - nref)
  echo "count_reference = $&nref"
  echo "count_error_lsb = $&err"
end
.endc
