"""Tests of the oscillator model and the reading (reading/*.py): known-answer model runs, the
settled period, trim, fit and worst error on known values, the two-point trim on a reading worked
by hand, the error split on rows whose periods are known in closed form, the choice of the second
trim point over run folders, and missing or garbled inputs, which must raise."""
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
import arits_t2  # noqa: E402
from arits_model import ModelError, build, run_model  # noqa: E402
from arits_reading import (FIT_TEMPS, MODEL_COLUMNS, T2_C, T2_CANDIDATES, ReadingError,  # noqa: E402
                           fit_cubic,
                           periods, read_edges, read_fit, read_params, read_temp, read_trim,
                           read_two_point, ratio_at, release_count, settled_period, trim,
                           trim_counts, trip_count, two_point, worst_error, write_params)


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


# Two-point trim: a reading worked by hand

# fit(r) = 300 - 250 r - 40 r^2 + 17 r^3: fit(1) = 27, fit(0.7) = 300 - 175 - 19.6 + 5.831 =
# 111.231, fit(0.8) = 300 - 200 - 25.6 + 8.704 = 83.104
HAND_FIT = [300.0, -250.0, -40.0, 17.0]


def test_two_point_reading_worked_by_hand():
    # counts 2000 at 27 C and 1400 at 110 C: r_2 = 0.7, R_1 = 27, R_2 = 111.231
    t1, read1, gain = trim_counts(2000, 1400, 110.0, HAND_FIT)
    assert (t1, read1) == (pytest.approx(27.0), pytest.approx(27.0))
    assert gain == pytest.approx(83.0 / 84.231, rel=1e-12)
    # a count of 1600: r = 0.8, fit 83.104, T = 27 + 56.104 * 83 / 84.231 = 82.28406
    assert read_two_point(1600 / 2000, HAND_FIT, (t1, read1, gain)) == pytest.approx(82.28406, abs=1e-5)
    # the trim points read their own temperatures
    assert read_two_point(1.0, HAND_FIT, (t1, read1, gain)) == pytest.approx(27.0, abs=1e-12)
    assert read_two_point(0.7, HAND_FIT, (t1, read1, gain)) == pytest.approx(110.0, abs=1e-12)


def test_stored_trim_reads_as_its_counts():
    c_27, c_2, t_2 = read_trim(case("trim_known.txt"))
    assert (c_27, c_2, t_2) == (2000.0, 1400.0, 110.0)
    trim2 = trim_counts(c_27, c_2, t_2, HAND_FIT)
    assert read_two_point(1600 / c_27, HAND_FIT, trim2) == pytest.approx(82.28406, abs=1e-5)


@pytest.mark.parametrize("ratio", [1.5, 1.0, 0.8, 0.7, 0.6])
def test_two_point_is_the_same_in_both_orders(ratio):
    first, second = (27.0, 1.0), (110.0, 0.7)
    forward = two_point(HAND_FIT, first, second)
    backward = two_point(HAND_FIT, second, first)
    assert forward[:2] != pytest.approx(backward[:2])       # unequal points
    assert forward[2] == pytest.approx(backward[2], rel=1e-12)
    assert read_two_point(ratio, HAND_FIT, forward) == \
        pytest.approx(read_two_point(ratio, HAND_FIT, backward), abs=1e-9)


def test_second_point_equal_to_the_first_raises():
    with pytest.raises(ReadingError, match="equals the first"):
        trim_counts(2000, 2000, 27.0, HAND_FIT)
    with pytest.raises(ReadingError, match="equals the first"):
        two_point(HAND_FIT, (27.0, 1.0), (27.0, 1.0))


def test_points_too_close_raise():
    with pytest.raises(ReadingError, match="closer than"):
        two_point(HAND_FIT, (27.0, 1.0), (50.0, 0.9))
    with pytest.raises(ReadingError, match="closer than"):
        two_point(HAND_FIT, (110.0, 0.7), (85.0, 0.75))
    # the same count at another temperature reads the same: no line through them
    with pytest.raises(ReadingError, match="read the same"):
        trim_counts(2000, 2000, 110.0, HAND_FIT)


@pytest.mark.parametrize("c_2", [1000, 1700])
def test_second_count_of_another_part_raises(c_2):
    # r_2 = 0.5 reads 169.6 C, r_2 = 0.85 reads 69.1 C, for 110 C: gains 0.58 and 1.97
    with pytest.raises(ReadingError, match="gain"):
        trim_counts(2000, c_2, 110.0, HAND_FIT)


