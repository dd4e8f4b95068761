#!/usr/bin/env python3
"""ARITS error split by block: each group's mismatch alone, with the sample's own draw.

Every device model of the kit scales its mismatch by mismatch_factor, and ngspice resolves that
parameter where the device is instantiated: a device placed under a subcircuit that holds
`.param mismatch_factor=0` loses its mismatch, while its AGAUSS draws are still taken, so every
other device keeps the draw it has in the full sample. wrap_devices() does that to every kit
device of a cells netlist but the named ones.

Input: the run folders of `signoff sim signoff/arits.toml tempmodel --corner C --samples N`
(RUNS/C_sample_K/ with header.spice and cells.spice). For each sample and group the script writes
the group's netlist and runs benches/tempmodel.py on it in a folder of its own, then writes
OUT/table.md (error_c of the whole sample and of each group alone) and OUT/table.csv.

Groups (cell/device names of the netlist; everything not named in a group is "rest"):
  ramp       the ramp copies ia and ib: MMa, MMb, their R_S and cascodes (arits_bias)
  threshold  the threshold copy ith: MMth1, MMth2, their R_S and cascodes (arits_bias), Q3
  core       the core mirror: MA1, MA2, MB1, MB2, their R_S and cascodes (arits_ptat)
  passives   R1's five units (arits_ptat), the ramp capacitors (arits_ramp, extracted)
  rest       every other device
  ratio_rs   a part of the first three: the R_S of the core's, ia's, ib's and ith's units alone
and two checks of the method on each sample:
  everything every device wrapped, at mismatch_factor 1: must give the sample's own error_c
  nothing    every device wrapped, at mismatch_factor 0: must give the nominal error_c

    scripts/split_blocks.py --runs DIR --corner tt --out build/split [-j 5] [--samples 1,9]
"""
import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "tempmodel.py")
KIT_PREFIX = "sky130_fd_pr__"
WRAP_PREFIX = "mmfactor_"

UNITS_RAMP = ["XMMa", "XRSa", "XMCa", "XMMb", "XRSb", "XMCb"]
UNITS_TH = ["XMMth1", "XRSth1", "XMCth1", "XMMth2", "XRSth2", "XMCth2"]
UNITS_CORE = [f"X{kind}{side}{k}" for side in "AB" for k in (1, 2)
              for kind in ("M", "RS", "MC")]
GROUPS = {
    "ramp": {"arits_bias": UNITS_RAMP},
    "threshold": {"arits_bias": UNITS_TH, "arits_vbe": ["XQ3"]},
    "core": {"arits_ptat": UNITS_CORE},
    "passives": {"arits_ptat": [f"XR1{c}" for c in "abcde"],
                 "arits_ramp": "sky130_fd_pr__cap_mim_m3_1"},    # every capacitor of the cell
}
# a part of the groups above: the source resistors of the ratio-critical units alone
PARTS = {
    "ratio_rs": {"arits_bias": ["XRSa", "XRSb", "XRSth1", "XRSth2"],
                 "arits_ptat": [f"XRS{side}{k}" for side in "AB" for k in (1, 2)]},
}
CHECKS = ("everything", "nothing")


class SplitError(Exception):
    pass


# ---------------------------------------------------------------- the netlist transform

def tokens(line):
    """Split a SPICE line at blanks outside quotes and braces."""
    out, word, depth, quote = [], "", 0, False
    for ch in line:
        if ch == "'":
            quote = not quote
        elif not quote and ch == "{":
            depth += 1
        elif not quote and ch == "}":
            depth -= 1
        if ch.isspace() and not quote and depth == 0:
            if word:
                out.append(word)
            word = ""
        else:
            word += ch
    if quote or depth:
        raise SplitError(f"unbalanced quote or brace: {line.strip()}")
    if word:
        out.append(word)
    return out


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise SplitError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device(words):
    """(nodes, model) of a kit device instance, or None for any other line."""
    if not words or words[0][0] not in "xX":
        return None
    for i, w in enumerate(words[1:], 1):
        if w.lower().startswith(KIT_PREFIX):
            nodes = words[1:i]
            if not nodes or any("=" in n for n in nodes):
                raise SplitError(f"device {words[0]}: nodes not read: {' '.join(words)}")
            return nodes, w.lower()
    return None


