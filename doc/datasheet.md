# ARITS temperature sensor datasheet

ARITS is a duty-cycled on-die temperature sensor for SKY130 at 1.8 V. When you raise `en`, it wakes
a two-ramp relaxation oscillator, discards four periods, counts 32 MHz clock cycles over N periods,
raises `done` and powers its analog part down again. Each ramp charges a MIM capacitor with a PTAT
current from a delta-V_EB core until it reaches the V_EB of a substrate pnp, so the period goes as
C_R R1 V_EB(T) / T and falls by 0.54 to 0.60 % per kelvin. You turn the count into a temperature with
a gain trim at 27 C and a fixed third-order fit.

Every figure in this datasheet comes from the schematic: ngspice with the kit's continuous models,
junction areas on every MOS and estimated wire loads. No block has been drawn or extracted yet, and
the real-number model that gives the temperature error is not built yet, so this datasheet
quotes no temperature accuracy. What has not been run is listed at the end.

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

### Timing of en and done

| event | time | condition |
|---|---|---|
| Analog sensor starts (internal run rises) | 2 to 3 clk32 cycles after en rises (63 to 94 ns) | en is asynchronous to clk32 |
| First rising osc edge, start of period 1 | 4.50 us (tt), 5.01 us (ss), 3.85 us (ff) after run | osc bench, start-up figure |
| Counting starts | 4 periods after the first osc edge | |
| done rises | 2 to 3 clk32 cycles after the (5 + N)th rising osc edge | run falls on the same clock edge |
| count and done held | until en falls | en low clears both asynchronously |

The conversion time from `en` rising to `done` is therefore about

t_conv = t_start + (4 + N) P + 0.2 us

where t_start is the start-up time and P the settled period. The table gives it for the three corners
of process, supply and temperature, from the periods and start-up times measured on the osc bench
(schematic, `signoff sim signoff/arits.toml osc --corner tt`, `ss` and `ff`, at the corner's own
temperature).

| N | tt, 27 C (us) | ss, -40 C, slowest (us) | ff, 125 C, fastest (us) |
|---|---|---|---|
| 4 | 65 | 114 | 32 |
| 8 | 95 | 169 | 46 |
| 64 | 517 | 931 | 239 |

One conversion of the whole sensor with its controller at tt and N = 8 (schematic,
`signoff sim signoff/arits.toml conversion --corner tt`) put the last counted osc edge 94.89 us after
`en` rose and read 1,926 counts. The osc bench's start-up and period at tt give 94.9 us and 1,926.8
counts.

### Errors

A conversion that fails ends with `count` = 16'hFFFF and `done` high. This code is never a reading.

| cause | threshold |
|---|---|
| No first osc edge after run rises | 4,096 clk32 cycles (128 us) |
| A period, discarded or counted, that is too short | 64 clk32 cycles (2 us) |
| A period that is too long | 1,024 clk32 cycles (32 us) |
| count would pass 16'hFFFE | |

The period limits are judged in steps of eight clk32 cycles, so they hold to within eight cycles.
The settled periods measured from -40 to 125 C at every corner lie between 3.46 and 13.61 us, and the
largest count (N = 64 at ss, -40 C) is about 27,900, well inside all of these limits.

## Electrical characteristics

Corners: tt is typical process at 1.80 V and 27 C; ss is slow process with high resistor and
capacitor values at 1.62 V and -40 C; ff is fast process with low resistor and capacitor values at
1.98 V and 125 C. Where a row holds another temperature or supply, the condition column says so.
Every value is from the schematic, made by the bench named in the last column at the corner of its
column; `signoff sim signoff/arits.toml BENCH --corner tt` (or `ss`, `ff`) repeats one. The table
holds the figures of the whole `signoff run signoff/arits.toml` that `.ci/run` made on commit d952b57.

| parameter | condition | limit | tt | ss | ff | unit | run |
|---|---|---|---|---|---|---|---|
| Start-up, en to the first period within 1 % of the settled period | from run rising | max 20 (stretch 8) | 4.50 | 5.01 | 3.85 | us | schematic, osc |
| First period against the settled period | | max 0.1 (project) | 0.0023 | 0.012 | 0.0058 | % | schematic, osc |
| Dead time, both edges, share of the period | | max 3 | 0.63 | 0.44 | 1.02 | % | schematic, osc |
| Supply current while running, analog sensor and controller | tt only | max 75 | 37.2 | | | uA | schematic, current |
| Supply current of the analog sensor while running | | none | 29.0 | 20.8 | 39.5 | uA | schematic, osc |
| Power-down current of the analog sensor | 125 C, supply of the corner | max 500 | 12.4 | 5.1 | 49.6 | nA | schematic, sleep |
| Period shift, vdd 1.62 to 1.98 V | 27 C | max 0.6 | 0.022 | 0.017 | 0.022 | % | schematic, supply |
| Core current shift, vdd 1.62 to 1.98 V | 27 C | max 0.15 (project) | 0.046 | 0.047 | 0.046 | % | schematic, supply |
| Phase margin of the core's op-amp loop | | min 55 | 68.0 | 80.1 | 62.7 | deg | schematic, loop |
| Count error of one conversion, N = 8 | | max 1 | 0 | 0 | 0 | LSB | schematic, conversion |
| Temperature error after trim and fit, -40 to 125 C | | max ±4 (stretch ±2) | not yet run | | | C | model, not built |
| Model period against the transistors | | max 0.5 | not yet run | | | % | model, not built |

