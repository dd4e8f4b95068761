# ARITS temperature sensor datasheet

ARITS is a duty-cycled on-die temperature sensor for SKY130 at 1.8 V. When you raise `en`, it wakes
a two-ramp relaxation oscillator, discards four periods, counts 32 MHz clock cycles over N periods,
raises `done` and powers its analog part down again; with `cont` high it keeps converting back to
back. Each ramp charges a MIM capacitor with a PTAT current from a delta-V_EB core until it reaches
the V_EB of a substrate pnp, so the period goes as C_R R1 V_EB(T) / T and falls by 0.54 to 0.60 %
per kelvin. You turn the count into a temperature with a gain trim at 27 C (and optionally a second
trim point at 100 C) and a fixed third-order fit. Every counted period is checked against a
reference of its own chop phase, so a disturbed conversion reads as an error, and a
thermal-shutdown flag `hot` with hysteresis follows each result against a trip count.

Every electrical figure in this datasheet comes from ngspice with the kit's continuous models. The
oscillator core (the two comparators, the ramp capacitors with their switches, and the latch) is
drawn, and its extracted netlist (Magic, capacitance only) is what every bench simulates; the PTAT
core, op-amp, start-up, bias and threshold are schematic, with junction areas on every MOS and
estimated wire loads between the blocks. The temperature error comes from a real-number model of the
oscillator (rtl/arits_osc_model.sv) whose parameters are measured on those same netlists at the
same corner and mismatch sample, and whose period agrees with the transistors' within 0.019 %. Each
figure names its run, and whether it comes from the model, the schematic or the extracted layout.
What has not been run is listed at the end.

The block diagram is in the README, under "Block diagram".

## Ports

| port | direction | width | function |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V (1.62 to 1.98 V) |
| en | in | 1 | high: convert. Low: clears the controller asynchronously (run, chop, done and count at 0, clocks stopped) and powers the analog sensor down; `hot` holds. It must be low while vdd rises and for two clk32 cycles after, because the controller has no power-on reset of its own |
| clk32 | in | 1 | 32 MHz reference clock, gated off inside the controller outside a conversion |
| navg[2:0] | in | 3 | static: N = 4 << navg periods are counted (0 to 4; codes 5 to 7 read as 64), sampled at the start of each conversion |
| cont | in | 1 | static: high makes conversions repeat back to back while en is high (continuous mode). Read at the end of each conversion |
| trip[15:0] | in | 16 | static: the count at the trip temperature for the N in use; `hot` sets after a valid count at or under it |
| hot_rst_n | in | 1 | active low, from the host's power-on reset: sets `hot` at once. Release it while en is low |
| osc | out | 1 | the oscillator edge, high while ramp A charges |
| count[15:0] | out | 16 | clk32 cycles over the last result's N periods, held until the next result or until en falls. 16'hFFFF marks an error (see Errors); 0 before the first result |
| done | out | 1 | high from the first result on; low for exactly one clk32 cycle at each later result in continuous mode, so each rising edge is a new result |
| hot | out | 1 | thermal-shutdown flag with hysteresis, in its own flop that en does not clear (see Thermal-shutdown flag) |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| Supply, vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | | 125 | C |
| clk32 frequency | | 32 | | MHz |
| Input levels (en, clk32, navg, cont, trip, hot_rst_n) | | vdd CMOS | | |
| en low after vdd is within range | 2 | | | clk32 cycles |

The count is proportional to the clk32 frequency, so any error of that frequency appears in the
reading one for one. The gain trim removes a fixed frequency error but not one that drifts after trim.

## Using the sensor

1. Hold `en` low while vdd rises and for at least two clk32 cycles after it is in range. Tie
   `hot_rst_n` to the host's power-on reset, so that `hot` is high from power-up on.
2. Set `navg`, `trip` and `cont` and keep them static, then raise `en` with clk32 running.
3. Wait for `done`, then read `count`.
4. Lower `en`. This clears `count` and `done` at once and leaves the sensor in power-down; `hot`
   keeps its value.

With `cont` high, step 3 repeats without step 4: each rising edge of `done` is a new `count`, and
the sensor keeps converting until `en` or `cont` falls (see Continuous conversions).

