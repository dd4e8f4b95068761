#!/usr/bin/env python3
"""ARITS running current: the analog sensor plus the controller counting at 32 MHz.

Command bench "current". It writes two ngspice decks into $SIGNOFF_DIR, both on the models of
$SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, runs them one thread each, and prints

    idd_analog_ua = the analog sensor's supply current, averaged over settled periods 6 to 9
    idd_ctrl_ua   = the synthesised controller (kit cells on transistors) counting at 32 MHz
    idd_run_ua    = their sum

Analog deck: arits_analog, with arits_core inside it, at the top level, each block's vdd pin
through its own 0 V ammeter; run rises at 100 ns through 1 kOhm, and chop comes from the
controller's chop logic in XSPICE gates as in the osc bench. It runs until the 10th rising osc
edge; the supply current, and each block's (idd_NAME_ua), are averaged from the 6th to the 10th
edge, and the blocks must add up to the supply within 0.5 %.

Controller deck: build/synth/arits_ctrl.spice (make synth) on the kit's cell netlists. Reaching
the counting state through reset takes about 270 clk cycles (four discarded periods of at least
64 cycles), too long for transistor level, so the deck starts in the counting state: every flop's
slave latch is given its value by .ic (state = counting, navg = 1, a mid-range count), osc stays
low, and clk runs at 32 MHz; cont is low, trip 0 and hot_rst_n high. The current is averaged over
8 clk periods from just before the first clk edge (one prescaler cycle, with its one tick of the
slow clock); chop drives the analog's chop pin (its switch gates and wire, 30 fF). The clock of the
period stores, the result and hot opens only at an osc edge (once in about 268 cycles at tt) and
stays shut in that window, so its one edge a period is left out of the figure. The bench then
checks that the netlist did count: the state is still "counting" and {upper, presc} advanced by
exactly the number of clk edges.

Exits non-zero when a simulation fails or a figure cannot be read.
"""
import os
import sys

from ngspice_io import MeasureError, column, read_wrdata, run_ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CTRL_SPICE = os.path.join(ROOT, "build/synth/arits_ctrl.spice")
ANALOG_SPICE = os.path.join(ROOT, "spice/arits_analog.spice")
CORE_SPICE = os.path.join(ROOT, "spice/arits_core.spice")

T_CLK = 31.25e-9            # 32 MHz
CTRL_WINDOW_CYCLES = 8      # one prescaler cycle, with one tick of the slow clock
ANALOG_EDGES = (6, 10)      # periods 6 to 9: from the 6th to the 10th rising osc edge
ANALOG_TSTOP = 175e-6       # ten periods at ss, -40 C (P about 15 us) after a start-up of about 7 us


# ---------------------------------------------------------------- measurement (product code)

def average(t, y, t0, t1):
    """Time average of the piecewise-linear signal y(t) from t0 to t1 (trapezoids)."""
    if not t1 > t0:
        raise MeasureError(f"empty window {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0} to {t1} outside the data ({t[0]} to {t[-1]})")

    def at(x):
        for i in range(1, len(t)):
            if t[i] >= x:
                if t[i] == t[i - 1]:
                    return y[i]
                return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        return y[-1]

    pts = [(t0, at(t0))] + [(a, b) for a, b in zip(t, y) if t0 < a < t1] + [(t1, at(t1))]
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))
    return area / (t1 - t0)


def rising_edges(t, v, level):
    """Times at which v(t) crosses level upwards, interpolated."""
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def supply_current_ua(cols, source_current):
    """Supply current in uA, positive into the circuit, from an ngspice source branch current."""
    return [-i * 1e6 for i in cols[source_current]]


# ---------------------------------------------------------------- decks

