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
 clk32 ────┤       │        ▲ kb                 ▲ va, vb        │ vg, vc (cascoded PMOS mirror)       │
           ▼       │        └────────────── arits_opamp ◄────────┘                                     │
     arits_ctrl ─run─► arits_latch ─pd─► (every block)  arits_bias: PTAT copies, vc, rdy timer       │
     (SystemVerilog)│   ▲ set_a, set_b   │ rst_a, rst_b       │ ith       │ ia, ib       │ icmpa, icmpb │
      ▲   │count    │   │                ▼                    ▼           ▼              ▼              │
      │   │done     │   │           arits_ramp ◄──────── arits_vbe   (C_A, C_B,     arits_comp x2     │
      │   ▼         │   │           ramp_a, ramp_b       Q3 → veb ──► reset sw)  ─► ramp vs veb       │
      └──── osc ◄───┼───┴──────────────────────────────────────────────────────────────────────────────┘
```

## Results

All figures come from the schematic: ngspice 45 on the kit's continuous models, every analog block
as transistors, no layout extracted. They are the whole `signoff run signoff/arits.toml` that
`.ci/run` made on a clean clone of commit d952b57 with an empty HOME, signoff 1.6c, ending
SIGNOFF OPEN. Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 125 C, low R
and C); the sleep row runs each process at 125 C and the supply rows at 27 C.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| osc.startup_us, en to the first settled period | <= 20 us (stretch 8) | 4.50 | 5.01 | 3.85 | met, stretch met |
| osc.dead_time_pct | <= 3 % | 0.63 | 0.44 | 1.02 | met |
| osc.first_period_error_pct (project row) | <= 0.1 % | 0.0023 | 0.012 | 0.0058 | met |
| current.idd_run_ua, analog plus controller at 32 MHz | <= 75 uA | 37.2 | | | met |
| sleep.idd_off_na at 125 C | <= 500 nA | 12.4 | 5.1 | 49.6 | met |
| supply.period_shift_pct, 1.62 to 1.98 V at 27 C | <= 0.6 % | 0.022 | 0.017 | 0.022 | met |
| supply.iptat_shift_pct (project row) | <= 0.15 % | 0.046 | 0.047 | 0.046 | met |
| loop.phase_margin_deg | >= 55 deg | 68.0 | 80.1 | 62.7 | met |
| conversion.count_error_lsb at tt (conversion_tt) | <= 1 LSB | 0 | | | met |
| conversion.count_error_lsb | <= 1 LSB | 0 | 0 | 0 | met |
| tempmodel.error_c, process and supply (stretch 2 C) | <= 4 C | | | | pending: comes with the model |
| tempmodel.error_c, 20 mismatch samples (stretch 2 C) | <= 4 C | | | | pending: comes with the model |
| agreement.period_error_pct | <= 0.5 % | | | | pending: comes with the model |
| logic.failures, logic.unknown_outputs | 0 | | | | pending: comes with the controller's bench and flow |
| flow.setup_slack_ns, flow.hold_slack_ns, flow.violations | >= 0, >= 0, 0 | | | | pending: comes with the controller's bench and flow |

The planted fault (the op-amp's Miller capacitor on the wrong drain) turns loop.phase_margin_deg
into -130 deg at tt and fails the row at every corner, as the faults check requires.

Other figures of the same run: settled period 7.53 us (tt), 13.61 us (ss), 3.46 us (ff); one
conversion at N = 8 reads 1926, 3485 and 884 counts; the analog sensor draws 29.0 uA at tt and the
synthesised controller 8.2 uA while counting. The whole `make test` took 683 CPU-s (3 min 29 s on 8
cores). The osc bench times start-up from the analog sensor's run input, because it runs the analog
sensor alone; the controller raises run on the third clk32 edge after en, which adds at most 94 ns
(5.10 us at ss).

Beyond the locked corners, the osc and loop benches were run once at the crossings fast and hot at
1.62 V and slow and cold at 1.98 V (`signoff sim ... --corner ff --at vdd=1.62`, `--corner ss --at
vdd=1.98`): start-up 3.93 and 4.71 us, first period 0.0014 and 0.0010 %, phase margin 67.8 and 57.8
deg. The first of these once missed the first-period row (0.113 %), which led to the present rdy
timer (doc/design-notes.md).

What stands open, and why, is in `signoff/pending`, which CI prints: the temperature model, the
model's agreement with the transistors, the controller's logic bench and flow, the drawn cells, and
three planted faults still to come. The review findings and their status are in doc/review.md.

## Quick start

The flow's tools must be on the path: ngspice 45, xschem, Icarus Verilog, Yosys with read_slang, and
the sign-off command `signoff`, with the SKY130 kit in `$PDK_ROOT` (default /opt/pdk). Two commands
do all the set-up on a fresh machine:

```
make conversion     # builds the netlists and the controller, runs one conversion at typical, prints count and done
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

