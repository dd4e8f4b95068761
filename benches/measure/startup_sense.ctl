* The start-up's sense node and kick while the oscillator runs, from the transient just run: the
* highest v(xdut.xcore.xsu.sn) and v(xdut.xcore.kg) from rising osc edge 1 to edge 10 (e1, e10 from
* periods.ctl; both vectors saved). Gives startup_sn_max_mv and startup_kg_max_mv. The kick before
* edge 1 is the start-up's own work and lies outside the window.
.control
meas tran snmax max v(xdut.xcore.xsu.sn) from=$&e1 to=$&e10
meas tran kgmax max v(xdut.xcore.kg) from=$&e1 to=$&e10
let startup_sn_max_mv = 1000*snmax
let startup_kg_max_mv = 1000*kgmax
echo "startup_sn_max_mv = $&startup_sn_max_mv"
echo "startup_kg_max_mv = $&startup_kg_max_mv"
.endc
