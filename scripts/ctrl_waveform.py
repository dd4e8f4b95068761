#!/usr/bin/env python3
"""Controller waveform of a continuous run.

Generates doc/ctrl_cont_waveform.png: en, cont, run, chop, osc, done, count and hot over the logic
bench's case hot_trip_up_and_down (the RTL in Icarus around the oscillator model, its periods set
by the bench: N = 4, trip 1000, release 1015). It runs

    python3 benches/logic.py --out build/wave --vcd build/wave/cont.vcd

and plots the VCD, which stays in build/ and is not committed. Or give a VCD already written:

    python3 scripts/ctrl_waveform.py [VCD]

It needs matplotlib and is not part of CI.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "ctrl_cont_waveform.png"
ROWS = ["en", "cont", "run", "chop", "osc", "done", "count", "hot"]


def read_vcd(path):
    """Signal name -> list of (time in us, value as int or None for x/z)."""
    ids, waves, t = {}, {}, 0.0
    in_defs = True
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if in_defs:
            if words[0] == "$var":
                ids[words[3]] = words[4]
                waves.setdefault(words[4], [])
            elif words[0] == "$enddefinitions":
                in_defs = False
            continue
        if words[0].startswith("#"):
            t = int(words[0][1:]) * 1e-6          # ps to us
        elif words[0][0] in "bB":
            bits = words[0][1:]
            value = None if any(c in "xXzZ" for c in bits) else int(bits, 2)
            waves[ids[words[1]]].append((t, value))
        elif words[0][0] in "01xXzZ" and words[0][1:] in ids:
            value = int(words[0][0]) if words[0][0] in "01" else None
            waves[ids[words[0][1:]]].append((t, value))
    missing = [name for name in ROWS if not waves.get(name)]
    if missing:
        raise SystemExit(f"ctrl_waveform: {path}: no values for {missing}")
    return waves


def main():
    if len(sys.argv) > 1:
        vcd = Path(sys.argv[1])
    else:
        vcd = ROOT / "build" / "wave" / "cont.vcd"
        subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--out",
                        str(vcd.parent), "--vcd", str(vcd)], check=True, stdout=subprocess.DEVNULL)
    waves = read_vcd(vcd)
    # the run: from en rising to en falling at the end of the case
    en = waves["en"]
    t_en = next(t for t, v in en if v == 1)
    t_off = max(t for t, v in en if v == 0 and t > t_en)
    # time from en rising
    waves = {name: [(t - t_en, v) for t, v in wave] for name, wave in waves.items()}
    t0, t1 = -8.0, t_off - t_en + 8.0

    fig, axes = plt.subplots(len(ROWS), 1, figsize=(9.0, 5.6), sharex=True)
    for ax, name in zip(axes, ROWS):
        points = [(t, v) for t, v in waves[name] if v is not None]
        ts = [t for t, _ in points] + [t1]
        if name == "count":
            # a bus: each value between its changes, labelled in decimal
            for (ta, va), tb in zip(points, ts[1:]):
                if tb < t0 or ta > t1:
                    continue
                a, b = max(ta, t0), min(tb, t1)
                ax.fill_between([a, b], 0.15, 0.85, color="0.92", edgecolor="0.3", lw=0.6)
                if b - a > 12:
                    ax.text((a + b) / 2, 0.5, f"{va}", ha="center", va="center", fontsize=6.5)
        else:
            vs = [v for _, v in points] + [points[-1][1]]
            ax.step(ts, vs, where="post", lw=0.7, color="k")
            ax.set_ylim(-0.2, 1.3)
        if name == "done":
            # done's one-cycle low pulses (31 ns) are too short to see at this scale: marked
            falls = [t for (t, v), (_, p) in zip(points[1:], points) if v == 0 and p == 1
                     and t0 < t < t1 and any(tr > t and tr - t < 0.05 for tr, vr in points if vr == 1)]
            ax.plot(falls, [1.15] * len(falls), "v", ms=3.5, color="C3")
        ax.set_yticks([])
        ax.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        for side in ("top", "right", "left"):
            ax.spines[side].set_visible(False)
    axes[-1].set_xlim(t0, t1)
    axes[-1].set_xlabel("time from en rising (us)", fontsize=8)
    axes[-1].tick_params(labelsize=7)
    axes[0].set_title("Continuous conversions, N = 4, trip 1000, release 1015 (logic bench, case "
                      "hot_trip_up_and_down:\nRTL around the oscillator model with periods set by "
                      "the bench; red marks: done low for one clk32 cycle at a new result)",
                      fontsize=8)
    fig.tight_layout(h_pad=0.1)
    fig.savefig(OUT, dpi=100)
    print(f"ctrl_waveform: wrote {OUT} ({OUT.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