@pytest.mark.parametrize("c_27, c_2, t_2", [
    (2000, "14O0", 110.0),
    (2000, None, 110.0),
    (2000, float("nan"), 110.0),
    (2000, 1400, float("inf")),
    (0, 1400, 110.0),
    (2000, -1400, 110.0),
])
def test_garbled_trim_input_raises(c_27, c_2, t_2):
    with pytest.raises(ReadingError):
        trim_counts(c_27, c_2, t_2, HAND_FIT)


@pytest.mark.parametrize("point", [(110.0,), 110.0, None, (110.0, 0.7, 1.0), ("x", 0.7)])
def test_garbled_trim_point_raises(point):
    with pytest.raises(ReadingError):
        two_point(HAND_FIT, (27.0, 1.0), point)


@pytest.mark.parametrize("name", ["no_such.txt", "trim_garbled.txt", "trim_missing.txt",
                                  "trim_nan.txt", "trim_twice.txt", "fit_missing.txt"])
def test_bad_stored_trim_raises(name):
    with pytest.raises(ReadingError):
        read_trim(case(name))


# Trip count for the controller: the two-point reading inverted

def test_ratio_at_inverts_the_fit():
    assert ratio_at(83.104, HAND_FIT) == pytest.approx(0.8, abs=1e-9)
    assert ratio_at(27.0, HAND_FIT) == pytest.approx(1.0, abs=1e-9)
    for bad in (500.0, -300.0, float("nan"), "hot"):
        with pytest.raises(ReadingError):
            ratio_at(bad, HAND_FIT)


def test_trip_count_worked_by_hand():
    trim2 = trim_counts(2000, 1400, 110.0, HAND_FIT)
    # the second point itself: its own count, and twice it at twice the trim's N
    assert trip_count(110.0, 8, 2000, 8, trim2, HAND_FIT) == 1400
    assert trip_count(110.0, 16, 2000, 8, trim2, HAND_FIT) == 2800
    assert trip_count(110.0, 4, 2000, 8, trim2, HAND_FIT) == 700
    # a count of 1600 reads 27 + 56.104 * 83 / 84.231 = 82.28406 C (above); a trip a little
    # cooler rounds up to 1601
    assert trip_count(27 + 56.104 * 83 / 84.231, 8, 2000, 8, trim2, HAND_FIT) == 1600
    assert trip_count(82.28, 8, 2000, 8, trim2, HAND_FIT) == 1601
    # the count at the trip reads the trip temperature back
    for t_trip in (60.0, 95.0, 125.0):
        count = trip_count(t_trip, 8, 2000, 8, trim2, HAND_FIT)
        assert read_two_point(count / 2000, HAND_FIT, trim2) <= t_trip
        assert read_two_point((count - 1) / 2000, HAND_FIT, trim2) > t_trip


def test_release_count_is_a_64th_above():
    assert release_count(1400) == 1421
    assert release_count(2800) == 2843
    assert release_count(63) == 63
    assert release_count(64) == 65


@pytest.mark.parametrize("trip", [0, -1, 1.5, True, 0xFFFF, "1400", None])
def test_release_count_of_a_bad_trip_raises(trip):
    with pytest.raises(ReadingError):
        release_count(trip)


@pytest.mark.parametrize("t_trip, n, c_27, n_trim", [
    (float("nan"), 8, 2000, 8),
    (500.0, 8, 2000, 8),
    (110.0, 12, 2000, 8),
    (110.0, 8, 2000, 0),
    (110.0, 8, -2000, 8),
    (110.0, 64, 65000, 4),    # past 16'hFFFE
])
def test_trip_count_of_bad_input_raises(t_trip, n, c_27, n_trim):
    trim2 = trim_counts(2000, 1400, 110.0, HAND_FIT)
    with pytest.raises(ReadingError):
        trip_count(t_trip, n, c_27, n_trim, trim2, HAND_FIT)


# Error split: rows with periods in closed form (no fall), through the model

VT = arits_error.K_OVER_Q


def closed_form(row):
    """The settled period: periods 6 to 9 hold both chop phases twice."""
    return sum(ramp(row, "a", phase) + ramp(row, "b", phase) for phase in (0, 1)) / 2 \
        + row["td_a_s"] + row["td_b_s"]


