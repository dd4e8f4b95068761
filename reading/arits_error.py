#!/usr/bin/env python3
"""ARITS temperature error of one part (a corner or a mismatch sample), through the model.

evaluate(params_path, fit_path, workdir) -> (error_c, error_two_point_c, split, table)

The params file holds the sweep t-40 ... t125 at the corner's supply, t27 (27 C, corner supply),
trim (27 C, 1.8 V) and t2 (the two-point trim's second point, at its T_2 and 1.8 V), with the
extra columns vos_op_v and vr1_v (chop phase 0) and vos_op1_v and
vr1_1_v (phase 1). Each row goes through the
model as it is and with one part removed, all in one Icarus run; each is trimmed at its own trim
row and read through the fit:

    error_c             worst |T_read - T| over the sweep
    error_two_point_c   the same after the two-point trim through trim (r = 1) and t2
    split_supply_c      |T_read(t27) - 27|: the supply's shift between the trim and the corner
    split_opamp_c       worst |T_read - T_read without the op-amp's offset|: in each chop
                        phase, I scaled by (vr1 - vos_op) / vr1, V_EB moved by Vt ln of the
                        same ratio
    split_comparator_c  same, with vos = 0 and td = 0 on both ramps
    split_pedestal_c    same, with ped = 0 on both ramps
    split_process_c     worst |T_read - T| with all of the above removed (trimmed at t27):
                        the curvature and passives left after the fit

table: one dict a sweep row (case, temp_c, period_s, ratio, read_c, error_c, read2_c, error2_c),
read2_c and error2_c after the two-point trim.

Command line: arits_error.py PARAMS FIT [WORKDIR] prints `error_c = X`, `error_two_point_c = X`,
then `split_NAME_c = X`, then the table as comments; WORKDIR defaults to PARAMS's folder/model.
Exits 1 on any failure.
"""
import math
import os
import sys

from arits_model import run_model
from arits_reading import (FIT_TEMPS, MODEL_COLUMNS, ReadingError, read_fit, read_params,
                           read_temp, read_two_point, settled_period, trim, two_point,
                           worst_error, write_params)

K_OVER_Q = 8.617333262e-5  # V/K
EXTRA_COLUMNS = ["vos_op_v", "vr1_v", "vos_op1_v", "vr1_1_v"]
# chop phases: (offset, voltage across R1, the currents and veb that they move)
PHASES = [("vos_op_v", "vr1_v", "ir_a_a", "ir_b_a", "veb_v"),
          ("vos_op1_v", "vr1_1_v", "ir_a1_a", "ir_b1_a", "veb1_v")]
SWEEP = [f"t{t}" for t in FIT_TEMPS]
POINTS = ["t27", "trim", "t2"]      # rows besides the sweep
PARTS = ["opamp", "comparator", "pedestal"]


def without(row, part):
    """The row with one part of the error removed."""
    row = dict(row)
    if part == "opamp":
        for vos, vr1, ir_a, ir_b, veb in PHASES:
            ratio = (row[vr1] - row[vos]) / row[vr1] if row[vr1] > 0.0 else 0.0
            if ratio <= 0.0:
                raise ReadingError(f"case {row['case']}: {vr1} {row[vr1]} with {vos} {row[vos]}")
            row[ir_a] *= ratio
            row[ir_b] *= ratio
            row[veb] += K_OVER_Q * (row["temp_c"] + 273.15) * math.log(ratio)
    elif part == "comparator":
        row.update(vos_a_v=0.0, vos_b_v=0.0, td_a_s=0.0, td_b_s=0.0)
    elif part == "pedestal":
        row.update(ped_a_v=0.0, ped_b_v=0.0)
    return row


def variants(rows):
    """{prefix: rows}: the full rows, each part removed, and all removed ("process")."""
    result = {"": rows}
    for part in PARTS:
        result[f"split_{part}_"] = [without(row, part) for row in rows]
    process = rows
    for part in PARTS:
        process = [without(row, part) for row in process]
    result["split_process_"] = process
    return result


