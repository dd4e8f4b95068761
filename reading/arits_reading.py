"""ARITS reading: periods to temperature.

Params files and edges files in, temperatures out:

    periods          rising osc edge to rising edge
    settled_period   mean of periods 6 to 9 after run (edge 1 is the first rising edge, at t_start;
                     period k runs from edge k to edge k + 1)
    trim             gain trim: r = P / P27, P27 the settled period at 27 C and 1.8 V
    fit_cubic        the fixed third-order fit T = a0 + a1 r + a2 r^2 + a3 r^3, least squares
    read_temp        T_read from r through the committed fit (reading/fit.txt)
    two_point        the two-point trim: a line through two trim points (T_k, R_k = fit(r_k))
    read_two_point   T = T_1 + (fit(r) - R_1) (T_2 - T_1) / (R_2 - R_1) through those points
    trim_counts      the two-point trim from stored counts C_27, C_2 and the second point's T_2
    read_trim        the stored trim of a part: lines 'c_27 = ...', 'c_2 = ...', 't_2 = ...'
    ratio_at         the ratio r that the fit reads as a given temperature (the fit inverted)
    trip_count       the count at a trip temperature for N, from a part's two-point trim
    release_count    the controller's release count, trip + trip >> 6
    worst_error      the worst |T_read - T|

Every reader raises ReadingError on a missing file, a missing column, a garbled or non-finite
number, or too few edges.
"""
import math

import numpy as np

# Columns of the params file that the model reads (SI units)
MODEL_COLUMNS = ["case", "temp_c", "vdd_v", "veb_v", "ir_a_a", "ir_b_a", "veb1_v", "ir_a1_a",
                 "ir_b1_a", "c_a_f", "c_b_f",
                 "fall_a_pv", "fall_b_pv", "ped_a_v", "ped_b_v", "vos_a_v", "vos_b_v",
                 "td_a_s", "td_b_s", "t_start_s"]

SETTLED = (6, 9)                            # periods 6 to 9 after run
FIT_TEMPS = list(range(-40, 126, 5))        # -40 to 125 C in 5 C steps
FIT_NAMES = ["a0", "a1", "a2", "a3"]
TRIM_NAMES = ["c_27", "c_2", "t_2"]

# Two-point trim: the first point is the gain trim (27 C, 1.8 V, r = 1), the second a count at
# T2_C and 1.8 V (the choice of T2_C: doc/design-notes.md, Two-point trim)
T1_C = 27.0
T2_C = 100.0              # the least worst two-point error over tt, ss, ff and 20 samples each
T2_CANDIDATES = list(range(85, 126, 5))     # the second points that the analysis compares (C)
MIN_SPAN_C = 30.0          # the points at least this far apart: a count's error at T_2 reaches
                           # 125 C times (125 - 27) / span, so 3.3 times at 30 C
GAIN_RANGE = (0.9, 1.1)    # (T_2 - T_1) / (R_2 - R_1): 0.983 to 1.012 over the model's 63 parts
                           # and every candidate T_2 (doc/design-notes.md, Two-point trim), so
                           # 10 % off is a count of another part or of another N


RATIO_RANGE = (0.4, 1.6)   # r runs from about 1.45 at -40 C to 0.6 at 125 C (reading/fit.txt)
MAX_COUNT = 0xFFFE         # the largest count that is a reading (16'hFFFF is the error code)


class ReadingError(Exception):
    """An input of the reading is missing or garbled, or too short to read."""