The controller samples `navg` and starts the analog sensor on the third clk32 rising edge after `en`
rises. The analog sensor holds both ramps and `osc` low until its core current and V_EB have settled,
and the release of ramp A is the rising `osc` edge that starts period 1. That period is already
settled, so the four discarded periods are margin. Counting runs from the fifth rising `osc` edge to
the (5 + N)th. The controller sees `osc` through a two-flop synchroniser, so `count` is the number of
clk32 rising edges between the two synchronised edges.

### Reading the temperature

The count is N P f_clk32, so with the same N the ratio of two counts is the ratio of the periods.
Trim each part once: take a count C_27 at 27 C and 1.8 V, and store it. A later count C at the same
N gives r = C / C_27, and the temperature is

T = a0 + a1 r + a2 r^2 + a3 r^3

with the fixed coefficients of reading/fit.txt (a0 = 382.146, a1 = -579.445, a2 = 280.114,
a3 = -55.885, in C). They come from a least-squares fit of the typical model over -40 to 125 C in
5 C steps (`make fit`, which runs the tempmodel bench at tt on the present netlists; worst residual
0.143 C). If you trim at another N, scale C_27 by the ratio of the N values. `reading/arits_reading.py`
holds the same steps in Python (settled period, trim, fit, read).

### Two-point trim

The gain trim at 27 C takes out a fixed error of the period's scale, but not an error that grows
or shrinks with temperature, such as a copy's ratio error with a 1/T part. A part that is tested at
a second, hot temperature T_2 can take that out too: after the gain trim, the fitted temperature is
corrected along the line through the two trim points. The fit is the same fixed fit
(reading/fit.txt); T_2 is 100 C.

**Production test: what to measure and store.**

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
0.28 C at -40 C and 0.17 C at 125 C. The errors in "Temperature error after the two-point trim" leave this term out.

**Reading in firmware.**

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

### Timing of en and done

| event | time | condition |
|---|---|---|
| Analog sensor starts (internal run rises) | 2 to 3 clk32 cycles after en rises (63 to 94 ns) | en is asynchronous to clk32 |
| First rising osc edge, start of period 1 | 5.61 us (tt), 7.04 us (ss), 4.63 us (ff) after run | osc bench, start-up figure |
| Counting starts | 4 periods after the first osc edge | |
| done rises | 2 to 3 clk32 cycles after the (5 + N)th rising osc edge | run falls on the same clock edge |
| count and done held | until en falls, or in continuous mode until the next result | en low clears both asynchronously; hot holds |

The conversion time from `en` rising to `done` is therefore about

t_conv = t_start + (4 + N) P + 0.2 us

where t_start is the start-up time and P the settled period. The table gives it for the three corners
of process, supply and temperature, from the periods and start-up times measured on the osc bench
in the CI run of commit f7637ce (oscillator extracted, at the corner's own temperature; P 8.384,
14.946 and 3.933 us, t_start 5.61, 7.04 and 4.63 us).

| N | tt, 27 C (us) | ss, -40 C, slowest (us) | ff, 125 C, fastest (us) |
|---|---|---|---|
| 4 | 73 | 127 | 36 |
| 8 | 106 | 187 | 52 |
| 64 | 576 | 1,024 | 272 |

One conversion of the whole sensor with its controller at N = 8 (the conversion bench in the same
run) read 2,147 counts at tt, 3,826 at ss and 1,006 at ff, each equal to the clk32 edges between the
counted osc edges; the osc bench's period at tt gives 8 x 8.384 us x 32 MHz = 2,146.4.

### Continuous conversions

While `en` and `cont` are high, conversions repeat back to back with the analog sensor left
running: the osc edge that ends one conversion starts the next, so only the first conversion
discards four periods and there is no dead time between results. The figures in clk32 cycles are
read from the controller's RTL (rtl/arits_ctrl.sv); the logic bench (benches/logic.py, RTL in Icarus
around the oscillator model) checks each of them, except the time within which `cont` is read
before a stop edge, which is from the RTL alone.

