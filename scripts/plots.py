#!/usr/bin/env python3
"""Datasheet plots.

Generates doc/osc_period.png and doc/osc_dead_time.png, the settled period and the dead time of
the oscillator against temperature, from the osc bench with the comparator, ramps and latch
extracted and the core schematic. The inputs are the run folders left by
three sweeps of the osc bench, one for each process corner at its own supply:

    signoff sim signoff/arits.toml osc --corner tt --at temp=-40,0,27,60,90,125 --out RUN_TT -j 2
    signoff sim signoff/arits.toml osc --corner ss --at temp=-40,0,27,60,90,125 --out RUN_SS -j 2
    signoff sim signoff/arits.toml osc --corner ff --at temp=-40,0,27,60,90,125 --out RUN_FF -j 2

    python3 scripts/plots.py RUN_TT RUN_SS RUN_FF

It needs matplotlib and is not part of CI.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DOCS = Path(__file__).resolve().parent.parent / "doc"
CORNERS = {"tt": "tt, 1.80 V", "ss": "ss, 1.62 V, R and C high", "ff": "ff, 1.98 V, R and C low"}
STYLES = {"tt": "o-", "ss": "s--", "ff": "^-."}
FIGURES = ("settled_period_us", "dead_time_pct", "startup_us", "idd_analog_ua")


def read_log(path):
    """Return the bench's printed figures from one run.log; a missing one is an error."""
    text = path.read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"{path}: {name} printed {len(found)} times, expected once")
        values[name] = float(found[0])
    return values


def read_sweep(folder, corner):
    """Return {temperature: figures} for one corner's run folder."""
    points = {}
    for log in sorted((Path(folder) / "spec" / "osc").glob(f"{corner}_temp_*/run.log")):
        temp = float(log.parent.name.split("_temp_")[1])
        points[temp] = read_log(log)
    if len(points) < 2:
        raise SystemExit(f"{folder}: fewer than two temperatures of the osc bench at {corner}")
    return dict(sorted(points.items()))


def plot(sweeps, figure, ylabel, out):
    """Draw one figure against temperature, one line for each corner."""
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, points in sweeps.items():
        temps = list(points)
        ax.plot(temps, [points[t][figure] for t in temps], STYLES[corner], ms=4,
                label=CORNERS[corner])
    ax.set_xlabel("Temperature (C)")
    ax.set_ylabel(ylabel)
    ax.set_xlim(-45, 130)
    ax.grid(True, lw=0.4, alpha=0.6)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out} ({out.stat().st_size} bytes)")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py RUN_TT RUN_SS RUN_FF")

    # Read the three sweeps
    sweeps = {}
    for corner, folder in zip(CORNERS, sys.argv[1:]):
        sweeps[corner] = read_sweep(folder, corner)
        print(f"read {corner}: {len(sweeps[corner])} temperatures from {folder}")

    # Print the points that the datasheet quotes
    print("corner  temp  period_us  dead_pct  startup_us  idd_ua")
    for corner, points in sweeps.items():
        for temp, v in points.items():
            print(f"{corner:6} {temp:5.0f}  {v['settled_period_us']:9.4f}  {v['dead_time_pct']:8.3f}"
                  f"  {v['startup_us']:10.3f}  {v['idd_analog_ua']:6.2f}")

    # Draw the curves
    plot(sweeps, "settled_period_us", "Settled period (us)", DOCS / "osc_period.png")
    plot(sweeps, "dead_time_pct", "Dead time (% of period)", DOCS / "osc_dead_time.png")


if __name__ == "__main__":
    main()
