#!/usr/bin/env python3
"""ARITS controller: logic bench.

Command bench "logic" (no corners). Builds benches/logic_tb.sv around rtl/arits_ctrl.sv and the
oscillator model rtl/arits_osc_model.sv with Icarus (iverilog -g2012) twice: EN_ZERO = 1 (en low
from time zero by its declaration, with no edge) and EN_ZERO = 0 (every other case). Runs both
with the typical model parameters (tests/cases/model/tt.params) and prints

    failures        = checks failed in the function cases
    unknown_outputs = reset cases failed: an output unknown or not 0 two clk cycles after en
                      fell, an unused state not read as idle, or the conversion after it wrong

Each case prints its name and result as it runs. Exits non-zero when a build or a run fails, or
when a case's line or a total is missing or garbled.

Usage: logic.py [--params FILE] [--out DIR] [--vcd FILE]
  DIR: $SIGNOFF_DIR under signoff, else build/logic. --vcd: the EN_ZERO = 0 run also writes the
  ports over the case hot_trip_up_and_down to FILE (scripts/ctrl_waveform.py plots it).
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = "benches/logic_tb.sv"
SOURCES = ["rtl/arits_ctrl.sv", "rtl/arits_osc_model.sv", "rtl/models/sky130_fd_sc_hd__dlclkp_1.sv"]
PARAMS = "tests/cases/model/tt.params"

# the cases of each build, in order
CASES = {
    1: ["reset_en_low_from_time_zero"],
    0: ["reset_hot_at_power_up", "reset_en_unknown_to_low"]
       + [f"navg{code}" for code in range(8)]
       + ["navg7_cold", "navg4_hot", "four_periods_discarded", "done_and_power_down",
          "en_abort_in_discard", "en_abort_in_count", "en_pulse_100ns",
          "navg_changed_during_conversion",
          "clk_duty_40pct", "clk_duty_60pct", "clk_fast_2pct", "clk_slow_2pct",
          "osc_quarter_current_cold", "osc_four_times_current_hot", "osc_stuck",
          "osc_stuck_in_count",
          "hot_trip_up_and_down", "hot_count_at_each_threshold", "hot_error_while_cool",
          "hot_error_while_hot", "hot_held_en_low_and_between",
          "cont_results_navg_changed", "cont_lowered_mid_conversion", "cont_raised_mid_conversion",
          "cont_en_dropped", "cont_error_wake"]
       + [f"window_n{n}_phase{ph}_{side}_{at}" for n in (4, 64) for ph in (1, 0)
          for side in ("longer", "shorter") for at in ("inside", "outside")]
       + ["window_walk_under_each_step"]
       + [f"reset_random_flops_seed{seed}" for seed in range(1, 7)]
       + ["reset_random_flops_state101", "reset_random_flops_state111",
          "reset_random_flops_state100"],
}

CASE_LINE = re.compile(r"^case (\S+) (pass|FAIL checks ([1-9][0-9]*))$")
TOTAL_LINE = re.compile(r"^(failed_checks|failed_reset_cases) ([0-9]+)$")


class BenchError(Exception):
    """The bench could not be built or run, or its output could not be read."""


# ---------------------------------------------------------------- reading (product code)

def read_log(lines, expected):
    """Read one run's output.

    Returns (failed checks in the function cases, failed reset cases). Reset cases are those
    whose names start with "reset_". Raises BenchError when an expected case line is missing,
    repeated, out of order or garbled, when a case line is not expected, or when a total is
    missing, repeated or disagrees with the case lines.
    """
    seen, totals = [], {}
    checks, resets = 0, 0
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("case "):
            m = CASE_LINE.match(line)
            if not m:
                raise BenchError(f"garbled case line: {line!r}")
            name = m.group(1)
            seen.append(name)
            failed = int(m.group(3)) if m.group(3) else 0
            if name.startswith("reset_"):
                resets += failed > 0
            else:
                checks += failed
        elif line.startswith("failed_"):
            m = TOTAL_LINE.match(line)
            if not m:
                raise BenchError(f"garbled total line: {line!r}")
            if m.group(1) in totals:
                raise BenchError(f"total {m.group(1)} printed twice")
            totals[m.group(1)] = int(m.group(2))
    if seen != expected:
        missing = [c for c in expected if c not in seen]
        extra = [c for c in seen if c not in expected]
        raise BenchError(f"cases run {len(seen)} of {len(expected)}; missing {missing}, "
                         f"not expected {extra}" if missing or extra
                         else "cases repeated or out of order")
    for name in ("failed_checks", "failed_reset_cases"):
        if name not in totals:
            raise BenchError(f"no total {name}")
    if totals["failed_checks"] != checks or totals["failed_reset_cases"] != resets:
        raise BenchError(f"totals {totals} disagree with the case lines ({checks}, {resets})")
    return checks, resets


# ---------------------------------------------------------------- build and run

def build(out, en_zero):
    vvp = os.path.join(out, f"logic_tb{en_zero}.vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-P", f"logic_tb.EN_ZERO={en_zero}", "-s", "logic_tb",
           "-o", vvp, os.path.join(ROOT, TB)] + [os.path.join(ROOT, s) for s in SOURCES]
    r = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(out, f"iverilog{en_zero}.log"), "w") as log:
        log.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(vvp):
        raise BenchError(f"iverilog failed (exit {r.returncode}):\n{r.stdout}{r.stderr}")
    if re.search(r"\b(error|sorry)\b", r.stdout + r.stderr, re.IGNORECASE):
        raise BenchError(f"iverilog reported a problem:\n{r.stdout}{r.stderr}")
    return vvp


def run(out, vvp, params, en_zero, vcd=None):
    """Run one build, printing its lines as they come; returns them."""
    cmd = ["vvp", "-n", vvp, f"+arits_params={params}", "+arits_case=t27"]
    if vcd:
        cmd.append(f"+arits_vcd={vcd}")
    lines = []
    with open(os.path.join(out, f"vvp{en_zero}.log"), "w") as log:
        p = subprocess.Popen(cmd, cwd=out, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True)
        for line in p.stdout:
            log.write(line)
            lines.append(line)
            if not line.startswith(("failed_", "VCD", "/")) and "$finish" not in line:
                print(line, end="", flush=True)
        code = p.wait()
    if code != 0:
        raise BenchError(f"vvp failed (exit {code}):\n{''.join(lines[-10:])}")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default=os.path.join(ROOT, PARAMS))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/logic")))
    ap.add_argument("--vcd", help="write the ports over hot_trip_up_and_down to this VCD file")
    args = ap.parse_args()
    out = os.path.abspath(args.out)
    params = os.path.abspath(args.params)
    os.makedirs(out, exist_ok=True)
    figures_path = os.path.join(out, "figures.txt")
    if os.path.exists(figures_path):
        os.remove(figures_path)
    try:
        if not os.path.isfile(params):
            raise BenchError(f"no params file {params}")
        failures, unknown = 0, 0
        for en_zero in (1, 0):
            vvp = build(out, en_zero)
            vcd = os.path.abspath(args.vcd) if args.vcd and en_zero == 0 else None
            checks, resets = read_log(run(out, vvp, params, en_zero, vcd), CASES[en_zero])
            failures += checks
            unknown += resets
    except (BenchError, OSError) as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 1
    figures = f"failures = {failures}\nunknown_outputs = {unknown}\n"
    with open(figures_path, "w") as f:
        f.write(figures)
    print(figures, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
