#!/usr/bin/env python3
"""ARITS controller: the stock OpenROAD flow.

Command bench "flow" (no corners). Takes rtl/arits_ctrl.sv through ORFS ($FLOW_HOME) on platform
sky130hd with flow/config.mk and flow/arits_ctrl.sdc, routed, in its own folder, then times the
routed block with flow/report.tcl at the slow and fast Liberty corners (CORNERS in the config),
with the SDC's 5 % derate and the extracted parasitics, and prints

    setup_slack_ns = worst setup slack over the corners (ns)
    hold_slack_ns  = worst hold slack over the corners (ns)
    violations     = routing DRC violations plus antenna violations (nets)

Exits non-zero when the flow or the report fails, when a figure cannot be read, or when the
routed block lacks its three clock gates (sky130_fd_sc_hd__dlclkp_1, u_cg_f, u_cg_s and u_cg_p).

Usage: flow.py [--out DIR]   (DIR: $SIGNOFF_DIR under signoff, else build/flow)
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow/config.mk")
REPORT = os.path.join(ROOT, "flow/report.tcl")
SDC = os.path.join(ROOT, "flow/arits_ctrl.sdc")
CLOCK_GATES = {"u_cg_f": "sky130_fd_sc_hd__dlclkp_1", "u_cg_s": "sky130_fd_sc_hd__dlclkp_1",
               "u_cg_p": "sky130_fd_sc_hd__dlclkp_1"}
FLOW_VARS = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR",
             "LOG_DIR"]


class FlowError(Exception):
    """The flow or its report failed, or a figure could not be read."""


# ---------------------------------------------------------------- reading (product code)

def read_report(lines, corners):
    """Read flow/report.tcl's output.

    Returns (worst setup slack, worst hold slack, antenna nets, {instance: master} of the clock
    gates). Raises FlowError when a corner is missing or repeated, a value is not a finite
    number, or the antenna line is missing or repeated.
    """
    setup, hold, antenna, gates = {}, {}, None, {}
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0] == "corner":
            if len(w) != 6 or w[2] != "setup_ns" or w[4] != "hold_ns":
                raise FlowError(f"garbled corner line: {line.strip()!r}")
            if w[1] in setup:
                raise FlowError(f"corner {w[1]} reported twice")
            setup[w[1]], hold[w[1]] = number(w[3]), number(w[5])
        elif w[0] == "antenna_nets":
            if len(w) != 2 or not w[1].isdigit():
                raise FlowError(f"garbled antenna line: {line.strip()!r}")
            if antenna is not None:
                raise FlowError("antenna count reported twice")
            antenna = int(w[1])
        elif w[0] == "clock_gate":
            if len(w) != 3:
                raise FlowError(f"garbled clock gate line: {line.strip()!r}")
            gates[w[1]] = w[2]
    if sorted(setup) != sorted(corners):
        raise FlowError(f"corners reported {sorted(setup)}, expected {sorted(corners)}")
    if antenna is None:
        raise FlowError("no antenna count")
    return min(setup.values()), min(hold.values()), antenna, gates


def number(text):
    try:
        v = float(text)
    except ValueError as e:
        raise FlowError(f"not a number: {text!r}") from e
    if not math.isfinite(v):
        raise FlowError(f"not a finite number: {text!r} (an unconstrained design?)")
    return v


def count_drc(report_path, log_path):
    """Routing DRC violations: entries of the detailed router's report, which must agree with
    the last count in its log."""
    try:
        with open(report_path) as f:
            entries = sum(1 for ln in f if ln.startswith("violation type:"))
        with open(log_path) as f:
            counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", f.read())
    except OSError as e:
        raise FlowError(f"cannot read the router's report or log: {e}") from e
    if not counts:
        raise FlowError(f"{log_path}: no final violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"router log counts {counts[-1]} violations, its report {entries}")
    return entries


# ---------------------------------------------------------------- running

def run(cmd, env, cwd, log_path):
    with open(log_path, "w") as log:
        r = subprocess.run(cmd, env=env, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        with open(log_path) as f:
            tail = "".join(f.readlines()[-20:])
        raise FlowError(f"{' '.join(cmd[:3])} failed (exit {r.returncode}), see {log_path}:\n{tail}")


def flow_vars(env, work):
    """The flow's own values of FLOW_VARS, from its print- targets."""
    cmd = ["make", "-s", "-f", os.path.join(env["FLOW_HOME"], "Makefile"),
           f"DESIGN_CONFIG={CONFIG}"] + [f"print-{v}" for v in FLOW_VARS]
    r = subprocess.run(cmd, env=env, cwd=work, capture_output=True, text=True)
    if r.returncode != 0:
        raise FlowError(f"make print- failed:\n{r.stdout}{r.stderr}")
    values = {}
    for line in r.stdout.splitlines():
        name, sep, value = line.partition(":")
        if sep and name in FLOW_VARS:
            values[name] = value.strip()
    missing = [v for v in FLOW_VARS if not values.get(v)]
    if missing:
        raise FlowError(f"the flow does not set {missing}")
    return values


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/flow")))
    args = ap.parse_args()
    out = os.path.abspath(args.out)
    work = os.path.join(out, "orfs")
    tmp = tempfile.mkdtemp(prefix="af", dir="/tmp")   # Yosys's abc needs a short TMPDIR
    try:
        if not os.path.isdir(os.environ.get("FLOW_HOME", "")):
            raise FlowError("FLOW_HOME is not a folder")
        if os.path.exists(work):
            shutil.rmtree(work)
        os.makedirs(work)
        env = dict(os.environ)
        env.update(ARITS_ROOT=ROOT, WORK_HOME=work, TMPDIR=tmp,
                   NUM_CORES=str(max(1, min(4, len(os.sched_getaffinity(0)) // 2))),
                   PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        run(["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
            env, work, os.path.join(out, "flow.log"))

        v = flow_vars(env, work)
        corners = v["CORNERS"].split()
        renv = dict(env, ODB=os.path.join(v["RESULTS_DIR"], "6_final.odb"),
                    SPEF=os.path.join(v["RESULTS_DIR"], "6_final.spef"), SDC=SDC,
                    CORNERS=v["CORNERS"], SLOW_LIB_FILES=v["SLOW_LIB_FILES"],
                    FAST_LIB_FILES=v["FAST_LIB_FILES"])
        for f in (renv["ODB"], renv["SPEF"]):
            if not os.path.isfile(f):
                raise FlowError(f"the flow left no {f}")
        report_log = os.path.join(out, "report.log")
        run(["openroad", "-no_init", "-exit", REPORT], renv, work, report_log)
        with open(report_log) as f:
            setup, hold, antenna, gates = read_report(f.readlines(), corners)
        if gates != CLOCK_GATES:
            raise FlowError(f"clock gates {gates}, expected {CLOCK_GATES}")
        drc = count_drc(os.path.join(v["REPORTS_DIR"], "5_route_drc.rpt"),
                        os.path.join(v["LOG_DIR"], "5_2_route.log"))
    except (FlowError, OSError) as e:
        print(f"flow bench: {e}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    print(f"routing DRC {drc}, antenna nets {antenna}, corners {' '.join(corners)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