def split_rows(t2_scale=1.0, slope=0.0):
    """Rows of a part: the sweep, t27 (1 % more current: a supply shift), trim, t2 (at T2_C,
    its current scaled by t2_scale) and the candidate second points t2_85 .. t2_125 (as the
    sweep); slope adds a current error that grows with temperature."""
    rows = []
    for name, temp, scale in ([(f"t{t}", t, 1.0) for t in FIT_TEMPS]
                              + [("t27", 27, 1.01), ("trim", 27, 1.0), ("t2", T2_C, t2_scale)]
                              + [(f"t2_{t}", t, 1.0) for t in T2_CANDIDATES]):
        scale *= 1.0 + slope * (temp - 27)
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

    error_c, error2_c, split, table, refused = arits_error.evaluate(params, str(fit), str(tmp_path / "work"))
    assert refused is None

    full = expected_reads(rows, coeffs)
    assert error_c == pytest.approx(max(abs(full[r["case"]] - r["temp_c"]) for r in sweep), abs=1e-4)
    assert error_c > 0.5
    # the two-point trim by its formula: the line through (27, fit(1)) and (T_2, fit(r_2))
    two = {name: 27 + (read - full["trim"]) * (T2_C - 27) / (full["t2"] - full["trim"])
           for name, read in full.items()}
    assert error2_c == pytest.approx(max(abs(two[r["case"]] - r["temp_c"]) for r in sweep), abs=1e-4)
    assert error2_c < error_c               # the 0.5 C offset of the fit is gone
    # the sweep's row at T2_C is the second point itself, so it reads its own temperature
    at_t2 = next(row for row in table if row["temp_c"] == T2_C)
    assert at_t2["error2_c"] == pytest.approx(0.0, abs=1e-6)
    assert at_t2["error_c"] == pytest.approx(full["t2"] - T2_C, abs=1e-4)
    assert abs(at_t2["error_c"]) > 0.3
    assert table[-1]["error2_c"] == pytest.approx(two["t125"] - 125, abs=1e-4)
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


@pytest.mark.parametrize("dropped", ["trim", "t2"])
def test_evaluate_without_trim_row_raises(tmp_path, dropped):
    rows = [row for row in split_rows() if row["case"] != dropped]
    params = str(tmp_path / "no_trim.params")
    write_params(params, rows, MODEL_COLUMNS + arits_error.EXTRA_COLUMNS, ["Test input: no trim"])
    fit = tmp_path / "fit.txt"
    fit.write_text("# Test input: a fit\na0 = 300\na1 = -300\na2 = 0\na3 = 0\n")
    assert read_fit(str(fit)) == [300, -300, 0, 0]
    with pytest.raises(ReadingError, match=f"missing cases {dropped}"):
        arits_error.evaluate(params, str(fit), str(tmp_path))


def test_evaluate_with_second_point_off_the_trim_supply_raises(tmp_path):
    rows = [dict(row, vdd_v=1.62) if row["case"] == "t2" else row for row in split_rows()]
    params = str(tmp_path / "t2_supply.params")
    write_params(params, rows, MODEL_COLUMNS + arits_error.EXTRA_COLUMNS,
                 ["Test input: t2 at another supply"])
    fit = tmp_path / "fit.txt"
    fit.write_text("# Test input: a fit\na0 = 300\na1 = -300\na2 = 0\na3 = 0\n")
    with pytest.raises(ReadingError, match="trim's supply"):
        arits_error.evaluate(params, str(fit), str(tmp_path))


# Choice of the second point over run folders (reading/arits_t2.py)

def write_run(folder, rows):
    folder.mkdir(parents=True)
    write_params(str(folder / "params.txt"), rows, MODEL_COLUMNS + arits_error.EXTRA_COLUMNS,
                 ["Test input: a part's rows"])


@pytest.fixture(scope="module")
def nominal_fit(tmp_path_factory):
    """The fit of the nominal rows (slope 0), as the committed fit is of the nominal part."""
    by_case = {row["case"]: row for row in split_rows()}
    ratio = [closed_form(by_case[f"t{t}"]) / closed_form(by_case["trim"]) for t in FIT_TEMPS]
    coeffs = list(fit_cubic(ratio, FIT_TEMPS)[0])
    path = tmp_path_factory.mktemp("fit") / "fit.txt"
    path.write_text("# Test input: the nominal part's fit\n"
                    + "".join(f"a{k} = {a!r}\n" for k, a in enumerate(coeffs)))
    return coeffs, str(path)


