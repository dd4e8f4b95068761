"""Tests of the oscillator model and the reading (reading/*.py): known-answer model runs, the
settled period, trim, fit and worst error on known values, the error split on rows whose periods
are known in closed form, and missing or garbled inputs, which must raise."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "reading")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "reading"))

import arits_error  # noqa: E402
from arits_model import ModelError, build, run_model  # noqa: E402
from arits_reading import (FIT_TEMPS, MODEL_COLUMNS, ReadingError, fit_cubic, periods,  # noqa: E402
                           read_edges, read_fit, read_params, read_temp, settled_period, trim,
                           worst_error, write_params)


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    params = {row["case"]: row for row in read_params(case("model.params"))}
    edges = run_model(case("model.params"), str(work / "edges.txt"), str(work))
    return params, edges


# Model: known answers

def ramp(row, x, phase=0):
    """Ramp X's time to its trip point in chop phase 0 or 1, in closed form."""
    ir, veb = (f"ir_{x}_a", "veb_v") if phase == 0 else (f"ir_{x}1_a", "veb1_v")
    c, i, fall = row[f"c_{x}_f"], row[ir], row[f"fall_{x}_pv"]
    dv = row[veb] + row[f"vos_{x}_v"] - row[f"ped_{x}_v"]
    return c * dv / i if fall == 0 else c / (i * fall) * math.log(1 / (1 - fall * dv))


def test_plain_period_is_2_c_veb_over_i(model_run):
    params, edges = model_run
    row = params["plain"]
    expected = 2 * row["c_a_f"] * row["veb_v"] / row["ir_a_a"]
    assert expected == pytest.approx(6e-6)
    assert settled_period(edges["plain"]) == pytest.approx(expected, rel=1e-6)
    assert edges["plain"][0] == pytest.approx(0.0, abs=1e-12)


def test_offsets_and_delays_move_the_period_by_their_sum(model_run):
    params, edges = model_run
    row = params["offsets"]
    shift = (row["c_a_f"] / row["ir_a_a"] * (row["vos_a_v"] + row["vos_b_v"])
             + row["td_a_s"] + row["td_b_s"])
    assert shift == pytest.approx(100e-9)  # 30 ns of offsets, 70 ns of delays
    moved = settled_period(edges["offsets"]) - settled_period(edges["plain"])
    assert moved == pytest.approx(shift, abs=1e-12)


def test_pedestal_shortens_its_ramp(model_run):
    params, edges = model_run
    row = params["pedestal"]
    moved = settled_period(edges["pedestal"]) - settled_period(edges["plain"])
    assert moved == pytest.approx(-row["c_a_f"] * row["ped_a_v"] / row["ir_a_a"], abs=1e-12)


def test_falling_current_lengthens_the_ramps_by_the_log(model_run):
    params, edges = model_run
    row = params["fall"]
    expected = ramp(row, "a") + ramp(row, "b")
    assert expected > 1.04 * settled_period(edges["plain"])
    assert settled_period(edges["fall"]) == pytest.approx(expected, rel=1e-6)


def test_chop_phases_alternate_from_phase_1(model_run):
    params, edges = model_run
    row = params["chopped"]
    phase0 = ramp(row, "a", 0) + ramp(row, "b", 0)
    phase1 = ramp(row, "a", 1) + ramp(row, "b", 1)
    assert (phase0, phase1) == (pytest.approx(6e-6), pytest.approx(5.5e-6))
    p = periods(edges["chopped"])
    assert p[0] == pytest.approx(phase1, rel=1e-6)
    assert p[1] == pytest.approx(phase0, rel=1e-6)
    assert p[2] == pytest.approx(phase1, rel=1e-6)
    assert settled_period(edges["chopped"]) == pytest.approx((phase0 + phase1) / 2, rel=1e-6)


def test_start_up_and_unequal_ramps(tmp_path):
    row = read_params(case("start.params"))[0]
    edges = run_model(case("start.params"), str(tmp_path / "edges.txt"), str(tmp_path))["start"]
    assert edges[0] == pytest.approx(row["t_start_s"], abs=1e-12)
    assert settled_period(edges) == pytest.approx(ramp(row, "a") + ramp(row, "b"), rel=1e-6)
    assert ramp(row, "a") == pytest.approx(2 * ramp(row, "b"))


@pytest.mark.parametrize("name", ["missing_column.params", "garbled.params", "nan.params",
                                  "no_such.params"])
