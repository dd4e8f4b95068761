# ARITS temperature sensor datasheet

ARITS is a duty-cycled on-die temperature sensor for SKY130 at 1.8 V. When you raise `en`, it wakes
a two-ramp relaxation oscillator, discards four periods, counts 32 MHz clock cycles over N periods,
raises `done` and powers its analog part down again. Each ramp charges a MIM capacitor with a PTAT
current from a delta-V_EB core until it reaches the V_EB of a substrate pnp, so the period goes as
C_R R1 V_EB(T) / T and falls by 0.54 to 0.60 % per kelvin. You turn the count into a temperature with
a gain trim at 27 C and a fixed third-order fit.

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

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| en | in | high starts a conversion. Low resets the controller and powers the analog sensor down. It must be low while vdd rises and for two clk32 cycles after, because there is no power-on reset |
| clk32 | in | 32 MHz reference clock, gated off inside the controller outside a conversion |
| navg[2:0] | in | static: N = 4 << navg periods are counted (0 to 4; codes 5 to 7 read as 64), sampled when en rises |
| osc | out | the oscillator edge, high while ramp A charges |
| count[15:0] | out | clk32 cycles over N periods, held until en falls. 16'hFFFF marks an error (see Errors) |
| done | out | high once count is valid |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| Supply, vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | | 125 | C |
| clk32 frequency | | 32 | | MHz |
| Input levels (en, clk32, navg) | | vdd CMOS | | |
| en low after vdd is within range | 2 | | | clk32 cycles |

The count is proportional to the clk32 frequency, so any error of that frequency appears in the
reading one for one. The gain trim removes a fixed frequency error but not one that drifts after trim.

## Using the sensor

1. Hold `en` low while vdd rises and for at least two clk32 cycles after it is in range.
2. Set `navg` and keep it static, then raise `en` with clk32 running.
3. Wait for `done`, then read `count`.
4. Lower `en`. This clears `count` and `done` at once and leaves the sensor in power-down.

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

### Timing of en and done

| event | time | condition |
|---|---|---|
| Analog sensor starts (internal run rises) | 2 to 3 clk32 cycles after en rises (63 to 94 ns) | en is asynchronous to clk32 |
| First rising osc edge, start of period 1 | 5.61 us (tt), 7.04 us (ss), 4.63 us (ff) after run | osc bench, start-up figure |
| Counting starts | 4 periods after the first osc edge | |
| done rises | 2 to 3 clk32 cycles after the (5 + N)th rising osc edge | run falls on the same clock edge |
| count and done held | until en falls | en low clears both asynchronously |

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

### Errors

A conversion that fails ends with `count` = 16'hFFFF and `done` high. This code is never a reading.

| cause | threshold |
|---|---|
| No first osc edge after run rises | 4,096 clk32 cycles (128 us) |
| A period, discarded or counted, that is too short | 64 clk32 cycles (2 us) |
| A period that is too long | 1,024 clk32 cycles (32 us) |
| count would pass 16'hFFFE | |

The period limits are judged in steps of eight clk32 cycles, so they hold to within eight cycles.
The settled periods measured at the three corners lie between 3.93 and 14.95 us (3.73 to 15.87 us
over all 40 crossings, doc/crossings.md, commit 2d1f0b5), and the largest count (N = 64 at ss,
-40 C) is about 30,600, well inside all of these limits. A core at a quarter or four times its current is caught
away from 27 C; near 27 C its period lies at the window's edges (about 1,016 and 64 cycles) and can
pass as a count. Such a reading lies far outside -40 to 125 C after the fit, so reject readings
outside the range in firmware.

## Electrical characteristics

