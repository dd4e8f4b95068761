"""ARITS model parameters: measurements on the sensor's transistor runs.

Product code of the tempmodel and agreement benches (tests in tests/test_extract.py). Every
function raises MeasureError on a missing, garbled or implausible input; none returns a default.

Ramp X, released at t_rel (its rst falling through vdd/2), is taken to follow the model's curve

    v(tau) = ped + s * (1 - exp(-k tau)) / k,     tau = t - t_rel,  s = I_R / C,  k = fall * s

which is I(v) = I_R * (1 - fall * (v - ped)) on a capacitance C. The curve is put through three
points of the ramp: its crossings of 0.1 and 0.5 veb, and its voltage when its comparator's output
crosses vdd/2 (the trip). So the model's ramp time to the trip equals the circuit's at the
measured temperatures, and
    c      = I_R / s           (the effective capacitance, wiring and switches included)
    fall   = k / s             (the fractional fall of the current per volt of ramp)
    ped    = v(0)              (the ramp's start extrapolated back to its release)
    vos    = v_trip - veb      (the comparator's effective offset, delay up to its output included)
    td     = from the comparator's output crossing vdd/2 to the other ramp's release
"""
import math

from ngspice_io import MeasureError, column, read_wrdata  # noqa: F401 (used by the benches)

FIT_LEVELS = (0.1, 0.5)     # the two lower points of the ramp fit, as fractions of veb
K_LIMIT = math.log(2.0)     # |k * tau_trip| up to this: the current at the trip within half and
                            # twice its start; beyond, no ramp of the model's form
T_ZERO_C = 273.15


# ---------------------------------------------------------------- waveforms

def check_time(t):
    if len(t) < 2:
        raise MeasureError("a waveform of fewer than two points")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time does not rise from point to point")


def crossing(t, y, level, after, rising):
    """The first time at or after `after` at which y crosses level (rising or falling),
    interpolated linearly. Raises MeasureError if there is none."""
    if len(t) != len(y):
        raise MeasureError("time and signal of unequal length")
    for i in range(1, len(t)):
        if t[i] < after:
            continue
        a, b = y[i - 1], y[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if tc >= after:
                return tc
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.6g} after {after:.6g} s")


def value_at(t, y, x):
    """y at time x, interpolated linearly; x must lie within the data."""
    if not t[0] <= x <= t[-1]:
        raise MeasureError(f"time {x:.6g} s outside the data ({t[0]:.6g} to {t[-1]:.6g} s)")
    for i in range(1, len(t)):
        if t[i] >= x:
            if t[i] == t[i - 1]:
                return y[i]
            return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
    return y[-1]


# ---------------------------------------------------------------- ramp fit

def _h(k, tau):
    """(1 - exp(-k tau)) / k, which is tau at k = 0."""
    x = k * tau
    if abs(x) < 1e-9:
        return tau * (1.0 - x / 2.0)
    return -math.expm1(-x) / k


def fit_ramp(points):
    """The curve v = ped + s * (1 - exp(-k tau)) / k through three points (tau, v), tau from the
    release, in rising order of both. Returns (ped, s, k)."""
    if len(points) != 3:
        raise MeasureError("the ramp fit takes three points")
    (t1, v1), (t2, v2), (t3, v3) = points
    for x in (t1, t2, t3, v1, v2, v3):
        if not math.isfinite(x):
            raise MeasureError("a ramp point that is not a number")
    if not (0.0 < t1 < t2 < t3) or not (v1 < v2 < v3):
        raise MeasureError(f"ramp points not rising in time and voltage: {points}")
    target = (v3 - v1) / (v2 - v1)

    def ratio(k):
        return (_h(k, t3) - _h(k, t1)) / (_h(k, t2) - _h(k, t1))

    # ratio falls as k rises; the bracket is |k t3| <= K_LIMIT
    lo, hi = -K_LIMIT / t3, K_LIMIT / t3
    if not ratio(hi) <= target <= ratio(lo):
        raise MeasureError(f"ramp points fit no ramp whose current stays within half and twice "
                          f"its start: {points}")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if ratio(mid) > target:
            lo = mid
        else:
            hi = mid
        if hi - lo <= 1e-15 * max(1.0, abs(mid)):
            break
    k = 0.5 * (lo + hi)
    s = (v2 - v1) / (_h(k, t2) - _h(k, t1))
    ped = v1 - s * _h(k, t1)
    if not s > 0.0:
        raise MeasureError(f"ramp slope {s} is not positive")
    return ped, s, k


