#!/usr/bin/env python3
"""ARITS second trim point: the two-point error for each candidate T_2 over tempmodel runs.

    arits_t2.py WORKDIR RUNS [RUNS ...] [--fit FIT]

Each RUNS holds one folder a part, a corner or a sample (tt, ss, tt_sample_3, ...; the name
starts with its corner), each with the params.txt that the tempmodel bench wrote (signoff sim ...
--out OUT: OUT/spec/tempmodel). Each part's rows go through the model
once (reading/arits_model.py, in WORKDIR/NAME), are trimmed at the trim row (27 C, 1.8 V) and read
through the fit; then for each T_2 of T2_CANDIDATES the two-point trim (reading/arits_reading.py,
two_point) is made through (27 C, r = 1) and (T_2, r_2), r_2 the ratio of the part's row t2_T
(T_2 and 1.8 V), and the sweep is read again. No simulation is made here.

Prints, for each T_2: the worst two-point error over -40 to 125 C over all parts and the part
where it is, the worst at each corner (its nominal part and its samples), and the error at the trip
point TRIP_C (worst |e|, lowest and highest e over the parts); the one-point figures above them;
then the T_2 whose worst over all parts is least. Exits 1 on any failure (no run folder, a folder
without params.txt, a missing row, a second point off the trim's supply, a model run that fails).
"""
import argparse
import os
import sys

from arits_model import run_model
from arits_reading import (FIT_TEMPS, T1_C, T2_C, T2_CANDIDATES, ReadingError, read_fit, read_params,
                           read_temp, read_two_point, settled_period, trim, two_point)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIP_C = 110.0                         # the trip point whose error is reported (C)
SWEEP = [f"t{t}" for t in FIT_TEMPS]
CORNERS = ("tt", "ss", "ff")


def second_case(temp):
    return f"t2_{int(temp)}"


def part_errors(params, workdir, coeffs):
    """One part: {'one': {T: e}, 'two': {T_2: {T: e}}, 'gain': {T_2: gain}}, e = T_read - T over
    the sweep, after the one-point trim and after the two-point trim through each candidate T_2,
    and that trim's gain (T_2 - 27) / (R_2 - R_1)."""
    rows = {row["case"]: row for row in read_params(params)}
    needed = SWEEP + ["trim"] + [second_case(t) for t in T2_CANDIDATES]
    missing = [case for case in needed if case not in rows]
    if missing:
        raise ReadingError(f"{params}: missing cases {' '.join(missing)}")
    for t in T2_CANDIDATES:
        row = rows[second_case(t)]
        if row["temp_c"] != t or row["vdd_v"] != rows["trim"]["vdd_v"]:
            raise ReadingError(f"{params}: {second_case(t)} at {row['temp_c']:g} C, "
                               f"{row['vdd_v']:g} V: not {t} C at the trim's supply")
    os.makedirs(workdir, exist_ok=True)
    edges = run_model(params, os.path.join(workdir, "edges.txt"), workdir)
    ratios = trim({case: settled_period(edges[case]) for case in needed})
    temps = {case: rows[case]["temp_c"] for case in SWEEP}
    one = {temps[c]: read_temp(ratios[c], coeffs) - temps[c] for c in SWEEP}
    two, gain = {}, {}
    for t in T2_CANDIDATES:
        trim2 = two_point(coeffs, (T1_C, 1.0), (float(t), ratios[second_case(t)]))
        two[t] = {temps[c]: read_two_point(ratios[c], coeffs, trim2) - temps[c] for c in SWEEP}
        gain[t] = trim2[2]
    return {"one": one, "two": two, "gain": gain}


def part_folders(runs):
    """{part name: folder} of every folder in each folder of runs (a list); a part named twice
    fails, and so does a runs folder with no part."""
    found = {}
    for folder in runs:
        names = sorted(n for n in os.listdir(folder) if os.path.isdir(os.path.join(folder, n)))
        if not names:
            raise ReadingError(f"{folder}: no run folders")
        for name in names:
            if name in found:
                raise ReadingError(f"part {name} in {found[name]} and in {folder}")
            found[name] = os.path.join(folder, name)
    return found


