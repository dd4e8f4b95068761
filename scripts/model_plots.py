#!/usr/bin/env python3
"""Datasheet plots of the temperature error and the start-up.

Generates doc/temp_error.png, the model's temperature error after the 27 C trim and the fixed fit
against temperature at tt, ss and ff and for the 20 mismatch samples at tt, and doc/startup.png,
the wake-up of the analog sensor at tt. The inputs are two run folders:

    signoff sim signoff/arits.toml tempmodel --corner tt,ss,ff --samples 20 --out RUN_MODEL -j 4
    signoff sim signoff/arits.toml osc --corner tt --samples 0 --out RUN_OSC

    python3 scripts/model_plots.py RUN_MODEL RUN_OSC

The tempmodel bench writes errors.csv in each run's folder, the osc bench startup.txt. It needs
matplotlib and is not part of CI.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DOCS = Path(__file__).resolve().parent.parent / "doc"
CORNERS = {"tt": "tt, 1.80 V", "ss": "ss, 1.62 V, R and C high", "ff": "ff, 1.98 V, R and C low"}
STYLES = {"tt": "o-", "ss": "s--", "ff": "^-."}
LIMIT_C = 4.0


def read_errors(path):
    """Return (temperatures, errors) from one errors.csv; a missing or short file is an error."""
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if len(rows) < 30:
        raise SystemExit(f"{path}: {len(rows)} rows, expected the sweep -40 to 125 C")
    return [float(r["temp_c"]) for r in rows], [float(r["error_c"]) for r in rows]


def read_wave(path):
    """Return {name: values} from a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if names[0] != "time":
        raise SystemExit(f"{path}: no vector names in the first line")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if line.strip():
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    return columns


def plot_errors(folder, out):
    """Error against temperature: the three corners, and the samples at tt in grey."""
    runs = Path(folder) / "spec" / "tempmodel"
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    samples = sorted(runs.glob("tt_sample_*/errors.csv"),
                     key=lambda p: int(re.search(r"_(\d+)$", p.parent.name).group(1)))
    for n, path in enumerate(samples):
        temps, errors = read_errors(path)
        ax.plot(temps, errors, "-", color="0.7", lw=0.8,
                label=f"tt, {len(samples)} mismatch samples" if n == 0 else None)
    for corner, label in CORNERS.items():
        temps, errors = read_errors(runs / corner / "errors.csv")
        ax.plot(temps, errors, STYLES[corner], ms=3, lw=1.2, label=label)
    for bound in (LIMIT_C, -LIMIT_C):
        ax.axhline(bound, color="k", lw=0.8, ls=":")
    ax.set_xlabel("Temperature (C)")
    ax.set_ylabel("T_read - T (C)")
    ax.set_xlim(-45, 130)
    ax.grid(True, lw=0.4, alpha=0.6)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out} ({out.stat().st_size} bytes, {len(samples)} samples)")


def plot_startup(folder, out, t_end_us=40.0):
    """run, osc, both ramps and veb over the first t_end_us after time zero, at tt."""
    wave = read_wave(Path(folder) / "spec" / "osc" / "tt" / "startup.txt")
    keep = [k for k, t in enumerate(wave["time"]) if t <= t_end_us * 1e-6]
    t = [wave["time"][k] * 1e6 for k in keep]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.0), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [1, 2]})
    top.plot(t, [wave["v(run)"][k] for k in keep], lw=1.0, label="run")
    top.plot(t, [wave["v(osc)"][k] for k in keep], lw=1.0, label="osc")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="center right")
    for name, label in (("v(xdut.ramp_a)", "ramp A"), ("v(xdut.ramp_b)", "ramp B"),
                        ("v(xdut.veb)", "veb")):
        bottom.plot(t, [wave[name][k] for k in keep], lw=1.0, label=label)
    bottom.set_xlabel("Time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7, loc="upper right")
    for ax in (top, bottom):
        ax.grid(True, lw=0.4, alpha=0.6)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out} ({out.stat().st_size} bytes)")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: model_plots.py RUN_MODEL RUN_OSC")
    plot_errors(sys.argv[1], DOCS / "temp_error.png")
    plot_startup(sys.argv[2], DOCS / "startup.png")


if __name__ == "__main__":
    main()