def parse(text):
    """The cells: {cell: [(line index, name, nodes, model)]}; every line checked."""
    cells, cell, defined, used = {}, None, set(), []
    lines = logical_lines(text)
    for k, line in enumerate(lines):
        words = tokens(line)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise SplitError(f".subckt {words[1:2]} inside {cell}")
            if len(words) < 2:
                raise SplitError(f"line {k + 1}: .subckt with no name")
            cell = words[1]
            if cell in cells:
                raise SplitError(f".subckt {cell} twice")
            cells[cell] = []
            defined.add(cell.lower())
        elif head == ".ends":
            if cell is None:
                raise SplitError(f"line {k + 1}: .ends outside a subcircuit")
            cell = None
        elif head[0] == "x":
            found = device(words)
            if found is None:
                plain = [w for w in words[1:] if "=" not in w]
                if len(plain) < 2:
                    raise SplitError(f"line {k + 1}: instance with no subcircuit: {line}")
                used.append((k, plain[-1].lower()))
            elif cell is None:
                raise SplitError(f"line {k + 1}: device outside a subcircuit: {line}")
            else:
                cells[cell].append((k, words[0], *found))
        elif not (head[0].isalpha() or head[0] == "."):
            raise SplitError(f"line {k + 1}: not a SPICE line: {line}")
    if cell is not None:
        raise SplitError(f".subckt {cell} has no .ends")
    for k, name in used:
        if name not in defined:
            raise SplitError(f"line {k + 1}: subcircuit {name} is not defined here")
    return lines, cells


def select(cells, group):
    """The set of (cell, device) keys a group names; a name that is not there fails.
    A cell's entry is a list of device names or one kit model name (every device of it)."""
    keys = set()
    for cell, names in group.items():
        found = next((c for c in cells if c.lower() == cell.lower()), None)
        if found is None:
            raise SplitError(f"no cell {cell} in the netlist")
        devices = {name.lower(): (name, model) for _, name, _, model in cells[found]}
        if isinstance(names, str):
            picked = [n for n, (_, model) in devices.items() if model == names.lower()]
            if not picked:
                raise SplitError(f"no {names} in {cell}")
            keys |= {(found.lower(), n) for n in picked}
            continue
        for name in names:
            if name.lower() not in devices:
                raise SplitError(f"no device {name} in {cell}")
            keys.add((found.lower(), name.lower()))
    return keys


def wrap_devices(text, keep, factor=0):
    """The netlist with every kit device not in keep (a set of (cell, device) keys, lower
    case) under a subcircuit of its own that sets mismatch_factor to factor. Each device keeps its
    line, its instance name and its place in the order of instantiation, so the draws stay aligned."""
    lines, cells = parse(text)
    known = {(c.lower(), name.lower()) for c, devs in cells.items() for _, name, _, _ in devs}
    missing = sorted(set(keep) - known)
    if missing:
        raise SplitError(f"devices not in the netlist: {missing}")
    wrappers = []
    for cell, devs in cells.items():
        for i, (k, name, nodes, model) in enumerate(devs):
            if (cell.lower(), name.lower()) in keep:
                continue
            ports = [n for i, n in enumerate(nodes) if n != "0" and n not in nodes[:i]]
            # numbered: ngspice reads names in lower case, and a cell may hold XMKB and XMKb
            wrapper = f"{WRAP_PREFIX}{cell}_{i}_{name}".lower()
            wrappers += [f".subckt {wrapper} {' '.join(ports)}",
                         f".param mismatch_factor={factor}",
                         lines[k],
                         f".ends {wrapper}"]
            lines[k] = f"{name} {' '.join(ports)} {wrapper}"
    head = f"* mismatch_factor={factor} on every kit device but {len(keep)} named ones"
    return "\n".join([head, *lines, "", *wrappers, ""])


# ---------------------------------------------------------------- the runs

def sample_folders(runs, corner):
    found = {}
    for entry in os.listdir(runs):
        m = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", entry)
        if m:
            found[int(m.group(1))] = os.path.join(runs, entry)
    if not found:
        raise SplitError(f"no {corner}_sample_N folder in {runs}")
    return dict(sorted(found.items()))


def header_value(header, pattern):
    with open(header) as f:
        m = re.search(pattern, f.read(), re.MULTILINE)
    if not m:
        raise SplitError(f"{header}: no {pattern}")
    return m.group(1)


