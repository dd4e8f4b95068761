#!/usr/bin/env python3
"""Datasheet plot of the one-point and two-point temperature errors.

Generates doc/temp_error_two_point.png: the model's error T_read - T against temperature after the
27 C gain trim (left) and after the two-point trim through T2_C (right, reading/arits_reading.py),
for the nominal corner and the 20 mismatch samples at each of tt, ss and ff. The inputs are the
tempmodel bench's run folders, one signoff sim a corner:

    signoff sim signoff/arits.toml tempmodel --corner C -j 2 --out RUN_C      (C = tt, ss, ff)
    python3 scripts/two_point_plot.py WORKDIR RUN_tt/spec/tempmodel RUN_ss/spec/tempmodel \
        RUN_ff/spec/tempmodel

Each part's params.txt goes through the model and the reading as reading/arits_t2.py reads it (no
simulation here). It needs matplotlib and is not part of CI.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "reading"))
from arits_reading import T2_C, ReadingError, read_fit  # noqa: E402
import arits_t2  # noqa: E402

OUT = os.path.join(ROOT, "doc", "temp_error_two_point.png")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
LABELS = {"tt": "tt, 1.80 V", "ss": "ss, 1.62 V, R and C high", "ff": "ff, 1.98 V, R and C low"}
ROW_C = 1.0     # the project's row on the two-point error


def plot(parts, out):
    fig, axes = plt.subplots(1, 2, figsize=(8.4, 3.4), dpi=90, sharey=True)
    panels = ((axes[0], lambda p: p["one"], "after the 27 C trim"),
              (axes[1], lambda p: p["two"][T2_C], f"after the two-point trim (27 C, {T2_C:g} C)"))
    for ax, pick, title in panels:
        order = {c: k for k, c in enumerate(arits_t2.CORNERS)}
        for name in sorted(parts, key=lambda n: ("_sample_" not in n, order[arits_t2.corner_of(n)], n)):
            errors = pick(parts[name])
            temps = sorted(errors)
            corner = arits_t2.corner_of(name)
            nominal = "_sample_" not in name
            ax.plot(temps, [errors[t] for t in temps], color=COLOURS[corner],
                    lw=1.8 if nominal else 0.6, alpha=1.0 if nominal else 0.45,
                    label=LABELS[corner] if nominal else None)
        for y in (-ROW_C, ROW_C):
            ax.axhline(y, color="k", lw=0.8, ls=":")
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("temperature (C)", fontsize=9)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=8)
    axes[0].set_ylabel("T_read - T (C)", fontsize=9)
    axes[0].legend(fontsize=7, loc="lower left")
    fig.text(0.5, 0.005, "model; thin: 20 mismatch samples at each corner; dotted: 1 C",
             ha="center", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, pil_kwargs={"optimize": True})
    plt.close(fig)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        parts = arits_t2.analyse(argv[2:], argv[1], read_fit(os.path.join(ROOT, "reading", "fit.txt")))
    except (ReadingError, OSError) as e:
        print(f"two_point_plot: {e}", file=sys.stderr)
        return 1
    plot(parts, OUT)
    print(f"wrote {OUT}, {os.path.getsize(OUT)} bytes, {len(parts)} parts")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