def ramp_timing(cols, ramp, rst, trip, other_rst, vdd, veb, ir, after):
    """Timing of one ramp in a transient: released by rst falling through vdd/2 (the first such
    edge at or after `after`), tripped when its comparator's output `trip` rises through vdd/2,
    which releases the other ramp (other_rst falling through vdd/2).

    cols: wrdata columns with "time"; ramp, rst, trip, other_rst: vector names; veb: the threshold
    of this condition (V); ir: the ramp's current at its start (A). Returns a dict with c, fall,
    ped, vos, td, and the times t_release, t_trip, t_other (s).
    """
    t = column(cols, "time")
    check_time(t)
    v_ramp = column(cols, ramp)
    vh = vdd / 2.0
    if not ir > 0.0:
        raise MeasureError(f"ramp current {ir} A is not positive")
    if not 0.2 < veb < 1.5:
        raise MeasureError(f"veb {veb} V is no threshold")
    t_rel = crossing(t, column(cols, rst), vh, after, rising=False)
    t_trip = crossing(t, column(cols, trip), vh, t_rel, rising=True)
    t_other = crossing(t, column(cols, other_rst), vh, t_trip, rising=False)
    v_trip = value_at(t, v_ramp, t_trip)
    if not v_trip > FIT_LEVELS[1] * veb * 1.1:
        raise MeasureError(f"{ramp} trips at {v_trip:.4g} V, far below veb {veb:.4g} V")
    taus = [crossing(t, v_ramp, f * veb, t_rel, rising=True) - t_rel for f in FIT_LEVELS]
    if not taus[-1] < t_trip - t_rel:
        raise MeasureError(f"{ramp} trips before it reaches {FIT_LEVELS[-1]} veb")
    pts = [(taus[0], FIT_LEVELS[0] * veb), (taus[1], FIT_LEVELS[1] * veb),
           (t_trip - t_rel, v_trip)]
    ped, s, k = fit_ramp(pts)
    td = t_other - t_trip
    if not 0.0 <= td < 0.5 * (t_trip - t_rel):
        raise MeasureError(f"delay {td:.4g} s from {trip} to {other_rst} is implausible")
    return {"c": ir / s, "fall": k / s, "ped": ped, "vos": v_trip - veb, "td": td,
            "t_release": t_rel, "t_trip": t_trip, "t_other": t_other}


def oscillator_timing(cols, vdd, veb, ir_a, ir_b, after=0.0):
    """Both ramps of one transient that releases ramp A (rst_a falling) at or after `after`:
    ramp A to its trip (set_a), which releases ramp B; ramp B to its trip (set_b), which releases
    ramp A again. Vectors v(ramp_a), v(ramp_b), v(rst_a), v(rst_b), v(set_a), v(set_b)."""
    a = ramp_timing(cols, "v(ramp_a)", "v(rst_a)", "v(set_a)", "v(rst_b)", vdd, veb, ir_a, after)
    b = ramp_timing(cols, "v(ramp_b)", "v(rst_b)", "v(set_b)", "v(rst_a)", vdd, veb, ir_b,
                    a["t_trip"])
    if abs(b["t_release"] - a["t_other"]) > 1e-15 + 1e-9 * a["t_other"]:
        raise MeasureError("ramp B's release is not the one that ramp A's trip made")
    return a, b


# ---------------------------------------------------------------- over temperature

def inverse_kelvin(temp_c):
    tk = temp_c + T_ZERO_C
    if not tk > 0.0:
        raise MeasureError(f"temperature {temp_c} C below absolute zero")
    return 1.0 / tk


def interpolate3(points, temp_c, scale="t"):
    """The quadratic through three (temp_c, value) points at temp_c. scale "t": in temperature;
    "inv_t": in 1/T (kelvin), for values that go roughly as 1/T, such as the comparator delay."""
    if len(points) != 3:
        raise MeasureError(f"interpolation over temperature takes three points, got {len(points)}")
    if scale == "t":
        xf = float
    elif scale == "inv_t":
        xf = inverse_kelvin
    else:
        raise MeasureError(f"unknown scale {scale}")
    xs = [xf(p[0]) for p in points]
    ys = [float(p[1]) for p in points]
    if not all(math.isfinite(v) for v in xs + ys):
        raise MeasureError("a point that is not a number")
    if len({round(x, 15) for x in xs}) != 3:
        raise MeasureError("interpolation over temperature needs three different temperatures")
    x = xf(temp_c)
    lo, hi = min(p[0] for p in points), max(p[0] for p in points)
    if not lo - 1e-9 <= temp_c <= hi + 1e-9:
        raise MeasureError(f"{temp_c} C outside the measured {lo} to {hi} C")
    total = 0.0
    for i in range(3):
        term = ys[i]
        for j in range(3):
            if j != i:
                term *= (x - xs[j]) / (xs[i] - xs[j])
        total += term
    return total


# ---------------------------------------------------------------- params file

COLUMNS = ("case", "temp_c", "vdd_v", "veb_v", "ir_a_a", "ir_b_a", "veb1_v", "ir_a1_a", "ir_b1_a",
           "c_a_f", "c_b_f", "fall_a_pv", "fall_b_pv", "ped_a_v", "ped_b_v", "vos_a_v", "vos_b_v",
           "td_a_s", "td_b_s", "t_start_s", "vos_op_v", "vr1_v", "vos_op1_v", "vr1_1_v")


def params_text(comments, rows):
    """The params file: '#' comment lines, a header of COLUMNS, a row per condition (dicts with
    every column; case a token without spaces, the rest finite numbers)."""
    out = [f"# {c}" for c in comments]
    out.append(" ".join(COLUMNS))
    seen = set()
    for row in rows:
        missing = [c for c in COLUMNS if c not in row]
        if missing:
            raise MeasureError(f"row {row.get('case')}: no {', '.join(missing)}")
        case = row["case"]
        if not isinstance(case, str) or not case or any(ch.isspace() for ch in case):
            raise MeasureError(f"case name {case!r} is no token")
        if case in seen:
            raise MeasureError(f"case {case} twice")
        seen.add(case)
        fields = [case]
        for c in COLUMNS[1:]:
            v = row[c]
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise MeasureError(f"row {case}: {c} = {v!r} is not a number")
            fields.append(f"{v:.9e}")
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"