def number(text, where):
    """A finite float from text, or ReadingError naming where it was."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReadingError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReadingError(f"{where}: not finite: {text!r}")
    return value


def data_lines(path):
    """(line number, fields) of every line that is neither blank nor a '#' comment."""
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise ReadingError(f"cannot read {path}: {e}") from e
    return [(n, line.split()) for n, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]


# Params file

def read_params(path, columns=MODEL_COLUMNS):
    """Rows of a params file, in file order: dicts of every column, case a string, the rest floats."""
    lines = data_lines(path)
    if not lines:
        raise ReadingError(f"{path}: no header")
    header = lines[0][1]
    missing = [c for c in columns if c not in header]
    if missing:
        raise ReadingError(f"{path}: missing columns {' '.join(missing)}")
    if len(set(header)) != len(header):
        raise ReadingError(f"{path}: a column named twice")

    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(header):
            raise ReadingError(f"{path}:{n}: {len(fields)} fields under a header of {len(header)}")
        row = {}
        for name, text in zip(header, fields):
            row[name] = text if name == "case" else number(text, f"{path}:{n}: {name}")
        rows.append(row)
    if not rows:
        raise ReadingError(f"{path}: no rows")
    cases = [row["case"] for row in rows]
    if len(set(cases)) != len(cases):
        raise ReadingError(f"{path}: a case named twice")
    return rows


def write_params(path, rows, columns=MODEL_COLUMNS, comments=()):
    """Write rows as a params file, with '#' comment lines first."""
    with open(path, "w") as f:
        for line in comments:
            f.write(f"# {line}\n")
        f.write(" ".join(columns) + "\n")
        for row in rows:
            f.write(" ".join(row[c] if c == "case" else repr(float(row[c])) for c in columns) + "\n")


# Edges and periods

def read_edges(path):
    """Edges file: {case: [rising edge times (s)]}, cases and edges in file order."""
    edges = {}
    for n, fields in data_lines(path):
        if len(fields) != 2:
            raise ReadingError(f"{path}:{n}: expected 'case time_s', got {' '.join(fields)!r}")
        edges.setdefault(fields[0], []).append(number(fields[1], f"{path}:{n}"))
    if not edges:
        raise ReadingError(f"{path}: no edges")
    return edges


def periods(edges):
    """Periods from rising edge to rising edge; period k (from 1) runs from edge k to edge k + 1."""
    times = [float(t) for t in edges]
    result = [b - a for a, b in zip(times, times[1:])]
    if any(p <= 0.0 for p in result):
        raise ReadingError("edges out of order")
    return result


def settled_period(edges):
    """Mean of periods 6 to 9 after run (needs 10 edges)."""
    first, last = SETTLED
    p = periods(edges)
    if len(p) < last:
        raise ReadingError(f"{len(edges)} edges, {last + 1} needed for periods {first} to {last}")
    return sum(p[first - 1:last]) / (last - first + 1)


# Trim and fit

def trim(settled, trim_case="trim"):
    """Gain trim: {case: P / P27} from {case: settled period}, P27 that of trim_case."""
    if trim_case not in settled:
        raise ReadingError(f"no trim case {trim_case}")
    p27 = settled[trim_case]
    if not p27 > 0.0:
        raise ReadingError(f"trim period {p27} is not positive")
    return {case: p / p27 for case, p in settled.items()}


def fit_cubic(ratios, temps):
    """Least-squares T = a0 + a1 r + a2 r^2 + a3 r^3: (coefficients, worst |residual| in C)."""
    r = np.asarray(ratios, dtype=float)
    t = np.asarray(temps, dtype=float)
    if r.shape != t.shape or r.size < 4 or not np.all(np.isfinite(r)) or not np.all(np.isfinite(t)):
        raise ReadingError("fit needs at least 4 finite (r, T) pairs")
    basis = np.vstack([r ** k for k in range(4)]).T
    coeffs = np.linalg.lstsq(basis, t, rcond=None)[0]
    residual = float(np.max(np.abs(basis @ coeffs - t)))
    return [float(a) for a in coeffs], residual


def read_fit(path):
    """Coefficients [a0, a1, a2, a3] of a fit file: lines 'aK = value' under '#' comments."""
    found = {}
    for n, fields in data_lines(path):
        if len(fields) != 3 or fields[1] != "=" or fields[0] not in FIT_NAMES or fields[0] in found:
            raise ReadingError(f"{path}:{n}: expected 'aK = value', got {' '.join(fields)!r}")
        found[fields[0]] = number(fields[2], f"{path}:{n}")
    missing = [a for a in FIT_NAMES if a not in found]
    if missing:
        raise ReadingError(f"{path}: missing {' '.join(missing)}")
    return [found[a] for a in FIT_NAMES]


def read_temp(ratio, coeffs):
    """T_read (C) of a trimmed period ratio r."""
    a0, a1, a2, a3 = coeffs
    return a0 + ratio * (a1 + ratio * (a2 + ratio * a3))


def two_point(coeffs, first, second):
    """The two-point trim through two points (T_k, r_k), r_k the trimmed ratio at T_k: returns
    (T_1, R_1, gain), R_k = fit(r_k) and gain = (T_2 - T_1) / (R_2 - R_1). Either order gives
    the same line. Raises ReadingError on a point that is not a pair of finite numbers, a ratio
    that is not positive, points closer than MIN_SPAN_C, and a gain outside GAIN_RANGE."""
    points = []
    for name, point in (("first", first), ("second", second)):
        try:
            temp, ratio = point
        except (TypeError, ValueError):
            raise ReadingError(f"{name} trim point: expected (T, r), got {point!r}") from None
        temp, ratio = (number(x, f"{name} trim point") for x in (temp, ratio))
        if not ratio > 0.0:
            raise ReadingError(f"{name} trim point: ratio {ratio} is not positive")
        points.append((temp, ratio))
    (t1, r1), (t2, r2) = points
    if (t1, r1) == (t2, r2):
        raise ReadingError(f"the second trim point equals the first ({t1} C, r = {r1})")
    if abs(t2 - t1) < MIN_SPAN_C:
        raise ReadingError(f"trim points {t1} and {t2} C: closer than {MIN_SPAN_C} C")
    read1, read2 = read_temp(r1, coeffs), read_temp(r2, coeffs)
    if read2 == read1:
        raise ReadingError(f"trim points {t1} and {t2} C read the same, {read1} C")
    gain = (t2 - t1) / (read2 - read1)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise ReadingError(f"trim points {t1} C (r = {r1}) and {t2} C (r = {r2}): gain {gain:.4f} "
                           f"outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
    return t1, read1, gain


def read_two_point(ratio, coeffs, trim2):
    """T_read (C) of a trimmed period ratio r after the two-point trim trim2 = (T_1, R_1, gain)."""
    t1, read1, gain = trim2
    return t1 + (read_temp(ratio, coeffs) - read1) * gain


def trim_counts(c_27, c_2, t_2, coeffs):
    """The two-point trim from the counts at 27 C and at t_2 (both 1.8 V, the same N)."""
    c_27, c_2 = number(c_27, "count c_27"), number(c_2, "count c_2")
    if not (c_27 > 0.0 and c_2 > 0.0):
        raise ReadingError(f"counts {c_27} and {c_2}: not positive")
    return two_point(coeffs, (T1_C, 1.0), (t_2, c_2 / c_27))


def read_trim(path):
    """(c_27, c_2, t_2) of a part's stored trim: lines 'NAME = value' under '#' comments."""
    found = {}
    for n, fields in data_lines(path):
        if len(fields) != 3 or fields[1] != "=" or fields[0] not in TRIM_NAMES or fields[0] in found:
            raise ReadingError(f"{path}:{n}: expected 'c_27 = ', 'c_2 = ' or 't_2 = ', "
                               f"got {' '.join(fields)!r}")
        found[fields[0]] = number(fields[2], f"{path}:{n}")
    missing = [name for name in TRIM_NAMES if name not in found]
    if missing:
        raise ReadingError(f"{path}: missing {' '.join(missing)}")
    return tuple(found[name] for name in TRIM_NAMES)