| event | time | note |
|---|---|---|
| first result, single or continuous | t_start + (4 + N) P + 2 to 3 clk32 cycles after run rises | four periods discarded |
| each later result in continuous mode | N P after the one before, plus or minus one clk32 cycle of the synchroniser | no period discarded |
| `done` at a later result | low for exactly one clk32 cycle, from the edge 2 to 3 cycles after the stop edge | each rising edge of done is a new result |
| `count` and `hot` change | only on the edge where done falls (a later result) or rises (the first) | count keeps its value if the new result equals the last |
| `cont` | read at the edge that ends a conversion, as it stood at the controller's last internal clock edge before it (at most 8 clk32 cycles earlier) | one flop, no synchroniser: hold cont static, or change it away from a stop edge |
| `cont` falls during a conversion | that conversion completes, its result is held, run falls | the end of a single conversion |
| `cont` rises during a single conversion | the conversion goes on into continuous mode at its stop edge | |
| `cont` rises while a single result is held | nothing starts until en falls and rises again | the controller's clocks are stopped then |
| `navg` in continuous mode | read at the stop edge that starts each conversion | a change after a result applies from the conversion after the next |
| an error in continuous mode | 16'hFFFF with done's one-cycle low pulse and hot set; run low for 4 clk32 cycles; then t_start + (4 + N) P + 2 to 3 cycles to the next result | the analog sensor is woken again from power-down |

At tt, 27 C, a continuous result comes every 1,073 clk32 cycles at N = 4 (33.5 us) and every 2,146 at
N = 8: the logic bench's case cont_results_navg_changed reads 2,146, 1,073, 4,293, 1,073, 8,584 and
8,585 back to back as navg changes, each equal to the clk32 edges between its own osc edges. On the
whole sensor (analog on transistors with the oscillator core extracted, the controller's RTL through
d_cosim), the conversion_cont deck at tt reads two results in a row, 2,147 and 2,146, each equal to
the clk32 edges between its own osc edges (5 to 13 and 13 to 21): 0 LSB (CI run of commit 7e24638).

![A continuous run with the hot flag](ctrl_cont_waveform.png)

A continuous run at N = 4 with trip = 1000 (release 1015), from the logic bench's case
hot_trip_up_and_down (the RTL in Icarus; the oscillator model with its periods set by the bench),
plotted by scripts/ctrl_waveform.py. The counts 1024, 1008, 1000, 992, 1008, 1016 and 1008 take hot
from set (after hot_rst_n) to clear, set at 1000, held at 1008, clear at 1016; cont falls during the
last conversion, which completes and powers the sensor down.

### Errors

A conversion that fails ends with `count` = 16'hFFFF and `done` high, and sets `hot`. This code is
never a reading.

| cause | threshold |
|---|---|
| No first osc edge after run rises | 4,096 clk32 cycles (128 us), judged in steps of 8 |
| A period, discarded or counted, that is too short | under 64 clk32 cycles (2 us), judged at the osc edge |
| A period that is too long | 1,024 clk32 cycles (32 us), judged in steps of 8 |
| A counted period outside the window of its chop phase's reference | reference +- reference/32 |
| count would pass 16'hFFFE | |

The settled periods measured at the three corners lie between 3.93 and 14.95 us (3.73 to 15.87 us
over all 40 crossings, doc/crossings.md, commit 2d1f0b5), and the largest count (N = 64 at ss,
-40 C) is about 30,600, well inside the fixed limits. A core at a quarter or four times its current
is caught away from 27 C; near 27 C its period lies at the limits (about 1,016 and 64 cycles) and
can pass as a count, since it is steady and so within its own window. Such a reading lies far
outside -40 to 125 C after the fit, so reject readings outside the range in firmware.

**The period window.** Each counted period is compared with a reference of its own chop phase, taken
once in a conversion: the last two discarded periods (periods 3 and 4), or in continuous mode the
last two counted periods of the conversion before. A counted period is never compared with the
period before it, which a slow sag would walk past step by step. The window is the reference plus or
minus reference/32 (a shift, rounded down); one clk32 cycle further is an error, flagged 2 to 3
clk32 cycles after the osc edge that ends that period. The window is 1/32 because:

- a power of two makes the bound a shift;
- at the shortest period (about 120 cycles at ff, 125 C) it is 3 cycles, more than the plus or
  minus one cycle with which the period and its reference are each read (1/64 would give 1 cycle,
  and good periods would read as errors);
- it is five times the supply row's 0.6 % period shift, and 52 times the largest period shift
  measured from 1.62 to 1.98 V (0.060 %, supply bench);