@pytest.fixture(scope="module")
def t2_parts(tmp_path_factory, nominal_fit):
    """Two parts whose currents drift with temperature by unequal slopes, at tt and at ss."""
    runs = tmp_path_factory.mktemp("runs")
    write_run(runs / "tt_sample_1", split_rows(slope=1e-4))
    write_run(runs / "ss_sample_1", split_rows(slope=-3e-4))
    coeffs, _ = nominal_fit
    return runs, arits_t2.analyse([str(runs)], str(tmp_path_factory.mktemp("work")), coeffs)


def test_t2_errors_match_the_bench_reading_of_each_part(t2_parts, nominal_fit, tmp_path):
    runs, parts = t2_parts
    assert sorted(parts) == ["ss_sample_1", "tt_sample_1"]
    for name, part in parts.items():
        error_c, error2_c, _, table, _ = arits_error.evaluate(str(runs / name / "params.txt"),
                                                           nominal_fit[1], str(tmp_path / name))
        assert arits_t2.worst(part["one"]) == pytest.approx(error_c, abs=1e-9)
        assert arits_t2.worst(part["two"][T2_C]) == pytest.approx(error2_c, abs=1e-9)
        assert part["two"][T2_C][arits_t2.TRIP_C] == pytest.approx(
            next(r["error2_c"] for r in table if r["temp_c"] == arits_t2.TRIP_C), abs=1e-9)
        assert part["one"][arits_t2.TRIP_C] == pytest.approx(
            next(r["error_c"] for r in table if r["temp_c"] == arits_t2.TRIP_C), abs=1e-9)
    assert abs(arits_t2.worst(parts["tt_sample_1"]["one"])
               - arits_t2.worst(parts["ss_sample_1"]["one"])) > 0.5


@pytest.mark.parametrize("t2", [85, 100, 125])
def test_t2_candidate_by_its_formula(t2_parts, nominal_fit, t2):
    """T = 27 + (fit(r) - fit(1)) (T_2 - 27) / (fit(r_2) - fit(1)), periods in closed form."""
    _, parts = t2_parts
    coeffs = nominal_fit[0]
    by_case = {row["case"]: row for row in split_rows(slope=-3e-4)}
    r = {c: closed_form(row) / closed_form(by_case["trim"]) for c, row in by_case.items()}
    fit1 = read_temp(1.0, coeffs)
    line = {t: 27 + (read_temp(r[f"t{t}"], coeffs) - fit1) * (t2 - 27)
            / (read_temp(r[f"t2_{t2}"], coeffs) - fit1) - t for t in FIT_TEMPS}
    got = parts["ss_sample_1"]["two"][t2]
    assert got == pytest.approx(line, abs=1e-4)
    assert got[t2] == pytest.approx(0.0, abs=1e-6)
    assert arits_t2.worst(got) > 0.05    # the line does not pass through every point


def test_t2_summary_picks_the_worst_part_in_both_orders(t2_parts):
    _, parts = t2_parts
    swapped = {"tt_sample_1": parts["ss_sample_1"], "ss_sample_1": parts["tt_sample_1"]}
    for given, bad, good in ((parts, "ss_sample_1", "tt_sample_1"),
                             (swapped, "tt_sample_1", "ss_sample_1")):
        table = arits_t2.summary(given)
        for key in ["one"] + T2_CANDIDATES:
            pick = (lambda p: p["one"]) if key == "one" else (lambda p, k=key: p["two"][k])
            worst_bad, worst_good = arits_t2.worst(pick(given[bad])), arits_t2.worst(pick(given[good]))
            f = table[key]
            assert f["worst_c"] == pytest.approx(max(worst_bad, worst_good))
            assert f["part"] == (bad if worst_bad > worst_good else good)
            assert f["corners"][bad[:2]] == pytest.approx(worst_bad)
            assert f["corners"][good[:2]] == pytest.approx(worst_good)
            trip = [pick(given[n])[arits_t2.TRIP_C] for n in (bad, good)]
            assert (f["trip_min_c"], f["trip_max_c"]) == (pytest.approx(min(trip)), pytest.approx(max(trip)))
            assert f["trip_worst_c"] == pytest.approx(max(abs(x) for x in trip))
            assert f["corner_trip"][bad[:2]] == (pytest.approx(trip[0]), pytest.approx(trip[0]))
        assert table["one"]["part"] == bad
        chosen = arits_t2.best(table)
        assert table[chosen]["worst_c"] == min(table[t]["worst_c"] for t in T2_CANDIDATES)