Leaf cells are xschem schematics in `cells/`. Each is typed out by a short generator
(`cells/core_cells.py` for the core, `cells/osc_cells.py` for the oscillator, both on
`scripts/xschem_cell.py`), which holds every device with the reason for its size; regenerate with
`make schematics` after editing a generator, and never edit a `.sch` by hand. The levels above are
hand-written SPICE in `spice/`. The controller is `rtl/arits_ctrl.sv`.

| cell | ports | job |
|---|---|---|
| arits_ptat | vdd vss pd vg va vb vc | Q1 x1 on va, R1 over Q2 x8 on vb, cascoded pfet_01v8_lvt mirror on vg with cascode gate vc |
| arits_opamp | vdd vss pd ibias inp inn out | two-stage Miller op-amp, nfet_01v8_lvt pair, biased from a core copy |
| arits_startup | vdd vss pd vg icopy kb | pulls vg down and kicks the op-amp bias while the core copy icopy is low |
| arits_bias | vdd vss pd vg veb ith ia ib iop icmpa icmpb icopy rdy vc | cascoded PTAT copies, the cascode gate vc, and rdy once the core and V_EB have settled |
| arits_vbe | vdd vss pd ith veb | Q3 on I_th, RC filtered threshold V_EB |
| arits_ramp | vdd vss pd ia ib rst_a rst_b ramp_a ramp_b | two C_R of four MIM units each, reset and power-down switches |
| arits_comp | vdd vss pd ibias inp inn out | ramp comparator with hysteresis on its falling trip |
| arits_latch | vdd vss run pd set_a set_b rdy rst_a rst_b osc | SR latch, ready gating, reset drivers, osc buffer, and the pd buffer |
| arits_core (SPICE) | vdd vss pd veb ith ia ib icmpa icmpb rdy | ptat, opamp, startup and bias |
| arits_analog (SPICE) | vdd vss run osc | the whole analog sensor |
| arits_ctrl (SV) | clk en navg[2:0] osc run count[15:0] done | the conversion controller |

Ports added to the plan's table: `vc` on arits_ptat and arits_bias (the cascode gate of every PMOS
on vg, made in arits_bias), `kb` on arits_startup (the start-up's kick into the op-amp bias, tied to
iop), and `run` and `pd` on arits_latch (the latch buffers the controller's run into the
active-high power-down of every block, so that pd is made once, of transistors).

## Tests

`make test` builds the netlists, the controller for Icarus and its synthesis to kit cells, then runs:

- the controller's self-checking Icarus bench (`tests/ctrl_tb.sv`): every navg code against a
  reference count, a 16 us period, no osc edge, periods of 1.5 and 40 us, en falling mid-conversion;
- the tests of the project's own measurements (`tests/test_measures.py`, `tests/test_current.py`):
  each figure that a bench computes, run on small decks in `tests/cases/` with known answers, both
  orders where a first or a worst is picked, and missing or garbled inputs that must fail. Cases
  that the measurement still gets wrong stay in as strict xfails with their reason;
- `signoff run signoff/arits.toml`, with its planted fault, and prints `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells and their generators |
| spice/ | hand-written levels above the leaf cells: arits_core, arits_analog |
| rtl/ | the controller, and an Icarus model of the kit's clock-gate cell |
| benches/ | ngspice decks, the current bench's script, and the shared measurements in benches/measure/ |
| scripts/ | the schematic writer, the Yosys script and the netlist converter |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | tests, their cases, and the planted faults |
| doc/, doc/ | the plan's review, the review findings with their figures, the design notes |