- one period off by more than about 3 % (about 6 C at the period's 0.545 %/K) ends the conversion.

The period's jitter is not characterised. In continuous mode the reference moves with each
conversion, so a die heating by more than about 6 C within one conversion also reads as an error,
which sets hot. Each period is the difference of the main count taken at the synchronised osc
edges, stored in 11-bit registers clocked once a period through a kit clock gate, so the check adds
no flop that runs on every clk32 cycle.

**A supply dip.** On the whole sensor at tt (the conversion_dip deck: N = 8, the analog sensor's vdd
down for 2 us from 60 us with 20 ns edges, in the third counted period; the controller on its own
1.8 V), a dip to 1.0 V stretches that period by 20.8 % (324.1 against 268.3 clk32 cycles) and the
conversion ends with done and 16'hFFFF at that period's closing edge; a dip to 1.3 V moves it by
-0.10 % and the count reads 2,147, equal to the clk32 edges between its osc edges (0 LSB; CI run of
commit 7e24638; the periods from the same decks run again with the osc waveform written out).

## Thermal-shutdown flag

`hot` is meant to turn the power stage off without waiting for firmware. It has hysteresis, from the
static trip count `trip` and a release count above it:

- `hot` rises after a valid conversion whose count is at or under `trip` (hotter reads shorter);
- it falls only after a valid conversion whose count is at or over the release count,
  trip + (trip >> 6), a 17-bit sum: 1/64 = 1.56 % of the period, about 2.9 C at 110 C with the
  period's sensitivity of about 0.545 %/K;
- a count between the two leaves it as it was;
- it rises on an error reading (16'hFFFF), so a stopped, wrong-speed or disturbed oscillator turns
  the power stage off;
- it lives in its own flop that `en` does not clear, so it holds through sleep and the hysteresis
  acts in duty-cycled use;
- `hot_rst_n` low sets it at once, whatever clk32 and the other inputs do, so the power stage
  stays off from power-up until a first valid reading at or over the release count shows the die
  cool. Release `hot_rst_n` while `en` is low, as a power-on reset is: its release is not timed
  against clk32 during a conversion.

**What the cutoff does and does not do.** `hot` changes only when a conversion ends. The cutoff
therefore acts without firmware only in continuous mode, with `en` and `cont` held high by the
host's hardware. In duty-cycled use (raise en, wait for done, read, lower en) `hot` holds the last
result while en is low: it keeps the power stage off after a hot or failed reading, but a die that
heats while no conversion runs is not seen until the next conversion.

**The trip count.** Firmware computes trip from its trim (one-point or two-point, see Two-point
trim) for a trip temperature T_trip and the N that it converts at:

    F      = R_1 + (T_trip - 27) / gain       the fitted value that reads as T_trip
    r_trip = the r with fit(r) = F            fit falls with r over 0.4 to 1.6: bisection there
    trip   = ceil(r_trip C_27 N / N_trim)

Rounding up makes hot rise at T_trip or up to one count's worth of temperature below it. The
release count lies 1/64 above trip, 1.56 % of the period; at 110 C the period falls by about 0.54 %/K, so
hot falls about 2.9 C below the trip temperature (107.1 C for a trip at 110 C on the nominal tt
part). A change of N needs a new trip. reading/arits_reading.py holds the same steps (ratio_at,
trip_count, release_count), with worked answers in its tests.

For a trip at 110 C on the nominal tt part of the model (same runs as the accuracy below;
C_27 = 2146 at N = 8): trip = 1384, release count 1405 (they read 109.90 and 107.11 C); one count is 0.13 C there at N = 8 and 0.02 C
at N = 64 (C_27 = 17169, trip 11067, release 11239, reading 110.00 and 107.14 C).

The logic bench checks: the trip crossed upward and back down through the hysteresis, a count
exactly at trip and one over, exactly at the release count and one under, an error reading while
hot and while cool, hot held through en low and between conversions, hot_rst_n at power-up with
every other input unknown, and the wake after an error in continuous mode.

## Electrical characteristics

Corners: tt is typical process at 1.80 V and 27 C; ss is slow process with high resistor and
capacitor values at 1.62 V and -40 C; ff is fast process with low resistor and capacitor values at
1.98 V and 125 C. Where a row holds another temperature or supply, the condition column says so.
Every value is made by the bench named in the last column at the corner of its column;
`signoff sim signoff/arits.toml BENCH --corner tt` (or `ss`, `ff`) repeats one. "extracted" means the
oscillator core simulated from its extracted layout with the rest of the analog sensor schematic;
the loop bench holds the core alone, which is schematic; "model" means the real-number model with
parameters measured on the extracted-core netlists at that corner. The table holds the figures of
the whole `signoff run signoff/arits.toml` that `.ci/run` made on commit 7e24638.

| parameter | condition | limit | tt | ss | ff | unit | run |
|---|---|---|---|---|---|---|---|
| Temperature error after the 27 C trim and the fixed fit | -40 to 125 C, supply of the corner | max 4 (stretch 2) | 0.14 | 0.43 | 0.35 | C | model, tempmodel |
| Temperature error over 20 mismatch samples | -40 to 125 C | max 4 (stretch 2; 2 at ss and ff, project) | 0.12 to 1.22 | 0.38 to 1.39 | 0.19 to 1.33 | C | model, tempmodel |
| Temperature error after the two-point trim (27 and 100 C), 20 samples | -40 to 125 C | max 1 (project; goal 0.3) | 0.20 to 0.31 | 0.20 to 0.56 | 0.24 to 0.57 | C | model, tempmodel |
| Model period against the transistors | corner's own temperature | max 0.5 | 0.012 | 0.019 | 0.018 | % | model and extracted, agreement |
| Start-up, run to the first period within 1 % of the settled period | from run rising | max 20 (stretch 8) | 5.61 | 7.04 | 4.63 | us | extracted, osc |
| First period against the settled period | | max 0.1 (project) | 0.0112 | 0.0093 | 0.0125 | % | extracted, osc |
| Dead time, both edges, share of the period | | max 3 | 1.10 | 0.97 | 1.04 | % | extracted, osc |
| Supply current while running, analog sensor and controller | tt only | max 75 | 53.0 | | | uA | extracted, current |
| Controller's current while counting at 32 MHz | tt only | max 12 (project) | 11.285 | | | uA | synthesised cells, current |
| Power-down current of the analog sensor | 125 C, supply of the corner | max 500 | 11.6 | 5.6 | 36.8 | nA | extracted, sleep |
| Period shift, vdd 1.62 to 1.98 V | 27 C | max 0.6 | 0.051 | 0.060 | 0.043 | % | extracted, supply |
| Core current shift, vdd 1.62 to 1.98 V | 27 C | max 0.15 (project) | 0.047 | 0.051 | 0.045 | % | extracted, supply |
| Phase margin of the core's op-amp loop, the worse chop phase | | min 55 | 72.0 | 81.2 | 64.4 | deg | schematic, loop |
| Count error of one conversion, N = 8 | | max 1 | 0 | 0 | 0 | LSB | extracted, conversion |
| Count error of two continuous conversions in a row, N = 8, the worse | tt only | max 1 (project) | 0 | | | LSB | extracted, conversion_cont |
| Analog supply dipped to 1.0 V for 2 us in the count | tt only | error code (project) | 16'hFFFF | | | | extracted, conversion_dip |
| Analog supply dipped to 1.3 V for 2 us in the count: count error | tt only | max 1 (project) | 0 | | | LSB | extracted, conversion_dip |
| Controller setup and hold slack after the stock flow | slow and fast Liberty, 5 % derate | min 0 | 16.89, 0.108 | | | ns | routed netlist, flow |

Limits are the specification's, except those marked "project", which come from the design review.
The start-up time is measured from the analog sensor's run input. Counted from `en` it is up to
three clk32 cycles (94 ns) longer, which leaves 0.86 us of margin on the 8 us stretch target at ss,
the slowest of the three. Over all 40 crossings of process, supply, temperature and passives the
start-up stays between 4.12 and 7.58 us, the first period within 0.0135 %, the dead time under
2.24 % and the phase margin above 62.3 deg in both chop phases (doc/crossings.md, commit 2d1f0b5).
The running current with the controller comes from the current bench, which simulates the analog
sensor together with the controller's synthesised netlist as kit cells while counting at 32 MHz.
The count error comes from the conversion bench, which runs the analog sensor on transistors with
the controller's RTL in Icarus (through d_cosim) and compares the count with the clk32 edges between
the measured osc edges. The routed controller has no routing DRC or antenna violation (flow bench).

## Temperature error

![Temperature error against temperature](temp_error.png)

The reading's error after the 27 C gain trim and the fixed fit, T_read - T, from -40 to 125 C in
5 C steps at each corner's own supply, and for the 20 fixed-seed mismatch samples at tt (grey).
From the tempmodel runs of the CI run of commit f7637ce (build/signoff/arits/spec/tempmodel),
plotted by scripts/model_plots.py.

For each corner and sample, the tempmodel bench measures the ramp currents and V_EB in a DC sweep
over temperature in each chop phase, and the ramps' capacitance, current fall, pedestal, the
comparators' offset and delay at -40, 27 and 125 C, all on one netlist of the whole analog sensor,
so every block shares one mismatch draw. It interpolates the timing over temperature, runs the
model at every 5 C and at 27 C, 1.8 V for the trim, and reads each period through the fit.

| corner | error | supply | op-amp offset | comparator offset and delay | pedestal | left: curvature and passives |
|---|---|---|---|---|---|---|
| tt | 0.14 | 0.07 | 0.12 | 0.69 | 0.30 | 0.45 |
| ss | 0.43 | 0.13 | 0.19 | 0.99 | 0.31 | 0.57 |
| ff | 0.35 | 0.02 | 0.11 | 0.29 | 0.29 | 0.34 |
| ss with low R and C, 1.62 V | 0.92 | | | | | |
| ff with high R and C, 1.98 V | 0.85 | | | | | |

Each part is the worst change of the reading over the range when that part alone is taken out of
the model (C, same run). The parts overlap and partly cancel, so they do not add up to the error.
The two crossings, from signoff/arits_crossings.toml in the same CI run, pair the resistors against
the devices the other way round from the locked corners; over all 20 pairings of process, passives
and supply the error is at most 0.94 C (doc/crossings.md, commit 2d1f0b5).

Over the 20 samples the error is 0.12 to 1.22 C at tt, 0.38 to 1.39 C at ss and 0.19 to 1.33 C at
ff; every sample meets the 2 C stretch, and the worst is sample 9 at every corner. Its error sits
in the mismatch of the core's mirror pair and of the ramp copies (a ratio error with a 1/T part,
which the trim at 27 C leaves in), which the larger mirror units (W 4 L 8) halved against the W 2
L 4 units before (doc/design-notes.md, The copies' ratio: 1.91 to 1.22 C at sample 9). Over the
samples the op-amp's part reaches 0.66 C at tt (0.84 at ss, 0.50 at ff) and the comparators' part
0.82 C (1.13, 0.38).

## Temperature error after the two-point trim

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

### What was run for these figures, and what was not

- Run: the tempmodel bench at tt, ss and ff, the nominal part and 20 samples each (63 runs), on
  the schematic core with the extracted comparator, ramps and latch. The second point's timing at
  100 C and 1.8 V at ss and ff is the timing at the corner's supply plus its step to 1.8 V at 27 C
  (benches/tempmodel.py); its DC values are measured.
- Not run: the two-point trim on the osc deck (transistors, no model) and at the 40 crossings;
  the trim points' temperature error and the count's step are hand figures; the trip count against
  the controller's hot logic was not simulated here (the numbers above use the release rule
  trip + trip >> 6).

## Period and dead time against temperature

![Settled period against temperature](osc_period.png)

Settled period (mean of periods 6 to 9) against temperature at each process corner at its own supply,
with the oscillator core extracted: `signoff sim signoff/arits.toml osc --corner tt --samples 0 --at
temp=-40,0,27,60,90,125 -j 2`, and the same with `--corner ss` and `--corner ff`, on commit f7637ce.
Plotted by scripts/plots.py.

![Dead time against temperature](osc_dead_time.png)

Dead time (both edges, as a share of the period) against temperature, from the same three runs.

| temperature (C) | P tt (us) | P ss (us) | P ff (us) | dead time tt (%) | dead time ss (%) | dead time ff (%) |
|---|---|---|---|---|---|---|
| -40 | 12.205 | 14.946 | 9.649 | 0.98 | 0.97 | 1.01 |
| 0 | 9.707 | 11.887 | 7.675 | 1.05 | 1.02 | 1.08 |
| 27 | 8.385 | 10.268 | 6.628 | 1.10 | 1.10 | 1.09 |
| 60 | 7.042 | 8.625 | 5.565 | 1.13 | 1.17 | 1.06 |
| 90 | 6.014 | 7.369 | 4.750 | 1.17 | 1.27 | 1.07 |
| 125 | 4.986 | 6.114 | 3.933 | 1.32 | 1.50 | 1.04 |

The period's sensitivity, from a cubic fit of ln P against temperature over these points, is
-0.60 %/K at -40 C, -0.53 to -0.54 %/K at 27 C and -0.54 to -0.55 %/K at 125 C, the same at all
three corners to within 0.01 %/K. At 27 C the period is 22 % longer at ss and 21 % shorter at ff
than at tt, a spread that the gain trim takes out. The extracted periods read longer than the
schematic's, because Magic's extraction adds metal4-to-metal3 capacitance under each MIM unit that
the capacitor's top plate shields in silicon; the trim takes that out too.

The dead time is the comparator delay plus the latch and reset, summed over both edges, timed from
where each ramp's straight line reaches V_EB. Its share of the period grows as the period falls with
temperature at tt and ss; at ff it stays within 1.01 to 1.09 % (no run here separates why). The
largest share over the 40 crossings, 2.24 %, is at ss process, low R and C, 1.62 V and 125 C
(commit 2d1f0b5), under the 3 % limit.

## Start-up

![Start-up at tt](startup.png)

The analog sensor waking at tt, 27 C, 1.8 V with the oscillator core extracted: run rises at 2 us
through 1 kOhm with a 1 ns edge, V_EB settles within about 1.5 us, and rdy releases ramp A 5.6 us
after run, the first rising osc edge. Both ramps rise from their reset to V_EB and hand over at
once, so the first period is already within 0.012 % of the settled one. From the waveform that the
osc bench wrote in the CI run of commit f7637ce, plotted by scripts/model_plots.py.

## Resolution against N

A reading is uncertain by ±1 count, and one count is 1/(N P f_clk32) of the reading. The table gives
this for the typical periods measured at 27 C (8.385 us) and 125 C (4.986 us) in the sweep above,
with the temperature step it equals at the period's sensitivity there (-0.535 and -0.546 %/K).
These are quantisation alone, not accuracy.

| N | count at 27 C | 1 count at 27 C | count at 125 C | 1 count at 125 C |
|---|---|---|---|---|
| 4 | 1,073 | 0.093 %, 0.17 C | 638 | 0.157 %, 0.29 C |
| 8 | 2,146 | 0.047 %, 0.09 C | 1,276 | 0.078 %, 0.14 C |
| 64 | 17,171 | 0.0058 %, 0.011 C | 10,211 | 0.0098 %, 0.018 C |

N = 8 keeps quantisation under 0.15 C over the range at about 106 us a conversion at 27 C. Use N = 4
where wake-up time matters most, and N = 64 only where the reading is averaged against noise, because
it costs about 0.58 ms at 27 C and 1.02 ms at ss, -40 C.

## Drawn cells

The oscillator core is drawn in Magic from the kit's own devices, one script a cell in layout/.
Each cell passes DRC with zero errors in Magic and KLayout and matches its schematic in LVS, and each
has a row of its own, read from the extracted layout in the CI run of commit f7637ce.

| cell | size | row | tt | ss | ff |
|---|---|---|---|---|---|
| arits_comp | 84.8 x 54.9 um | delay from the ramp's crossing of V_EB, share of the period (max 0.6 %) | 0.372 % | 0.302 % | 0.356 % |
| arits_ramp | 212.0 x 131.05 um | the two ramps' times to V_EB on equal currents (max 0.05 %) | 0.028 % | 0.025 % | 0.033 % |
| arits_latch | 41.2 x 18.5 um | set to the release of the other ramp (max 5.1 ns) | 0.87 ns | 1.33 ns | 0.70 ns |

![arits_comp](layout_arits_comp.png)

The comparator: the input pair as D M1 M2 M2 M1 D, each W 25 L 2.4 as two fingers, and its PMOS
mirror the same way (W 2 L 4 a finger), with a p-tap guard ring round the NMOS and an n-well ring round the PMOS.

![arits_ramp](layout_arits_ramp.png)

The ramps: four MIM units each for C_A and C_B in rows A A B B over B B A A, so both share one
centroid, inside a ring of sixteen dummy units with both plates on vss; the two top-plate buses run
in a channel between the rows with a vss shield between them, and each reset switch sits beside its
own capacitor.

![arits_latch](layout_arits_latch.png)

The latch: sixteen gate columns over a routing channel, with the set_a and set_b halves mirrored.

## Supply current by block

Each block's supply current while running, averaged over settled periods 6 to 9 (current bench,
schematic core with the comparator, ramps and latch extracted, the controller's synthesised netlist
as kit cells counting at 32 MHz; tt from the CI run of commit 7e24638, ss and ff from
`signoff sim signoff/arits.toml current --corner ss` and `--corner ff` on commit 9960a6e, the same
circuit). The bias block sources every copy on vg, the ramp and threshold currents among them, so
the ramps and the threshold draw nothing from vdd themselves.