def spiceinit(folder, fast_parse):
    lines = ["set num_threads=1"]
    if fast_parse:
        # the kit's cells put ~2,400 model instances through numparam; these two settings cut
        # their expansion from minutes to seconds (same results on this deck)
        lines += ["set ngbehavior=hsa", "set skywaterpdk"]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def subckt_body(text, name):
    """(ports, element lines) of .subckt name in a SPICE text, '+' continuations joined and
    comments left out."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    ports, body, inside = None, [], False
    for line in lines:
        w = line.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == name:
            ports, inside = w[2:], True
        elif w[0].lower() == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise MeasureError(f"no whole .subckt {name}")


def element_nets(words):
    """Indices of an element's nets: an instance's all but the last word, a C's or R's two."""
    kind = words[0][0].lower()
    if kind == "x":
        return range(1, len(words) - 1)
    if kind in "cr":
        return range(1, 3)
    raise MeasureError(f"unexpected element {words[0]} in the sensor's levels")


def sensor_blocks(analog_text, core_text):
    """arits_analog, and arits_core inside it, at the top level: each leaf block's vdd pin on its
    own 0 V ammeter vi_NAME from vdd, so its supply current is i(vi_NAME). Returns (lines, block
    names); the core's inner nets get the prefix core_."""
    ports, body = subckt_body(analog_text, "arits_analog")
    if ports != ["vdd", "vss", "run", "chop", "osc"]:
        raise MeasureError(f"arits_analog's ports changed: {ports}")
    core_ports, core_body = subckt_body(core_text, "arits_core")
    flat = []
    for line in body:
        w = line.split()
        if w[0].lower().startswith("x") and w[-1] == "arits_core":
            nets = dict(zip(core_ports, w[1:-1]))
            if len(nets) != len(w) - 2:
                raise MeasureError(f"{w[0]}: {len(w) - 2} nets for {len(core_ports)} ports")
            for inner in core_body:
                cw = inner.split()
                for k in element_nets(cw):
                    cw[k] = nets.get(cw[k], "core_" + cw[k])
                flat.append(cw)
        else:
            element_nets(w)
            flat.append(w)
    lines, blocks = [], []
    for w in flat:
        if w[0].lower().startswith("x"):
            if w[1] != "vdd":
                raise MeasureError(f"{w[0]}: first port {w[1]}, not vdd")
            name = w[0][1:]
            w[1] = f"vdd_{name}"
            lines.append(f"vi_{name} vdd vdd_{name} 0")
            blocks.append(name)
        lines.append(" ".join(w))
    if len(blocks) != len(set(blocks)):
        raise MeasureError("two blocks of one name")
    return lines, blocks


def analog_deck(header, netlist, out, sensor, blocks):
    currents = " ".join(f"i(vi_{b})" for b in blocks)
    body = "\n".join(sensor)
    return f"""ARITS current: analog sensor running
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
vrun runs 0 pwl(0 0 100n 0 101n {{vdd}})
rrun runs run 1k
* clk32 reaches only the chop logic: a digital clock (d_osc held at 32 MHz)
vclkc clkc 0 1
aclk clkc dclk clk32
.model clk32 d_osc cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-9 fall_delay=1e-9
* the controller's chop logic, as in the osc bench: synchroniser, edge, toggle; clear = run low
abin [run osc] [drun dosc] bin
.model bin adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
azero dzero zero
.model zero d_pulldown
aclr drun dclr inv
.model inv d_inverter rise_delay=0.1n fall_delay=0.1n
aos1 dosc dclk dzero dclr dos1 dnos1 dff
aos2 dos1 dclk dzero dclr dos2 dnos2 dff
aos3 dos2 dclk dzero dclr dos3 dnos3 dff
.model dff d_dff clk_delay=0.3n set_delay=0.3n reset_delay=0.3n rise_delay=0.1n fall_delay=0.1n
aedge [dos2 dnos3] dedge and2
.model and2 d_and rise_delay=0.1n fall_delay=0.1n
anext [dedge dchop] dnext xor2
.model xor2 d_xor rise_delay=0.1n fall_delay=0.1n
achop dnext dclk dzero dclr dchop dnchop dff
about [dchop] [chopb] bout
.model bout dac_bridge out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n
rchop chopb chop 1k
* the analog sensor as spice/arits_analog.spice wires it, each block's vdd through an ammeter
{body}
cosc osc 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(osc) {currents}
tran 10n {ANALOG_TSTOP}
wrdata {out} i(vdd) v(osc) {currents}
.endc
.end
"""


# Each kit flop's slave latch: the node that Q follows and its inverse, by master. dfrtp's Q is
# the inverse of a_1283_21#, which inverts a_1108_47#; dfstp's Q is the inverse of a_1602_47#, which
# inverts a_1032_413# (a_1182_261# is that node's feedback inverse)
FLOP_NODES = {"sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", ["a_1283_21#"]),
              "sky130_fd_sc_hd__dfstp_1": ("a_1032_413#", ["a_1182_261#", "a_1602_47#"])}


