#!/usr/bin/env python3
"""ARITS temperature model: parameters from the transistors, the error through the model.

Command bench "tempmodel". For its corner and sample it simulates one netlist of the whole analog
sensor ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, spice/arits_core.spice), so every block shares one
mismatch draw, writes the model's parameters to $SIGNOFF_DIR/params.txt, runs them through the
real-number model with the committed fit (reading/arits_error.py) and prints

    error_c                 worst |T_read - T| from -40 to 125 C after the 27 C, 1.8 V gain
                            trim (C)
    error_two_point_c       the same after the two-point trim through a second point at T2_C,
                            1.8 V (reading/arits_reading.py, two_point)
    trip_error_c            T_read - T at the trip point TRIP_C, after the gain trim (signed)
    trip_error_two_point_c  the same after the two-point trim
    split_*_c               the error's parts (supply, op-amp, comparator, pedestal, process)

and writes $SIGNOFF_DIR/errors.csv (temp_c, t_read_c, error_c, t_read_two_point_c,
error_two_point_c) for the datasheet. A part whose two-point trim the reading refuses (its gain
outside 0.9 to 1.1, as firmware would refuse it) prints its one-point figures and no two-point
figure and says why on stderr: every simulation ran, so it exits 0, a row on a two-point figure
has no value and fails, and the one-point rows read the part's figures.

The sensor is arits_analog as spice/arits_analog.spice wires it, at the top level, with two
changes: the latch's rdy input comes from the bench through 1 kOhm (low: both ramps held in reset,
so the sensor has a DC operating point), and 0 V ammeters carry ia and ib into the ramps. chop is
held still through 1 kOhm: the DC session measures each chop phase, the timing runs phase 0.

Runs, all on the same header and so on the same mismatch draw:
  nodesets  a first operating point at 0 C, whose node voltages guide the others
  DC        one session: the temperature sweep -40 to 125 C in 5 C steps at the corner's supply,
            and the DC point of each timing condition, the circuit reloaded before each: veb, the
            ramp currents (ramps in reset, the current they start with), the op-amp's offset
            v(va) - v(vb) and the voltage across R1
  TRAN      one session a condition (-40, 27 and 125 C at the corner's supply; 27 C, 1.8 V), every
            node held at its DC point while the operating point is found: rdy rises, ramp A runs,
            trips and releases ramp B, which runs, trips and releases ramp A (benches/extract.py)
One session would do, but ngspice's operating point of this sensor depends on what ran before it:
through a transient operating point it can land on a timer node still charging. The start-up
follows the core current alone, so the core's zero-current state is no DC solution, and the DC
points may take gmin stepping.
The timing values are interpolated over temperature through the three runs: the delays as a
quadratic in 1/T, the rest as a quadratic in T.

The second trim point takes no transient of its own. For each candidate T_2 of T2_CANDIDATES (85
to 125 C; the committed one is T2_C) the params file holds a row t2_T at T and 1.8 V, so that the
choice of T_2 (reading/arits_t2.py) reads every candidate from the same runs. Its DC values are a
DC point of the DC session, in each chop phase, and its timing is that interpolated at T at the
corner's supply plus the step of each timing value from the corner's supply to 1.8 V at 27 C (the
trim's run against the 27 C run). At a corner whose supply is 1.8 V the sweep's row at T is the
point. The row t2 is t2_T at T2_C.

Exits non-zero when a simulation fails or a figure cannot be read.
"""
import os
import sys

import extract
from ngspice_io import MeasureError, run_ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ANALOG_SPICE = os.path.join(ROOT, "spice/arits_analog.spice")
CORE_SPICE = os.path.join(ROOT, "spice/arits_core.spice")
FIT = os.path.join(ROOT, "reading/fit.txt")
sys.path.insert(0, os.path.join(ROOT, "reading"))
from arits_reading import T2_C, T2_CANDIDATES  # noqa: E402  (the second trim point, C)

