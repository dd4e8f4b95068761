* One conversion, from the transient just run (stopped after done rose): the controller's count
* against the number of clk rising edges over the same eight osc periods. Needs v(vref) (the
* controller's supply), v(clk), v(osc), v(done) and the output bits v(c15) .. v(c0) saved, and
* tclk (the clk period) set by the deck. Every edge passes through half of vref, the controller's
* threshold. It prints
*   done               1 when done is high at the end of the run, else 0
* and, from count_result.ctl with the bits read half a clk period after done's rising edge (the
* run must go on that long) and osc edges 5 and 13 (four periods discarded, eight counted):
*   bits_at_no_level   0 when every bit is below a quarter or above three quarters of vref
*   count              the output bits
*   error_code         1 when count is the error code 16'hFFFF, else 0
*   count_reference    the clk rising edges between the 5th and the 13th rising osc edge
*   count_error_lsb    |count - count_reference|, only when count is not the error code
* A run that ends with done low fails its measure of done's rising edge and reads no bits: no
* count, error_code or count_error_lsb is printed, never a zero.
.control
let last = length(v(done)) - 1
let vh = v(vref)[0] / 2
let vq = v(vref)[0] / 4
let dn = v(done)[last] gt vh
echo "done = $&dn"
meas tran tdone when v(done)=$&vh rise=1
if dn > 0
  let tread = tdone + tclk/2
end
let ea = 5
let eb = 13
set fbits = bits_at_no_level
set fcount = count
set fcode = error_code
set fref = count_reference
set ferr = count_error_lsb
.endc
.include count_result.ctl
