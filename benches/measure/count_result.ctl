* One result of the controller against the clk edges over the osc periods that it counted: the
* conversion decks' shared measurement, included by count.ctl and count_cont.ctl after they set
*   tread       the time at which the output bits v(c15) .. v(c0) are read
*   ea, eb      the rising osc edges that bound the counted periods (5 and 13 for N = 8)
*   vh, vq      half and a quarter of the controller's supply; tclk, the clk period
*   fbits, fcount, fcode, fref, ferr   (variables) the names its figures are printed under
* It prints
*   fbits   the bits below vh + vq and above vh - vq: each must be at a logic level
*   fcount  the sixteen bits as a number (only when every bit is at a level)
*   fcode   1 when the count is the error code 16'hFFFF, else 0 (only with fcount)
*   fref    the clk rising edges between osc edges ea and eb, from the edge times and the phase
*           of clk (its first rising edge tclk0, every tclk after):
*             floor((t_eb - tclk0)/tclk) - floor((t_ea - tclk0)/tclk)
*   ferr    |count - reference|
* The osc edges are measured only for a count that is not the error code: an error ends the
* conversion early, and edge eb may never come. Nothing is preset and its results are cleared
* first, so a failed measure leaves its vector undefined, every line that rests on it fails, and
* no figure is printed in its place. tread, ea and eb are cleared at the end: a later result must
* set its own.
.control
unlet rbit0 rbit1 rbit2 rbit3 rbit4 rbit5 rbit6 rbit7 rbit8 rbit9 rbit10 rbit11 rbit12 rbit13
unlet rbit14 rbit15 rnolevel rcount rcode rta rtb rref rerr
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rbit$k find v(c$k) at=$&tread
end

* bits at no logic level: one expression of all sixteen, so that a missing bit fails it
let rnolevel = (abs(rbit15 - vh) lt vq) + (abs(rbit14 - vh) lt vq) + (abs(rbit13 - vh) lt vq)
+ + (abs(rbit12 - vh) lt vq) + (abs(rbit11 - vh) lt vq) + (abs(rbit10 - vh) lt vq)
+ + (abs(rbit9 - vh) lt vq) + (abs(rbit8 - vh) lt vq) + (abs(rbit7 - vh) lt vq)
+ + (abs(rbit6 - vh) lt vq) + (abs(rbit5 - vh) lt vq) + (abs(rbit4 - vh) lt vq)
+ + (abs(rbit3 - vh) lt vq) + (abs(rbit2 - vh) lt vq) + (abs(rbit1 - vh) lt vq)
+ + (abs(rbit0 - vh) lt vq)
echo "$fbits = $&rnolevel"

if rnolevel eq 0
  let rcount = 32768*(rbit15 gt vh) + 16384*(rbit14 gt vh) + 8192*(rbit13 gt vh)
+ + 4096*(rbit12 gt vh) + 2048*(rbit11 gt vh) + 1024*(rbit10 gt vh) + 512*(rbit9 gt vh)
+ + 256*(rbit8 gt vh) + 128*(rbit7 gt vh) + 64*(rbit6 gt vh) + 32*(rbit5 gt vh)
+ + 16*(rbit4 gt vh) + 8*(rbit3 gt vh) + 4*(rbit2 gt vh) + 2*(rbit1 gt vh) + (rbit0 gt vh)
  let rcode = rcount eq 65535
  echo "$fcount = $&rcount"
  echo "$fcode = $&rcode"
  if rcode eq 0
    meas tran tclk0 when v(clk)=$&vh rise=1
    meas tran rta when v(osc)=$&vh rise=$&ea
    meas tran rtb when v(osc)=$&vh rise=$&eb
    let rref = floor((rtb - tclk0)/tclk) - floor((rta - tclk0)/tclk)
    let rerr = abs(rcount - rref)
    echo "$fref = $&rref"
    echo "$ferr = $&rerr"
  end
end
unlet tread ea eb
.endc