TEMPS = list(range(-40, 126, 5))        # the DC sweep (C)
TIMING_TEMPS = (-40, 27, 125)           # the transient runs at the corner's supply (C)
TRIM = (27.0, 1.8)                      # the gain trim: 27 C, 1.8 V
TRIP_C = 110.0                          # the trip point whose error is printed (C)
T_RELEASE = 50e-9                       # the bench's rdy edge
C_EST = 6.0e-12                         # ramp capacitance for the run length only (about 5.6 pF)
RUN_MARGIN = 1.3                        # run length: 1.3 estimated periods after rdy ...
RUN_TAIL = 300e-9                       # ... plus this
RUN_CAP = 60e-6                         # and never longer
NODESET_TEMP = 0.0                      # the first operating point, whose nodes set the others (C)
# every DC point may take ngspice's gmin stepping: its dynamic form failing first is
# no fault so long as the true form that follows completes (a failure of that one still voids it)
GMIN_FALLBACK = r"Warning: Dynamic gmin stepping failed"
# In chop phase 1, Newton and source stepping from the nodesets can both miss a DC point (the
# op-amp's inner nodes swap with chop), and ngspice's transient operating point then finds it.
# That is accepted there alone: a failed transient operating point still voids the run, and every
# point is still checked (core running, ramps in reset, R1's voltage, phase 1 near phase 0).
SOURCE_STEP_FALLBACK = r"Warning: source stepping failed"
WAKE_AT = 0.2e-6                        # the nodesets' run: run rises here ...
WAKE_RUN = 25e-6                        # ... and the running core is read here (start-up and
                                        # the core's settling take at most about 8 us)
PHASE_SPREAD = 0.2                      # phase 1's ramp currents within 20 % of phase 0's
TMAX = 25e-9                            # transient: largest step (at 10 ns no parameter moves
                                        # by more than 0.3 % of itself, the period by about 2e-5)
RELTOL = 1e-5                           # DC and transient (the osc bench's: at 1e-4 the
                                        # comparator's output can miss its trip)
PHASES = ((0, ""), (1, "_1"))           # chop phases: the DC files' suffixes
PHASE1_KEYS = {"veb_v": "veb1_v", "ir_a_a": "ir_a1_a", "ir_b_a": "ir_b1_a",
               "vos_op_v": "vos_op1_v", "vr1_v": "vr1_1_v"}

# ngspice's errors, a failed measure or convergence aid (a transient operating point may leave
# the core or a latch in another state), a stalled transient
DC_VECTORS = ["v(vdd)", "v(veb)", "i(vira)", "i(virb)", "v(xcore.va)", "v(xcore.vb)",
              "v(xcore.xptat.qe)", "v(ramp_a)", "v(ramp_b)", "v(rst_a)", "v(rst_b)"]
TRAN_VECTORS = ["v(vdd)", "v(rdy_bench)", "v(ramp_a)", "v(ramp_b)", "v(set_a)", "v(set_b)",
                "v(rst_a)", "v(rst_b)", "v(veb)", "i(vira)", "i(virb)"]


# ---------------------------------------------------------------- the sensor's netlist

def subckt_ports(text, name):
    for line in text.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    raise MeasureError(f"no .subckt {name} in the cells")


def sensor_lines(netlist_text):
    """arits_analog's body at the top level: the latch's rdy input on rdy_bench, the ramps' ia
    and ib through 0 V ammeters vira and virb. Ports found by name in the cells' .subckt lines."""
    latch_rdy = subckt_ports(netlist_text, "arits_latch").index("rdy")
    ramp_ports = subckt_ports(netlist_text, "arits_ramp")
    ramp_ia, ramp_ib = ramp_ports.index("ia"), ramp_ports.index("ib")
    body, inside, seen = [], False, set()
    with open(ANALOG_SPICE) as f:
        for raw in f:
            w = raw.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt" and w[1] == "arits_analog":
                if w[2:] != ["vdd", "vss", "run", "chop", "osc"]:
                    raise MeasureError(f"arits_analog's ports changed: {w[2:]}")
                inside = True
                continue
            if w[0].lower() == ".ends":
                inside = False
                continue
            if not inside:
                continue
            if w[-1] == "arits_latch":
                w[1 + latch_rdy] = "rdy_bench"
                seen.add("latch")
            elif w[-1] == "arits_ramp":
                if (w[1 + ramp_ia], w[1 + ramp_ib]) != ("ia", "ib"):
                    raise MeasureError("the ramps are not fed from ia and ib")
                w[1 + ramp_ia], w[1 + ramp_ib] = "ia_ramp", "ib_ramp"
                seen.add("ramp")
            body.append(" ".join(w))
    if seen != {"latch", "ramp"}:
        raise MeasureError(f"{ANALOG_SPICE}: no latch or ramp instance found")
    return body


