* Mean supply current over a window of the transient just run: the current into vdd, from the
* source vdd (i(vdd) saved), over win_from to win_to (vectors the deck sets first). Gives idd_a (A).
* A window reaching past the end of the run would be averaged over what is there, or read 0 when
* it starts past the end: the window's end is measured first, and the figure rests on it, so that
* a short run fails.
.control
meas tran t_win_end when time=$&win_to
meas tran iavg avg i(vdd) from=$&win_from to=$&win_to
let idd_a = -iavg + 0*t_win_end
.endc