| block | tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|
| arits_ptat (core branches) | 3.96 | 2.86 | 5.67 |
| arits_opamp | 3.11 | 2.22 | 4.51 |
| arits_startup | 0.13 | 0.07 | 0.21 |
| arits_bias (all copies on vg) | 14.99 | 10.59 | 21.69 |
| arits_comp, A and B | 9.75, 9.75 | 7.09, 7.09 | 10.61, 10.61 |
| arits_latch | 0.02 | 0.01 | 0.05 |
| analog sensor | 41.71 | 29.94 | 53.34 |
| controller counting at 32 MHz | 11.285 | 9.21 | 17.25 |
| analog sensor and controller | 53.00 | 39.14 | 70.59 |

The analog sensor's 41.7 uA at tt is within its 45 uA design budget, and the controller's 11.285 uA
within its 12 uA at tt (a project row). The controller with continuous mode, the hot flag and the
period check draws 2.9 uA more than the single-conversion controller at tt (8.38 uA, CI run of
commit f7637ce), 2.5 uA more at ss (6.75) and 4.2 uA more at ff (13.08). At ff (1.98 V, 125 C) it
draws 17.25 uA, over the 12 uA budget, which is set at tt; the running current is specified at tt
only. The bench's window of eight clk32 cycles holds no osc edge, so the period stores' one clock
edge a period is not in these figures (about 0.1 uA, estimated, not simulated).