def deck_head(header, netlist, title, nodesets=None, wake_at=None, gmin=False):
    with open(netlist) as f:
        netlist_text = f.read()
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {CORE_SPICE}"]
    if nodesets:
        lines.append(f".include {nodesets}")
    lines += ["* the analog sensor as spice/arits_analog.spice wires it",
              *sensor_lines(netlist_text),
              "vira ia ia_ramp 0",
              "virb ib ib_ramp 0",
              "* supply, run high, rdy from the bench through 1 kOhm with a 1 ns edge; chop held",
              "* still (0 V, or vdd for phase 1 in the DC runs) through 1 kOhm",
              "vdd vdd 0 {vdd}",
              "vchop chops 0 0",
              "rchop chops chop 1k",
              "vss vss 0 0",
              *(["brun runs 0 v=v(vdd)"] if wake_at is None else
                [f"vwake wake 0 pwl(0 0 {wake_at} 0 {wake_at + 1e-9} 1)",
                 "brun runs 0 v=v(vdd)*v(wake)"]),
              "rrun runs run 1k",
              f"vrel rel 0 pwl(0 0 {T_RELEASE} 0 {T_RELEASE + 1e-9} 1)",
              "brdy rdys 0 v=v(vdd)*v(rel)",
              "rrdy rdys rdy_bench 1k",
              "* load of the controller's osc input and its wire",
              "cosc osc 0 10f",
              "* a DC point that Newton cannot reach from the nodesets is found by gmin or source",
              "* stepping (the transient runs start from .ic and take neither)",
              f".options reltol={RELTOL}" + ("" if gmin else " gminsteps=0")]
    return lines


def first_point_control(temp, vdd, phase, analysis, out):
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"option temp={temp}",
            f"alter vdd {vdd}",
            f"alter vchop {phase * vdd}",
            analysis,
            f"wrdata {out} all",
            ".endc",
            ".end"]


def wake_deck(header, netlist, temp, vdd, phase, suffix):
    """A guide to the first point, at the corner's supply and temp, in one chop phase: the sensor
    wakes from power-down (run rises at WAKE_AT, rdy from the bench stays low, chop held) and runs
    WAKE_RUN, so its start-up brings the core to its running state; all node voltages at the end.
    Its node voltages guide the DC points near the running state (each chop phase has its own
    inner nodes)."""
    lines = deck_head(header, netlist, "ARITS tempmodel: wake", wake_at=WAKE_AT, gmin=True)
    lines += first_point_control(temp, vdd, phase,
                                 f"tran 10n {WAKE_RUN} {WAKE_RUN - 20e-9} {TMAX}",
                                 f"wake{suffix}.txt")
    return "\n".join(lines) + "\n"


def nodeset_deck(header, netlist, temp, vdd, phase, suffix, guide):
    """First operating point, at the corner's supply and temp, in one chop phase, guided by the
    running sensor's node voltages (wake_deck): all its node voltages. It may take gmin stepping."""
    lines = deck_head(header, netlist, "ARITS tempmodel: nodesets", guide, gmin=True)
    lines += first_point_control(temp, vdd, phase, f"dc temp {temp} {temp} 1", f"op{suffix}.txt")
    return "\n".join(lines) + "\n"