Limits are the specification's, except the two marked "project", which come from the design review.
The start-up time is measured from the analog sensor's run input. Counted from `en` it is up to three
clk32 cycles (94 ns) longer, which leaves 2.9 us of margin on the 8 us stretch target at ss.
The running current with the controller comes from the current bench, which simulates the analog
sensor together with the controller's synthesised netlist as kit cells while counting at 32 MHz.
The count error comes from the conversion bench, which runs the analog sensor on transistors with
the controller's RTL in Icarus (through d_cosim) and compares the count with the clk32 edges between
the measured osc edges.

## Period and dead time against temperature

![Settled period against temperature](osc_period.png)

Settled period (mean of periods 6 to 9) against temperature at each process corner at its own supply,
from the schematic: `signoff sim signoff/arits.toml osc --corner tt --at temp=-40,0,27,60,90,125`,
and the same with `--corner ss` and `--corner ff`. Plotted by scripts/plots.py. These sweeps ran on
the netlists of commit c1cfacc, before the last change of the rdy timer, which moves neither the
settled period nor the dead time: the sign-off run of d952b57 gives the same figures at the three
corners.

![Dead time against temperature](osc_dead_time.png)

Dead time (both edges, as a share of the period) against temperature, from the same three runs.

| temperature (C) | P tt (us) | P ss (us) | P ff (us) | dead time tt (%) | dead time ss (%) | dead time ff (%) |
|---|---|---|---|---|---|---|
| -40 | 11.008 | 13.612 | 8.596 | 0.45 | 0.43 | 0.49 |
| 0 | 8.732 | 10.803 | 6.817 | 0.55 | 0.54 | 0.58 |
| 27 | 7.527 | 9.315 | 5.874 | 0.63 | 0.62 | 0.65 |
| 60 | 6.303 | 7.805 | 4.917 | 0.73 | 0.73 | 0.74 |
| 90 | 5.369 | 6.652 | 4.186 | 0.85 | 0.88 | 0.84 |
| 125 | 4.438 | 5.504 | 3.456 | 1.08 | 1.15 | 1.02 |

The period's sensitivity, from a cubic fit of ln P against temperature over these points, is
-0.60 %/K at -40 C, -0.54 %/K at 27 C and -0.55 %/K at 125 C, the same at all three corners to
within 0.01 %/K. At 27 C the period is 24 % longer at ss and 22 % shorter at ff than at tt, a spread
that the gain trim takes out.

The dead time is the comparator delay plus the latch and reset, summed over both edges. It stays
between 47 and 50 ns at tt (35 to 42 ns at ff, 57 to 63 ns at ss) over the whole range, so its share
of the period grows as the period falls with temperature. The largest share, 1.15 %, is at ss
process and 1.62 V at 125 C, a combination outside the three corners above, and it stays under the
3 % limit.

## Resolution against N

A reading is uncertain by ±1 count, and one count is 1/(N P f_clk32) of the reading. The table gives
this for the typical periods measured at 27 C (7.527 us) and 125 C (4.438 us), with the temperature
step it equals at the period's sensitivity there (-0.54 and -0.55 %/K). These are quantisation alone,
not accuracy.

| N | count at 27 C | 1 count at 27 C | count at 125 C | 1 count at 125 C |
|---|---|---|---|---|
| 4 | 963 | 0.104 %, 0.19 C | 568 | 0.176 %, 0.32 C |
| 8 | 1,927 | 0.052 %, 0.10 C | 1,136 | 0.088 %, 0.16 C |
| 64 | 15,414 | 0.0065 %, 0.012 C | 9,089 | 0.011 %, 0.020 C |

N = 8 keeps quantisation under 0.2 C over the range at under 100 us a conversion at 27 C. Use N = 4
where wake-up time matters most, and N = 64 only where the reading is averaged against noise, because
it costs about 0.5 ms at 27 C and 0.93 ms at ss, -40 C.

## Power-down

With `en` low, the controller is held in reset, clk32 reaches only its two clock gates, and every
analog block is in power-down: the core's mirror gate is held at vdd, its emitters and both ramps at
0 V, and the oscillator latch in its start state. The analog sensor also powers down on its own when
`done` rises, because the controller lowers run on the same clock edge, so the analog sensor draws
only leakage while you read `count`. The power-down current of the analog sensor at 125 C is 12.4 nA
(tt, 1.80 V), 5.1 nA (ss, 1.62 V) and 49.6 nA (ff, 1.98 V), against the specification's 500 nA
(schematic, sleep bench, a 20 us transient with run low, averaged over its second half).

## Not yet characterised

The following have not been run. No figure in this datasheet stands for them.

- Temperature error after the 27 C gain trim and the third-order fit, over process, supply and
  mismatch (the specification's ±4 C and the ±2 C stretch). The real-number model of the oscillator
  and its per-corner parameters are not built yet, so neither the error nor the model's agreement
  with the transistors has been computed.
- Mismatch. No mismatch figure of the whole sensor is quoted. A block-level run of the core's
  op-amp, recorded in the design notes, gives an offset above its design target, and its effect on
  the temperature error is not known yet.
- Layout and extraction. No block is drawn. The specification asks for start-up and dead time with
  the extracted core in place, and those rows are shown here on the schematic only.
- The controller's flow and timing sign-off. The self-checking bench around the model, the reset
  test for unknown outputs, and the stock OpenROAD flow (routing, DRC, antenna, setup and hold slack
  at the slow and fast corners) have not been run.
- Conversions at N other than 8 on transistors. Resolution and conversion time for N = 4 and 64 are
  computed from the osc bench's periods.
- Power-down current of the controller, and the time the analog sensor needs after a conversion to
  return to the power-down state that the start-up figures start from (the osc bench starts from every
  node at a rail after 2 us with run low).
- Noise and period jitter.