def evaluate(params_path, fit_path, workdir):
    coeffs = read_fit(fit_path)
    rows = {row["case"]: row for row in read_params(params_path, MODEL_COLUMNS + EXTRA_COLUMNS)}
    missing = [case for case in SWEEP + POINTS if case not in rows]
    if missing:
        raise ReadingError(f"{params_path}: missing cases {' '.join(missing)}")
    if rows["t2"]["vdd_v"] != rows["trim"]["vdd_v"]:
        raise ReadingError(f"{params_path}: t2 at {rows['t2']['vdd_v']} V, trim at "
                           f"{rows['trim']['vdd_v']} V: both trim points take the trim's supply")
    used = [rows[case] for case in SWEEP + POINTS]

    # One model run for every variant
    os.makedirs(workdir, exist_ok=True)
    model_rows = []
    for prefix, part_rows in variants(used).items():
        model_rows += [dict(row, case=prefix + row["case"]) for row in part_rows]
    model_params = os.path.join(workdir, "model_params.txt")
    write_params(model_params, model_rows, comments=[
        "written by reading/arits_error.py: the full rows and each part removed",
        f"from {os.path.abspath(params_path)}"])
    edges = run_model(model_params, os.path.join(workdir, "model_edges.txt"), workdir)

    def reads(prefix, trim_case="trim"):
        settled = {case: settled_period(edges[prefix + case]) for case in SWEEP + POINTS}
        ratios = trim(settled, trim_case)
        return settled, ratios, {case: read_temp(ratios[case], coeffs) for case in settled}

    temps = [rows[case]["temp_c"] for case in SWEEP]
    settled, ratios, full = reads("")
    error_c = worst_error(temps, [full[case] for case in SWEEP])[0]
    # A part whose two-point trim the reading refuses (its gain out of range, as firmware would
    # refuse it) has no two-point figures: None, with the reason; its one-point figures stand
    try:
        trim2 = two_point(coeffs, (rows["trim"]["temp_c"], ratios["trim"]),
                          (rows["t2"]["temp_c"], ratios["t2"]))
    except ReadingError as e:
        refused = str(e)
        two = {case: None for case in SWEEP}
        error2_c = None
    else:
        refused = None
        two = {case: read_two_point(ratios[case], coeffs, trim2) for case in SWEEP}
        error2_c = worst_error(temps, [two[case] for case in SWEEP])[0]

    split = {"split_supply_c": abs(full["t27"] - 27.0)}
    for part in PARTS:
        removed = reads(f"split_{part}_")[2]
        split[f"split_{part}_c"] = max(abs(full[case] - removed[case]) for case in SWEEP)
    process = reads("split_process_", trim_case="t27")[2]
    split["split_process_c"] = worst_error(temps, [process[case] for case in SWEEP])[0]

    table = [dict(case=case, temp_c=rows[case]["temp_c"], period_s=settled[case],
                  ratio=ratios[case], read_c=full[case], error_c=full[case] - rows[case]["temp_c"],
                  read2_c=two[case],
                  error2_c=None if refused else two[case] - rows[case]["temp_c"])
             for case in SWEEP]
    return error_c, error2_c, split, table, refused


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: arits_error.py PARAMS FIT [WORKDIR]", file=sys.stderr)
        return 2
    params_path, fit_path = argv[1], argv[2]
    workdir = argv[3] if len(argv) == 4 else os.path.join(os.path.dirname(os.path.abspath(params_path)), "model")
    try:
        error_c, error2_c, split, table, refused = evaluate(params_path, fit_path, workdir)
    except ReadingError as e:
        print(f"arits_error: {e}", file=sys.stderr)
        return 1
    print(f"error_c = {error_c:.4f}")
    if refused:
        print(f"arits_error: two-point trim refused: {refused}", file=sys.stderr)
    else:
        print(f"error_two_point_c = {error2_c:.4f}")
    for name, value in split.items():
        print(f"{name} = {value:.4f}")
    print("# case temp_c period_s ratio read_c error_c read2_c error2_c")
    for row in table:
        print(f"# {row['case']} {row['temp_c']:g} {row['period_s']:.6e} {row['ratio']:.6f} "
              f"{row['read_c']:.3f} {row['error_c']:+.3f} "
              + ("- -" if refused else f"{row['read2_c']:.3f} {row['error2_c']:+.3f}"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
