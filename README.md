# ARITS: duty-cycled on-die temperature sensor for SKY130

ARITS is an on-die temperature sensor IP for a SKY130 power-management IC at 1.8 V (1.62 to 1.98 V).
On `en` it wakes a two-ramp relaxation oscillator whose period tracks absolute temperature, discards
four periods, counts 32 MHz reference cycles over N = 4 to 64 periods, raises `done` and powers down.
The oscillator's threshold is the V_EB of a substrate pnp, and its ramps charge from a PTAT current
made by a delta-V_EB core, so the period goes as C_R R1 V_EB(T) / T. Firmware polls the sensor before
raising load current, so its wake-up time and sleep current are specified beside its accuracy.

## Block diagram

```
 en ───────┐       ┌─────────────────────────── arits_analog (transistors) ───────────────────────────┐
 navg[2:0]─┤       │ arits_startup ─sinks vg─► arits_ptat  Q1 x1 : Q2 x8 (pnp_05v5), R1 (res_high_po)│
 clk32 ────┤       │        ▲ kb, kg             ▲ va, vb        │ vg, vc (cascoded PMOS mirror)       │
           ▼       │        └────────────── arits_opamp ◄────────┘                                     │
     arits_ctrl ─run─► arits_latch ─pd─► (every block)  arits_bias: PTAT copies, vc, rdy timer       │
     (SystemVerilog)│   ▲ set_a, set_b   │ rst_a, rst_b       │ ith       │ ia, ib       │ icmpa, icmpb │
      ▲   │count    │   │                ▼                    ▼           ▼              ▼              │
      │   │done     │   │           arits_ramp ◄──────── arits_vbe   (C_A, C_B,     arits_comp x2     │
      │   ▼         │   │           ramp_a, ramp_b       Q3 → veb ──► reset sw)  ─► ramp vs veb       │
      └──── osc ◄───┼───┴──────────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below are the whole `.ci/run` on a clean clone of commit 72832c8 with an empty HOME
(signoff 1.6c): `signoff run` on each configuration in `signoff/`. The comparator, the ramps and the
latch are simulated from their extracted layouts (Magic, capacitance only) wherever they are
instantiated; the core (op-amp, PTAT pair, start-up, bias and threshold) and the controller's
netlist are schematic. Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V,
125 C, low R and C); the sleep row runs each process at 125 C and the supply rows at 27 C. The run
took 5 min 58 s on 8 cores, 26 CPU-minutes in all.

| row | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|
| osc.startup_us, en to the first settled period | <= 20 us (stretch 8) | 4.59 | 4.60 | 4.07 | core schematic, oscillator extracted | met, stretch met |
| osc.dead_time_pct | <= 3 % | 0.60 | 0.50 | 0.70 | core schematic, oscillator extracted | met |
| osc.first_period_error_pct (project row) | <= 0.1 % | 0.0110 | 0.0105 | 0.0097 | core schematic, oscillator extracted | met |
| current.idd_run_ua, analog plus controller at 32 MHz | <= 75 uA | 43.8 | | | as above; controller as kit cells | met |
| sleep.idd_off_na at 125 C | <= 500 nA | 12.0 | 4.7 | 48.6 | as above | met |
| supply.period_shift_pct, 1.62 to 1.98 V at 27 C | <= 0.6 % | 0.012 | 0.008 | 0.012 | as above | met |
| supply.iptat_shift_pct (project row) | <= 0.15 % | 0.046 | 0.047 | 0.046 | as above | met |
| loop.phase_margin_deg | >= 55 deg | 69.3 | 74.7 | 64.3 | schematic (core only) | met |
| conversion.count_error_lsb (conversion_tt and conversion) | <= 1 LSB | 0 | 0 | 0 | as osc; controller RTL | met |
| osc.startup_us, 10 mismatch samples at tt (project row) | <= 20 us | 3.95 to 5.15 | | | as osc | met |
| osc.first_period_error_pct, 10 samples at tt (project row) | <= 0.1 % | 0.0099 to 0.0116 | | | as osc | met |
| loop.phase_margin_deg, 20 samples at tt (project row) | >= 55 deg | 67.1 to 70.7 | | | schematic | met |
| tempmodel.error_c, process and supply (stretch 2 C) | <= 4 C | | | | | pending: comes with the model |
| tempmodel.error_c, 20 mismatch samples (stretch 2 C) | <= 4 C | | | | | pending: comes with the model |
| agreement.period_error_pct | <= 0.5 % | | | | | pending: comes with the model |
| logic.failures, logic.unknown_outputs | 0 | | | | | pending: comes with the controller's bench and flow |
| flow.setup_slack_ns, flow.hold_slack_ns, flow.violations | >= 0, >= 0, 0 | | | | | pending: comes with the controller's bench and flow |

The crossings configuration (signoff/arits_crossings.toml, same netlists) holds the osc and loop rows
at the five crossings where the first circuit failed. It ends SIGNOFF PASS:

| corner | process, vdd, temp, R and C | start-up (us) | first period (%) | dead time (%) | phase margin (deg) |
|---|---|---|---|---|---|
| tt_cold_high | tt, 1.98 V, -40 C, high | 5.22 | 0.0109 | 0.45 | 74.8 |
| ff_cold_high | ff, 1.98 V, -40 C, high | 6.25 | 0.0108 | 0.43 | 74.1 |
| fs_hot_low | fs, 1.62 V, 125 C, low | 4.16 | 0.0123 | 1.11 | 64.1 |
| fs_hot_high | fs, 1.62 V, 125 C, high | 6.84 | 0.0100 | 0.54 | 69.8 |
| ss_cold_low | ss, 1.62 V, -40 C, low | 2.65 | 0.0205 | 0.68 | 69.1 |

Before the mend these read a limit cycle (phase margin 38.4 deg at ff_cold_high), a stopped
oscillator (fs_hot_low), and first periods 6.9 % (fs_hot_high) and 0.276 % (ss_cold_low) off.
All 40 crossings, before and after, are in doc/crossings.md.

The drawn cells, each in its own configuration of kind analog (zero DRC errors in Magic and KLayout,
LVS match, capacitance extraction), all SIGNOFF PASS, from the extracted layout:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| comp.delay_pct, delay from the ramp's crossing of V_EB over the period | <= 0.6 % | 0.214 | 0.161 | 0.291 |
| ramp.mismatch_pct, the two ramps' times to V_EB on equal currents | <= 0.05 % | 0.028 | 0.025 | 0.033 |
| latch.release_ns, set to the release of the other ramp | <= 5.1 ns | 0.87 | 1.33 | 0.70 |

The planted faults are caught: the op-amp's Miller capacitor on the wrong drain fails the phase
margin row (-126.8 deg at tt in a separate `signoff sim` of the patched copy), and one finger of the comparator's threshold input wired to the
ramp input fails LVS.

Other figures of the same run: settled period 7.94 us (tt), 14.29 us (ss), 3.66 us (ff); one
conversion at N = 8 reads 2033, 3657 and 937 counts; the analog sensor draws 35.6 uA at tt and the
synthesised controller 8.2 uA while counting. Extracted periods read about 4 % longer than the
schematic's, because Magic's extraction adds metal4-to-metal3 capacitance under each MIM unit that
the capacitor's top plate shields in silicon (doc/design-notes.md). The osc bench times start-up
from the analog sensor's run input; the controller raises run on the third clk32 edge after en,
which adds at most 94 ns.

Not met among the design targets, with no row: the op-amp's sigma(Vos) is 0.744 mV over 20 samples
at tt against 0.5 mV (doc/design-notes.md tells what was tried). What stands open, and why, is in
`signoff/pending`, which CI prints: the temperature model, the model's agreement with the
transistors, the controller's logic bench and flow, and two planted faults that come with them.
The review findings and their status are in doc/design_review.rst and doc/review.md.

## Quick start

The flow's tools must be on the path: ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Yosys with read_slang, and the sign-off command `signoff`, with the SKY130 kit in `$PDK_ROOT` (default /opt/pdk). Two commands
do all the set-up on a fresh machine:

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
| en | in | high starts a conversion; low resets the controller and powers the analog sensor down. It must be low while vdd rises and for two clk32 cycles after, because there is no power-on reset |
| clk32 | in | 32 MHz reference clock, gated off inside the controller outside a conversion |
| navg[2:0] | in | static: N = 4 << navg periods are counted (0 to 4; codes 5 to 7 read as 64), sampled when en rises |
| osc | out | the oscillator edge; high while ramp A charges |
| count[15:0] | out | clk32 cycles over N periods, held until en falls; 16'hFFFF marks an error (no first osc edge within 4,096 cycles, a period under 64 or over 1,024 cycles, or an overflow) |
| done | out | high once count is valid |

## Blocks

Leaf cells are xschem schematics in `cells/`, drawn by hand with the reason for each size beside its
device. The levels above are hand-written SPICE in `spice/`, and the controller is
`rtl/arits_ctrl.sv`. The oscillator core (the comparators, the ramp capacitors with their switches,
and the latch) is also drawn in Magic: one Tcl script a cell in `layout/`, which places the kit's own
devices and wires them. `make layout` builds them into build/layout/.

| cell | ports | job |
|---|---|---|
| arits_ptat | vdd vss pd vg va vb vc | Q1 x1 on va, R1 over Q2 x8 on vb, cascoded pfet_01v8_lvt mirror on vg with cascode gate vc |
| arits_opamp | vdd vss pd ibias inp inn out byp | two-stage Miller op-amp, nfet_01v8_lvt pair, biased from a core copy; byp holds its first stage's output high while the start-up kicks |
| arits_startup | vdd vss pd vg icopy kb kg rdy | pulls vg down and kicks the op-amp bias while the core copy icopy is low; never again once rdy is high |
| arits_bias | vdd vss pd vg veb ith ia ib iop icmpa icmpb icopy rdy vc | cascoded PTAT copies, the cascode gate vc, and rdy once V_EB is up and a timer has run; rdy holds until pd |
| arits_vbe | vdd vss pd ith veb | Q3 on I_th, RC filtered threshold V_EB |
| arits_ramp | vdd vss pd ia ib rst_a rst_b ramp_a ramp_b | two C_R of four MIM units each, reset and power-down switches; drawn common-centroid in a ring of dummy units |
| arits_comp | vdd vss pd ibias inp inn out | ramp comparator with hysteresis on its falling trip; drawn with its pair and mirror as ABBA |
| arits_latch | vdd vss run pd set_a set_b rdy rst_a rst_b osc | SR latch, ready gating, reset drivers, osc buffer, and the pd buffer; drawn with mirrored halves |
| arits_core (SPICE) | vdd vss pd veb ith ia ib icmpa icmpb rdy | ptat, opamp, startup and bias |
| arits_analog (SPICE) | vdd vss run osc | the whole analog sensor |
| arits_ctrl (SV) | clk en navg[2:0] osc run count[15:0] done | the conversion controller |

Ports added to the plan's table: `vc` on arits_ptat and arits_bias (the cascode gate of every PMOS
on vg, made in arits_bias), `kb`, `kg` and `rdy` on arits_startup (the kick into the op-amp bias,
tied to iop; high while it kicks, into the op-amp's `byp`; the hold that keeps it off once the
sensor is ready), and `run` and `pd` on arits_latch (the latch buffers the controller's run into
the active-high power-down of every block, so that pd is made once, of transistors).

The drawn cells:

| cell | size | drawing | picture |
|---|---|---|---|
| arits_comp | 32.8 x 47.4 um | input pair D M1 M2 M2 M1 D (each W 12 as two fingers), mirror load D M3 M4 M4 M3 D, p-tap guard ring round the NMOS, n-well ring round the PMOS | doc/layout_arits_comp.png |
| arits_ramp | 212.0 x 131.05 um | 8 MIM units, rows A A B B over B B A A, in a ring of 16 dummy units; the two top-plate buses in a shielded channel; each reset switch beside its capacitor | doc/layout_arits_ramp.png |
| arits_latch | 41.2 x 18.5 um | 16 gate columns over a routing channel; the set_a and set_b halves mirrored | doc/layout_arits_latch.png |

## Tests

`make test` builds the netlists, the drawn cells, the controller for Icarus and its synthesis to kit
cells, then runs:

- the controller's self-checking Icarus bench (`tests/ctrl_tb.sv`): every navg code against a
  reference count, a 16 us period, no osc edge, periods of 1.5 and 40 us, en falling mid-conversion;
- the tests of the project's own measurements (`tests/test_measures.py`, `tests/test_current.py`):
  each figure that a bench computes, run on small decks in `tests/cases/` with known answers, both
  orders where a first or a worst is picked, and missing or garbled inputs that must fail. Cases
  that the measurement still gets wrong stay in as strict xfails with their reason;
- `signoff run` on each configuration in `signoff/`, with their planted faults, and prints
  `signoff/pending`:

| configuration | kind | what it holds |
|---|---|---|
| signoff/arits.toml | models | every locked row at tt, ss and ff, the project's rows, and the mismatch rows at tt; the drawn cells simulated extracted |
| signoff/arits_crossings.toml | models | the osc and loop rows at five crossings of process, supply, temperature and passives |
| signoff/arits_comp.toml | analog | DRC, LVS and extraction of the comparator, its delay row, and the planted layout fault |
| signoff/arits_ramp.toml | analog | DRC, LVS and extraction of the ramps, the match of their two ramp times |
| signoff/arits_latch.toml | analog | DRC, LVS and extraction of the latch, its set-to-release row |

`make crossings` runs the osc and loop benches at all 40 crossings of the specification's ranges
(about 40 CPU-minutes, not part of CI); doc/crossings.md has its tables.

## Repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells |
| layout/ | Magic scripts of the drawn cells |
| spice/ | hand-written levels above the leaf cells: arits_core, arits_analog |
| rtl/ | the controller, and an Icarus model of the kit's clock-gate cell |
| benches/ | ngspice decks, the current bench's script, and the shared measurements in benches/measure/ |
| scripts/ | the crossing sweep, the layout picture script, the plot script, the Yosys script and the netlist converter |
| signoff/ | the sign-off configurations, the copy of the locked limits, the pending list |
| tests/ | tests, their cases, and the planted faults |
| doc/ | the datasheet, the plan's review with the review findings, the crossings, the design notes |
