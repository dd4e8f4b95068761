"""Tests of the benches' measurements (benches/measure/*.ctl): each case deck in
tests/cases/measure/ drives the nets that the benches measure with ideal signals of known answer,
runs the same measurement scripts in ngspice, and its printed figures are checked here against
answers worked out from the case's own parameters. Garbled cases must fail: an ngspice error or
a non-zero exit, and no number printed under the figure's name."""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "measure")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.I)
# ngspice's errors: "Error: ...", "ERROR: fatal error ...", and a measure's "... failed!"
NGSPICE_ERROR = re.compile(r"^\s*error\b|failed!", re.I | re.M)


def spice_number(text):
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def deck_lines(name):
    """The case deck's lines, continuations joined."""
    lines = []
    with open(os.path.join(CASES, name)) as f:
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw)
    return lines


def deck_params(name, start):
    """Numeric name=value pairs of the first line of the deck that starts with `start`."""
    for line in deck_lines(name):
        if line.lower().startswith(start):
            pairs = re.findall(r"(\w+)=(\S+)", line)
            return {k: spice_number(v) for k, v in pairs if not v.startswith("{")}
    raise AssertionError(f"{name} has no line starting with {start!r}")


class Run:
    def __init__(self, proc):
        self.rc = proc.returncode
        self.out = proc.stdout
        self.err = proc.stderr
        self.figures = {}
        for line in proc.stdout.splitlines():
            m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", line)
            if m:
                self.figures.setdefault(m.group(1), []).append(m.group(2))

    def log(self):
        return f"exit {self.rc}\n--- stdout\n{self.out}\n--- stderr\n{self.err}"

    def value(self, name):
        """The last number printed under name; the run must be clean."""
        assert self.rc == 0, self.log()
        errors = [l for l in (self.out + self.err).splitlines() if NGSPICE_ERROR.search(l)]
        assert not errors, "\n".join(errors) + "\n" + self.log()
        printed = self.figures.get(name)
        assert printed, f"{name} not printed\n" + self.log()
        assert NUMBER.match(printed[-1]), f"{name} = {printed[-1]!r}\n" + self.log()
        return float(printed[-1])

    def assert_fails(self, *names):
        """An ngspice error or a non-zero exit, and no number under any of names."""
        failed = self.rc != 0 or NGSPICE_ERROR.search(self.out + self.err) is not None
        assert failed, "no error and exit 0\n" + self.log()
        for name in names:
            for printed in self.figures.get(name, []):
                assert not NUMBER.match(printed), f"{name} = {printed}\n" + self.log()