def analyse(runs, workdir, coeffs):
    """{part name: part_errors} of every part in the folders runs (a list)."""
    return {name: part_errors(os.path.join(folder, "params.txt"), os.path.join(workdir, name),
                              coeffs)
            for name, folder in part_folders(runs).items()}


def worst(errors):
    """The worst |e| of {T: e}."""
    return max(abs(e) for e in errors.values())


def figures(errors_by_part):
    """Over parts {name: {T: e}}: worst |e| and the part where it is, and at TRIP_C the worst
    |e|, the lowest and the highest e."""
    each = {name: worst(e) for name, e in errors_by_part.items()}
    at = max(each, key=each.get)
    trip = [e[TRIP_C] for e in errors_by_part.values()]
    return {"worst_c": each[at], "part": at, "trip_worst_c": max(abs(x) for x in trip),
            "trip_min_c": min(trip), "trip_max_c": max(trip)}


def corner_of(name):
    corner = name.split("_")[0]
    if corner not in CORNERS:
        raise ReadingError(f"part {name}: no corner of {' '.join(CORNERS)} in its name")
    return corner


def summary(parts):
    """{'one': figures, T_2: figures, ...} over all parts, each with 'corners': {corner: worst}
    and 'corner_trip': {corner: (lowest, highest) error at TRIP_C}."""
    by_corner = {}
    for name in parts:
        by_corner.setdefault(corner_of(name), []).append(name)

    def over(pick):
        out = figures({n: pick(parts[n]) for n in parts})
        out["corners"] = {c: max(worst(pick(parts[n])) for n in names)
                          for c, names in by_corner.items()}
        out["corner_trip"] = {c: (min(pick(parts[n])[TRIP_C] for n in names),
                                  max(pick(parts[n])[TRIP_C] for n in names))
                              for c, names in by_corner.items()}
        return out

    table = {"one": over(lambda p: p["one"])}
    for t in T2_CANDIDATES:
        table[t] = over(lambda p, t=t: p["two"][t])
    return table


def best(table):
    """The candidate T_2 whose worst over all parts is least (the lower T_2 on a tie)."""
    return min(T2_CANDIDATES, key=lambda t: (table[t]["worst_c"], t))


def report(parts):
    table = summary(parts)
    corners = [c for c in CORNERS if c in table["one"]["corners"]]
    counts = {c: sum(1 for n in parts if corner_of(n) == c) for c in corners}
    print(f"# {len(parts)} parts: " + ", ".join(f"{c} {counts[c]}" for c in corners))
    print("# trim worst_c part " + " ".join(f"{c}_c" for c in corners)
          + f" trip{TRIP_C:g}_worst_c trip_min_c trip_max_c")
    for key in ["one"] + T2_CANDIDATES:
        f = table[key]
        print(f"{'one-point' if key == 'one' else key} {f['worst_c']:.3f} {f['part']} "
              + " ".join(f"{f['corners'][c]:.3f}" for c in corners)
              + f" {f['trip_worst_c']:.3f} {f['trip_min_c']:+.3f} {f['trip_max_c']:+.3f}")
    print(f"# error at {TRIP_C:g} C by corner (lowest to highest over its parts): trim "
          + " ".join(corners))
    for key in ["one", T2_C]:
        f = table[key]
        print(f"trip {'one-point' if key == 'one' else f'{key:g}'} "
              + " ".join(f"{f['corner_trip'][c][0]:+.3f}..{f['corner_trip'][c][1]:+.3f}"
                         for c in corners))
    gains = [g for p in parts.values() for g in p["gain"].values()]
    print(f"# two-point gain over the parts and candidates: {min(gains):.4f} to {max(gains):.4f}")
    print(f"# least worst: T_2 = {best(table)} C")
    return table


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("workdir")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--fit", default=os.path.join(ROOT, "reading", "fit.txt"))
    args = parser.parse_args(argv[1:])
    try:
        report(analyse(args.runs, args.workdir, read_fit(args.fit)))
    except (ReadingError, OSError) as e:
        print(f"arits_t2: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