def read_nodes(path):
    """{node: voltage} at the last point of a run written with wrdata ... all (branch currents and
    device vectors, whose names hold '#', left out)."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if len(lines) < 2 or any(len(ln) != len(lines[0]) for ln in lines[1:]):
        raise MeasureError(f"{path}: no point under its names")
    nodes = {}
    for name, value in zip(lines[0][1:], lines[-1][1:]):
        if "#" in name or name == lines[0][0]:
            continue
        try:
            nodes[name] = float(value)
        except ValueError as e:
            raise MeasureError(f"{path}: {e}") from e
    if len(nodes) < 50 or "veb" not in nodes:
        raise MeasureError(f"{path}: only {len(nodes)} nodes")
    return nodes


def write_node_cards(nodes, path, card, comment):
    with open(path, "w") as f:
        f.write(f"* {comment}\n")
        for n, v in nodes.items():
            f.write(f"{card} v({n})={v:.9e}\n")


def tag(temp):
    return f"m{-int(temp)}" if temp < 0 else f"{int(temp)}"


def dc_deck(header, netlist, nodesets, vdd, timing, sweep=True, phase=0, suffix="", dc_only=()):
    """In one chop phase: the DC sweep at vdd (if sweep), then the DC point of each timing
    condition (name, temp, vdd), in phase 0 with all its node voltages, then those of dc_only
    (name, temp, vdd) that take no timing run. Each point starts afresh from the nodesets, so the
    circuit is reloaded before each (reset; the run's mismatch stays)."""
    lines = deck_head(header, netlist, f"ARITS tempmodel: DC sweep and DC points, chop {phase}",
                      nodesets, gmin=True)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    if sweep:
        lines += [f"* the sweep in chop phase {phase}",
                  "reset",
                  f"alter vdd {vdd}",
                  f"alter vchop {phase * vdd}",
                  f"dc temp {TEMPS[0]} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}",
                  f"wrdata dc_sweep{suffix}.txt {' '.join(DC_VECTORS)}"]
    for name, temp, v in list(timing) + list(dc_only):
        lines += [f"* {name}: {temp} C, {v} V, chop phase {phase}",
                  "reset",
                  f"option temp={temp}",
                  f"alter vdd {v}",
                  f"alter vchop {phase * v}",
                  f"dc temp {temp} {temp} 1",
                  f"wrdata dc_{name}{suffix}.txt {' '.join(DC_VECTORS)}"]
        if phase == 0 and (name, temp, v) in timing:
            lines.append(f"wrdata dc_{name}_all.txt all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck(header, netlist, ics, name, temp, vdd, tstop):
    """A timing run from its DC point: every node held at it (.ic) while the transient's operating
    point is found, so that it cannot start from another solution of the core."""
    lines = deck_head(header, netlist, f"ARITS tempmodel: timing run {name}", ics)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(TRAN_VECTORS)}",
              f"option temp={temp}",
              f"alter vdd {vdd}",
              f"tran 5n {tstop:.6g} 0 {TMAX}",
              f"wrdata tran_{name}.txt {' '.join(TRAN_VECTORS)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_length(dc):
    """Transient length: rdy's edge, RUN_MARGIN estimated periods and a tail, at most RUN_CAP."""
    return min(T_RELEASE + RUN_MARGIN * 2 * C_EST * dc["veb_v"] / dc["ir_a_a"] + RUN_TAIL,
               RUN_CAP)


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")



# ---------------------------------------------------------------- reading the runs

def dc_point(cols, i, vdd):
    """One DC point: veb, the ramp currents, the op-amp's offset and the voltage across R1.
    The ramps must be held in reset, the core running."""
    g = {n: cols[n][i] for n in DC_VECTORS if n in cols}
    missing = [n for n in DC_VECTORS if n not in cols]
    if missing:
        raise MeasureError(f"DC run: no {', '.join(missing)}")
    if abs(g["v(vdd)"] - vdd) > 1e-6:
        raise MeasureError(f"DC run at {g['v(vdd)']} V, not {vdd} V")
    for r in ("v(rst_a)", "v(rst_b)"):
        if g[r] < 0.9 * vdd:
            raise MeasureError(f"DC run: {r} at {g[r]:.3g} V, the ramps are not held")
    for r in ("v(ramp_a)", "v(ramp_b)"):
        if abs(g[r]) > 0.05:
            raise MeasureError(f"DC run: {r} at {g[r]:.3g} V, the ramps are not in reset")
    vr1 = g["v(xcore.vb)"] - g["v(xcore.xptat.qe)"]
    out = {"veb_v": g["v(veb)"], "ir_a_a": g["i(vira)"], "ir_b_a": g["i(virb)"],
           "vos_op_v": g["v(xcore.va)"] - g["v(xcore.vb)"], "vr1_v": vr1}
    if not (0.1e-6 < out["ir_a_a"] < 20e-6 and 0.1e-6 < out["ir_b_a"] < 20e-6):
        raise MeasureError(f"DC run: ramp currents {out['ir_a_a']}, {out['ir_b_a']} A: the core is off")
    if not 0.2 < out["veb_v"] < 1.2:
        raise MeasureError(f"DC run: veb {out['veb_v']} V")
    if not 0.02 < vr1 < 0.12:
        raise MeasureError(f"DC run: {vr1} V across R1")
    return out


def with_phase1(dc0, dc1):
    """A DC point of chop phase 0 with phase 1's values beside it (veb1_v, ir_a1_a, ...)."""
    for key in ("ir_a_a", "ir_b_a"):
        if abs(dc1[key] - dc0[key]) > PHASE_SPREAD * dc0[key]:
            raise MeasureError(f"DC run: {key} {dc1[key]} A in chop phase 1, {dc0[key]} A in phase 0")
    out = dict(dc0)
    for key, key1 in PHASE1_KEYS.items():
        out[key1] = dc1[key]
    return out


def read_dc(path, vdd, temps):
    cols = extract.read_wrdata(path)
    scale = extract.column(cols, "temp-sweep", path)
    if len(scale) != len(temps) or any(abs(a - b) > 1e-6 for a, b in zip(scale, temps)):
        raise MeasureError(f"{path}: temperatures {scale}, not {temps}")
    return [dc_point(cols, i, vdd) for i in range(len(temps))]


def read_timing(folder, name, vdd, dc):
    cols = extract.read_wrdata(os.path.join(folder, f"tran_{name}.txt"))
    t = extract.column(cols, "time")
    if abs(cols["v(vdd)"][0] - vdd) > 1e-6:
        raise MeasureError(f"tran_{name}: at {cols['v(vdd)'][0]} V, not {vdd} V")
    # the transient stands at its DC point until rdy rises (its nodes are held at t = 0 only)
    t_check = 0.9 * T_RELEASE
    for vec, key in (("v(veb)", "veb_v"), ("i(vira)", "ir_a_a"), ("i(virb)", "ir_b_a")):
        got = extract.value_at(t, cols[vec], t_check)
        if abs(got - dc[key]) > 1e-4 * abs(dc[key]):
            raise MeasureError(f"tran_{name}: {vec} is {got} before rdy, its DC point {dc[key]}")
    a, b = extract.oscillator_timing(cols, vdd, dc["veb_v"], dc["ir_a_a"], dc["ir_b_a"], T_RELEASE)
    t_rdy = extract.crossing(t, cols["v(rdy_bench)"], vdd / 2, 0.0, rising=True)
    return {"c_a_f": a["c"], "c_b_f": b["c"], "fall_a_pv": a["fall"], "fall_b_pv": b["fall"],
            "ped_a_v": a["ped"], "ped_b_v": b["ped"], "vos_a_v": a["vos"], "vos_b_v": b["vos"],
            "td_a_s": a["td"], "td_b_s": b["td"], "t_start_s": a["t_release"] - t_rdy}


TIMING_KEYS = ("c_a_f", "c_b_f", "fall_a_pv", "fall_b_pv", "ped_a_v", "ped_b_v", "vos_a_v",
               "vos_b_v", "td_a_s", "td_b_s", "t_start_s")
INV_T_KEYS = ("td_a_s", "td_b_s", "t_start_s")     # delays: quadratic in 1/T


def interpolated_timing(runs, temp):
    """runs: {temp_c: timing dict} at three temperatures."""
    pts = sorted(runs.items())
    return {k: extract.interpolate3([(tc, r[k]) for tc, r in pts], temp,
                                    "inv_t" if k in INV_T_KEYS else "t")
            for k in TIMING_KEYS}


def row(case, temp, vdd, dc, timing):
    r = {"case": case, "temp_c": float(temp), "vdd_v": vdd}
    r.update(dc)
    r.update(timing)
    return r


# ---------------------------------------------------------------- the bench

def run_conditions(folder, header, netlist, vdd, timing, sweep, dc_only=()):
    """The runs of one sample: a first operating point for the nodesets; one session of the DC
    sweep at vdd (if sweep), the DC points of the timing conditions (name, temp, vdd) and those
    of dc_only (name, temp, vdd), which take no timing run; one session a timing run, from
    its DC point. All on the same header, so the same mismatch draw.
    Returns (sweep points or None, {name: DC point}, {name: timing})."""
    spiceinit(folder)
    for phase, suffix in PHASES:
        run_ngspice(folder, f"wake{suffix}.sp",
                    wake_deck(header, netlist, NODESET_TEMP, vdd, phase, suffix),
                    f"wake{suffix}.log", accept=(GMIN_FALLBACK,))
        guide = os.path.join(folder, f"guide{suffix}.spice")
        write_node_cards({n: v for n, v in read_nodes(os.path.join(folder, f"wake{suffix}.txt")).items()
                          if n != "wake"}, guide, ".nodeset",
                         f"the running sensor at {NODESET_TEMP} C, chop {phase} (tempmodel bench)")
        run_ngspice(folder, f"nodesets{suffix}.sp",
                    nodeset_deck(header, netlist, NODESET_TEMP, vdd, phase, suffix, guide),
                    f"nodesets{suffix}.log", accept=(GMIN_FALLBACK,))
        nodesets = os.path.join(folder, f"nodesets{suffix}.spice")
        write_node_cards(read_nodes(os.path.join(folder, f"op{suffix}.txt")), nodesets,
                         ".nodeset", f"nodesets from the running sensor at {NODESET_TEMP} C, "
                         f"chop {phase} (tempmodel bench)")
        run_ngspice(folder, f"dc{suffix}.sp",
                    dc_deck(header, netlist, nodesets, vdd, timing, sweep, phase, suffix, dc_only),
                    f"dc{suffix}.log",
                    accept=(GMIN_FALLBACK, SOURCE_STEP_FALLBACK) if phase else (GMIN_FALLBACK,))
    points = None
    if sweep:
        points = [with_phase1(p0, p1) for p0, p1 in
                  zip(*(read_dc(os.path.join(folder, f"dc_sweep{suffix}.txt"), vdd, TEMPS)
                        for _, suffix in PHASES))]
    dc_at, runs = {}, {}
    for name, tc, v in dc_only:
        dc_at[name] = with_phase1(
            *(read_dc(os.path.join(folder, f"dc_{name}{suffix}.txt"), v, [tc])[0]
              for _, suffix in PHASES))
    for name, tc, v in timing:
        dc_at[name] = with_phase1(
            *(read_dc(os.path.join(folder, f"dc_{name}{suffix}.txt"), v, [tc])[0]
              for _, suffix in PHASES))
        ics = os.path.join(folder, f"ic_{name}.spice")
        write_node_cards(read_nodes(os.path.join(folder, f"dc_{name}_all.txt")), ics, ".ic",
                         f"the DC point at {tc} C, {v} V (tempmodel bench)")
        run_ngspice(folder, f"tran_{name}.sp",
                    tran_deck(header, netlist, ics, name, tc, v, run_length(dc_at[name])),
                    f"tran_{name}.log")
        runs[name] = read_timing(folder, name, v, dc_at[name])
    return points, dc_at, runs


def second_timing(by_temp, at27, trim, temp):
    """The timing at a second point (temp, 1.8 V): interpolated at temp at the corner's supply,
    plus each value's step from the corner's supply to 1.8 V at 27 C (trim's run against at27's)."""
    at_t2 = interpolated_timing(by_temp, temp)
    return {k: at_t2[k] + trim[k] - at27[k] for k in TIMING_KEYS}


def extract_params(folder, header, netlist, vdd):
    """All runs of one sample at the corner's supply vdd; returns the params file's rows."""
    timing = [(tag(tc), tc, vdd) for tc in TIMING_TEMPS]
    # at a corner whose supply is the trim's own, the 27 C run is the trim's run, and the sweep's
    # rows at the candidates T_2 the second points
    at_trim_vdd = vdd == TRIM[1]
    trim_name = "27" if at_trim_vdd else "trim"
    missing = [tc for tc in T2_CANDIDATES if tc not in TEMPS]
    if missing or T2_C not in T2_CANDIDATES:
        raise MeasureError(f"second trim points {missing or T2_C} C are not temperatures of the sweep")
    dc_only = []
    if not at_trim_vdd:
        timing.append(("trim", TRIM[0], TRIM[1]))
        dc_only = [(f"t2_{tag(tc)}", tc, TRIM[1]) for tc in T2_CANDIDATES]
    sweep, dc_at, runs = run_conditions(folder, header, netlist, vdd, timing, sweep=True,
                                        dc_only=dc_only)
    by_temp = {tc: runs[tag(tc)] for tc in TIMING_TEMPS}
    rows = [row(f"t{tc}", tc, vdd, sweep[i], interpolated_timing(by_temp, tc))
            for i, tc in enumerate(TEMPS)]
    rows.append(row("t27", 27, vdd, dc_at["27"], runs["27"]))
    rows.append(row("trim", TRIM[0], TRIM[1], dc_at[trim_name], runs[trim_name]))
    for tc in T2_CANDIDATES:
        name = f"t2_{tag(tc)}"
        if at_trim_vdd:
            rows.append(dict(next(r for r in rows if r["case"] == f"t{tc}"), case=name))
        else:
            rows.append(row(name, tc, TRIM[1], dc_at[name],
                            second_timing(by_temp, runs["27"], runs["trim"], tc)))
    rows.append(dict(next(r for r in rows if r["case"] == f"t2_{tag(T2_C)}"), case="t2"))
    return rows


def comments(corner, seed, netlist):
    return [f"ARITS model parameters, corner {corner}, sample {seed or 'none (no mismatch)'}",
            f"netlist {netlist}",
            "written by benches/tempmodel.py from ngspice runs of the whole analog sensor",
            "rows t-40 .. t125 and t27 at the corner's supply, trim at 27 C and 1.8 V, t2_85 .. "
            f"t2_125 at their temperature and 1.8 V, t2 = t2_{tag(T2_C)}; veb, ir, "
            "vos_op, vr1 from DC points in each chop phase (phase 1: veb1, ir_a1, ir_b1, vos_op1, "
            "vr1_1), the rest from transients at -40, 27, 125 C with chop at 0, interpolated "
            "(t2's: at the corner's supply, plus the step from it to 1.8 V at 27 C)",
            "t_start_s: from the bench's rdy edge to ramp A's release (the sensor's own start-up "
            "is the osc bench's)"]


def write_errors(path, table):
    """The per-temperature error for the datasheet's plot."""
    with open(path, "w") as f:
        f.write("temp_c,t_read_c,error_c,t_read_two_point_c,error_two_point_c\n")
        for r in table:
            two = ("," if r["read2_c"] is None
                   else f"{r['read2_c']:.4f},{r['error2_c']:.4f}")
            f.write(f"{r['temp_c']:g},{r['read_c']:.4f},{r['error_c']:.4f},{two}\n")


def evaluate(folder, params):
    """The error and its split through the model (reading/arits_error.py)."""
    from arits_error import evaluate as model_error
    from arits_reading import ReadingError
    try:
        return model_error(params, FIT, os.path.join(folder, "model"))
    except ReadingError as e:
        raise MeasureError(f"model: {e}") from e


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ.get("SIGNOFF_SEED", "")
    except (KeyError, ValueError) as e:
        print(f"tempmodel: signoff environment missing: {e}", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    cpu0 = sum(os.times()[:4])
    try:
        rows = extract_params(folder, header, netlist, vdd)
        params = os.path.join(folder, "params.txt")
        with open(params, "w") as f:
            f.write(extract.params_text(comments(corner, seed, netlist), rows))
        cpu = sum(os.times()[:4]) - cpu0
        print(f"extract_cpu_s = {cpu:.1f}", flush=True)
        at27 = next(r for r in rows if r["case"] == "t27")
        print(f"opamp_vos0_mv = {at27['vos_op_v'] * 1e3:.4f}")
        print(f"opamp_vos1_mv = {at27['vos_op1_v'] * 1e3:.4f}")

        error_c, error2_c, split, table, refused = evaluate(folder, params)
        write_errors(os.path.join(folder, "errors.csv"), table)
        trip = [r for r in table if r["temp_c"] == TRIP_C]
        if len(trip) != 1:
            raise MeasureError(f"the sweep has no row at the trip point {TRIP_C} C")
        print(f"error_c = {error_c:.4f}")
        print(f"trip_error_c = {trip[0]['error_c']:.4f}")
        if not refused:
            print(f"error_two_point_c = {error2_c:.4f}")
            print(f"trip_error_two_point_c = {trip[0]['error2_c']:.4f}")
        for name, value in split.items():
            print(f"{name} = {value:.4f}")
        print(f"cpu_s = {sum(os.times()[:4]) - cpu0:.1f}")
    except MeasureError as e:
        print(f"tempmodel: {e}", file=sys.stderr)
        return 1
    if refused:
        print(f"tempmodel: two-point trim refused, so no two-point figure: {refused}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