def run(name, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the measurement tests need it")
    # an empty HOME and working folder: no .spiceinit but the system's, nothing written here
    env = dict(os.environ, HOME=str(tmp_path), OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", os.path.join(CASES, name)], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)
    return Run(proc)


# ---------------------------------------------------------------- oscillator (osc bench)

TRUN = 2.0005e-6  # vrun: 0 to 1.8 V from 2 us to 2.001 us, through half the supply at the middle


def osc_answers(name):
    """Every osc figure, from the stand-in's parameters on the case's xdut line."""
    p = deck_params("standin_analog.spice", ".subckt standin_analog")  # its defaults
    p.update(deck_params(name, "xdut "))
    per = [p[f"p{k}"] for k in range(1, 12)]
    edges = [p["t1"] + sum(per[:k]) for k in range(11)]  # edges 1 to 11
    ps = (edges[9] - edges[5]) / 4  # periods 6 to 9
    # each period against its own chop phase: the periods among 6 to 9 of its parity
    ps_odd, ps_even = (per[6] + per[8]) / 2, (per[5] + per[7]) / 2
    phase = [ps_odd if k % 2 == 0 else ps_even for k in range(5)]  # periods 1 to 5
    first = next((k for k in range(5) if abs(per[k] - phase[k]) <= 0.01 * phase[k]), 5)
    p7, p8 = per[6], per[7]
    # ramp A's straight line meets veb at y = ea + (ya - ea)/ka, before or after its reset
    reach_a = p["ea"] + (p["ya"] - p["ea"]) / p["ka"]
    dead_a = (p["ya"] + p["fa0"] + 7 * p["fa1"] - reach_a) * p7
    dead_b = (p["fb0"] + 7 * p["fb1"]) * p7 + p["ea"] * p8
    return {
        "first": first + 1,
        "settled_period_us": ps * 1e6,
        "first_period_us": per[0] * 1e6,
        "startup_us": (edges[first] - TRUN) * 1e6,
        "first_period_error_pct": abs(per[0] - ps_odd) / ps_odd * 100,
        "dead_a_ns": dead_a * 1e9,
        "dead_b_ns": dead_b * 1e9,
        "dead_time_pct": (dead_a + dead_b) / p7 * 100,
        "idd_analog_ua": (p["i0"] + 7 * p["i1"]) * 1e6,
    }


# meas keeps 7 significant digits of each time (10 ps at 10 us): the tolerances allow for that
OSC_TOL = {"settled_period_us": 1e-5, "first_period_us": 2e-5, "startup_us": 1e-4,
           "first_period_error_pct": 5e-3, "dead_a_ns": 0.03, "dead_b_ns": 0.03,
           "dead_time_pct": 5e-3, "idd_analog_ua": 0.01}


def check_osc(name, tmp_path):
    want = osc_answers(name)
    r = run(name, tmp_path)
    for fig, tol in OSC_TOL.items():
        assert r.value(fig) == pytest.approx(want[fig], abs=tol), fig
    return want


def test_first_settled_is_period_1_when_periods_1_and_3_settle(tmp_path):
    # periods 1 and 3 within 1 % of the settled mean, 2 not; dead time A (27 ns) < B (60 ns)
    want = check_osc("osc_first_settled_1.sp", tmp_path)
    assert want["first"] == 1
    assert want["dead_a_ns"] < want["dead_b_ns"]


def test_first_settled_is_period_3_when_period_1_is_off(tmp_path):
    # period 1 20 % long, 2 and 4 off, 3 and 5 within 1 %; dead time A (63 ns) > B (22 ns)
    want = check_osc("osc_first_settled_3.sp", tmp_path)
    assert want["first"] == 3
    assert want["dead_a_ns"] > want["dead_b_ns"]
    assert want["first_period_error_pct"] == pytest.approx(20)


def test_first_settled_is_period_6_when_none_of_1_to_5_settle(tmp_path):
    # period 1 20 % short: the error reads 20 % either way
    want = check_osc("osc_none_settled.sp", tmp_path)
    assert want["first"] == 6
    assert want["first_period_error_pct"] == pytest.approx(20)


def test_each_period_is_judged_against_its_own_chop_phase(tmp_path):
    # periods alternate about 1.013 and 0.988 us, as a chopped offset makes them: period 1 is
    # 1.7 % off its phase, period 2 within 1 % of its own; against the mean of both phases none
    # of periods 1 to 5 would settle
    want = check_osc_periods("osc_chop_phases.sp", tmp_path)
    assert want["first"] == 2
    assert want["first_period_error_pct"] == pytest.approx(100 * (1.03 - 1.013) / 1.013)


# ---------------------------------------------------------------- chop phases (osc bench)

def chop_answers(name):
    """The chop figures of a case: chop high in the odd periods (the even with cinv = 1), the
    core voltage vr0*(1 + t/drift) + vcs*chf, chf following chop (-1, +1) with a lag tauc."""
    p = deck_params("standin_analog.spice", ".subckt standin_analog")
    p.update(deck_params(name, "xdut "))
    per = [p[f"p{k}"] for k in range(1, 12)]
    edges = [p["t1"] + sum(per[:k]) for k in range(11)]
    odd, even = (per[6] + per[8]) / 2, (per[5] + per[7]) / 2  # periods 7, 9 and 6, 8
    sign = -1 if p["cinv"] > 0.5 else 1  # chf in period 7
    e7, e8 = edges[6], edges[7]
    tc = e7 + p["yc"] * per[6]

    def vr(t):
        lag = math.exp(-(t - tc) / p["tauc"]) if t >= tc else 1.0
        return p["vr0"] * (1 + t / p["drift"]) + sign * p["vcs"] * (1 - 2 * lag)

    band = 1e-3 * abs(vr(e8))
    settle = p["tauc"] * math.log(2 * p["vcs"] / band)
    return {
        "period_chop1_us": (odd if sign > 0 else even) * 1e6,
        "period_chop0_us": (even if sign > 0 else odd) * 1e6,
        "chop_step_pct": (vr(e8) - vr(e7)) / vr(e7) * 100,
        "chop_settle_us": settle * 1e6,
        "chop_settle_pct": settle / per[6] * 100,
    }


# the settling time is read at the last simulation point outside the band (1 ns steps)
CHOP_TOL = {"period_chop0_us": 1e-5, "period_chop1_us": 1e-5, "chop_step_pct": 2e-3,
            "chop_settle_us": 3e-3, "chop_settle_pct": 0.3}


def check_osc_periods(name, tmp_path):
    """The period figures of a case (no dead-time nets in the chop cases)."""
    want = osc_answers(name)
    r = run(name, tmp_path)
    for fig in ("settled_period_us", "first_period_us", "startup_us", "first_period_error_pct"):
        assert r.value(fig) == pytest.approx(want[fig], abs=OSC_TOL[fig]), fig
    return want


def check_chop(name, tmp_path):
    want = chop_answers(name)
    r = run(name, tmp_path)
    assert r.value("chop_alternates") == 1
    for fig, tol in CHOP_TOL.items():
        assert r.value(fig) == pytest.approx(want[fig], abs=tol), fig
    return want


def test_chop_phases_known_answer(tmp_path):
    # chop high in the odd periods: phase 1 holds periods 7 and 9 (1.013 us), phase 0 periods 6
    # and 8 (0.988 us); the core voltage steps from 49 to 51 mV, within 0.1 % after ln(39) lags
    want = check_chop("osc_chop_phases.sp", tmp_path)
    assert want["period_chop1_us"] == pytest.approx(1.013)
    assert want["chop_settle_us"] == pytest.approx(0.1835, abs=1e-3)


def test_chop_phases_inverted_swap(tmp_path):
    # the same periods with chop high in the even ones: the phases' periods swap, the step falls
    want = check_chop("osc_chop_inverted.sp", tmp_path)
    assert want["period_chop0_us"] == pytest.approx(1.013)
    assert want["chop_step_pct"] < 0


def test_chop_held_still_prints_no_phase_figures(tmp_path):
    r = run("osc_chop_still.sp", tmp_path)
    assert r.value("chop_alternates") == 0
    for name in CHOP_TOL:
        assert name not in r.figures, r.log()


def test_chop_phases_fail_without_chop(tmp_path):
    r = run("osc_chop_unsaved.sp", tmp_path)
    r.assert_fails("chop_alternates", *CHOP_TOL)


def test_osc_without_edges_fails(tmp_path):
    r = run("osc_no_edges.sp", tmp_path)
    r.assert_fails(*OSC_TOL)


def test_osc_with_nine_edges_fails_what_rests_on_the_settled_period(tmp_path):
    r = run("osc_nine_edges.sp", tmp_path)
    r.assert_fails("settled_period_us", "startup_us", "first_period_error_pct")
    # period 1 and the dead time in period 7 are measured all the same
    assert float(r.figures["first_period_us"][-1]) == pytest.approx(1.004, abs=2e-5)


def test_dead_time_when_ramp_a_resets_below_veb(tmp_path):
    # ramp A peaks at 0.955 veb, its line meets veb 22.7 ns after its reset: dead A reads negative,
    # as a comparator with a negative offset makes it, and dead B is unchanged
    want = check_osc("osc_ramp_a_below_veb.sp", tmp_path)
    assert want["dead_a_ns"] == pytest.approx(-22.7, abs=0.1)
    assert want["dead_b_ns"] > 0


def test_dead_time_fails_when_ramp_b_is_never_released(tmp_path):
    r = run("osc_rst_b_stuck.sp", tmp_path)
    r.assert_fails("dead_a_ns", "dead_b_ns", "dead_time_pct")


def test_dead_time_fails_without_the_inner_nets(tmp_path):
    r = run("osc_missing_nodes.sp", tmp_path)
    r.assert_fails("dead_a_ns", "dead_b_ns", "dead_time_pct")


# ---------------------------------------------------------------- start-up sense (osc bench)

SENSE = ("startup_sn_max_mv", "startup_kg_max_mv")


@pytest.mark.parametrize("name,sn,kg", [
    # sn at 0.9 V until edge 1 (the kick that starts the core), 20 mV after it
    ("osc_sense_quiet.sp", 20, 0),
    # a kick of 0.5 V in period 2, and one of 0.45 V in period 9: kg = vdd*(sn - 0.4)/0.2
    ("osc_sense_kick.sp", 520, 1080),
    ("osc_sense_kick_last.sp", 470, 630),
    # the same kick after edge 10 lies outside the window
    ("osc_sense_late.sp", 20, 0),
])
def test_startup_sense_over_the_running_oscillation(name, sn, kg, tmp_path):
    r = run(name, tmp_path)
    assert r.value("startup_sn_max_mv") == pytest.approx(sn, abs=1)
    assert r.value("startup_kg_max_mv") == pytest.approx(kg, abs=2)


def test_startup_sense_fails_without_its_nodes(tmp_path):
    r = run("osc_sense_unsaved.sp", tmp_path)
    r.assert_fails(*SENSE)


# ---------------------------------------------------------------- supply bench

def supply_answers(sign, vr1):
    """period_shift_pct and iptat_shift_pct of the supply cases: every period
    1 us*(1 + sign*0.1*(vdd - 1.62)/0.36), edge 1 at 3 us, core voltage
    50 mV*(1 + vr1*(vdd - 1.62)/0.36)*(1 + t/100 us) averaged over edges 6 to 10."""
    out = {}
    for vdd in (1.62, 1.98):
        per = 1e-6 * (1 + sign * 0.1 * (vdd - 1.62) / 0.36)
        e6, e10 = 3e-6 + 5 * per, 3e-6 + 9 * per
        out[vdd] = (per, 50e-3 * (1 + vr1 * (vdd - 1.62) / 0.36) * (1 + (e6 + e10) / 2 / 100e-6))
    (p_lo, v_lo), (p_hi, v_hi) = out[1.62], out[1.98]
    return {"period_shift_pct": abs(p_hi - p_lo) / p_lo * 100,
            "iptat_shift_pct": abs(v_hi - v_lo) / v_lo * 100}


@pytest.mark.parametrize("name,sign,vr1", [("supply_period_up.sp", 1, 0.02),
                                           ("supply_period_down.sp", -1, -0.03)])
def test_supply_shifts_both_ways(name, sign, vr1, tmp_path):
    # the shift is over the 1.62 V value: 10 % either way (over the 1.98 V one it would read
    # 9.09 or 11.1 %)
    want = supply_answers(sign, vr1)
    r = run(name, tmp_path)
    assert r.value("period_shift_pct") == pytest.approx(want["period_shift_pct"], abs=2e-3)
    assert r.value("iptat_shift_pct") == pytest.approx(want["iptat_shift_pct"], abs=2e-3)


def test_supply_fails_without_edges_at_198(tmp_path):
    # the first run's figures must not stand in for the second's
    r = run("supply_no_edges_198.sp", tmp_path)
    r.assert_fails("period_shift_pct", "iptat_shift_pct")


# ---------------------------------------------------------------- sleep bench

def test_sleep_current_over_the_second_half(tmp_path):
    # 5 nA rising to 15 nA over 20 us: 12.5 nA over 10 to 20 us (10 over the whole run, 7.5
    # over its first half)
    r = run("sleep_known.sp", tmp_path)
    assert r.value("idd_off_na") == pytest.approx(12.5, rel=1e-3)


def test_sleep_current_fails_on_a_short_run(tmp_path):
    r = run("sleep_short_run.sp", tmp_path)
    r.assert_fails("idd_off_na")


def test_sleep_current_fails_without_the_supply_source(tmp_path):
    r = run("sleep_missing_supply.sp", tmp_path)
    r.assert_fails("idd_off_na")


# ---------------------------------------------------------------- loop bench

def loop_gain(name, f, **changes):
    """T(j 2 pi f) of a loop case: T = -A(s)*rin/(rin + ro) with rin = 3k, ro = 1k. changes
    replace the case's parameters (a chop case's second read)."""
    p = deck_params(name, ".param a0")
    p.update(changes)
    s = 2j * np.pi * f
    k = 3e3 / (3e3 + 1e3)
    if name in ("loop_two_pole.sp", "loop_no_crossing.sp", "loop_missing_probe.sp",
                "loop_chop_first_worse.sp", "loop_chop_second_worse.sp"):
        a = -p["a0"] / ((1 + s / (2 * np.pi * p["f1"])) * (1 + s / (2 * np.pi * p["f2"])))
    elif name == "loop_positive_feedback.sp":
        a = p["a0"] / ((1 + s / (2 * np.pi * p["f1"])) * (1 + s / (2 * np.pi * p["f2"])))
    elif name == "loop_positive_feedback_lead.sp":
        a = p["a0"] * (1 + s / (2 * np.pi * p["fz"])) / (1 + s / (2 * np.pi * p["fp"]))
    elif name == "loop_rhp_pole.sp":
        a = -p["a0"] / ((1 - s / (2 * np.pi * p["fp"])) * (1 + s / (2 * np.pi * p["f2"])))
    elif name == "loop_three_pole_unstable.sp":
        a = -p["a0"] / (1 + s / (2 * np.pi * p["f1"])) ** 3
    elif name == "loop_five_pole.sp":
        a = -p["a0"] / (1 + s / (2 * np.pi * p["f1"])) ** 5
    elif name == "loop_resonance.sp":
        w0, q = 2 * np.pi * p["f0"], p["q"]
        a = -p["a0"] / (1 + s / (2 * np.pi * p["f1"])) / (1 + s / (q * w0) + (s / w0) ** 2)
    elif name == "loop_notch.sp":
        w0, q = 2 * np.pi * p["f0"], p["q"]
        notch = (1 + (s / w0) ** 2) / (1 + s / (q * w0) + (s / w0) ** 2)
        a = -p["a0"] / ((1 + s / (2 * np.pi * p["f1"])) * (1 + s / (2 * np.pi * p["f2"]))) * notch
    else:
        raise KeyError(name)
    return -a * k


F0 = 10.0  # the bench's lowest frequency


def loop_phase_start(name):
    """The principal value of T's phase at 10 Hz, in (-180, 180]."""
    return float(np.degrees(np.angle(loop_gain(name, F0))))


def loop_crossings(name, **changes):
    """Every 0 dB crossing from 10 Hz to 1 GHz, down or up: (frequency, margin). The phase is
    continuous from its principal value at 10 Hz, never wrapped, and d is its turn from the
    reference there: 0, or +-180 (the nearer) when the phase at 10 Hz is more than 90 degrees
    from 0 (positive feedback). Negative feedback: 180 + d with lag (d <= 0), -d with lead;
    positive feedback: -|d|."""
    f = np.logspace(1, 9, 400001)
    t = loop_gain(name, f, **changes)
    # a point exactly on a zero of T (the notch's, at 100 kHz) has no phase: left out, the phase
    # turns by just under +180 degrees across it, as across a notch with the least loss
    f, t = f[t != 0], t[t != 0]
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    positive = abs(phase[0]) > 90
    if positive:
        phase -= 180 * np.sign(phase[0])
    out = []
    for i in np.nonzero(np.sign(mag_db[:-1]) != np.sign(mag_db[1:]))[0]:
        x = mag_db[i] / (mag_db[i] - mag_db[i + 1])
        fu = f[i] + x * (f[i + 1] - f[i])
        d = phase[i] + x * (phase[i + 1] - phase[i])
        out.append((fu, -abs(d) if positive else 180 + d if d <= 0 else -d))
    return out


def loop_margin(name, **changes):
    """(margin, frequency) of the worst crossing."""
    pm, fu = min((pm, fu) for fu, pm in loop_crossings(name, **changes))
    return pm, fu


def check_loop(name, tmp_path, pm_tol=0.1):
    """The bench reads T at 1000 points a decade and interpolates linearly in frequency: within
    0.2 % in frequency, and 0.1 degree in phase where the phase moves slowly. ugf_hz is the
    first crossing; phase_margin_deg and pm_hz the worst."""
    crossings = loop_crossings(name)
    assert crossings, name
    pm, fpm = loop_margin(name)
    r = run(name, tmp_path)
    assert r.value("ugf_hz") == pytest.approx(crossings[0][0], rel=2e-3)
    assert r.value("phase_margin_deg") == pytest.approx(pm, abs=pm_tol)
    assert r.value("pm_hz") == pytest.approx(fpm, rel=2e-3)
    dc = 20 * math.log10(abs(loop_gain(name, F0)))
    assert r.value("loop_gain_dc_db") == pytest.approx(dc, abs=1e-3)
    return r, crossings


def test_two_pole_loop_margin(tmp_path):
    r, crossings = check_loop("loop_two_pole.sp", tmp_path)
    assert 55 < crossings[0][1] < 60


def test_three_pole_loop_reads_negative(tmp_path):
    r, crossings = check_loop("loop_three_pole_unstable.sp", tmp_path)
    assert crossings[0][1] == pytest.approx(-25.1, abs=0.1)


def test_loop_of_the_wrong_sign_reads_negative(tmp_path):
    # the phase starts near +179.4 degrees at 10 Hz, referred to +180: it has turned by about
    # -122 at the crossing, and reads -122 (180 + phase, 238, wrapped, read the same)
    r, crossings = check_loop("loop_positive_feedback.sp", tmp_path)
    assert -125 < crossings[0][1] < -120


def test_loop_with_a_notch_reads_its_first_and_worst_crossing(tmp_path):
    # three crossings, margins near 5, 169 and 79 degrees: the first is the worst. The phase
    # turns fast between the bench's points there, so it is read within 0.5.
    r, crossings = check_loop("loop_notch.sp", tmp_path, pm_tol=0.5)
    assert len(crossings) == 3
    assert crossings[0][1] == min(pm for _, pm in crossings)


def test_loop_with_a_later_worse_crossing_reads_the_worst(tmp_path):
    crossings = loop_crossings("loop_resonance.sp")
    assert len(crossings) >= 3
    worst = min(pm for _, pm in crossings)
    assert worst < 0
    r = run("loop_resonance.sp", tmp_path)
    assert r.value("phase_margin_deg") == pytest.approx(worst, abs=0.1)


def test_loop_with_phase_past_minus_360_reads_negative(tmp_path):
    r = run("loop_five_pole.sp", tmp_path)
    assert r.value("phase_margin_deg") < 0


def test_loop_with_phase_past_minus_360_reads_its_unwrapped_margin(tmp_path):
    # about -207 degrees, at its one crossing
    r, crossings = check_loop("loop_five_pole.sp", tmp_path)
    assert crossings[0][1] == pytest.approx(-206.8, abs=0.1)


def test_loop_of_the_wrong_sign_with_a_lead_reads_negative(tmp_path):
    # positive feedback, its phase at 10 Hz just past 180 (principal value near -179.4), and
    # unstable (1 + T has a zero near +1.02 kHz). Its one crossing, |T| rising through 1 near
    # 1.7 kHz, is reached with about 59 degrees of lead, and 180 + phase there, referred to -180
    # at 10 Hz, is +59: that would pass a 55 degree limit. It reads -59.
    r, crossings = check_loop("loop_positive_feedback_lead.sp", tmp_path)
    assert len(crossings) == 1
    assert loop_phase_start("loop_positive_feedback_lead.sp") < -179
    assert crossings[0][1] == pytest.approx(-59.0, abs=0.1)


def test_loop_with_a_right_half_plane_pole_reads_its_lead_negative(tmp_path):
    # the gain falls while the phase rises to about +86 degrees at the crossing (180 + phase
    # would read 266): unstable, it reads -86
    r, crossings = check_loop("loop_rhp_pole.sp", tmp_path)
    assert len(crossings) == 1
    assert crossings[0][1] == pytest.approx(-85.6, abs=0.1)


def test_loop_without_a_crossing_fails(tmp_path):
    assert loop_crossings("loop_no_crossing.sp") == []
    r = run("loop_no_crossing.sp", tmp_path)
    r.assert_fails("ugf_hz", "phase_margin_deg", "pm_hz")


@pytest.mark.parametrize("name", ["loop_chop_first_worse.sp", "loop_chop_second_worse.sp"])
def test_loop_in_two_chop_phases_reads_the_worse(name, tmp_path):
    # each phase's figures under its own tag, and phase_margin_deg the worse, in either order
    p = deck_params(name, ".param a0")
    pm0, f0 = loop_margin(name)
    pm1, f1 = loop_margin(name, f2=p["f2b"])
    r = run(name, tmp_path)
    assert r.value("phase_margin_chop0_deg") == pytest.approx(pm0, abs=0.1)
    assert r.value("phase_margin_chop1_deg") == pytest.approx(pm1, abs=0.1)
    assert r.value("pm_chop0_hz") == pytest.approx(f0, rel=2e-3)
    assert r.value("pm_chop1_hz") == pytest.approx(f1, rel=2e-3)
    assert abs(pm0 - pm1) > 5
    assert r.value("phase_margin_deg") == pytest.approx(min(pm0, pm1), abs=0.1)


def test_loop_in_two_chop_phases_fails_when_one_read_fails(tmp_path):
    r = run("loop_chop_second_fails.sp", tmp_path)
    r.assert_fails("phase_margin_chop1_deg", "phase_margin_deg")


def test_loop_without_the_probe_vz_fails(tmp_path):
    r = run("loop_missing_probe.sp", tmp_path)
    r.assert_fails("ugf_hz", "phase_margin_deg", "pm_hz", "loop_gain_dc_db")


# ---------------------------------------------------------------- conversion bench

ROOT = os.path.dirname(HERE)
CTRL_VVP = os.path.join("build", "rtl", "arits_ctrl.vvp")
TCLK = 31.25e-9  # vclk: 32 MHz
TCLK0 = 5.5e-9  # vclk's first rising edge through 0.9 V: 5 ns delay, half of its 1 ns rise


@pytest.fixture(scope="module")
def ctrl_vvp():
    """The controller as d_cosim loads it, built by `make rtl` (a clean clone has no build/)."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH: the conversion tests build the controller with it")
    proc = subprocess.run(["make", "-s", "rtl"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    path = os.path.join(ROOT, CTRL_VVP)
    assert proc.returncode == 0 and os.path.isfile(path), proc.stdout + proc.stderr
    return path


def run_conversion(name, tmp_path, vvp):
    # the case decks load build/rtl/arits_ctrl.vvp from the working folder, as from the root
    os.makedirs(tmp_path / "build" / "rtl")
    os.symlink(vvp, tmp_path / CTRL_VVP)
    return run(name, tmp_path)


def conversion_edges(name):
    """Rising osc edges 1 to 14 of a case, from the stand-in's parameters on its xana line."""
    p = deck_params("standin_conversion.spice", ".subckt arits_analog")  # its defaults
    p.update(deck_params(name, "xana "))
    t = [p["t1"]]
    for k in range(1, 14):
        t.append(t[-1] + p[f"p{k}"])
    return t


def conversion_reference(name):
    """clk rising edges in (t5, t13], counted by hand from the case's edges and the clk phase;
    each of the two edges at least a tenth of a clk period from a clk edge, so that the
    controller's count does not hang on the step of the simulation."""
    t = conversion_edges(name)
    x5, x13 = (t[4] - TCLK0) / TCLK, (t[12] - TCLK0) / TCLK
    for x in (x5, x13):
        assert 0.1 < x - math.floor(x) < 0.9, (name, x)
    return math.floor(x13) - math.floor(x5), (t[12] - t[4]) / TCLK


def check_conversion(name, tmp_path, vvp):
    ref, cycles = conversion_reference(name)
    r = run_conversion(name, tmp_path, vvp)
    assert r.value("done") == 1
    assert r.value("count_reference") == ref
    assert r.value("count") == ref  # the controller's own count
    assert r.value("count_error_lsb") == 0
    return ref, cycles


def test_conversion_known_edges(tmp_path, ctrl_vvp):
    # periods 2.449 to 2.5522 us; edge 5 at 11.21 us, edge 13 at 31.2344 us: 641 clk edges
    ref, cycles = check_conversion("conv_known.sp", tmp_path, ctrl_vvp)
    assert ref == 641


def test_conversion_reference_one_above_the_edge_difference(tmp_path, ctrl_vvp):
    # (t13 - t5)/T = 640.30, but edge 5 lies late in its clk period (0.85) and edge 13 just past
    # the next clk edge: 641 edges, one more than the difference floored or rounded
    ref, cycles = check_conversion("conv_phase_late.sp", tmp_path, ctrl_vvp)
    assert (ref, math.floor(cycles), round(cycles)) == (641, 640, 640)


def test_conversion_reference_one_below_the_edge_difference_rounded(tmp_path, ctrl_vvp):
    # (t13 - t5)/T = 640.70, edge 5 early in its clk period (0.15), edge 13 just before a clk
    # edge: 640 edges, one less than the difference rounded (or taken to the next integer)
    ref, cycles = check_conversion("conv_phase_early.sp", tmp_path, ctrl_vvp)
    assert (ref, round(cycles), math.ceil(cycles)) == (640, 641, 641)


def test_conversion_without_osc_edges_fails(tmp_path, ctrl_vvp):
    r = run_conversion("conv_no_osc.sp", tmp_path, ctrl_vvp)
    r.assert_fails("count", "count_reference", "count_error_lsb")
    assert r.figures.get("done") == ["0"], r.log()


def test_conversion_without_done_prints_no_error_figure(tmp_path, ctrl_vvp):
    # every edge is there, but the run ends before done rises: the count (still 0 in the
    # controller) must not be read, and the figure is missing rather than the reference
    r = run_conversion("conv_before_done.sp", tmp_path, ctrl_vvp)
    assert r.figures.get("done") == ["0"], r.log()
    for name in ("count", "count_error_lsb"):
        assert name not in r.figures, r.log()


def test_conversion_with_a_missing_output_bit_fails(tmp_path, ctrl_vvp):
    # bit 8 of 641 is clear: a count that dropped the bit would still read 641
    r = run_conversion("conv_missing_bit.sp", tmp_path, ctrl_vvp)
    r.assert_fails("count", "count_error_lsb")


# ---------------------------------------------------------------- dip and continuous decks
# The controller's outputs come from a stand-in (tests/cases/measure/standin_results.spice) that
# shows given results at given times, so that the measurement is judged on its own: a result can
# be wrong, swapped or garbled on purpose.

def result_edges(name):
    """Rising osc edges 1 to 22 of a case, from the stand-in's parameters on its xana line."""
    p = deck_params("standin_conversion.spice", ".subckt arits_analog")
    p.update(deck_params(name, "xana "))
    t = [p["t1"]]
    for k in range(1, 22):
        t.append(t[-1] + p[f"p{k}"])
    return t


def clk_edges_between(t, a, b):
    """clk rising edges in (t_a, t_b], osc edges numbered from 1, counted by hand from the clk
    phase; each edge at least a tenth of a clk period from a clk edge."""
    xa, xb = (t[a - 1] - TCLK0) / TCLK, (t[b - 1] - TCLK0) / TCLK
    for x in (xa, xb):
        assert 0.1 < x - math.floor(x) < 0.9, (a, b, x)
    return math.floor(xb) - math.floor(xa)


def shown_results(name):
    p = deck_params(name, "xres ")
    return int(p["n1"]), int(p.get("n2", 0))


def check_cont(name, tmp_path):
    """Both results and the worse error against the answers worked out from the case."""
    t = result_edges(name)
    ref1, ref2 = clk_edges_between(t, 5, 13), clk_edges_between(t, 13, 21)
    n1, n2 = shown_results(name)
    r = run(name, tmp_path)
    assert r.value("count1") == n1 and r.value("count2") == n2
    assert r.value("count1_reference") == ref1
    assert r.value("count2_reference") == ref2
    assert r.value("count1_error_lsb") == abs(n1 - ref1)
    assert r.value("count2_error_lsb") == abs(n2 - ref2)
    assert r.value("count_error_lsb") == max(abs(n1 - ref1), abs(n2 - ref2))
    assert r.value("count1_error_code") == 0 and r.value("count2_error_code") == 0
    return t, r


def test_cont_known_results(tmp_path):
    # 641 edges over periods 5 to 12, 676 over 13 to 20, each shown as counted
    t, r = check_cont("cont_known.sp", tmp_path)
    assert (r.value("count1_reference"), r.value("count2_reference")) == (641, 676)
    assert r.value("count_error_lsb") == 0


def test_cont_swapped_results_fail(tmp_path):
    # the two results in the wrong order: each 35 off its own periods
    t, r = check_cont("cont_swapped.sp", tmp_path)
    assert r.value("count_error_lsb") == 35


def test_cont_second_result_one_edge_late_fails(tmp_path):
    # second result over osc edges 14 to 22: 19 short; the first is exact, so the worse is the second
    t, r = check_cont("cont_second_late.sp", tmp_path)
    assert shown_results("cont_second_late.sp")[1] == clk_edges_between(t, 14, 22)
    assert (r.value("count1_error_lsb"), r.value("count_error_lsb")) == (0, 19)


def test_cont_first_result_one_edge_late_fails(tmp_path):
    # first result over osc edges 6 to 14: 10 over; the second is exact, so the worse is the first
    t, r = check_cont("cont_first_late.sp", tmp_path)
    assert shown_results("cont_first_late.sp")[0] == clk_edges_between(t, 6, 14)
    assert (r.value("count2_error_lsb"), r.value("count_error_lsb")) == (0, 10)


def test_cont_without_a_second_result_fails(tmp_path):
    # done never falls again: the first result is read, the second and the worse are not
    r = run("cont_one_result.sp", tmp_path)
    assert r.figures.get("count1_error_lsb") == ["0"], r.log()
    r.assert_fails("count2", "count2_reference", "count2_error_lsb", "count_error_lsb")


def test_cont_with_a_bit_between_the_levels_fails(tmp_path):
    # bit 5 of the second result loaded to half the supply: that result is not read
    r = run("cont_garbled_bit.sp", tmp_path)
    assert r.figures.get("count1_error_lsb") == ["0"], r.log()
    assert r.figures.get("count2_bits_at_no_level") == ["1"], r.log()
    for name in ("count2", "count2_error_lsb", "count_error_lsb"):
        assert name not in r.figures, r.log()


def test_single_result_known_answer_from_the_stand_in(tmp_path):
    # count.ctl, as the conversion and dip decks use it, on a shown result of 641
    t = result_edges("dip_known.sp")
    r = run("dip_known.sp", tmp_path)
    assert r.value("done") == 1 and r.value("bits_at_no_level") == 0
    assert r.value("count") == 641 == clk_edges_between(t, 5, 13)
    assert r.value("count_reference") == 641
    assert r.value("error_code") == 0
    assert r.value("count_error_lsb") == 0


def test_error_code_read_with_done(tmp_path):
    # 16'hFFFF with done, the oscillator stopped after edge 10: error_code 1, and the run stays
    # clean because the edges that never came are not measured
    r = run("dip_error_code.sp", tmp_path)
    assert r.value("done") == 1
    assert r.value("count") == 65535
    assert r.value("error_code") == 1
    for name in ("count_reference", "count_error_lsb"):
        assert name not in r.figures, r.log()


def test_a_count_one_bit_short_of_the_error_code_is_a_count(tmp_path):
    # 16'hFEFF: error_code 0, and the count is judged against its edges (641)
    r = run("dip_one_bit_off_code.sp", tmp_path)
    assert r.value("count") == 0xFEFF
    assert r.value("error_code") == 0
    assert r.value("count_error_lsb") == 0xFEFF - 641


def test_bits_that_settle_after_done_are_read_settled(tmp_path):
    # bits 10 ns behind done: read half a clk period (15.6 ns) after done's edge they are 641
    r = run("dip_bits_late.sp", tmp_path)
    assert r.value("bits_at_no_level") == 0
    assert r.value("count") == 641
    assert r.value("count_error_lsb") == 0