def ratio_at(temp, coeffs):
    """The r in RATIO_RANGE that the fit reads as temp (the fit falls with r there), by bisection
    to 1e-12; ReadingError where the fit does not fall through temp over the range."""
    temp = number(temp, "temperature")
    lo, hi = RATIO_RANGE
    f_lo, f_hi = read_temp(lo, coeffs), read_temp(hi, coeffs)
    if not f_hi < temp < f_lo:
        raise ReadingError(f"the fit reads {f_lo:.1f} to {f_hi:.1f} C over r = {lo} to {hi}: "
                           f"no ratio for {temp} C")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if read_temp(mid, coeffs) > temp:
            lo = mid
        else:
            hi = mid
        if hi - lo < 1e-12:
            break
    ratio = 0.5 * (lo + hi)
    if abs(read_temp(ratio, coeffs) - temp) > 1e-6:
        raise ReadingError(f"the fit does not fall through {temp} C over r = {RATIO_RANGE}")
    return ratio


def trip_count(t_trip, n, c_27, n_trim, trim2, coeffs):
    """The count at t_trip for N = n, from the two-point trim trim2 (two_point, trim_counts) of a
    part whose count at 27 C and 1.8 V was c_27 at N = n_trim. Hotter reads shorter, so the count
    is rounded up: the flag rises at t_trip or up to one count below it. The fitted value that
    reads as t_trip is R_1 + (t_trip - T_1) / gain; its ratio times c_27 n / n_trim is the count."""
    t1, read1, gain = trim2
    c_27, n, n_trim = number(c_27, "count c_27"), number(n, "N"), number(n_trim, "trim's N")
    if not (c_27 > 0 and n in (4, 8, 16, 32, 64) and n_trim in (4, 8, 16, 32, 64)):
        raise ReadingError(f"c_27 {c_27}, N {n}, trim's N {n_trim}: not a count and two N of 4 to 64")
    count = ratio_at(read1 + (number(t_trip, "trip temperature") - t1) / gain, coeffs) \
        * c_27 * n / n_trim
    trip = math.ceil(count - 1e-6)
    if not 0 < release_count(trip) <= MAX_COUNT:
        raise ReadingError(f"trip count {trip}: its release count is not a reading")
    return trip


def release_count(trip):
    """The count at or above which the controller clears hot: trip + trip >> 6 (1/64 above)."""
    if isinstance(trip, bool) or not isinstance(trip, int) or not 0 < trip <= MAX_COUNT:
        raise ReadingError(f"trip count {trip!r}: not a count of 1 to {MAX_COUNT}")
    return trip + (trip >> 6)


def worst_error(temps, reads):
    """(worst |T_read - T|, the T where it is) over paired lists."""
    if len(temps) != len(reads) or not temps:
        raise ReadingError("worst_error needs paired, non-empty lists")
    if not all(math.isfinite(x) for x in list(temps) + list(reads)):
        raise ReadingError("worst_error: a value is not finite")
    errors = [(abs(read - temp), temp) for temp, read in zip(temps, reads)]
    return max(errors, key=lambda e: e[0])