def figures(log):
    out = {}
    for line in log.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run_one(job):
    """Write one group's netlist, run the bench on it; its figures (empty when it failed)."""
    folder, header, text, corner, seed = job
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as f:
        f.write(text)
    env = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
               SIGNOFF_DIR=os.path.join(folder, "bench"), SIGNOFF_CORNER=corner,
               SIGNOFF_SEED=str(seed),
               SIGNOFF_VDD=header_value(header, r"^\.param vdd=(\S+)"))
    done = subprocess.run([sys.executable, BENCH], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    with open(os.path.join(folder, "bench.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    return figures(done.stdout) if done.returncode == 0 else {}


def jobs_for(sample, folder, corner, out, groups, checks):
    header = os.path.join(folder, "header.spice")
    with open(os.path.join(folder, "cells.spice")) as f:
        text = f.read()
    _, cells = parse(text)
    keys = {name: select(cells, group) for name, group in GROUPS.items()}
    every = {(c.lower(), n.lower()) for c, devs in cells.items() for _, n, _, _ in devs}
    keys["rest"] = every - set().union(*keys.values())
    keys.update({name: select(cells, part) for name, part in PARTS.items()})
    jobs = {}
    for name in groups:
        jobs[(sample, name)] = wrap_devices(text, keys[name], 0)
    if "everything" in checks:
        jobs[(sample, "everything")] = wrap_devices(text, set(), 1)
    if "nothing" in checks:
        jobs[(sample, "nothing")] = wrap_devices(text, set(), 0)
    return [(os.path.join(out, f"sample_{sample}", name), header, t, corner, sample)
            for (_, name), t in jobs.items()], list(jobs)


def whole_error(folder):
    with open(os.path.join(folder, "command.log")) as f:
        return figures(f.read()).get("error_c")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", required=True, help="the tempmodel bench's spec folder of a "
                    "signoff sim run (.../spec/tempmodel)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "split"))
    ap.add_argument("-j", type=int, default=5)
    ap.add_argument("--samples", help="comma-separated sample numbers (default: all)")
    ap.add_argument("--checks", default="1", help="samples on which the checks run (comma-"
                    "separated; 'all' or 'none')")
    args = ap.parse_args()
    if args.j > 5:
        sys.exit("split_blocks: at most 5 runs at once")
    try:
        args.runs, args.out = os.path.abspath(args.runs), os.path.abspath(args.out)
        folders = sample_folders(args.runs, args.corner)
        if args.samples:
            wanted = [int(s) for s in args.samples.split(",")]
            folders = {s: folders[s] for s in wanted}
        if args.checks == "all":
            checked = set(folders)
        elif args.checks == "none":
            checked = set()
        else:
            checked = {int(s) for s in args.checks.split(",")}
        names = [*GROUPS, "rest", *PARTS]
        jobs, keys = [], []
        for sample, folder in folders.items():
            j, k = jobs_for(sample, folder, args.corner, args.out, names,
                            CHECKS if sample in checked else ())
            jobs += j
            keys += k
    except (SplitError, OSError, KeyError) as e:
        sys.exit(f"split_blocks: {e}")
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        results = dict(zip(keys, pool.map(run_one, jobs)))
    nominal_dir = os.path.join(args.runs, args.corner)
    nominal = whole_error(nominal_dir) if os.path.isdir(nominal_dir) else None
    columns = ["whole", *names, *CHECKS]
    rows = []
    for sample, folder in folders.items():
        row = {"sample": sample, "whole": whole_error(folder)}
        for name in columns[1:]:
            row[name] = results.get((sample, name), {}).get("error_c")
        rows.append(row)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "table.csv"), "w", newline="") as f:
        w = csv.DictWriter(f, ["sample", *columns])
        w.writeheader()
        w.writerows(rows)

    def cell(v):
        return "" if v is None else f"{v:.3f}"
    with open(os.path.join(args.out, "table.md"), "w") as f:
        f.write(f"error_c (C) by group alone, corner {args.corner}, runs {args.runs}; "
                f"nominal {cell(nominal)}\n\n")
        f.write("| sample | " + " | ".join(columns) + " |\n")
        f.write("|---" * (len(columns) + 1) + "|\n")
        for row in rows:
            f.write(f"| {row['sample']} | " + " | ".join(cell(row[c]) for c in columns) + " |\n")
        worst = {c: max((r[c] for r in rows if r[c] is not None), default=None)
                 for c in columns}
        f.write("| worst | " + " | ".join(cell(worst[c]) for c in columns) + " |\n")
    print(open(os.path.join(args.out, "table.md")).read())
    failed = [k for k in keys if not results.get(k)]
    if failed:
        sys.exit(f"split_blocks: no figure for {failed}")
    for row in rows:
        if row["everything"] is not None and row["everything"] != row["whole"]:
            sys.exit(f"split_blocks: sample {row['sample']}: everything {row['everything']} "
                     f"against the whole sample's {row['whole']}: the draws are not aligned")
        if row["nothing"] is not None and nominal is not None and row["nothing"] != nominal:
            sys.exit(f"split_blocks: sample {row['sample']}: nothing {row['nothing']} against "
                     f"the nominal {nominal}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
