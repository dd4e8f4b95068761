#!/usr/bin/env python3
"""ARITS model agreement: the model's settled period against the transistors' at one corner.

Command bench "agreement". At its corner and sample, on $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

  circuit  the osc bench's own deck (benches/osc.sp with its measurement scripts): the whole
           analog sensor wakes from power-down under its controller, which drives chop as in a
           conversion; its settled period (mean of periods 6 to 9, two in each chop phase)
           and t_start (run rising to the first rising osc edge)
  model    the model's parameters at the corner's own temperature and supply, from the
           tempmodel bench's runs (benches/tempmodel.py: a DC point and one timing run), one
           row "corner" with t_start from the circuit, through rtl/arits_osc_model.sv
           (reading/arits_model.py); its settled period likewise

and prints

    circuit_period_us, model_period_us
    period_error_pct   |P_model - P_circuit| / P_circuit * 100

Exits non-zero when a simulation fails or a figure cannot be read.
"""
import os
import re
import subprocess
import sys

import extract
import tempmodel
from extract import MeasureError
from ngspice_io import run_ngspice

ROOT = tempmodel.ROOT
OSC_DECK = os.path.join(ROOT, "benches/osc.sp")
MEASURE = os.path.join(ROOT, "benches/measure")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
# the osc deck's run: its start-up (at most 20 us, the specification) and ten edges with margin
OSC_START = 25e-6
OSC_PERIODS = 11.5
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def osc_deck(header, netlist, tstop):
    """benches/osc.sp on the run's models and cells: its includes and $ROOT (the controller's
    build for d_cosim) made absolute, its transient ended at tstop when that comes before its own
    end."""
    with open(OSC_DECK) as f:
        lines = f.read().splitlines()
    out, found = [], set()
    for i, line in enumerate(lines):
        w = line.split()
        if w and w[0].lower() == "tran":
            if len(w) != 5 or "tran" in found:
                raise MeasureError(f"{OSC_DECK}: its transient is not one 'tran STEP STOP 0 MAX'")
            own = spice_number(w[2])
            line = " ".join([w[0], w[1], f"{min(own, tstop):.6g}", w[3], w[4]])
            found.add("tran")
        if i > 0 and len(w) == 2 and w[0].lower() == ".include":
            if w[1].endswith("arits_analog.spice"):
                out += [f".include {header}", f".include {netlist}",
                        f".include {os.path.join(ROOT, 'spice/arits_analog.spice')}"]
                found.add("analog")
                continue
            if w[1].startswith("measure/"):
                out.append(f".include {os.path.join(MEASURE, w[1][len('measure/'):])}")
                found.add("measure")
                continue
        out.append(line.replace("$ROOT", ROOT))
    if found != {"analog", "measure", "tran"}:
        raise MeasureError(f"{OSC_DECK}: its includes of the sensor and the measurements not found")
    return "\n".join(out) + "\n"


def spice_number(text):
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", text.lower())
    if not m:
        raise MeasureError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def printed(log_path, name):
    """The last number printed as 'name = number' in an ngspice log (echo or meas)."""
    value = None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}(\s|$)")
    with open(log_path) as f:
        for line in f:
            m = pattern.match(line)
            if m:
                value = float(m.group(1))
    if value is None:
        raise MeasureError(f"{os.path.basename(log_path)}: no {name}")
    return value


def circuit_period(folder, header, netlist, tstop):
    """(settled period, t_start) of the osc deck (s), run to tstop at most."""
    osc_dir = os.path.join(folder, "osc")
    os.makedirs(osc_dir, exist_ok=True)
    tempmodel.spiceinit(osc_dir)
    run_ngspice(osc_dir, "osc.sp", osc_deck(header, netlist, tstop), "osc.log")
    log = os.path.join(osc_dir, "osc.log")
    period = printed(log, "settled_period_us") * 1e-6
    t_start = printed(log, "e1") - printed(log, "trun")
    if not period > 0.0 or not t_start > 0.0:
        raise MeasureError(f"osc deck: period {period} s, start {t_start} s")
    return period, t_start


def model_params(folder, header, netlist, temp, vdd):
    """The row "corner": parameters at temp and vdd from the tempmodel bench's runs."""
    timing = [("corner", temp, vdd)]
    _, dc_at, runs = tempmodel.run_conditions(folder, header, netlist, vdd, timing, sweep=False)
    return tempmodel.row("corner", temp, vdd, dc_at["corner"], runs["corner"])


def model_period(folder, netlist, r, t_start):
    """The model's settled period (s) with the row r and t_start; writes params.txt."""
    r = dict(r, t_start_s=t_start)
    params = os.path.join(folder, "params.txt")
    with open(params, "w") as f:
        f.write(extract.params_text(
            [f"ARITS model parameters at the corner's own temperature and supply "
             f"({r['temp_c']} C, {r['vdd_v']} V)",
             f"netlist {netlist}",
             "written by benches/agreement.py from ngspice runs of the whole analog sensor; "
             "t_start_s from the osc deck"], [r]))
    sys.path.insert(0, os.path.join(ROOT, "reading"))
    from arits_model import run_model
    from arits_reading import ReadingError, settled_period
    try:
        edges = run_model(params, os.path.join(folder, "model_edges.txt"),
                          os.path.join(folder, "model"))
        return settled_period(edges["corner"])
    except (ReadingError, KeyError) as e:
        raise MeasureError(f"model: {e}") from e


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        print(f"agreement: signoff environment missing: {e}", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    cpu0 = sum(os.times()[:4])
    try:
        r = model_params(folder, header, netlist, temp, vdd)
        # the model's period with the rdy run's start sets the osc deck's length
        p_first = model_period(folder, netlist, r, r["t_start_s"])
        p_circuit, t_start = circuit_period(folder, header, netlist,
                                            OSC_START + OSC_PERIODS * p_first)
        p_model = model_period(folder, netlist, r, t_start)
        print(f"circuit_period_us = {p_circuit * 1e6:.5f}")
        print(f"model_period_us = {p_model * 1e6:.5f}")
        print(f"period_error_pct = {abs(p_model - p_circuit) / p_circuit * 100:.4f}")
        print(f"cpu_s = {sum(os.times()[:4]) - cpu0:.1f}")
    except (MeasureError, subprocess.SubprocessError, OSError) as e:
        print(f"agreement: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
