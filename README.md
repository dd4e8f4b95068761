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

@@RESULTS@@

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
