* Two continuous conversions, from the transient just run: the conversion_cont deck's measurement.
* Needs v(vref) (the controller's supply), v(clk), v(osc), v(done) and the output bits v(c15) ..
* v(c0) saved, and tclk (the clk period) set by the deck. Every edge passes through half of vref,
* the controller's threshold. With cont high, done rises at the end of the first conversion and
* again after each one-clk-cycle low that marks a new result; count holds each result while done
* is high, so each result is read half a clk period after its rising edge of done. Each is judged
* by count_result.ctl against the osc edges that it counted:
*   count1_*   read after done's 1st rising edge, against osc edges 5 to 13
*   count2_*   read after done's 2nd rising edge, against osc edges 13 to 21 (the stop edge of
*              one conversion is the start edge of the next)
* each printing bits_at_no_level, the count, error_code, reference and error_lsb, and then
*   count_error_lsb   the worse of count1_error_lsb and count2_error_lsb
* A missing rising edge of done fails its result, and a failed result prints no count_error_lsb.
.control
let vh = v(vref)[0] / 2
let vq = v(vref)[0] / 4
meas tran tdone1 when v(done)=$&vh rise=1
meas tran tdone2 when v(done)=$&vh rise=2
let tread = tdone1 + tclk/2
let ea = 5
let eb = 13
set fbits = count1_bits_at_no_level
set fcount = count1
set fcode = count1_error_code
set fref = count1_reference
set ferr = count1_error_lsb
.endc
.include count_result.ctl
.control
let err1 = rerr
let tread = tdone2 + tclk/2
let ea = 13
let eb = 21
set fbits = count2_bits_at_no_level
set fcount = count2
set fcode = count2_error_code
set fref = count2_reference
set ferr = count2_error_lsb
.endc
.include count_result.ctl
.control
let err2 = rerr
if (err1 ge 0) and (err2 ge 0)
  let errw = (err1 gt err2) * err1 + (err1 le err2) * err2
  echo "count_error_lsb = $&errw"
end
.endc