def test_model_stops_on_bad_params(tmp_path, name):
    vvp = build(str(tmp_path))
    edges = tmp_path / "edges.txt"
    result = subprocess.run(["vvp", "-n", vvp, f"+arits_params={case(name)}", f"+arits_edges={edges}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


# Reading: known values

def test_settled_period_is_periods_6_to_9():
    edges = read_edges(case("edges_known.txt"))
    assert periods(edges["ramp"])[:3] == pytest.approx([1e-6, 2e-6, 3e-6])
    assert settled_period(edges["ramp"]) == pytest.approx(7.5e-6, rel=1e-12)
    assert settled_period(edges["flat"]) == pytest.approx(2e-6, rel=1e-12)


def test_trim_divides_by_the_trim_period():
    ratios = trim({"trim": 5e-6, "t-40": 6e-6, "t125": 4e-6})
    assert ratios == pytest.approx({"trim": 1.0, "t-40": 1.2, "t125": 0.8})
    assert trim({"t27": 4e-6, "t0": 5e-6}, "t27")["t0"] == pytest.approx(1.25)


def test_fit_reproduces_a_known_cubic():
    coeffs = [310.0, -420.0, 160.0, -25.0]
    r = np.linspace(0.5, 1.6, 34)
    temps = [read_temp(x, coeffs) for x in r]
    assert read_temp(2.0, coeffs) == pytest.approx(310 - 840 + 640 - 200)
    fitted, residual = fit_cubic(r, temps)
    assert fitted == pytest.approx(coeffs, rel=1e-8)
    assert residual < 1e-9


@pytest.mark.parametrize("errors, worst, at", [
    ([-3.0, 2.0, 1.0, 0.5], 3.0, -40.0),
    ([0.5, 1.0, 2.0, -3.0], 3.0, 125.0),
    ([2.5, -0.5, 0.0, 1.5], 2.5, -40.0),
    ([1.5, 0.0, -0.5, 2.5], 2.5, 125.0),
])
def test_worst_error_in_both_orders(errors, worst, at):
    temps = [-40.0, 0.0, 60.0, 125.0]
    reads = [t + e for t, e in zip(temps, errors)]
    assert worst_error(temps, reads) == pytest.approx((worst, at))


# Error split: rows with periods in closed form (no fall), through the model

VT = arits_error.K_OVER_Q


def closed_form(row):
    """The settled period: periods 6 to 9 hold both chop phases twice."""
    return sum(ramp(row, "a", phase) + ramp(row, "b", phase) for phase in (0, 1)) / 2 \
        + row["td_a_s"] + row["td_b_s"]


def split_rows():
    rows = []
    for name, temp, scale in ([(f"t{t}", t, 1.0) for t in FIT_TEMPS]
                              + [("t27", 27, 1.01), ("trim", 27, 1.0)]):
        kelvin = temp + 273.15
        vr1 = VT * kelvin * math.log(8) + 2e-3
        vr1_1 = VT * kelvin * math.log(8) - 1.5e-3
        i, i1 = vr1 / 50e3 * scale, vr1_1 / 50e3 * scale
        veb = 1.2 - 1.9e-3 * kelvin
        rows.append(dict(case=name, temp_c=temp, vdd_v=1.8, veb_v=veb,
                         ir_a_a=i, ir_b_a=1.02 * i, veb1_v=veb - 1e-3, ir_a1_a=i1, ir_b1_a=1.02 * i1,
                         c_a_f=5e-12, c_b_f=5.1e-12, fall_a_pv=0.0,
                         fall_b_pv=0.0, ped_a_v=0.03, ped_b_v=0.02, vos_a_v=0.004, vos_b_v=-0.006,
                         td_a_s=20e-9 + 0.1e-9 * temp, td_b_s=30e-9, t_start_s=1e-6,
                         vos_op_v=2e-3, vr1_v=vr1, vos_op1_v=-1.5e-3, vr1_1_v=vr1_1))
    return rows


def expected_reads(rows, coeffs, trim_case="trim"):
    period = {row["case"]: closed_form(row) for row in rows}
    return {name: read_temp(p / period[trim_case], coeffs) for name, p in period.items()}


def test_error_and_split_match_closed_form(tmp_path):
    rows = split_rows()
    params = str(tmp_path / "split.params")
    write_params(params, rows, MODEL_COLUMNS + arits_error.EXTRA_COLUMNS, ["Test input: split rows"])
    by_case = {row["case"]: row for row in rows}
    sweep = [by_case[name] for name in arits_error.SWEEP]
    full_ratio = {row["case"]: closed_form(row) / closed_form(by_case["trim"]) for row in rows}
    coeffs = fit_cubic([full_ratio[row["case"]] for row in sweep], [row["temp_c"] for row in sweep])[0]
    coeffs[0] += 0.5  # a fit off by 0.5 C, so the error is not only the residual
    fit = tmp_path / "fit.txt"
    fit.write_text("# Test input: a fit\n" + "".join(f"a{k} = {a!r}\n" for k, a in enumerate(coeffs)))

    error_c, split, table = arits_error.evaluate(params, str(fit), str(tmp_path / "work"))

    full = expected_reads(rows, coeffs)
    assert error_c == pytest.approx(max(abs(full[r["case"]] - r["temp_c"]) for r in sweep), abs=1e-4)
    assert error_c > 0.5
    assert split["split_supply_c"] == pytest.approx(abs(full["t27"] - 27), abs=1e-4)
    assert split["split_supply_c"] > 1.0  # 1 % more current at t27
    for part in arits_error.PARTS:
        removed = expected_reads([arits_error.without(r, part) for r in rows], coeffs)
        expected = max(abs(full[r["case"]] - removed[r["case"]]) for r in sweep)
        assert expected > 0.1
        assert split[f"split_{part}_c"] == pytest.approx(expected, abs=1e-4)
    none = rows
    for part in arits_error.PARTS:
        none = [arits_error.without(r, part) for r in none]
    process = expected_reads(none, coeffs, "t27")
    assert split["split_process_c"] == pytest.approx(
        max(abs(process[r["case"]] - r["temp_c"]) for r in sweep), abs=1e-4)
    assert [row["case"] for row in table] == arits_error.SWEEP
    assert table[0]["error_c"] == pytest.approx(full["t-40"] + 40, abs=1e-4)


def test_opamp_removal_scales_current_and_moves_veb_in_each_phase():
    row = split_rows()[0]
    ratio = (row["vr1_v"] - row["vos_op_v"]) / row["vr1_v"]
    ratio1 = (row["vr1_1_v"] - row["vos_op1_v"]) / row["vr1_1_v"]
    assert ratio < 1.0 < ratio1
    removed = arits_error.without(row, "opamp")
    assert removed["ir_a_a"] == pytest.approx(row["ir_a_a"] * ratio)
    assert removed["ir_b_a"] == pytest.approx(row["ir_b_a"] * ratio)
    assert removed["veb_v"] - row["veb_v"] == pytest.approx(VT * 233.15 * math.log(ratio))
    assert removed["veb_v"] < row["veb_v"]
    assert removed["ir_a1_a"] == pytest.approx(row["ir_a1_a"] * ratio1)
    assert removed["ir_b1_a"] == pytest.approx(row["ir_b1_a"] * ratio1)
    assert removed["veb1_v"] - row["veb1_v"] == pytest.approx(VT * 233.15 * math.log(ratio1))
    assert removed["veb1_v"] > row["veb1_v"]


@pytest.mark.parametrize("part, zeroed", [
    ("comparator", ["vos_a_v", "vos_b_v", "td_a_s", "td_b_s"]),
    ("pedestal", ["ped_a_v", "ped_b_v"]),
])
def test_removal_zeroes_its_part_only(part, zeroed):
    row = split_rows()[0]
    removed = arits_error.without(row, part)
    assert all(row[name] != 0.0 for name in zeroed)
    assert {name: removed[name] for name in zeroed} == {name: 0.0 for name in zeroed}
    assert {k: v for k, v in removed.items() if k not in zeroed} == \
        {k: v for k, v in row.items() if k not in zeroed}


# Missing or garbled input must raise

@pytest.mark.parametrize("reader, name", [
    (read_params, "no_such.params"),
    (read_params, "missing_column.params"),
    (read_params, "garbled.params"),
    (read_params, "nan.params"),
    (read_edges, "no_such.txt"),
    (read_edges, "edges_garbled.txt"),
    (read_fit, "fit_missing.txt"),
    (read_fit, "model.params"),
])
def test_bad_input_raises(reader, name):
    with pytest.raises(ReadingError):
        reader(case(name))


def test_too_few_edges_raise():
    with pytest.raises(ReadingError):
        settled_period(read_edges(case("edges_few.txt"))["ramp"])


def test_model_run_with_too_few_edges_raises(tmp_path):
    rows = read_params(case("model.params"))
    rows[0]["fall_a_pv"] = 2.0  # the current is gone at 0.5 V, below the 0.6 V trip: osc stops
    params = str(tmp_path / "stops.params")
    write_params(params, rows[:1], comments=["Test input: the oscillator stops"])
    with pytest.raises(ModelError):
        run_model(params, str(tmp_path / "edges.txt"), str(tmp_path))


def test_evaluate_without_trim_row_raises(tmp_path):
    rows = [row for row in split_rows() if row["case"] != "trim"]
    params = str(tmp_path / "no_trim.params")
    write_params(params, rows, MODEL_COLUMNS + arits_error.EXTRA_COLUMNS, ["Test input: no trim"])
    fit = tmp_path / "fit.txt"
    fit.write_text("# Test input: a fit\na0 = 300\na1 = -300\na2 = 0\na3 = 0\n")
    assert read_fit(str(fit)) == [300, -300, 0, 0]
    with pytest.raises(ReadingError, match="missing cases trim"):
        arits_error.evaluate(params, str(fit), str(tmp_path))