def ctrl_flops(spice_path):
    """(instance, Q net, master) of every flop in the synthesised subcircuit. A flop of another
    master has no known slave nodes, so it fails the bench."""
    flops = []
    with open(spice_path) as f:
        for line in f:
            w = line.split()
            if not w or not w[-1].startswith("sky130_fd_sc_hd__"):
                continue
            cell = w[-1][len("sky130_fd_sc_hd__"):]
            if cell.startswith(("df", "sdf", "edf")):
                if w[-1] not in FLOP_NODES:
                    raise MeasureError(f"flop {w[0]} is a {w[-1]}, whose slave nodes are not known")
                flops.append((w[0], w[-2], w[-1]))   # pins CLK D RESET_B/SET_B VGND VNB VPB VPWR Q
    if len(flops) < 80:
        raise MeasureError(f"{spice_path}: only {len(flops)} flops")
    return flops


# the counting state the controller deck starts from
# (a first conversion, N = 8, in its third counted period: ec 2, the count at 0x155 << 3, the last
# osc edge 200 cycles back, references of 268 cycles as at tt, no result held, hot low)
START = {"state": (0b010, 3), "navg_q": (1, 3), "ec": (2, 6), "upper": (0x0155, 13),
         "presc": (0, 3), "err": (0, 1), "chop_q": (1, 1), "cont_q": (0, 1), "have": (0, 1),
         "drop": (0, 1), "lst": ((0x0155 << 3) - 200, 11), "ref0": (268, 10), "ref1": (268, 10),
         "res": (0, 16), "hot": (0, 1),
         "os1": (0, 1), "os2": (0, 1), "os3": (0, 1), "rs1": (1, 1), "rst_n": (1, 1)}


def start_bits():
    bits = {}
    for name, (val, width) in START.items():
        if width == 1:
            bits[name] = val
        else:
            for i in range(width):
                bits[f"{name}{i}"] = (val >> i) & 1
    return bits


def ctrl_deck(header, netlist, vdd, out):
    bits = start_bits()
    ics = []
    flops = ctrl_flops(CTRL_SPICE)
    for inst, q, master in flops:
        if q not in bits:
            raise MeasureError(f"flop {inst} drives {q}, which has no start value")
        v = vdd if bits[q] else 0.0
        nv = vdd - v
        follow, inverse = FLOP_NODES[master]
        ics.append(f".ic v(xc.{q})={v} v(xc.{inst}.{follow})={v} "
                   + " ".join(f"v(xc.{inst}.{n})={nv}" for n in inverse))
    unused = sorted(set(bits) - {q for _, q, _ in flops})
    if unused:
        raise MeasureError(f"start values for no flop: {unused}")
    tstop = ctrl_window()[1] + 1e-9
    probes = " ".join(f"v(xc.{n})" for n in sorted(bits) if n.startswith(("state", "presc", "upper")))
    return f"""ARITS current: controller counting at 32 MHz
.include {header}
.include {netlist}
.include {KIT_CELLS}
.include {CTRL_SPICE}
vdd vddc 0 {{vdd}}
vss vss 0 0
* clk32 through 1 kOhm, 1 ns edges, first rising edge at 10 ns; en high, navg = 1, osc low
vclk clks 0 pulse(0 {{vdd}} 10n 1n 1n {T_CLK / 2 - 1e-9} {T_CLK})
rclk clks clk 1k
ven ens 0 {{vdd}}
ren ens en 1k
vosc oscs 0 0
rosc oscs osc 1k
vn1 n1 0 {{vdd}}
* cont low (one conversion), trip 0, hot_rst_n high (out of its reset)
vhr hrst 0 {{vdd}}
xc vddc vss clk en vss vss n1 vss {" ".join(["vss"] * 16)} hrst osc run chop
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done hot arits_ctrl
* outputs: run into the analog's run pin, done, hot and count into the host's inputs
crun run 0 10f
cchop chop 0 30f
cdone done 0 5f
chot hot 0 5f
{chr(10).join(f"cc{i} c{i} 0 5f" for i in range(16))}
{chr(10).join(ics)}
* trtol=1: at the default, 0.5 ns steps let the flops' slave latches lose their state.
* klu: the sparse solver for about 12,000 kit transistors; the same deck took 594 CPU-s with the
* default solver and 241 with KLU, and read 11.333 and 11.338 uA at tt
.option trtol=1 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) {probes}
tran 0.5n {tstop}
wrdata {out} i(vdd) {probes}
.endc
.end
"""



