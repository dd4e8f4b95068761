# Two-point trim and the trip count (datasheet section, draft)

## Two-point trim

The gain trim at 27 C takes out a fixed error of the period's scale, but not an error that grows
or shrinks with temperature, such as a copy's ratio error with a 1/T part. A part that is tested at
a second, hot temperature T_2 can take that out too: after the gain trim, the fitted temperature is
corrected along the line through the two trim points. The fit is the same fixed fit
(reading/fit.txt); T_2 is 100 C.

### Production test: what to measure and store

Both counts at 1.8 V, at the same N (N = 64 keeps a count's step under 0.02 C at both points):

| step | die at | measure | store |
|---|---|---|---|
| 1 | 27 C | a count C_27 | C_27 (16 bits) |
| 2 | T_2 = 100 C | a count C_2 | C_2 (16 bits) |
| | | | N_trim, the N of both counts (navg code, 3 bits) |

T_2 is fixed at 100 C. A test flow that holds another second temperature stores it too; the
reading refuses one closer than 30 C to 27 C, and the design notes (Two-point trim) give the error
for T_2 from 85 to 125 C.

The two points' temperatures are taken as exact, so an error of the die's temperature at a trim
point goes into every reading: an error d_1 at 27 C and d_2 at T_2 moves the reading at T by
-(d_1 (T_2 - T) + d_2 (T - 27)) / (T_2 - 27), that is by up to 1.92 d_1 + 0.92 d_2 at -40 C and
0.34 d_1 + 1.34 d_2 at 125 C (T_2 = 100 C). A die held within 0.1 C at both points adds up to
0.28 C at -40 C and 0.17 C at 125 C. The errors below leave this term out.

### Reading in firmware

Once, from the stored trim (R_1 and R_2 are the fit read at the trim points' ratios):

    R_1  = fit(1)                        = a0 + a1 + a2 + a3
    r_2  = C_2 / C_27
    R_2  = fit(r_2)                      = a0 + a1 r_2 + a2 r_2^2 + a3 r_2^3
    gain = (T_2 - 27) / (R_2 - R_1)

Reject the trim unless 0.9 <= gain <= 1.1: over the corners and mismatch samples of the model it
is 0.983 to 1.012, so a gain outside is a count of another part or taken at another N.

Each conversion, with its count C at N (C not 16'hFFFF):

    r = C N_trim / (N C_27)
    T = 27 + (fit(r) - R_1) gain

This is the equation T = 27 + (T_fit - R_1) (T_2 - 27) / (R_2 - R_1), with T_fit = fit(r) the
temperature that the one-point trim reads. reading/arits_reading.py holds the same steps in
Python (trim_counts, read_two_point) with tests of known answers.

### Trip count for the thermal flag

The controller compares each valid count with the static input trip[15:0] for the N in use: hot
rises after a conversion whose count is at or below trip (hotter reads shorter) and falls after one
at or above the release count, trip + (trip >> 6), which the controller forms itself. Firmware
computes trip from its trim for a trip temperature T_trip and the N that it converts at:

    F      = R_1 + (T_trip - 27) / gain       the fitted value that reads as T_trip
    r_trip = the r with fit(r) = F            fit falls with r over 0.4 to 1.6: bisection there
    trip   = ceil(r_trip C_27 N / N_trim)

Rounding up makes hot rise at T_trip or up to one count's worth of temperature below it. The
release count lies 1/64 above trip, 1.56 % of the period; at 110 C the period falls by 0.52 %/K, so
hot falls about 2.9 C below the trip temperature (107.1 C for a trip at 110 C on the nominal tt
part). A change of N needs a new trip. reading/arits_reading.py holds the same steps (ratio_at,
trip_count, release_count), with worked answers in its tests.

For a trip at 110 C on the nominal tt part of the model (same runs as the accuracy below;
C_27 = 2146 at N = 8): trip = 1384,
release count 1405 (they read 109.90 and 107.11 C); one count is 0.13 C there at N = 8 and 0.02 C
at N = 64 (C_27 = 17169, trip 11067, release 11239, reading 110.00 and 107.14 C).

## Accuracy

![One-point and two-point error against temperature](temp_error_two_point.png)

T_read - T from -40 to 125 C in 5 C steps at each corner's own supply, after the 27 C trim (left)
and after the two-point trim through 27 C and 100 C, both at 1.8 V (right), for the nominal part
and 20 fixed-seed mismatch samples at each of tt, ss and ff. From the real-number model, with
parameters from ngspice runs of the schematic core (PTAT core, op-amp, start-up, bias, threshold)
with the extracted comparator, ramps and latch: `signoff sim signoff/arits.toml tempmodel --corner
C -j 2` at C = tt, ss and ff on commit 37f0eb8; plotted by scripts/two_point_plot.py.

Worst |T_read - T| over -40 to 125 C (C):

| trim | tt | ss | ff |
|---|---|---|---|
| 27 C, nominal part | 0.143 | 0.428 | 0.351 |
| 27 C, 20 samples | 0.120 to 1.215 | 0.379 to 1.387 | 0.193 to 1.328 |
| 27 C and 100 C, nominal part | 0.239 | 0.254 | 0.435 |
| 27 C and 100 C, 20 samples | 0.200 to 0.313 | 0.199 to 0.557 | 0.239 to 0.567 |

The two-point trim brings the worst of the 63 parts from 1.39 to 0.57 C; the project's row is 1 C
over the samples at each corner, the goal 0.3 C, which no corner meets yet (tt: 0.31 C). It takes
out the error that goes as 1/T (the samples'), but on the nominal parts at tt and ff it is a little
worse than the gain trim alone: the line through the fit's own residuals at 27 and 100 C tilts the
fit's curvature at the cold end.

### Trip accuracy at 110 C

The error of the reading at 110 C, e = T_read - T, after each trim; a part trips at about
110 - e (C; the sample standard deviation over the 20 samples in brackets, as signoff prints
it):

| trim | tt | ss | ff |
|---|---|---|---|
| 27 C, nominal part | -0.0005 | -0.267 | +0.351 |
| 27 C, 20 samples | -0.693 to +0.934 (sd 0.392) | -0.998 to +0.704 (sd 0.408) | -0.306 to +1.246 (sd 0.378) |
| 27 C and 100 C, nominal part | -0.060 | -0.109 | -0.016 |
| 27 C and 100 C, 20 samples | -0.090 to -0.047 (sd 0.011) | -0.157 to -0.063 (sd 0.023) | -0.058 to +0.011 (sd 0.017) |

Over all 63 parts the trip error is at most 1.25 C after the gain trim (a spread of 2.24 C, -1.00
to +1.25) and at most 0.16 C after the two-point trim (a spread of 0.17 C, -0.16 to +0.01).
Beside these come the trim points' temperature error above (for d_1 = d_2 = d at 110 C: -d) and
the count's step (0.13 C at N = 8). Same runs as the plot; the tempmodel bench prints each part's
figures as tempmodel.trip_error_c and tempmodel.trip_error_two_point_c, and reading/arits_t2.py
their worst and spread over the runs.

### What was run, and what was not

- Run: the tempmodel bench at tt, ss and ff, the nominal part and 20 samples each (63 runs), on
  the schematic core with the extracted comparator, ramps and latch. The second point's timing at
  100 C and 1.8 V at ss and ff is the timing at the corner's supply plus its step to 1.8 V at 27 C
  (benches/tempmodel.py); its DC values are measured.
- Not run: the two-point trim on the osc deck (transistors, no model) and at the 40 crossings;
  the trim points' temperature error and the count's step are hand figures; the trip count against
  the controller's hot logic was not simulated here (the numbers above use the release rule
  trip + trip >> 6).