Corners: tt is typical process at 1.80 V and 27 C; ss is slow process with high resistor and
capacitor values at 1.62 V and -40 C; ff is fast process with low resistor and capacitor values at
1.98 V and 125 C. Where a row holds another temperature or supply, the condition column says so.
Every value is made by the bench named in the last column at the corner of its column;
`signoff sim signoff/arits.toml BENCH --corner tt` (or `ss`, `ff`) repeats one. "extracted" means the
oscillator core simulated from its extracted layout with the rest of the analog sensor schematic;
the loop bench holds the core alone, which is schematic; "model" means the real-number model with
parameters measured on the extracted-core netlists at that corner. The table holds the figures of
the whole `signoff run signoff/arits.toml` that `.ci/run` made on commit f7637ce.

| parameter | condition | limit | tt | ss | ff | unit | run |
|---|---|---|---|---|---|---|---|
| Temperature error after the 27 C trim and the fixed fit | -40 to 125 C, supply of the corner | max 4 (stretch 2) | 0.14 | 0.43 | 0.35 | C | model, tempmodel |
| Temperature error over 20 mismatch samples | -40 to 125 C | max 4 (stretch 2; 2 at ss and ff, project) | 0.12 to 1.22 | 0.38 to 1.39 | 0.19 to 1.33 | C | model, tempmodel |
| Model period against the transistors | corner's own temperature | max 0.5 | 0.012 | 0.019 | 0.018 | % | model and extracted, agreement |
| Start-up, run to the first period within 1 % of the settled period | from run rising | max 20 (stretch 8) | 5.61 | 7.04 | 4.63 | us | extracted, osc |
| First period against the settled period | | max 0.1 (project) | 0.0112 | 0.0093 | 0.0125 | % | extracted, osc |
| Dead time, both edges, share of the period | | max 3 | 1.10 | 0.97 | 1.04 | % | extracted, osc |
| Supply current while running, analog sensor and controller | tt only | max 75 | 50.1 | | | uA | extracted, current |
| Power-down current of the analog sensor | 125 C, supply of the corner | max 500 | 11.6 | 5.6 | 36.8 | nA | extracted, sleep |
| Period shift, vdd 1.62 to 1.98 V | 27 C | max 0.6 | 0.051 | 0.060 | 0.043 | % | extracted, supply |
| Core current shift, vdd 1.62 to 1.98 V | 27 C | max 0.15 (project) | 0.047 | 0.051 | 0.045 | % | extracted, supply |
| Phase margin of the core's op-amp loop, the worse chop phase | | min 55 | 72.0 | 81.2 | 64.4 | deg | schematic, loop |
| Count error of one conversion, N = 8 | | max 1 | 0 | 0 | 0 | LSB | extracted, conversion |
| Controller setup and hold slack after the stock flow | slow and fast Liberty, 5 % derate | min 0 | 19.77, 0.113 | | | ns | routed netlist, flow |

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
schematic core with the comparator, ramps and latch extracted; tt from the CI run of commit
f7637ce, ss and ff from `signoff sim signoff/arits.toml current --corner ss` and `--corner ff` on
the same commit). The bias block sources every copy on vg, the ramp and threshold currents among
them, so the ramps and the threshold draw nothing from vdd themselves.

| block | tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|
| arits_ptat (core branches) | 3.96 | 2.86 | 5.67 |
| arits_opamp | 3.11 | 2.22 | 4.51 |
| arits_startup | 0.13 | 0.07 | 0.21 |
| arits_bias (all copies on vg) | 14.99 | 10.59 | 21.69 |
| arits_comp, A and B | 9.75, 9.75 | 7.09, 7.09 | 10.61, 10.61 |
| arits_latch | 0.02 | 0.01 | 0.05 |
| analog sensor | 41.71 | 29.94 | 53.34 |
| controller counting at 32 MHz | 8.38 | 6.75 | 13.08 |
| analog sensor and controller | 50.09 | 36.68 | 66.42 |

The analog sensor's 41.7 uA at tt is within its 45 uA design budget. The controller's 13.1 uA at
ff is over its 12 uA design budget, which is set at tt.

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
