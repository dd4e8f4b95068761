# ARITS: duty-cycled on-die temperature sensor for SKY130

ARITS is an on-die temperature sensor IP for a SKY130 power-management IC at 1.8 V (1.62 to 1.98 V).
On `en` it wakes a two-ramp relaxation oscillator whose period tracks absolute temperature, discards
four periods, counts 32 MHz reference cycles over N = 4 to 64 periods, raises `done` and powers down,
or with `cont` high keeps converting back to back. A thermal-shutdown flag `hot` with hysteresis
follows each result against a trip count, and every counted period is checked against a reference
of its own chop phase, so a disturbed conversion reads as an error, which sets `hot`.
The oscillator's threshold is the V_EB of a substrate pnp, and its ramps charge from a PTAT current
made by a delta-V_EB core, so the period goes as C_R R1 V_EB(T) / T. Firmware polls the sensor before
raising load current, so its wake-up time and sleep current are specified beside its accuracy.

## Block diagram

```
 en, cont ─┐       ┌─────────────────────────── arits_analog (transistors) ───────────────────────────┐
 navg[2:0]─┤       │ arits_startup ─sinks vg─► arits_ptat  Q1 x1 : Q2 x8 (pnp_05v5), R1 (res_high_po)│
 trip[15:0]┤       │        │                    │               │                                   │
 hot_rst_n─┤       │        │                    │               │                                   │
 clk32 ────┤       │        ▲ kb, kg             ▲ va, vb        │ vg, vc (cascoded PMOS mirror)       │
           ▼       │        └────────────── arits_opamp ◄────────┘                                     │
     arits_ctrl ─run─► arits_latch ─pd─► (every block)  arits_bias: PTAT copies, vc, rdy timer       │
     (SystemVerilog)│   ▲ set_a, set_b   │ rst_a, rst_b       │ ith       │ ia, ib       │ icmpa, icmpb │
      ▲   │count    │   │                ▼                    ▼           ▼              ▼              │
      │   │done,hot │   │           arits_ramp ◄──────── arits_vbe   (C_A, C_B,     arits_comp x2     │
      │   ▼         │   │           ramp_a, ramp_b       Q3 → veb ──► reset sw)  ─► ramp vs veb       │
      └──── osc ◄───┼───┴──────────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below are the whole `.ci/run` on a fresh clone of commit 7e24638, with the shared
folder beside it, CI=true and an empty HOME
(signoff 1.6c): `signoff run` on each configuration in `signoff/`, every one of which ends SIGNOFF
PASS, with signoff/pending empty. The run took 19 min 24 s on 8 cores, 7,859 CPU-s in all (builds,
tests, simulations, layout checks and the OpenROAD flow). Later commits change documents only.
The comparator, the ramps and the latch are simulated from their extracted layouts (Magic,
capacitance only) wherever they are instantiated; the core (op-amp, PTAT pair, start-up, bias and
threshold) is schematic. The temperature error and the model's agreement come from the real-number
model, whose parameters the tempmodel and agreement benches take from those netlists at the same
corner and sample. Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V,
125 C, low R and C); the sleep row runs each process at 125 C and the supply rows at 27 C.

| row | limit | tt | ss | ff | from | status |
|---|---|---|---|---|---|---|
| osc.startup_us, run to the first settled period | <= 20 us (stretch 8) | 5.61 | 7.04 | 4.63 | core schematic, oscillator extracted | met, stretch met |
| osc.dead_time_pct | <= 3 % | 1.10 | 0.97 | 1.04 | as above | met |
| osc.first_period_error_pct (project row) | <= 0.1 % | 0.0112 | 0.0093 | 0.0125 | as above | met |
| osc.startup_sn_max_mv, start-up's sense node while running (project row) | <= 200 mV | 17.1 | 9.8 | 25.0 | as above | met |
| current.idd_run_ua, analog plus controller at 32 MHz | <= 75 uA | 53.00 | | | as above; controller as kit cells | met |
| current.idd_ctrl_ua, the controller counting at 32 MHz (project row) | <= 12 uA | 11.285 | | | controller as kit cells on transistors | met |
| sleep.idd_off_na at 125 C | <= 500 nA | 11.6 | 5.6 | 36.8 | as above | met |
| supply.period_shift_pct, 1.62 to 1.98 V at 27 C | <= 0.6 % | 0.051 | 0.060 | 0.043 | as above | met |
| supply.iptat_shift_pct (project row) | <= 0.15 % | 0.047 | 0.051 | 0.045 | as above | met |
| loop.phase_margin_deg, the worse chop phase | >= 55 deg | 72.0 | 81.2 | 64.4 | schematic (core only) | met |
| loop.startup_sn_mv, sense node at the running DC point (project row) | <= 200 mV | 17.0 | 9.8 | 25.0 | as above | met |
| loop.startup_leak_ppm, start-up's current into vg (project row) | <= 500 ppm | 0.42 | 0.40 | 3.82 | as above | met |
| conversion.count_error_lsb (conversion_tt and conversion; count) | <= 1 LSB | 0 (2147) | 0 (3826) | 0 (1006) | as osc; controller RTL | met |
| conversion_cont.count_error_lsb, two continuous results, the worse (project row) | <= 1 LSB | 0 (2147, 2146) | | | as above | met |
| conversion_dip.error_code, analog vdd to 1.0 V for 2 us in the count (project row) | error code | 16'hFFFF | | | as above | met |
| conversion_dip.count_error_lsb, analog vdd to 1.3 V for 2 us (project row) | <= 1 LSB | 0 (2147) | | | as above | met |
| tempmodel.error_c, after the 27 C trim and the fixed fit | <= 4 C (stretch 2) | 0.14 | 0.43 | 0.35 | model, parameters from the osc netlists | met, stretch met |
| tempmodel.error_c, 20 mismatch samples at tt | <= 4 C (stretch 2) | 0.12 to 1.22 | | | as above | met, stretch met |
| tempmodel.error_c, 20 samples at ss and ff (project row) | <= 2 C | | 0.38 to 1.39 | 0.19 to 1.33 | as above | met |
| tempmodel.error_two_point_c, trim at 27 and 100 C, 20 samples (project row; goal 0.3 C) | <= 1 C | 0.20 to 0.31 | 0.20 to 0.56 | 0.24 to 0.57 | as above | met; goal not met |
| agreement.period_error_pct, model against the osc deck | <= 0.5 % | 0.012 | 0.019 | 0.018 | model and core schematic, oscillator extracted | met |
| osc.startup_us, 10 mismatch samples at tt (project row) | <= 20 us | 5.08 to 6.12 | | | as osc | met |
| osc.first_period_error_pct, 10 samples at tt (project row) | <= 0.1 % | 0.0014 to 0.0194 | | | as osc | met |
| osc.startup_sn_max_mv, 10 samples at tt (project row) | <= 200 mV | 16.7 to 18.6 | | | as osc | met |
| loop.phase_margin_deg, 20 samples at tt (project row) | >= 55 deg | 70.8 to 72.4 | | | schematic | met |
| loop.startup_sn_mv and startup_leak_ppm, 20 samples at tt (project rows) | <= 200 mV, <= 500 ppm | 15.9 to 18.4, 0.40 to 0.45 | | | schematic | met |
| logic.failures, logic.unknown_outputs | 0, 0 | 0, 0 | | | controller RTL and the model in Icarus | met |
| flow.setup_slack_ns, flow.hold_slack_ns (slow and fast, 5 % derate) | >= 0, >= 0 | 16.89, 0.108 | | | routed controller, OpenROAD flow | met |
| flow.violations (routing DRC and antenna) | 0 | 0 | | | as above | met |

The error split at the three corners, each part the worst change in the reading over -40 to 125 C
when that part is taken out of the model (tempmodel bench, same run):

| corner | error | supply | op-amp offset | comparator offset and delay | pedestal | left: curvature and passives |
|---|---|---|---|---|---|---|
| tt | 0.14 | 0.07 | 0.12 | 0.69 | 0.30 | 0.45 |
| ss | 0.43 | 0.13 | 0.19 | 0.99 | 0.31 | 0.57 |
| ff | 0.35 | 0.02 | 0.11 | 0.29 | 0.29 | 0.34 |

The parts overlap and partly cancel, so they do not add up to the error. The worst of the 20
samples is sample 9 at every corner; the design notes split it by block (doc/design-notes.md, The
copies' ratio: `make split`, 1.91 C before the larger units and 1.22 C after, at tt).

The crossings configuration (signoff/arits_crossings.toml, same netlists) holds the osc, loop, veb
and tempmodel rows at the five crossings where a circuit failed or where the passives oppose the
devices. It ends SIGNOFF PASS:

| corner | process, vdd, temp, R and C | start-up (us) | first period (%) | dead time (%) | phase margin (deg) | sense node (mV) | temperature error (C) |
|---|---|---|---|---|---|---|---|
| ss_hot_low_high_vdd | ss, 1.98 V, 125 C, low | 4.61 | 0.0110 | 2.14 | 64.1 | 19.9 | |
| ff_cold_high | ff, 1.98 V, -40 C, high | 6.61 | 0.0110 | 0.58 | 81.7 | 40.2 | 0.85 |
| fs_hot_low | fs, 1.62 V, 125 C, low | 4.64 | 0.0125 | 1.30 | 62.3 | 12.1 | |
| fs_hot_high | fs, 1.62 V, 125 C, high | 7.43 | 0.0109 | 0.51 | 77.1 | 14.8 | |
| ss_cold_low | ss, 1.62 V, -40 C, low | 4.56 | 0.0110 | 1.33 | 65.0 | 8.0 | 0.92 |

The veb detector reads 65.5 % of its trip at ss_hot_low_high_vdd (row 93 %). All 40 crossings of
the osc and loop benches (`make crossings`, outside CI) are in doc/crossings.md: at commit 2d1f0b5
every figure has a value, start-up 4.12 to 7.58 us, dead time at most 2.24 %, phase margin at least
62.3 deg in both chop phases.

The drawn cells, each in its own configuration of kind analog (zero DRC errors in Magic and KLayout,
LVS match, capacitance extraction), all SIGNOFF PASS, from the extracted layout:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| comp.delay_pct, delay from the ramp's crossing of V_EB over the period | <= 0.6 % | 0.372 | 0.302 | 0.356 |
| ramp.mismatch_pct, the two ramps' times to V_EB on equal currents | <= 0.05 % | 0.028 | 0.025 | 0.033 |
| latch.release_ns, set to the release of the other ramp | <= 5.1 ns | 0.87 | 1.33 | 0.70 |

The planted faults are caught: the op-amp's Miller capacitor on the wrong drain fails the phase
margin row (-170.9 deg at ff); the chopper's outputs crossed leave the loop bench no crossover at
every corner; the threshold pnp drawn eight in parallel fails the temperature error row (10.9 to
11.8 C); counting from the fourth osc edge fails the logic bench (186 failures); the hot flag's
release count on the wrong side of trip fails it too (7 failures); and one finger of the
comparator's threshold input wired to the ramp input fails LVS.

Other figures of the same run: settled period 8.38 us (tt), 14.95 us (ss), 3.93 us (ff), and the
model's 8.38, 14.94 and 3.93 us; the analog sensor draws 41.7 uA at tt (budget 45 uA) and the
synthesised controller (626 cells, 86 flops, 3 clock gates) 11.3 uA while counting. After the
two-point trim the trip error at 110 C over the 63 model parts is at most 0.16 C, against 1.25 C
after the gain trim alone (datasheet, Trip accuracy at 110 C). Extracted periods read longer than the schematic's,
because Magic's extraction adds metal4-to-metal3 capacitance under each MIM unit that the
capacitor's top plate shields in silicon (doc/design-notes.md); the trim takes it out. The osc
bench times start-up from the analog sensor's run input; the controller raises run on the third
clk32 edge after en, which adds at most 94 ns.

Not met among the design targets, with no row: the op-amp's own sigma(Vos) in each chop phase is
0.744 and 0.726 mV over 20 samples at tt against 0.5 mV (opamp bench, `signoff sim ... opamp
--corner tt --samples 20` on commit f7637ce); chopped, the mean of the two phases has a sigma of
0.026 mV. The controller draws 17.25 uA at ff (1.98 V, 125 C; `signoff sim ... current --corner ff`
on commit 9960a6e) against its 12 uA budget, which is set at tt. The two-point trim's goal of 0.3 C
is met at no corner (its row, 1 C, is met). CI took 19 min 24 s here, over the 15 minutes that the
design review set: the landed main of commit a186e57 took 18 min 38 s and 7,566 CPU-s on this
machine (against 10 min 58 s and 4,495 CPU-s on the machine of its own CI run), so this run's
share over it is 46 s and 293 CPU-s: the dip and continuous decks and the larger controller,
less what the KLU solver saves in the current bench. The pending list, `signoff/pending`, which CI prints, is empty. The review findings and
their status are in doc/design_review.rst and doc/review.md.

## Quick start

The flow's tools must be on the path: ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with numpy,
and the sign-off command `signoff`, with the SKY130 kit in `$PDK_ROOT` (default /opt/pdk). Two
commands do all the set-up on a fresh machine:

```
make conversion     # builds the netlists, the drawn cells and the controller, runs one conversion at typical, prints count and done
make test           # builds everything, runs the measurement tests, then signoff run on each configuration
```

`.ci/run` installs what is missing and calls `make test`.

## Sign-off

`signoff` is the project's sign-off tool and a requirement of the project. Only a run whose last
line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that stand
on the pending list, `signoff/pending`, which CI prints after each run with the reason of each row.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| en | in | high: convert; low clears the controller (but not hot) and powers the analog sensor down. It must be low while vdd rises and for two clk32 cycles after |
| clk32 | in | 32 MHz reference clock, gated off inside the controller outside a conversion |
| navg[2:0] | in | static: N = 4 << navg periods are counted (0 to 4; codes 5 to 7 read as 64), sampled at the start of each conversion |
| cont | in | static: high repeats conversions back to back while en is high, the analog sensor left running |
| trip[15:0] | in | static: the count at the trip temperature for the N in use; hot sets at or under it and clears at or over trip + (trip >> 6) |
| hot_rst_n | in | active low, the host's power-on reset: sets hot |
| osc | out | the oscillator edge; high while ramp A charges |
| count[15:0] | out | clk32 cycles over the last result's N periods; 16'hFFFF marks an error (no first osc edge within 4,096 cycles, a period under 64 or over 1,024 cycles, a counted period outside 1/32 of its chop phase's reference, or an overflow) |
| done | out | high from the first result; low for one clk32 cycle at each later result in continuous mode |
| hot | out | thermal-shutdown flag with hysteresis, set by a hot or error reading and by hot_rst_n, not cleared by en |

The datasheet (doc/datasheet.md) gives the timing of each port, the continuous mode, the hot flag
and the two-point trim.

## Blocks

Leaf cells are xschem schematics in `cells/`, drawn by hand with the reason for each size beside its
device. The levels above are hand-written SPICE in `spice/`, and the controller is
`rtl/arits_ctrl.sv`. The oscillator core (the comparators, the ramp capacitors with their switches,
and the latch) is also drawn in Magic: one Tcl script a cell in `layout/`, which places the kit's own
devices and wires them. `make layout` builds them into build/layout/.

| cell | ports | job |
|---|---|---|
| arits_ptat | vdd vss pd vg va vb vc | Q1 x1 on va, R1 over Q2 x8 on vb, cascoded pfet_01v8_lvt mirror on vg with cascode gate vc |
| arits_opamp | vdd vss pd ibias inp inn out byp chop | two-stage Miller op-amp, nfet_01v8_lvt pair, biased from a core copy; byp holds its first stage's output high while the start-up kicks |
| arits_startup | vdd vss pd vg icopy kb kg | pulls vg down and kicks the op-amp bias while the core copy icopy is low, so the running state is the core's only DC point |
| arits_bias | vdd vss pd vg veb ith ia ib iop icmpa icmpb icopy rdy vc | cascoded PTAT copies, the cascode gate vc, and rdy once V_EB is up and a timer has run; rdy holds until pd |
| arits_vbe | vdd vss pd ith veb | Q3 on I_th, RC filtered threshold V_EB |
| arits_ramp | vdd vss pd ia ib rst_a rst_b ramp_a ramp_b | two C_R of four MIM units each, reset and power-down switches; drawn common-centroid in a ring of dummy units |
| arits_comp | vdd vss pd ibias inp inn out | ramp comparator with hysteresis on its falling trip; drawn with its pair and mirror as ABBA |
| arits_latch | vdd vss run pd set_a set_b rdy rst_a rst_b osc | SR latch, ready gating, reset drivers, osc buffer, and the pd buffer; drawn with mirrored halves |
| arits_core (SPICE) | vdd vss pd chop veb ith ia ib icmpa icmpb rdy | ptat, opamp, startup and bias |
| arits_analog (SPICE) | vdd vss run chop osc | the whole analog sensor |
| arits_ctrl (SV) | clk en navg[2:0] cont trip[15:0] hot_rst_n osc run chop count[15:0] done hot | the conversion controller: single and continuous conversions, the period check, the hot flag |
| arits_osc_model (SV) | run osc | real-number model of the oscillator: each ramp charges C with I_R(T) from its pedestal to V_EB(T) plus its comparator's offset, then the comparator and latch delay; parameters only from a params file that the benches write |

Ports added to the plan's table: `vc` on arits_ptat and arits_bias (the cascode gate of every PMOS
on vg, made in arits_bias), `kb` and `kg` on arits_startup (the kick into the op-amp bias,
tied to iop; high while it kicks, into the op-amp's `byp`), and `run` and `pd` on arits_latch (the latch buffers the controller's run into
the active-high power-down of every block, so that pd is made once, of transistors).

The drawn cells:

| cell | size | drawing | picture |
|---|---|---|---|
| arits_comp | 84.8 x 54.9 um | input pair D M1 M2 M2 M1 D (each W 25 L 2.4 as two fingers), mirror load D M3 M4 M4 M3 D (W 2 L 4 a finger), p-tap guard ring round the NMOS, n-well ring round the PMOS, 1.3 pF MIM tail capacitor beside the NMOS ring | doc/layout_arits_comp.png |
| arits_ramp | 212.0 x 131.05 um | 8 MIM units, rows A A B B over B B A A, in a ring of 16 dummy units; the two top-plate buses in a shielded channel; each reset switch beside its capacitor | doc/layout_arits_ramp.png |
| arits_latch | 41.2 x 18.5 um | 16 gate columns over a routing channel; the set_a and set_b halves mirrored | doc/layout_arits_latch.png |

## Tests

`make test` builds the netlists, the drawn cells, the controller for Icarus and its synthesis to kit
cells, then runs:

- the tests of the project's own measurements and reading (`tests/test_*.py`): each figure that a
  bench or the reading computes, run on small inputs in `tests/cases/` with known answers, both
  orders where a first or a worst is picked, and missing or garbled inputs that must fail. Cases
  that a measurement still gets wrong stay in as strict xfails with their reason;
- `signoff run` on each configuration in `signoff/`, with their planted faults, and prints
  `signoff/pending`.

Among the benches that signoff runs is the controller's logic bench (`benches/logic.py` around
`benches/logic_tb.sv`, the controller and the oscillator model with the typical parameters): every
navg code against the count that the model's edges imply, the discarded periods, done and
power-down, en aborts, a 100 ns en pulse, navg changed mid-conversion, clk32 at 40 and 60 % duty and
at +-2 %, the wrong-speed and stuck oscillator, the hot flag (the trip crossed both ways through
the hysteresis, counts at each threshold, error readings, hot through en low and at power-up),
continuous conversions (navg changed between results, cont lowered and raised mid-conversion, en
dropped, the wake after an error), the period window (just inside and outside, longer and shorter,
both chop phases, N = 4 and 64, and a slow walk), and the reset cases (en low from time zero, en from
unknown, random flop states, with cont, trip and hot_rst_n unknown). `make ctrl-tb` runs it alone.

| configuration | kind | what it holds |
|---|---|---|
| signoff/arits.toml | models | every locked row at tt, ss and ff (the temperature error over 20 mismatch samples at tt, and at ss and ff as a project row), the project's rows (among them the two-point error, the supply dips, continuous conversions and the controller's current), the mismatch rows at tt, the logic bench and the flow; the drawn cells simulated extracted |
| signoff/arits_crossings.toml | models | the osc, loop, veb and tempmodel rows at five crossings of process, supply, temperature and passives |
| signoff/arits_comp.toml | analog | DRC, LVS and extraction of the comparator, its delay row, and the planted layout fault |
| signoff/arits_ramp.toml | analog | DRC, LVS and extraction of the ramps, the match of their two ramp times |
| signoff/arits_latch.toml | analog | DRC, LVS and extraction of the latch, its set-to-release row |

`make crossings` runs the osc and loop benches at all 40 crossings of the specification's ranges,
and the tempmodel bench at the 20 pairings of process, passives and supply (about 20 minutes at
4 jobs, not part of CI; at commit 2d1f0b5 every temperature error within 0.94 C); doc/crossings.md has its tables. `make fit` makes the fixed
temperature fit (reading/fit.txt) and the logic bench's parameters (tests/cases/model/tt.params)
again from the tempmodel and agreement benches at tt; both files are committed.

## Repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells |
| layout/ | Magic scripts of the drawn cells |
| spice/ | hand-written levels above the leaf cells: arits_core, arits_analog |
| rtl/ | the controller, the real-number oscillator model, and an Icarus model of the kit's clock-gate cell |
| reading/ | the Python reading: period extraction, gain trim, the two-point trim and trip count, the fixed fit, the temperature error through the model and the choice of the second trim point (arits_t2.py) |
| benches/ | ngspice decks, the command benches (current, tempmodel, agreement, logic, flow) with their measurements, and the shared measurements in benches/measure/ |
| flow/ | the controller's OpenROAD flow configuration, constraints and timing report |
| scripts/ | the crossing sweep, the fit generator, the layout picture script, the plot scripts, the Yosys script and the netlist converter |
| signoff/ | the sign-off configurations, the copy of the locked limits, the pending list |
| tests/ | tests, their cases, and the planted faults |
| doc/ | the datasheet, the plan's review with the review findings, the crossings, the design notes |