# ---------------------------------------------------------------- figures

def analog_window(cols, vdd):
    """Settled periods 6 to 9: from the 6th to the 10th rising osc edge."""
    t = column(cols, "time")
    edges = rising_edges(t, column(cols, "v(osc)"), vdd / 2)
    first, last = ANALOG_EDGES
    if len(edges) < last:
        raise MeasureError(f"analog: {len(edges)} osc edges, {last} needed")
    return t, edges[first - 1], edges[last - 1]


def analog_current_ua(cols, vdd):
    t, t0, t1 = analog_window(cols, vdd)
    return average(t, supply_current_ua(cols, "i(vdd)"), t0, t1)


BLOCK_SUM_TOLERANCE = 0.005     # the blocks' currents add up to the supply's within 0.5 %


def block_currents_ua(cols, vdd, blocks, total_ua):
    """{block: its supply current in uA over the same window}, from the ammeters vi_NAME (current
    into the block is positive). The blocks must add up to the total supply current."""
    t, t0, t1 = analog_window(cols, vdd)
    out = {b: average(t, [i * 1e6 for i in column(cols, f"i(vi_{b})")], t0, t1) for b in blocks}
    total = sum(out.values())
    if abs(total - total_ua) > BLOCK_SUM_TOLERANCE * abs(total_ua):
        raise MeasureError(f"blocks add up to {total:.3f} uA, the supply carries {total_ua:.3f} uA")
    return out


def bus(cols, name, width, vdd, idx):
    val = 0
    for i in range(width):
        v = cols[f"v(xc.{name}{i})"][idx]
        if vdd * 0.1 < v < vdd * 0.9:
            raise MeasureError(f"controller: {name}{i} at {v} V, not a logic level")
        val |= (v > vdd / 2) << i
    return val


def ctrl_window():
    """The averaging window: 8 clk periods from 2 ns before the first rising clk edge (10 ns)."""
    t0 = 10e-9 - 2e-9
    return t0, t0 + CTRL_WINDOW_CYCLES * T_CLK


def ctrl_current_ua(cols, vdd):
    t = column(cols, "time")
    t0, t1 = ctrl_window()
    # the netlist must have counted every clk edge and stayed in the counting state
    edges = CTRL_WINDOW_CYCLES
    begin = (START["upper"][0] << 3) | START["presc"][0]
    state = bus(cols, "state", 3, vdd, -1)
    got = (bus(cols, "upper", 13, vdd, -1) << 3) | bus(cols, "presc", 3, vdd, -1)
    if state != START["state"][0] or got != begin + edges:
        raise MeasureError(f"controller did not count: state {state:03b}, count {got} "
                           f"after {edges} clk edges from {begin}")
    return average(t, supply_current_ua(cols, "i(vdd)"), t0, t1)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"current: signoff environment missing: {e}", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    try:
        for f in (CTRL_SPICE, ANALOG_SPICE, CORE_SPICE):
            if not os.path.exists(f):
                raise MeasureError(f"{f} is missing (make synth; the analog levels)")
        ctrl_dir = os.path.join(folder, "ctrl")
        os.makedirs(ctrl_dir, exist_ok=True)
        spiceinit(ctrl_dir, fast_parse=True)
        run_ngspice(ctrl_dir, "ctrl.sp", ctrl_deck(header, netlist, vdd, "ctrl.txt"), "ctrl.log")
        i_ctrl = ctrl_current_ua(read_wrdata(os.path.join(ctrl_dir, "ctrl.txt")), vdd)
        print(f"idd_ctrl_ua = {i_ctrl:.3f}", flush=True)

        spiceinit(folder, fast_parse=False)
        with open(ANALOG_SPICE) as f_analog, open(CORE_SPICE) as f_core:
            sensor, blocks = sensor_blocks(f_analog.read(), f_core.read())
        run_ngspice(folder, "analog.sp", analog_deck(header, netlist, "analog.txt", sensor, blocks),
                    "analog.log")
        cols = read_wrdata(os.path.join(folder, "analog.txt"))
        i_ana = analog_current_ua(cols, vdd)
        for block, i_block in block_currents_ua(cols, vdd, blocks, i_ana).items():
            print(f"idd_{block}_ua = {i_block:.3f}")
        print(f"idd_analog_ua = {i_ana:.3f}")
        print(f"idd_run_ua = {i_ana + i_ctrl:.3f}")
    except MeasureError as e:
        print(f"current: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