## Power-down

With `en` low, the controller is held in reset, clk32 reaches only its two clock gates, and every
analog block is in power-down: the core's mirror gate is held at vdd, its emitters and both ramps at
0 V, and the oscillator latch in its start state. The analog sensor also powers down on its own when
`done` rises, because the controller lowers run on the same clock edge, so the analog sensor draws
only leakage while you read `count`. The power-down current of the analog sensor at 125 C is 11.6 nA
(tt, 1.80 V), 5.6 nA (ss, 1.62 V) and 36.8 nA (ff, 1.98 V), against the specification's 500 nA
(sleep bench, a 20 us transient with run low, averaged over its second half, CI run of f7637ce).

## Not yet characterised

The following have not been run. No figure in this datasheet stands for them.

- Temperature error on transistors. The error comes from the real-number model, with parameters
  measured on the transistors at -40, 27 and 125 C (timing) and every 5 C (DC); the model's period
  agrees with the osc deck within 0.019 % at the three corners, but a full sweep of the whole
  sensor over temperature on transistors was not run.
- Layout of the PTAT core, op-amp, start-up, bias and threshold. Only the oscillator core is drawn;
  the rest is simulated from its schematic. The op-amp's and mirrors' mismatch in a drawn core is
  therefore not known.
- Conversions at N other than 8 on transistors. Resolution and conversion time for N = 4 and 64 are
  computed from the osc bench's periods; the logic bench runs every navg code through the model.
- Power-down current of the controller, and the time the analog sensor needs after a conversion to
  return to the power-down state that the start-up figures start from (the osc bench starts from every
  node at a rail after 2 us with run low).
- Gate-level simulation of the routed controller; the flow bench times it with OpenSTA only.
- Noise and period jitter.
- The supply dip and continuous conversions at ss, ff and the crossings: both decks run at tt only
  (at ss the dip at 60 us falls in the discarded periods, at ff after the conversion has ended, and
  the continuous deck's 230 us run holds two results at tt only). The period window's margin over
  the jitter is therefore known only from its size (3 cycles at the shortest period), not measured.
- The two-point trim on transistors: its figures come from the model; the osc deck was not read at
  a second trim point, nor at the 40 crossings.
- The trip count against the controller on transistors: the logic bench checks hot against counts
  at each threshold through the model; no deck runs a conversion near a trip count.