def test_t2_best_is_the_least_worst_in_either_order():
    table = {t: {"worst_c": 1.0 + abs(t - 105) / 100} for t in T2_CANDIDATES}
    assert arits_t2.best(table) == 105
    table = {t: {"worst_c": 1.0 + abs(t - 90) / 100} for t in reversed(T2_CANDIDATES)}
    assert arits_t2.best(table) == 90


def test_t2_second_point_off_the_trim_supply_fails(tmp_path, nominal_fit):
    rows = [dict(row, vdd_v=1.62) if row["case"] == "t2_95" else row for row in split_rows()]
    write_run(tmp_path / "runs" / "ff", rows)
    with pytest.raises(ReadingError, match="t2_95"):
        arits_t2.analyse([str(tmp_path / "runs")], str(tmp_path / "work"), nominal_fit[0])


def test_t2_missing_candidate_row_fails(tmp_path, nominal_fit):
    write_run(tmp_path / "runs" / "ff", [row for row in split_rows() if row["case"] != "t2_120"])
    with pytest.raises(ReadingError, match="missing cases t2_120"):
        arits_t2.analyse([str(tmp_path / "runs")], str(tmp_path / "work"), nominal_fit[0])


def test_t2_part_without_a_corner_fails():
    with pytest.raises(ReadingError, match="no corner"):
        arits_t2.summary({"sample_1": {"one": {110.0: 0.1}, "two": {}}})


def test_t2_choice_without_params_fails(tmp_path):
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    with pytest.raises(ReadingError):
        arits_t2.analyse([str(tmp_path / "runs")], str(tmp_path / "work"), HAND_FIT)
    assert arits_t2.main(["arits_t2.py", str(tmp_path / "work"), str(tmp_path / "runs")]) == 1
    (tmp_path / "empty").mkdir()
    assert arits_t2.main(["arits_t2.py", str(tmp_path / "work"), str(tmp_path / "empty")]) == 1


def test_t2_report_prints_every_candidate_and_the_least_worst(t2_parts, capsys):
    _, parts = t2_parts
    table = arits_t2.report(parts)
    out = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line.split() for line in out if not line.startswith(("#", "trip "))}
    trip = {line.split()[1]: line.split()[2:] for line in out if line.startswith("trip ")}
    low, high = table["one"]["corner_trip"]["ss"]
    assert trip["one-point"][1] == f"{low:+.3f}..{high:+.3f}"      # corners tt, ss
    assert low == high == pytest.approx(parts["ss_sample_1"]["one"][arits_t2.TRIP_C])
    for t in T2_CANDIDATES:
        assert float(rows[str(t)][1]) == pytest.approx(table[t]["worst_c"], abs=1e-3)
    assert float(rows["one-point"][1]) == pytest.approx(table["one"]["worst_c"], abs=1e-3)
    assert f"# least worst: T_2 = {arits_t2.best(table)} C" in out


def test_evaluate_with_refused_two_point_trim_keeps_the_one_point_figures(tmp_path):
    # the part's current 8 % high at T_2 only: its second point reads about 15 C hot, so the
    # two-point gain falls under 0.9 and the reading refuses the trim, as firmware would
    rows = split_rows(t2_scale=1.08)
    params = str(tmp_path / "refused.params")
    write_params(params, rows, MODEL_COLUMNS + arits_error.EXTRA_COLUMNS,
                 ["Test input: a second point far off"])
    by_case = {row["case"]: row for row in rows}
    sweep = [by_case[name] for name in arits_error.SWEEP]
    ratio = {row["case"]: closed_form(row) / closed_form(by_case["trim"]) for row in rows}
    coeffs = fit_cubic([ratio[row["case"]] for row in sweep], [row["temp_c"] for row in sweep])[0]
    fit = tmp_path / "fit.txt"
    fit.write_text("# Test input: a fit\n" + "".join(f"a{k} = {a!r}\n" for k, a in enumerate(coeffs)))

    error_c, error2_c, _, table, refused = arits_error.evaluate(params, str(fit), str(tmp_path / "w"))

    assert refused is not None and "gain" in refused
    assert error2_c is None
    assert all(r["read2_c"] is None and r["error2_c"] is None for r in table)
    full = expected_reads(rows, coeffs)
    assert error_c == pytest.approx(max(abs(full[r["case"]] - r["temp_c"]) for r in sweep), abs=1e-4)
