# Controller: continuous conversions, the hot flag and the period check (draft for the datasheet)

The controller is rtl/arits_ctrl.sv, and the figures in clk32 cycles below are read from it. The
logic bench (benches/logic.py, the Icarus run of the RTL around the oscillator model, `python3
benches/logic.py`, failures = 0 and unknown_outputs = 0 at commit d5e3fcb) checks the lag of each
result after its stop edge, done's one-cycle low pulse, count and hot changing only at a result,
cont lowered and raised mid-conversion, the 4 cycles of run low after an error, hot through en low
and hot_rst_n; the time within which cont is read before a stop edge is from the RTL alone. Times in us use
the settled period P and start-up time t_start of the datasheet's "Timing of en and done"; they were
not simulated again here.

## Ports of the controller

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | clk32, the 32 MHz count clock; gated inside the controller |
| en | in | 1 | high: convert. Low: clears the controller asynchronously (run, chop, done and count at 0, clocks stopped) except hot |
| navg | in | 3 | N = 4 << navg counted periods (codes 4 to 7: 64), sampled at the start of each conversion |
| cont | in | 1 | high: conversions repeat back to back while en is high. Read at the end of each conversion |
| trip | in | 16 | the count at the trip temperature for the selected N; hot sets at a count at or under it |
| hot_rst_n | in | 1 | active low, from the host's power-on reset: sets hot asynchronously |
| osc | in | 1 | the oscillator's output, asynchronous, through a two-flop synchroniser |
| run | out | 1 | high while the analog sensor runs; low is its power-down |
| chop | out | 1 | the core op-amp's chop phase, changing after every rising osc edge; 0 when run is low |
| count | out | 16 | clk32 cycles over the last result's N periods; 16'hFFFF for an error; 0 before the first result |
| done | out | 1 | high from the first result on; low for one clk32 cycle at each later new result |
| hot | out | 1 | thermal-shutdown flag with hysteresis, in its own flop that en does not clear |

## Timing of cont, done and hot

| event | time | note |
|---|---|---|
| run rises | the third clk32 rising edge after en rises (2 to 3 cycles) | navg sampled on the same edge |
| first result, single or continuous | t_start + (4 + N) P + 2 to 3 clk32 cycles after run rises | four periods discarded |
| done rises at the first result | 2 to 3 clk32 cycles after the (5 + N)th rising osc edge | count and hot change on the same edge |
| single conversion ends (cont low at the stop edge) | run falls on the edge where the result appears | result held while en is high |
| each later result in continuous mode | N P after the one before (the stop edge of one conversion starts the next), plus or minus one clk32 cycle of the synchroniser | no periods discarded, no dead time |
| done's low pulse at a later result | exactly one clk32 cycle, from the edge 2 to 3 cycles after the stop edge | each rising edge of done is a new result |
| count and hot change | only on the edge where done falls (a later result) or rises (the first) | count may keep its value if the new result equals the last |
| cont | read at the edge that ends a conversion, as it stood at the controller's last internal clock edge before it (at most 8 clk32 cycles earlier) | one flop, no synchroniser: hold cont static, or change it away from a stop edge |
| cont falls during a conversion | that conversion completes, its result is held, run falls: the same end as a single conversion | |
| cont rises during a single conversion | the conversion goes on into continuous mode at its stop edge | |
| cont rises while a single result is held | nothing starts until en falls and rises again | the controller's clocks are stopped then |
| navg in continuous mode | read at the stop edge that starts each conversion | a change after a result applies to the conversion after the next |
| error in continuous mode | FFFF with done's one-cycle low pulse and hot set; run low for 4 clk32 cycles; then t_start + (4 + N) P + 2 to 3 cycles to the next result | the sensor is woken again from power-down |
| en falls | run, chop, done and count at 0 at once (asynchronous clear); hot holds | gated clocks stop within two clk32 cycles |
| hot after en low | holds its last value for as long as en is low | no conversion, no change |
| hot_rst_n low | hot high at once (asynchronous), whatever clk32 and the other inputs do | release with en low, or at any time: hot then stays high until a result clears it |

In clk32 cycles at the settled periods (P of about 268 cycles at tt, 27 C, and about 120 to 508
cycles over the 40 crossings of doc/crossings.md, 3.73 to 15.87 us), a continuous result at N = 4 comes about every 1,070 cycles at tt (the
logic bench's cont_results_navg_changed at 27 C reads 1,073 at N = 4, 2,146 at N = 8, 4,293 at N = 16
and 8,584 at N = 32 back to back).

Figure doc/ctrl_cont_waveform.png: a continuous run at N = 4 with trip 1000 (release 1015), from
the logic bench's case hot_trip_up_and_down (RTL in Icarus; the oscillator model with its periods
set by the bench, not the analog model), made by `scripts/ctrl_waveform.py`. The counts 1024, 1008,
1000, 992, 1008, 1016, 1008 take hot from set (after hot_rst_n) to clear, set at 1000, held at 1008,
clear at 1016; cont falls during the last conversion, which completes and powers the sensor down.

## Errors

A conversion that fails reads 16'hFFFF and sets hot. Besides the limits in "Errors" (no first osc
edge within 4,096 cycles, a period under 64 or over 1,024 cycles, count past 16'hFFFE), each counted
period is checked against a reference of its own chop phase:

- The references are taken once in a conversion: the last two discarded periods (periods 3 and 4),
  or in continuous mode the last two counted periods of the conversion before. A counted period is
  never compared with the period before it, which a slow sag could walk past step by step.
- The window is the reference plus or minus reference/32 (a shift, rounded down): a period within
  it passes, one clk32 cycle further is an error, flagged 2 to 3 clk32 cycles after the osc edge
  that ends that period.
- Periods are differences of the main count taken at the synchronised osc edges, stored in 11-bit
  registers clocked once a period through a kit clock gate, so the check adds no flop that runs on
  every clk32 cycle.

Why 1/32: it is a power of two, so the bound is a shift; at the shortest period (about 120 cycles at
ff, 125 C) it is 3 cycles, more than the plus or minus one cycle with which both the period and its
reference are read (1/64 would give 1 cycle, and good periods would read as errors); it is five
times the supply row's 0.6 % period shift; and it is narrow enough that one period off by more
than about 3 % (about 6 C at the period's 0.545 %/K) ends the conversion. The period jitter is not yet
characterised. In continuous mode the reference moves with each conversion, so a die heating by
more than about 6 C within one conversion also reads as an error, which sets hot.

## The trip count

`trip` is the count at the trip temperature for the N in use, computed by firmware from the part's
trim: with the stored count C_27 (at 27 C, N_trim) and the fit T(r), find r_trip with
T(r_trip) = T_trip, then trip = r_trip C_27 N / N_trim, rounded down. hot sets after a valid count at
or under trip (hotter reads shorter) and clears after one at or over the release count
trip + (trip >> 6), a 17-bit sum: 1/64 = 1.56 % of the period, about 2.9 C at 110 C with the period's
sensitivity of about 0.545 %/K. A count between the two leaves hot as it was. An error reading sets
hot. If navg changes, trip must change with it; trip is read at each result's clock edge, so change it
with en low or away from a result.

## What the cutoff does and does not do

hot changes only when a conversion ends. The cutoff therefore acts without firmware only in
continuous mode with en and cont held high by the host's hardware. In duty-cycled use (raise en,
wait for done, read, lower en) hot holds the last result while en is low: it keeps the power stage
off after a hot or failed reading, but a die that heats while no conversion runs is not seen until
the next one. hot_rst_n sets hot at power-up, so the power stage stays off until a first valid
reading at or over the release count shows the die cool.
