# Design notes

Each failure met while designing ARITS, with its cause and fix. Figures come from schematic
simulations (ngspice, the kit's continuous models) at the corner named.

## Core: PTAT core, op-amp, start-up, bias and threshold

- **pfet_01v8 mirror had no headroom.** A W/L = 1 pfet_01v8 needs V_SG = 1.23 V at 2 uA (tt) and
  1.32 V (ss, -40 C): first start-up runs sat near zero current with vg at 0.86 V. Fix: every PMOS
  on vg (mirror and cascode) is pfet_01v8_lvt (V_SG 0.73 V tt, 0.9 V ss cold); the cascode gate vc
  is the V_GS of a wide nfet_01v8_lvt diode on a 0.5 uA copy (0.44 V at tt).
- **Positive feedback through the op-amp's own bias.** The op-amp bias is a copy of the core
  current, so vg down -> iop up -> I7 up -> out (vg) down. At high frequency this path has about
  0 dB (ratio of gm/I of the mirror to that of M6): the loop gain flattened above 300 kHz and the
  loop oscillated (PM -77 deg at tt). Fix: M7's gate is fed from ibias through an RC (nfet triode
  stack and a MOS capacitor); the tail stays unfiltered. PM then 74 to 85 deg.
- **Long devices over 8 um fail at ss.** pfet_01v8 and nfet_01v8 with L = 20 land in bin 41, whose
  ss parameters stop ngspice (Pclm not positive). Fix: no L above 8 um anywhere; stacks of L = 8.
- **Weak pull-up with its gate on pd was far too slow.** The 10 x L = 20 stack was coupled below
  ground by the pd edge and took about 10 us to recharge. Fix: gates on vss, sn held at vdd in
  power-down (the kick is disabled by a pd-gated stack device), cascode device between stack and sn.
- **Kick on vg alone fought the Miller op-amp.** Pulling vg down drags the first-stage output n1
  down through Cc, which turns M6 on against the kick; when the kick let go, M6 threw vg up and the
  core relaxed between 5 % and 90 % current for microseconds (threshold toggling). Also the loads'
  diode node n0, precharged to vdd, held M4 off for about 1 us. Fix: the start-up now also sources
  about 2 uA into the op-amp bias (new port kb on arits_startup, tied to iop), so the op-amp itself
  pulls vg down in the right direction; the vg kick is a gentle 1.8 uA; n0 is left on its diode in
  power-down (only n1 is pulled to vdd); the sense node drives an inverter pair (clean on/off).
- **Core settling was slow (8.7 us at tt) with Cc = 2 pF.** Crossover 240 kHz means tau 0.66 us.
  Fix: Cc 0.5 pF, Rz 120 kOhm, filter C smaller: crossover 0.8 to 1.2 MHz, 0.1 % settling 2.4 us
  (tt), 5.2 us (ss), 1.8 us (ff).
- **Power-down leakage 203 nA at ff, 125 C.** The rdy output inverter (L = 0.15) leaked 146 nA,
  the lvt copies the rest. Fix: L = 0.5 in the rdy inverter; vc pulled to vdd in power-down (every
  cascode off, each off copy a stack of two) with the vc diode's foot switched off. Now 35 nA.
- **rdy came before the core had settled** (3.6 us against 5.0 us at tt in one iteration). Fix:
  timer capacitor 0.5 pF: rdy at 4.3 / 6.7 / 2.7 us (tt / ss / ff) against settling at 2.4 / 5.2 /
  1.8 us.
- **sigma(Vos) of the op-amp was 1.3 mV (20 mismatch samples, tt) against 0.5 mV.** Wider loads
  did nothing (their gm rose with W); a pair three times larger gave 1.0 mV and cost 30 deg of PM.
  The loads are now two L = 8 lvt devices in series (an L = 16 load, strong inversion): 0.95 mV.
  A third device in series gave no gain (1.1 mV, within the spread of 20 samples) and less
  headroom. Still open: the target needs about half of this.
- **Tail at the edge of saturation at ff, 125 C, 0.45 V common mode** (V_DS - V_DSsat = -0.025 V,
  tail node 0.11 V; gain still 69 dB). W/L 4 bias units (L = 2) gave +0.024 V but halved the
  output resistance: the core's supply shift rose from 0.046 % to 0.091 % at tt (input-referred
  shift 22.6 -> 49.5 uV). Kept the L = 4 units; open.

- **Period moved 0.75 % from 1.62 to 1.98 V at ss (limit 0.6 %), 0.32 % at tt.** The ramp copies
  ia, ib fell 0.76 % (ss) and 0.22 % (tt) against the core current as vdd rose. Cause: vc is a
  V_GS above ground, so every mirror on vg has V_DS = vdd - vc - V_SG(cascode), which moves by
  0.3 V over the supply range; the core's mirror and cascode were single W = 2 devices, the copies
  W = 1. The two widths fall in different model bins (different V_T, output conductance and body
  effect), so the copies' source node sat 16 mV away from the core's and their current moved
  differently with V_DS. In a DC deck at ss, 27 C (ia through the real ramp switch, ramp at 0, 0.35
  and 0.7 V): splitting only the core mirror into W = 1 units left -0.17 %, only the cascodes -0.48 %,
  both 0.000 %. Fix: the core's mirror (MA1, MA2, MB1, MB2) and cascodes (MCA1..MCB2) are two
  W = 1 units each, the unit of ia, ib and iop; ith is two such units too. supply bench: 0.022 %
  (tt), 0.017 % (ss), 0.022 % (ff). A vc made from vdd (mirror V_DS held constant) also removed the
  shift in the DC deck, but needs its own tracking over corners and start-up; not taken.
- **The matched copies are 3 to 6 % smaller than before.** A single W = 2 device carries more than
  two W = 1 devices at the same V_SG (narrow-width effect), so ia was 1.06 uA at tt, not 1 uA.
  Settled period (osc bench) now 7.53 us at tt (was 7.10), 13.61 us at ss (13.08), 3.46 us at ff
  (3.20); start-up 4.68 / 7.43 / 3.02 us (tt / ss / ff), dead time 0.63 / 0.43 / 1.02 %.
- **sigma(Vos) of the core op-amp stays at 0.9 mV (target 0.5 mV); not changed.** Where it comes from,
  at tt: the kit's only mismatch term for these devices is a V_T shift of A/sqrt(WL), with A = 5.46
  mV um (nfet_01v8_lvt) and 10.9 mV um (pfet_01v8_lvt). A 1 mV V_T step on each device in the opamp
  deck gives the input-referred weights: pair 1.0, load upper half 0.08, load lower half 0.15, M6
  0.006, M7 0.01, tail 0.02. So the pair gives 0.77 mV (100 um2 each) and the loads 0.5 to 0.65 mV
  (weight times sigma(V_T) falls only with load L, not W). Scratch Monte Carlo, 100 seeds: 0.885 mV
  as built; pair W 20 L 10: 0.73 mV; pair W 20 L 20: 0.68 mV; pair W 40 L 10: 0.60 mV; pair W 80
  L 5: 0.57 mV; loads three L = 8 in series: 0.92 mV (within the spread of 100 seeds). Every larger
  pair cost phase margin in the core loop (loop deck): L 10: 52 deg (tt), 46 (ff); L 20: 17, 11;
  W 40 L 10: 22, 16; W 80 L 5: 25, 20. Likely cause (from the added-capacitor runs, not proven): the pair's gate capacitance loads vb, the node above
  R1 (about 28 kOhm), so the negative path through R1 rolls off before the positive path through
  Q1's emitter (13 kOhm): 1 pF added on vb alone took PM from 68 to 49 deg at tt; 1 pF on va gave
  +2 deg, 1 pF on the tail node +1.5 deg, 0.3 pF on the mirror node n0 -3 deg. 2 pF on va as a
  balance brought the L 10 pair back only to 56 deg. Twice the op-amp bias (a second iop unit)
  with the same second stage lost the operating point. Open: the 0.5 mV target needs about four
  times the pair area and a longer load, which this loop's vb node cannot take; a larger delta-V_EB
  (more Q2 units) or chopping would lower the offset's weight instead.

## Core: rdy timer, from the crossing at fast process, 125 C, 1.62 V

The first timer below (0.5 pF and an inverter) was replaced by this one.

### First period missed at fast process, 125 C, 1.62 V (0.113 % against 0.1 %)
- Seen: osc at ff with vdd = 1.62 V gave first_period_error_pct = 0.113 % (P1 3.45367 us,
  settled 3.45758 us). rdy rose 2.77 us after run. The locked corners passed.
- Cause: a scratch copy of the osc deck (schematic), with a 0 V ammeter in ith (two core units)
  and veb saved. Errors are against the mean over 34 to 40 us.
  | run              | rdy after run | ith error at rdy | ith error, mean over P1 | veb error, mean over P1 |
  | ff 125 C 1.62 V  | 2.78 us | +0.90 %  | +0.110 %  | +0.013 %  |
  | ff 125 C 1.98 V  | 3.03 us | -0.005 % | -0.001 %  | +0.003 %  |
  | tt 27 C 1.8 V    | 4.68 us | +0.023 % | -0.0005 % | +0.0008 % |
  | ss -40 C 1.62 V  | 7.30 us | -0.005 % | +0.0001 % | +0.0004 % |
  The core current was still settling, from above, with a time constant of about 0.45 us when rdy
  rose. veb had already settled. Two effects add at low supply:
  - the core wakes about 0.5 us later at 1.62 V than at 1.98 V. It is within 0.1 % at about
    3.6 us after run, against 2.2 us at 1.98 V. The cause of this lies outside arits_bias and
    was not looked into.
  - the timer fired 0.25 us sooner, because its sense inverter MR1/MR2 switched at about 0.63 V
    at 1.62 V against 0.77 V at 1.98 V.
  The timer was a PTAT current into CT with a threshold near vdd/2. Its time spread 2.6 to 1
  between ss, cold and ff, hot, so adding CT alone would have pushed ss (7.43 us) past the
  8 us stretch target.
- Fix: the timer now ends when t passes a reference tr = I_r RT, where I_r is a core copy and
  RT is 4 x 0.35/51 um of res_high_po, about 205 kOhm. The chain is a PMOS-pair comparator
  (MK1..MK4, tail about 0.4 uA), then an NMOS gain stage MR2 against a 0.4 uA pull-up, then
  the output inverter MR3/MR4. The time is CT RT I_r / I_t. vdd drops out of it, and the
  PTAT current nearly does (I_r and I_t are copies of one core current). tr is 0.12 V (ss)
  to 0.32 V (ff). CT is 28 x 28 um (about 1.6 pF) and I_t is 0.1 uA.

### The first form of the fix cost phase margin in the core loop
- Seen: with three new copies on vg (I_r 1/2, tail 0.42/8, pull-up 0.42/8) and I_t at L = 16,
  loop at ss and 1.98 V fell from 57.7 to 56.2 deg, and tt / ff / ss to 65.7 / 60.0 / 78.2 deg.
- Cause: vg is the op-amp output. The new gates added about 12 um2 to roughly 36 um2 of gate
  already on that node.
- Fix: I_t went back to 0.42/8 (CT 28 x 28 um to match). I_r became 0.42/1, and the tail and
  pull-up 0.42/2. The veb detector pull-up 'h' went from 0.42/8 (0.1 uA) to 0.42/2 (about
  0.4 uA). The net gate on vg is now slightly less than before. Phase margin is back at
  68.0 / 80.1 / 62.7 deg (tt / ss / ff) and 57.8 deg at ss, 1.98 V.

### The short-L reference copy moved the timer's corner spread
- Seen: with the 0.42/1 copy for I_r, RT of 4 x 62 um gave 4.6 us at ff and 1.62 V.
- Cause: a short-L copy's ratio to the long-L unit changes with process and temperature, so
  I_r / I_t is no longer fixed.
- Fix: RT is 4 x 51 um. rdy (after run) is now 4.5 us (tt), 5.0 us (ss), 3.8 us (ff),
  3.9 us (ff, 1.62 V) and 4.7 us (ss, 1.98 V). ss now has the least margin: first period
  0.012 %, and ith is still +0.22 % at rdy there.

## Leaf sheets redrawn by hand

The eight leaf cells were redrawn as xschem sheets to be read (supplies at top and bottom, wires for
local nets, labels only on ports, the reason for each size beside its device), replacing the two
Python generators that had typed them out as a grid of labelled devices. Before any circuit change,
each new netlist was compared with the netlist of the generated sheet (commit 459890f) in netgen
1.5 with the kit's sky130A_setup.tcl. netgen merges parallel and series units, so its device counts
are below the instance counts.

| cell | instances | devices compared | nets | netgen |
|---|---|---|---|---|
| arits_ptat | 23 | 10 | 10 | Circuits match uniquely, no property errors |
| arits_opamp | 26 | 25 | 19 | Circuits match uniquely, no property errors |
| arits_startup | 27 | 26 | 24 | Circuits match uniquely, no property errors |
| arits_bias | 51 | 48 | 37 | Circuits match uniquely, no property errors |
| arits_vbe | 4 | 4 | 4 | Circuits match uniquely, no property errors |
| arits_comp | 23 | 21 | 15 | Circuits match uniquely, no property errors |
| arits_ramp | 12 | 6 | 8 | Circuits match uniquely, no property errors |
| arits_latch | 32 | 32 | 22 | Circuits match uniquely, no property errors |

- **netgen found no cell in either netlist.** xschem writes the top `.subckt` and `.ends` lines of a
  leaf as comments (`**.subckt`). The comparisons ran on scratch copies with those two lines
  uncommented.
- **The sheets rendered without wires or text.** ImageMagick's own SVG reader ignores the CSS classes
  of xschem's SVG and has no default font. rsvg-convert (Debian's librsvg2-bin), or inlined styles
  with a named font, draws them as they are.

## Core at every crossing

The osc and loop benches were run at the 40 crossings of the specification's ranges (process tt,
ss, ff, sf, fs; -40 and 125 C; res and cap both low or both high; 1.62 and 1.98 V). doc/crossings.md
has the tables before and after the fixes below. Figures here are from the core's schematic.

- **The core loop limit-cycled when cold at 1.98 V (phase margin 38.4 deg at ff, -40 C, high R and
  C).** Every crossing under 60 deg was at 1.98 V, and the margin sorted with the resistance of the
  filter on the op-amp's M7 gate: five nfet_01v8 0.42/8 in triode with their gates on pdb, that is
  on vdd. Their resistance fell from 195 to 87 kOhm a device from 1.62 to 1.98 V (ff, -40 C), so the
  filter pole (about 0.6 pF) rose from 0.27 to 0.6 MHz, into the loop's 0.65 MHz crossover. The path
  it filters (vg to iop to M7 to out) is positive feedback of about 0 dB, because M6 and the core's
  mirror units run at one current density. With the five gates on a fixed 1.62 V in a hand run, the
  margin went from 38.4 to 67.9 deg. Tried and not kept: a pfet_01v8_lvt triode stack with its gate
  on vss (59 to 75 deg, but 1.25 to 61 MOhm over the crossings); M6 four times wider (63.7 deg, but
  the density step shifts V_R1 by up to 5 %). Fix: the filter resistor is twelve res_high_po units
  of 0.35/110 um in series (about 1.2 MOhm), which do not follow the supply (eight units gave
  56.1 deg worst, sixteen 65.0 deg). In power-down both ends are pulled to vss.
- **A start-up that latched off on its first release killed the core when cold at 1.98 V.** With the
  1.2 MOhm filter, M7's gate lags the kicked bias by about 1 us, so M7 is weak when the kick ends;
  the kick had also thrown vg down to 0.4 V, which pulled n1 to 0.3 V through CC, so M6 came fully
  on and threw vg back to vdd: no current, no osc edge (tt and ff, -40 C, 1.98 V, high). A bypass of
  the filter while kicking made the overshoot worse. Fix: while the start-up kicks (its new output
  kg, into the op-amp's new input byp), MNC holds n1 at vdd, so M6 is off during the kick and starts
  off when it ends; the start-up's hold is gated by rdy (a new input), so it may kick again before
  rdy (two kicks at tt, -40 C, 1.98 V, high) and never after it until pd.
- **rdy followed the core both ways (R11).** Fix: MRL (0.42/4, gate rdy) holds the timer's node r1
  low once rdy is high. A first cut let the operating point with run low find that hold latched,
  and at sf, -40 C, 1.62 V the sensor then woke with rdy already high, so the start-up never kicked.
  MRL2 (0.42/1, gate pdb) in series opens the hold in power-down.
- **The oscillator stopped after one edge at fs, 125 C, low R and C (R12).** The veb detector never
  pulled h low: MV (nfet_01v8_lvt 1/2) at veb = 0.517 V sank 0.60 uA, exactly its pull-up's current,
  so h sat at 1.15 V and held the timer at zero. In the old circuit h started low (pulled to vss in
  power-down), so the timer ran from wake and fired 0.5 us after run; then h rose and held it. Fix:
  MV is W 4; h is pulled to vdd in power-down, so the timer waits from wake until veb is up; MK1 is
  twice MK2, so the timer's comparator reads "not yet" while t and tr are both near zero; its tail
  copy has no cascode (with vc at 0.43 V at fs, 125 C the cascoded tail ran out of range). Later the
  h pull-up went from 0.42/2 to 0.42/8, because h fell at 99 % of the settled veb at ss, 125 C,
  1.98 V, low; it now falls at 87 to 93 % of veb when hot and 64 to 73 % when cold.
- **rdy came before the core settled at ss, -40 C, 1.62 V, low R and C (R13, first period 0.276 %).**
  With the changes above the first period there is 0.021 %: rdy comes 2.7 us after run with V_R1
  0.3 % from its end value, which it reaches with a time constant near 0.3 us, short against the
  8.6 us period.
- **Open: the rdy condition does not check the core current.** The timer ends when t passes
  tr = I_r RT, so a core that collapsed after h fell would lower tr while CT keeps its charge and
  read as ready. It happens at none of the 40 crossings, since the kick no longer collapses the core.
- **Open: sigma(Vos) of the op-amp is 0.744 mV against the 0.5 mV target.** 20 fixed-seed samples at
  tt. The 8:1 emitter ratio is the specification's, so a larger delta-V_EB is not open. A pair of
  twice the area (W 40 L 5) gives 0.573 mV but 46.8 deg at sf, 125 C, 1.98 V, low; W 40 L 10 gives
  15.0 deg, W 80 L 5 18.7 deg; W 40 L 5 with a 1 pF Miller capacitor 53.6 deg. The pair's gate
  capacitance on vb, the node above R1, is what the loop cannot take, and the loads need a longer
  device as well. Over the same samples V_R1 has sigma 1.83 mV (3.36 %) and I_th 6.74 %; the PMOS
  mirror units (sigma(V_T) about 7.7 mV each) weigh more in V_R1 than the op-amp.

## Dead time under mismatch

- **The dead-time figure read a comparator's offset as delay, and failed when the offset was
  negative.** At 0.19 mV/ns of ramp slope each mV of offset moves the ramp's trip by about 5 ns. Fix:
  each ramp's reach of veb is the straight line through its crossings of 0.8 and 0.95 veb, which
  exists whatever the offset. Over 10 fixed-seed samples at tt (osc bench, the netlists of commit
  459890f) dead A then reads -10.1 to 58.1 ns against 27.9 ns nominal, and no run fails. The offset
  is still in it, so the dead-time row stays at the corners, and the mismatch rows hold start-up and
  the first period, which no offset breaks. The line also counts the ramp's bend in its last 5 % as
  dead time, where the comparator's input starts to load it: 27.9 ns an edge at tt against 23.7 ns
  from the ramp's own crossing.

## Comparator

- **Delay over its share of the budget at fast NMOS, 125 C, low R and C.** Comparator bench (the
  schematic as redrawn) at the 16 fs and sf crossings: 24.9 ns, 0.74 % of the 3.37 us period at fs,
  125 C, 1.62 V, low R and C, against 0.6 % an edge; cold crossings under 0.28 %. Cause: o2 rose only
  once M5 outran the one-unit sink M6, and M5 was sized to balance it exactly at d2 = d1, so d2 had
  to fall about 340 mV from its rest near vdd. More tail current at the same M5 to M6 balance gave
  nothing there (its added capacitance ate the gain); M5 at L = 0.5 gave 9.8 ns but through a
  short-channel shift of 1.4 mV that moves with process. Fix: M5 wider at the length of M3, so at
  d2 = d1 it sources more than the sink and o2 trips on less swing of d2 (schematic worst 0.47 %).
- **The drawn layout doubled the delay.** First floorplan, `signoff run signoff/arits_comp.toml`:
  31.8 ns at tt, 23.5 ns (0.68 %) at ff, against 14.0 and 9.0 ns on the schematic. The extraction
  put 13.5 fF of wiring on d2 and 7.2 fF on o2; either, added to the schematic, took ff from 9.0 to
  13 to 14 ns. Fix: the second-stage sink, the o2 pull-down and the inverter NMOS beside the pair,
  the inverter PMOS beside M5, so o2 stays in the channel between the rings (4.1 fF); the pair as
  two-finger devices about one drain. The hot, low crossings then still read 0.68 to 0.76 %
  extracted, so the tail got a fifth unit (10 uA at tt, 12 uA with ibias) and M5 became W 1.6 L 1,
  four fifths of M3. W 1.4 left 0.60 % at fs, 125 C, 1.62 V, low, too close to the budget.
- **The faster second stage trips early.** Offset bench (slow ramp, rising trip minus V_EB): -0.8 to
  -3.3 mV on the schematic, -0.8 to -2.75 mV extracted, over the crossings. Accepted: it is a fixed
  shift of the threshold, which the gain trim takes out. sigma(Vos) over 20 samples at tt is 2.58 mV
  on the schematic and 3.22 mV extracted.

## Ramps and latch drawn

- **Ramp layout: pd shorted to ia and ib.** LVS. Cause: the series switch's gate wire left its
  contact on metal1 at the height of the metal1 strip that the kit's generator puts on the guard
  ring, so the gate touched the well ring. Fix: the gate wire drops 0.6 um lower.
- **Ramp array: ramp B 0.03 % slower than A.** Cause: every MIM unit has its bottom-plate contact
  strip on one side, so with all units in one orientation A and B units saw different neighbours.
  Fix: the right half of the array is drawn as the mirror image of the left.
- **Extracted ramps put the first period 0.31 % off (row 0.1 %).** The osc bench with the extracted
  ramp and latch at tt (schematic 0.0022 %). Cause: each ramp's metal5 bus crossed the other ramp's
  top plates, 35.7 fF from ramp_a to ramp_b. A's reset (0.7 V in a few ns) kicked B down by about
  4.5 mV just as B was released, which every settled half-period has and the first ramp after rdy
  does not. The first ramp bench released both ramps together and could not see it. Fix: the bench
  now releases B at A's crossing, as the oscillator does; the two buses run in a channel between the
  core rows with a vss shield between them, and each unit reaches its own bus by a metal4 spur.
  ramp_a to ramp_b fell to 1.5 fF and the ramp figure to 0.025 to 0.033 %.
- **Ramp bench gave no value at some corners.** At ss, -40 C the ramp takes 7.2 us and the first
  transient stopped at 5 us (now 18 us; the longest of the 40 crossings is 7.67 us). At 8 of 41
  crossings the bench's latching switch, which stands in for the comparator and latch, started
  latched in the operating point; it is now held clear while ramp A is held.
- **Magic's extraction adds metal4-over-metal3 capacitance under every MIM unit.** 57.5 fF for a
  25.5 um unit, beside the cap_mim_m3_1 device whose model holds the plate capacitance. The top
  plate shields metal3 from metal4 there, so about 230 fF (4.4 %) of each extracted ramp is not in
  silicon. The extracted period at tt is 7.92 us against 7.51 us on the schematic. The rows are
  ratios or ends of a gain trim and hardly move; absolute periods from the extracted netlist read
  about 4 % long.

## Oscillator: ramps, comparators and latch

- **pfet_01v8_lvt below its minimum length.** First netlists used L = 0.15 and 0.25 um on
  pfet_01v8_lvt; ngspice found no model bin ("could not find a valid modelname"). Cause: the kit's
  pfet_01v8_lvt starts at L = 0.35 um. Fix: L >= 0.35 on every pfet_01v8_lvt.
- **Series ramp switch with its well on vdd would eat the core's headroom.** A pfet passing a ramp
  that starts at 0 V with its gate at 0 V conducts only once its source (ia) is |V_T| above the ramp,
  and body effect makes that worse. Fix: pfet_01v8_lvt with its well tied to its source (ia): ia sits
  0.2 to 0.4 V above the ramp at the bottom and only millivolts above it at the top, where the
  core's cascoded copy needs its headroom.
- **Comparator starved its own tail.** First cut: ramp on the diode side of the mirror-loaded pair.
  While the ramp is low, the output-side transistor carries the whole tail but the mirror gives it
  nothing, so the tail falls into triode, d2 sits at 0 V and must swing 1 V to trip: 25 to 37 ns
  delay and half the tail current. Fix: ramp on the output side (M2): while the ramp is low M1
  takes the whole tail, d2 rests at vdd and no device starves.
- **Second stage sized for speed gave a large systematic offset.** A short, wide M5 tripped d2
  early: -0.7 mV at tt and -3.4 mV at ff, 125 C; at ff the comparator fired before the ramp reached
  V_EB, so no crossing existed for the dead-time measure. Cause: M5 not a scaled copy of M3 (length
  and drain-induced barrier lowering at 125 C). Fix: M3, M4, M5 all L = 1, M5 = 2/3 of M3 to match
  the 3:1 tail-to-sink ratio: offset -0.06 to +0.7 mV over the corners, delay 17 to 23 ns.
- **Input pair headroom at ff, 125 C, V_EB = 0.45 to 0.5 V.** A W 4 L 1 pair left the tail at
  10 to 50 mV (triode, current halved). Fix: W 24 L 0.5 (deep weak inversion, lower V_GS): tail at
  80 to 115 mV at ff, 125 C.
- **Hysteresis larger than planned.** M3H W 0.42 L 1 beside M3 W 2 L 1 is 21 %, not 10 %: 8 mV.
  Fix: M3H L 2, 3.6 mV falling trip, rising trip unchanged (-0.06 mV).
- **Simulator tolerance hid the comparator delay.** At the default reltol (1e-3) the period of an
  ideal-current oscillator wandered by 0.1 % from period to period and the comparator delay came out
  at 11 ns instead of 21 ns; at 1e-4 still 0.04 %. Fix: the osc and supply decks set reltol=1e-5
  (periods repeat to 0.0003 %).
- **ngspice .meas WHEN with FROM just before the crossing returns a wrong time.** `when
  v(rst_b)=0.99 fall=1 from=16.46u` returned 16.06 us (before FROM) while from=16.4u gave the right
  16.47 us. Fix: every FROM in the dead-time measure lies far (about half a period) from the crossing
  it looks for.
- **Comparators leaked 340 nA in power-down at ff, 125 C.** Every node sat at a rail, but the
  second output inverter's pfet (W 0.84, L 0.15, off with vdd across it) leaked 146 nA and the lvt
  second-stage M5 (gate at vdd) 23 nA, in each comparator. Fix: a pd switch (pfet W 2 L 0.5)
  stacked on M5's source, L 0.35 to 0.5 on the second inverter and on every power-down gate and
  switch: 2.5 nA for both comparators, 0.6 nA for the latch (L 0.25 logic), 0 for the ramps.
  The cost: +1.5 ns of delay at ff, and the systematic offset moved from 0.06 to 0.2-0.4 mV.
- **Comparator with no defined output in power-down.** With the bias off, o2 had no driver: the
  output inverter could sit mid-rail and draw crowbar current. Fix: MPN pulls o2 to vss on pd, so
  out is low.
- **Period moves with the supply more than the core current does (open, in the core's copies).**
  supply bench, ss process, 27 C: period +0.76 % from 1.62 to 1.98 V while V_R1 moves 0.03 % and
  V_EB 0.001 %; the ramp slope falls 0.62 %, so the ramp current copy ia falls with vdd. The
  oscillator blocks alone with ideal ia, ib, ibias and V_EB move the period by 0.005 % (ss) and
  0.02 % (tt). To be fixed in the ia/ib copies (cascode headroom or bias at 1.62 V).
- **First period 1 to 3 % short while the core was still settling at rdy.** osc bench with the
  first core netlist: V_R1 was 61.8 mV at rdy against 54.4 mV settled (tt), P1 1.0 % (tt), 1.3 %
  (ss), 2.9 % (ff) short and start-up 21.9 us at ss. The oscillator blocks alone with ideal currents
  give 0.0002 %. Fixed in the core's rdy timing: 0.0003 to 0.0008 % since.

## Controller, its build and its benches

- **Self-checking bench: first run failed on its own stimulus, not on the RTL.** Cause: the
  oscillator process of the bench kept running from one conversion into the next (it only looked
  at run at a period boundary), so the "no osc edge" case saw old edges; `4 << na` on a 3-bit navg
  truncated N to 0 for the reference; en started at 0, so no negedge reset the flops at t = 0 and
  the outputs were X. Fix: the stimulus flags itself busy and each case waits for it to stop;
  N computed as an int; en starts unknown and falls at 1 ns, as at power-up.
- **Transistor-level controller: netlist expansion took 75 to 100 s of a 120 s budget.** Cause:
  ~2,400 kit-cell MOSFETs, each a model subcircuit, through ngspice's numparam. Pruning the cell
  library to the 36 used cells changed nothing. Fix: `set ngbehavior=hsa` and `set skywaterpdk` in
  the controller deck's .spiceinit: 4 s instead of 75 s, identical current (signoff's own decks
  already run in hs-a mode).
- **Transistor-level controller: reaching the counting state through reset costs ~270 clk cycles
  (four discarded periods of at least 64 cycles), about 3 s of CPU a cycle.** A first 11 us run was
  stopped after 18 CPU-minutes at 4.3 us. Fix: the current deck starts in the counting state: each
  dfrtp's slave node (a_1108_47#, and its inverse a_1283_21#) and Q are set by .ic; the bench checks
  at the end that the state is still "counting" and that {upper, presc} advanced by exactly the
  number of clk edges, so a wrong start or a lost edge fails the run.
- **Transistor-level controller: the prescaler counted wrong (+4 for 17 edges).** Cause: at the
  default trtol, with 0.5 ns steps, the flops' slave latches lost their state on the falling clk
  edge (a flop alone, or the same deck with 0.02 ns steps, held). Gear integration also failed.
  Fix: `.option trtol=1`: every edge counted.
- **Bench edge-count slip:** the first window took 18 clk edges where 17 were expected (the stop
  time let one more edge in). Fix: stop 1 ns after the averaging window, which holds exactly 8
  rising edges.
- **Conversion bench: run never rose through d_cosim.** Cause: en is low from the start, and the
  flops' clear was `negedge en`; through d_cosim the input is 0 at time zero with no edge, so no
  flop was cleared, the state stayed unknown and the clocks stopped (the Icarus bench missed it:
  its en fell at 1 ns). Fix: the reset synchroniser clears on `posedge sleep`, sleep = ~en, which
  has an x-to-1 edge at time zero; same flops after synthesis.
- **Clear needed an edge of en (review R15).** Cause: with en low from time zero by a declaration
  (no event at all), posedge sleep never fired, rst_n stayed unknown, an unknown ck_s edge parked
  the state in idle, and the first conversion never raised done; with random power-up states,
  rst_n already 0 gave no negedge either, so a parked state (100, 101) outlived en low. In
  silicon the level-sensitive clear holds the flops; only simulation differed. Fix: ck_f's gate
  also opens while the reset synchroniser is unsettled, `en ? (~state[2] | ~rst_n) : (rs1 |
  rst_n)`: unknown flops get clock edges, at which the clear acts on the level of en. In silicon
  both terms last no longer than the clear itself, so sleep stays clock-free. The logic bench's
  case en low from time zero and its random-state cases failed before the fix (1 and 2 reset
  cases) and pass after; same 43 flops after synthesis.

- **Wrong-speed oscillator near 27 C reads as a count (review R7, residual).** The period window
  (64 to 1,024 clk32 cycles) catches a core at a quarter or four times its current only away from
  27 C. With the typical model's parameters (tests/cases/model/tt.params) the settled period is about
  254 cycles at 27 C, so a quarter of the current gives about 1,016 cycles and four times about 64,
  both at the window's edges. Not changed here, because the window is the plan's controller
  behaviour. A window of about 80 to 768 cycles would still hold every settled period of the 40
  crossings (3.47 to 15.20 us, 111 to 486 cycles) and would catch both cases at 27 C; it is left for
  the next review of the plan. Such a reading lies far outside -40 to 125 C after the fit, so
  firmware can reject it. The logic bench holds the R7 cases at -40 C (a quarter) and 125 C (four
  times), where the window catches them.

### Controller structure

The contract (ports, timing, errors) is in the datasheet. Inside, clk32 is gated off outside a
conversion. While counting, only the reset and osc synchronisers and a 3-bit prescaler (the low
count bits) see every clk32 edge (domain ck_f, 8 flops). The state, navg, the edge counter, the
upper 13 count bits, the error and result flags, cont and chop are on ck_s, a gated clock that runs
once in 8 cycles (the prescaler's carry) and on synchronised osc edges. The period stores (lst, the
two phase references), the result register and hot are on ck_p, which runs on the clk32 edge of a
synchronised osc edge and on an error, so they see one edge a period. All three clocks come from
clk32 through the kit's latch-based clock gate (sky130_fd_sc_hd__dlclkp_1). The long-period limit
and the first-edge time-out are judged in prescaler ticks of 8 cycles, so they hold to within one
tick; the short-period limit and the period window are judged at the osc edge itself. The state
encoding is fixed (synthesis does not re-encode it): the normal path changes one bit a step, and
every state with s[2] = 1 stops ck_s and ck_p. The unused codes 101 and 111 read as idle (run = 0,
done = 0, clocks off) until en falls. chop is 0 from en low to the first synchronised rising osc
edge and toggles on every one after it, so each phase holds exactly N/2 of the counted periods; in
continuous mode it keeps toggling across the stop edge that starts the next conversion, and it is 0
again from the last stop edge or an error on. The section "Continuous conversions, the hot flag and
the period check" below gives the additions in full.

## Benches

### The osc bench

benches/osc.sp wakes the whole analog sensor from power-down. run is low for 2 us, so every block
is held by pd, the core's mirror gate sits at vdd, its emitters and both ramps at 0 and the latch in
its A-next state. run then rises through 1 kOhm with a 1 ns edge. chop comes from the controller's
own chop logic in XSPICE gates on a digital 32 MHz clock: osc passes two synchronising flops, its
rising edge is found against a third, and a toggle flop changes chop, all cleared while run is low.
chop therefore changes on the third clk32 edge after each rising osc edge, as in a conversion, and
reaches the sensor through a bridge with a 1 ns edge and 1 kOhm. The run is 200 us, which holds 11
edges at ss, -40 C (a period of about 15 us) after the core has settled, at reltol 1e-5 (at the
default the period wanders by 0.1 % from step to step and half the comparator delay is lost).

Periods run from rising osc edge to rising edge. The measurements are the scripts in
benches/measure/, which the tests in tests/test_measures.py also run:

| figure | definition | script |
|---|---|---|
| settled_period_us | Ps, the mean of periods 6 to 9 after run rises, two in each chop phase | periods.ctl |
| a phase's settled length | the mean of the two periods among 6 to 9 of the same parity; chop toggles every period, so each period is judged against its own phase | startup.ctl |
| first settled period | the first period within 1 % of its phase's settled length, searched over periods 1 to 5 | startup.ctl |
| startup_us | run rising to the start of the first settled period | startup.ctl |
| first_period_error_pct | abs(P1 - P1's phase settled length) / that length x 100 | startup.ctl |
| dead_time_pct | (ramp A crossing veb to the release of ramp B, plus ramp B crossing veb to the release of ramp A) / P x 100 in period 7, a release being rst falling through vdd/2 | dead_time.ctl |
| period_chop0_us, period_chop1_us | the settled period in each chop phase, and the core's settling after the toggle in period 7 | chop_periods.ctl |
| startup_sn_max_mv, startup_kg_max_mv | the highest start-up sense node and kick from osc edge 1 to edge 10 | startup_sense.ctl |
| idd_analog_ua | the analog sensor's supply current over period 7, for its budget (no row) | supply_current.ctl |

### The loop bench

benches/loop.sp instantiates the core from its leaf cells as spice/arits_core.spice does, with the
loop broken between the op-amp's output (oo) and the mirror gate (vg) by a 0 V probe source vz and a
current probe iz. The DC path stays closed, so the AC analysis runs at the real operating point.
The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv from the voltage injection and Ti from the
current injection (Middlebrook's double injection, benches/measure/phase_margin.ctl). The rest of
the sensor stands as its DC loads: the ramp copies into 0.45 V (mid-swing) and the comparator
copies into 0.6 V. The start-up cell is in place, with its vg pin through a 0 V ammeter, and the
operating point is found with no hints. The bench prints the running state (core_vr1_mv, the
voltage across R1, about 54 mV at tt; ith_ua about 2 uA), the start-up's sense node
(startup_sn_mv, near vss while the kick is off) and its current into vg against the core current
(startup_leak_ppm). The loop is read in both chop phases, since the op-amp's pair and mirror swap
sides and the loop differs between them by the mismatch only: phase_margin_chop0_deg,
phase_margin_chop1_deg, and phase_margin_deg, the worse of the two. The op-amp's offset moves the
core current by opposite amounts in the two phases, which core_vr1_mv and core_vr1_chop1_mv show.

### The supply bench

benches/supply.sp wakes the whole analog sensor from power-down at 1.62 V, and again (after a reset)
at 1.98 V, at the bench's temperature (27 C). Each run: run low for 2 us, then high through 1 kOhm
with a 1 ns edge. chop comes from the controller's own chop logic in XSPICE gates on clk32: osc
through two synchronising flops, the rising edge found against a third, and a toggle flop clocked by
clk32, all cleared while run is low, so chop changes on the third clk32 edge after each rising osc
edge as in the controller. The controller itself (d_cosim, as in the osc bench) cannot be used here:
its co-simulation does not survive the reset between the two supplies. chop reaches the sensor
through the output bridge (1 ns edge) and 1 kOhm. The settled period is the mean of periods 6 to 9
after run rises (rising osc edges, two in each chop phase), the core current is read as the voltage
across R1 in the PTAT cell (vb to Q2's emitter qe), averaged over the same periods. The measurements
are the scripts in benches/measure/ (periods.ctl, as in the osc bench, core_current.ctl and
supply_shift.ctl), below. The run uses reltol 1e-5, as the osc bench does, because the period must
be resolved to far better than 0.1 %. 130 us holds 10 edges after the core's settling at ss process
(P about 9.3 us at 27 C).

```
period_shift_pct = |Ps(1.98) - Ps(1.62)| / Ps(1.62) * 100
iptat_shift_pct  = |V_R1(1.98) - V_R1(1.62)| / V_R1(1.62) * 100
```

### The conversion bench

benches/conversion.sp runs the whole sensor with its controller's RTL in Icarus through d_cosim, at
N = 8. clk32 (32 MHz) and en come through 1 kOhm with 1 ns edges, and navg = 1. The controller's run
and chop drive the analog's run and chop pins, each through its output bridge (1 ns edge) and 1
kOhm. The run stops 40 ns after done rises. The measurement is benches/measure/count.ctl (with the
shared benches/measure/count_result.ctl), which the tests in tests/ also run: the bits are read half
a clk period after done's rising edge, and count_error_lsb = |count - reference|, where the reference
is the number of clk rising edges between the 5th and the 13th rising osc edge after en (four
discarded periods, eight counted), from the measured osc edge times and the clk phase, as below. A
run that ends with done low fails the measure of done's rising edge and reads no bits, so no count
or count_error_lsb is printed, which is a failure, never a zero. The error code prints
error_code = 1 and no count_error_lsb.

```
reference = floor((t13 - t_clk0) / T_clk) - floor((t5 - t_clk0) / T_clk)
```

### The veb bench

In benches/veb.sp the core (spice/arits_core.spice) sources I_th into arits_vbe, as in the sensor;
the bench prints V_EB at the veb pin (after the RC filter: no DC drop, the comparator inputs draw no
current) and I_th. Run with --at temp=-40,27,125 at each corner for the V_EB(T) table. The veb
detector in arits_bias (h falls once veb is up) sees its input through bdet, which the operating
point holds at veb itself. A DC sweep of that input from half of veb to veb then gives the fraction
of the settled veb at which h falls (veb_detector_trip_pct); it must trip at or under 93 %, or at
the hottest corners h never falls and rdy never rises.

### The sleep bench

benches/sleep.sp holds the whole analog sensor with run low: every node settles to a rail and only
leakage remains. The figure is the supply current averaged over the second half of a 20 us
transient, never an operating point, because a failed operating point silently turns into a
transient one. The mean is benches/measure/supply_current.ctl.

### The opamp bench

benches/opamp.sp holds the core's op-amp alone. It is meant for the ss corner (1.62 V, -40 C), where
the inputs sit highest (V_EB about 0.86 V) and the headroom is least. The DC loop is closed through
a 1 GH choke and a level shift, so the output sits at its value in the core (vg, about 0.76 V at ss)
with both inputs at 0.90 V; the 1 F capacitor holds inn at AC ground, so the AC run is open-loop.
Load: the vg node's gate capacitance (0.4 pF, an estimate from the mirror gate areas) plus wire.
ibias = 0.7 uA, its PTAT value at -40 C. The phase margin is for unity feedback (the core feeds back
about a third, see the loop bench). The saturation margins (V_DS - V_DSsat) need device names: run
with --schematic. The offset is read in both chop phases (vos_chop0_mv, vos_chop1_mv; the pair and
its mirror swap sides, so the mismatch's share changes sign) and vos_mv is their mean, what the
count sees.

### The comp bench

In benches/comp.sp the comparator alone sees what it sees in the sensor, built from kit devices so
that each corner's process, temperature, resistors and capacitors act: I_PTAT = (kT/q) ln 8 / R1
through the core's R1 (five res_high_po units); ibias a 1:1 copy; the threshold inn is V_EB of one
pnp_05v5 W3.4 (Q3) on a 1:1 copy (V_EB's filter left out); the ramp is C_R (four cap_mim_m3_1 units)
on a 1:2 copy. The ramp is held 100 mV below V_EB until 0.2 us, rises through it, and is reset at
1.3 us as the latch would. delay_pct is the delay over the period that this V_EB and slope give, 2
V_EB / slope (the dead time left out).

### The comp_offset bench

benches/comp_offset.sp reads the comparator's input offset. As in the comp bench (kit R1, Q3 and
copies, so the threshold and bias follow the corner), but the ramp is ideal and slow: 1 mV/us from
15 mV below V_EB, so the delay adds under 0.1 mV. vos_mv is the ramp's level at the rising trip of
out minus V_EB; the hysteresis acts only on the falling trip.

### The ramp_match bench

In benches/ramp_match.sp both ramps are fed from 1:2 copies of one PTAT current made on the core's
R1 (five res_high_po units), so each corner's process, temperature and passives act; the threshold
is V_EB of Q3 on a 1:1 copy. Each copy has 200 MOhm beside it (a cascoded mirror's output), each
ramp drives the comparator's lvt input pair on its 6 uA tail, and each reset gate is driven through
2 kOhm with a 1 ns edge, as by the latch's NAND. As in the oscillator's first period, ramp A is
released at 0.2 us with ramp B held. When A reaches V_EB, A is reset and B released at once (a
latching switch stands in for the comparator and latch), so B also takes the kick of A's reset
through whatever couples the two. mismatch_pct is the difference of the two times over their mean.

### The latch_release bench

In benches/latch_release.sp run rises at 10 ns through 1 kOhm and rdy at 60 ns through 2 kOhm, which
releases ramp A. Each set input is driven by a copy of the comparator's output inverter (W 0.84 and
0.42, L 0.35), pulsed for 20 ns with 1 ns edges: set_a at 150 ns, set_b at 300 ns. Each reset output
drives its reset switch's gate (nfet W 2 L 0.15) and 3 fF of wire, osc 10 fF, pd 100 fF (every
block's power-down input). release_ns is the worse of set_a to rst_b and set_b to rst_a, each edge
taken through vdd/2.

### Failures and fixes

- **A planted fault stopped applying after a circuit change (CI run of ebfdac6, exit 2).** The
  Miller-capacitor fault patch carried the capacitor's old size (W 16 L 16) as context, so after
  the capacitor went to 0.9 pF the patch failed and the faults check errored. Fix: the patch made
  again against the new sheet (commit 7c6ce5a), which still fails the phase-margin row (-138.1 deg
  at tt). Check the faults' patches whenever a sheet they touch changes.
- **The loop bench read an unstable loop as a phase margin of 309 deg.** Planting the Miller
  capacitor on the op-amp's diode node gave a crossover phase of +129 deg, and 180 + phase passed the
  row. Cause: the phase margin was not wrapped. First fix: the margin was wrapped into (-180, 180],
  so the same loop read -51 deg; the rework of the phase reference below replaced the wrap.
- Start-up read a plausible figure without a settled period. With fewer than 10 osc edges the
  settled period ps failed, but startup_us still printed (e6 - trun): each `if abs(perN - ps) <=
  0.01*ps` on a missing ps only reads false and leaves the default e6. Fix: the default is
  `e6 + 0*ps`, so start-up rests on ps and fails with it (startup.ctl; test
  osc_nine_edges).
- The loop bench printed ugf_hz = 0 with its probe vz missing: ngspice's `meas ac fu when tdb=0`
  on a vector that does not exist prints 0 and no "failed!" (the phase measure of the same vector
  does fail). Fix: ugf_hz = fu + 0*phu (phase_margin.ctl; test loop_missing_probe).
- A mean over a window past the end of the run does not fail in ngspice: `meas avg ... from to`
  averages what is there when the run ends inside the window, and reads 0 when the window starts
  after the end. Fix: the window's end is measured first (`meas when time=win_to`) and the
  figure rests on it (supply_current.ctl; test sleep_short_run). `find time at=` the run's last
  point fails as out of interval; `when time=` does not.
- ngspice keeps a control-block meas result to 7 significant digits (10 ps at 10 to 100 us): the
  settled period is good to about 5 ps and first_period_error_pct to about 1e-4 % at 7.5 us, far
  inside its 0.1 % row; the tests' tolerances allow for it. echo "$&x" prints 6 digits.
- numparam has no pi: the loop test decks define twopi.
- Two listed misses of the phase-margin measurement (the first 0 dB crossing only, and the wrap
  into (-180, 180]) were closed by the rework below.
- **A missing output bit dropped out of the count without a failure.** The conversion deck built
  the count one bit at a time (`let cnt = cnt + 256*(v(c8)[last] gt vh)`, sixteen lines). With
  v(c8) not there, that line's let fails with an error, cnt keeps its value, and count and
  count_error_lsb are still printed: 0 LSB when the bit is clear (641 with bit 8 missing reads
  641). Fix: the count is one expression of all sixteen bits, so a missing bit makes the count's
  let fail and nothing is printed under count or count_error_lsb (count.ctl; test
  conv_missing_bit). Against the old code this test fails; the others pass with either.
- tclk0, t5 and t13 were set to -1 before their measures. A failed meas keeps the old value, so a
  missing clk edge would have fed tclk0 = -1 into the reference (only t13 was guarded, by
  `if t13 > 0`). Fix: no presets; a failed measure leaves its vector undefined and the reference's
  let fails. (In the bench a missing clk edge also leaves done low, so this was not seen in a run.)
- Test decks with d_cosim: the controller's sim_args path is opened from ngspice's working folder,
  not from the deck's. The bench has $ROOT (signoff fills it in); the case decks name
  build/rtl/arits_ctrl.vvp, so they run from the project's root, and the tests link that file
  into their empty working folder. A clean clone has no build/: the tests run `make rtl` first.
- Done low at the end of the run (run too short) printed done = 0 and neither count nor
  count_error_lsb, with no ngspice error: the figure was missing. Now the measure of done's rising
  edge fails, which is an error. Where osc has no edges at all,
  the meas of t5 and t13 fail as well (errors). The controller ends a run with no first osc edge
  by itself only after 4,096 clk cycles (128 us): count = 65535, done = 1, and the reference
  fails on the missing edges.
- Limits of the reference: meas keeps 7 significant digits (10 ps at 100 us), and the controller
  sees an osc edge at the simulation step after it crosses. An osc edge within about a step of a
  clk edge can make count and reference differ by one; the row allows 1 LSB. The test cases keep
  every counted edge at least 0.1 clk period (3 ns) from a clk edge, and the tests check that.
- **Unwrapping the phase brought back the Miller fault's pass.** The first cut of the fix used
  180 + continuous phase with no wrap, and the planted fault (Miller capacitor on the diode node)
  read +309.7 deg (tt), +307.8 (ss), +316.3 (ff): the row passed. Cause: that loop has a
  right-half-plane pole. Its gain falls 20 dB a decade while its phase rises, from +1.5 deg at
  10 Hz to +170 at 1.8 MHz and +130 at the 6.6 MHz crossing. 180 + phase counts that lead as
  margin. The old wrap caught this only by chance (-50.3, -52.2, -43.7). Fix: d is the phase's
  turn from its reference at 10 Hz. A negative-feedback crossing with lag (d <= 0) reads 180 + d;
  one with lead reads -d. T alone cannot tell the open-loop poles that Nyquist needs. The fault
  now reads -129.7 / -127.8 / -136.3. Test: loop_rhp_pole (a right-half-plane pole built from
  E-sources: 180 + phase would read +266, and the old wrap gave -94.4; it now reads -85.6).
- **The old measurement passed an unstable positive-feedback loop at 59 deg.** T = -0.5(1 + s/wz)/
  (1 + s/wp) rises through 1 after 59 deg of lead. Its phase at 10 Hz is just past 180
  (principal value -179.4), and the wrapped 180 + phase read +59.0, above the 55 deg limit.
  Cause: the phase was not referred to the loop's sign at 10 Hz. Fix: a loop more than 90 deg from
  0 at 10 Hz is positive feedback. It is referred to +-180 (the nearer one) and reads -|d| at
  every crossing, here -59.0. Test: loop_positive_feedback_lead.
- **A Q = 30 resonance read -42.9 deg instead of -61.8.** At 40 points a decade (5.9 % apart) the
  phase turns about 120 deg between two points at the resonance's crossing, so linear
  interpolation misses it. Fix: 1000 points a decade (0.23 % apart). The case now reads -61.754
  (reference -61.771). The real bench takes about 1.3 s more (ngspice alone: 1.1 s to 2.4 s).
  Its figures rise by 0.011 (tt), 0.003 (ss) and 0.012 (ff) deg: the coarse interpolation was
  low by that much.
- ngspice: in an included file whose first line is `.control`, `set tvplot = $curplot` set
  nothing ("tvplot equals what?"), and every later line of the block failed. Fix: the file opens
  with its comment header, as before.
- ngspice has no sgn(). That `let` failed with an error, the run went on, and tph kept its old
  value, so the positive-feedback case read -57.7 instead of -122.3. Fix:
  (ph0 gt 0) - (ph0 lt 0). A failed `let` does not stop a control block, so every step needs a
  case with a known answer.
- The notch case has zeros exactly on the jw axis, and 100 kHz is a point of the grid. numpy's
  angle of an exact 0 is 0, so the tests' reference turned -180 across the notch and read the
  later crossings as -190.8 and -280.9. Fix: the reference leaves out points exactly on a zero;
  the phase then turns just under +180 across the notch, as across a notch with the least loss.
  ngspice reads -230 dB there, with the phase of the point below, and also turns +179.7. Limit:
  across a lossless notch the sign of that turn is set by rounding; a real (lossy) notch has
  none of this.

## Temperature model

- **temp_error_mismatch missed: 4.59 and 4.11 C at 2 of 20 fixed-seed samples at tt (limit 4 C).**
  tempmodel bench on commit 71ea032, extracted comparator, ramps and latch; 8 of the 20 were over
  the 2 C stretch.
  The part left with the op-amp's offset, the comparators and the pedestals taken out reads 5.03
  and 5.96 C. Cause: the PMOS mirror units on vg (pfet_01v8_lvt, W 1 L 2, about 1 uA, V_SG about
  0.72 V at tt) run in weak inversion, where a V_T mismatch sets a current ratio of
  exp(dV_T / (n kT/q)). For a ramp's copy that ratio goes as 1/T: sample 7 has ir_a 15.2 % low at
  -40 C, 11.7 % at 27 C and 8.9 % at 125 C, the same dV_T/n of 3.3 mV at each. For the core's own
  pair it adds a constant dV_T/n to delta-V_EB, as an op-amp offset would: sample 7 has V_R1
  2.1 mV low at every temperature, of which the op-amp gives 0.4 mV. The gain trim at 27 C takes
  out neither. With the copies' ratio held at its 27 C value the model reads 2.33 and 2.47 C
  instead of 4.59 and 4.11. The model itself agrees with the circuit on sample 7 (agreement bench
  at -40 and 125 C: 0.0135 and 0.0127 %), so the error is the circuit's. Ways to a smaller ratio
  error from the same mismatch: mirror units in strong inversion (a longer, narrower unit: at 0.2 V
  of overdrive the error 2 dV_T / V_ov is about a third of dV_T / (n kT/q) at 27 C, but it costs
  V_SG, which the cascode has not got at 1.62 V), units of larger area (sigma(V_T) goes as
  1 / sqrt(WL)), or a matched poly resistor under each unit's source (about 0.2 V of headroom).
  Fix (attempt 1, commit 34ae6fb): the eight units that set the period (the core's four, ith's two,
  ia and ib) from W 1 L 2 to W 2 L 4. Four times the area halves sigma(V_T) and keeps W/L, so V_SG,
  the cascode's headroom and every current stay as they were. The tempmodel bench over the same 20
  samples then read 0.41 to 2.78 C (worst sample 13; 3 samples over the 2 C stretch), with the fit
  made again on the new netlists (`make fit`, residual 0.145 C), in `signoff sim signoff/arits.toml
  tempmodel --corner tt,ss,ff --samples 20`: the same draws at ss and ff read at most 2.79 and
  2.75 C. The gate load on vg grew by about 0.4 pF, which took the core loop's phase margin at ff
  from 64.3 to 56.2 deg and at fs, 125 C, low R and C, 1.62 V to 56.7 deg (loop bench). The op-amp's
  Miller capacitor went from 0.5 to 0.9 pF: 65.3 deg at ff and 60.4 to 71.0 deg over the 40
  crossings (doc/crossings.md, After the mirror resize), every other figure of the crossings met.
- **The 2 C stretch over mismatch is still missed in 3 of 20 samples (worst 2.78 C, sample 13).**
  In that sample the op-amp's offset part is 1.74 C and the part left with the offsets, comparators
  and pedestals taken out is 4.61 C, of opposite sign, so the mirror copies still dominate. Tried
  (not adopted): the same eight units at W 3 L 6 (nine times the first area) with a 1.25 pF Miller
  capacitor read 0.40 to 2.44 C over the 20 samples (2 over 2 C, fit not made again), but the core
  loop's phase margin fell to 56.5 deg at ff and 50.4 deg at fs, 125 C, low R and C, 1.62 V (loop
  bench, `signoff sim` on a scratch copy), under the 55 deg row. Also tried (not adopted): the
  same area as W 1 L 8, a quarter of the W/L, to move the units toward strong inversion. The core
  then needs V_SG of 1.21 V at ss, -40 C, low R and C, 1.62 V (vg 0.41 V, loop bench), which leaves
  the mirror no V_DS under its cascode, and every other copy on vg (op-amp, comparators, timer)
  carries several times its current unless it is drawn in the same unit (the core took 47 uA
  instead of 19.5 uA at tt). Left as it is: the stretch gates
  nothing, and the next steps are a drawn core (the op-amp pair's and mirrors' real matching) and a
  second compensation that does not load vg.
- **A mismatch sample hung the tempmodel bench (sample 5 at tt).** The DC point at -40 C, run after
  the sweep had ended at 125 C, landed on the core's zero-current state: once rdy is high the
  start-up is held off, so that state is a solution, and Newton reached it from the last one. The
  transient then ran for a period estimated from a current of 2.6 pA. Another transient's operating
  point went through ngspice's transient operating point and started with the timer node t still
  charging, its ramp current 0.5 % off. Fix: each DC point follows a reset (the sample's mismatch
  stays), each timing run is a session of its own with every node held at its DC point (.ic), the
  bench checks that the run stands at its DC point just before rdy rises, and no run is longer than
  60 us.

## Comparator offset by area

The offset is now set by area, with no chopping. The kit's models draw mismatch on the threshold
alone, sigma(V_T) = A / sqrt(W L) with A = 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for
pfet_01v8_lvt. A DC transfer over 20 samples at tt (schematic, a scratch bench that prints each
device's delvto) gave the sensitivities. The pair's V_T difference reaches the input 1.13 to 1,
the mirror's as gm4/gm2 = 0.28. On the old sizes (pair W 24 L 0.5, mirror W 2 L 1) the pair
therefore gave 2.3 mV and the mirror 2.9 mV. The new pair is W 50 L 2.4 (120 um2 a side, 0.80 mV
predicted). The new mirror is W 4 L 4, where gm4/gm2 falls to 0.20 and V_T spread to 3.85 mV, so
it gives 0.77 mV. Their root-sum-square is 1.1 mV. M5 stays short (W 1.2 L 1) to keep d2 light, and a 1.3 pF
MIM holds the tail. The drawn cell is 84.8 x 54.9 um (was 32.8 x 47.4 um).

Figures from `signoff sim build/scratch/comp_offset.toml BENCH` (a scratch copy of
signoff/arits_comp.toml with the comp_offset bench, a row with statistic = "sigma", and scratch
corners fs and ss at 125 C, 1.62 V, low R and C, called fs hot and ss hot below). Extracted unless
marked, tt unless marked.

| figure | before (acb3b13) | after |
|---|---|---|
| sigma(Vos), 20 samples, schematic / extracted | 2.58 / 3.22 mV | 0.74 / 0.70 mV |
| sigma(Vos), 100 samples, schematic / extracted | 3.18 / 2.97 mV | 0.89 / 0.92 mV |
| rising trip, tt / ss / ff / fs hot / ss hot | -1.2 / -0.8 / -2.4 / -1.1 / -0.2 mV | -1.9 / -1.5 / -4.0 / -3.9 / -1.6 mV |
| hysteresis, tt / ss / ff | 3.4 / 2.4 / 4.5 mV | 4.6 / 3.5 / 5.7 mV |
| comp.delay_pct, tt / ss / ff | 0.214 / 0.161 / 0.291 % | 0.372 / 0.302 / 0.356 % |
| comp.delay_pct, fs hot / ss hot (scratch corners) | 0.509 / 0.677 % | 0.469 / 0.922 % |
| comp.delay_pct at the 40 crossings | 0.120 to 0.677 %, 2 over 0.6 % | 0.099 to 0.922 %, 7 over 0.6 % |
| osc.dead_time_pct, tt / ss / ff | 0.55 / 0.48 / 0.71 % | 1.07 / 0.97 / 1.10 % |
| osc.dead_time_pct, fs hot / ss hot | 1.17 / 1.52 % | 1.32 / 2.26 % |
| osc.dead_time_pct, tt hot / sf hot (125 C, 1.62 V, low) | | 1.75 / 1.98 % |
| settled period, tt | 7.938 us | 8.380 us |
| supply.period_shift_pct, tt | 0.016 % | 0.045 % |
| agreement.period_error_pct, tt / ss / ff | 0.012 / 0.011 / 0.014 % | 0.002 / 0.008 / 0.003 % |
| sleep.idd_off_na at 125 C, tt / ss / ff | 11.0 / 4.6 / 42.1 nA | 11.7 / 5.2 / 42.9 nA |
| osc over 10 samples at tt: start-up, first period | | 4.11 to 5.24 us, 0.0113 to 0.0122 % |
| conversion.count_error_lsb, tt | | 0 LSB |

The osc, supply, agreement, sleep and conversion figures are from `signoff sim signoff/arits.toml BENCH --corner
tt,ss,ff -j 2 --samples 0` (the comparator, ramps and latch extracted). The hot crossings are the
osc bench through a scratch copy of signoff/arits_crossings.toml with tt, sf and ss at 125 C,
1.62 V, low R and C added. The 40 crossings are the comp bench through a scratch configuration with one corner for
each. The "before" dead times at tt, ss and ff are the README's, the rest were run on a worktree
of acb3b13. `signoff run signoff/arits_comp.toml` ends SIGNOFF PASS (zero DRC errors in Magic and
KLayout, LVS, extraction), and its planted fault (its hunk moved one line down) is caught by LVS.

- **A long mirror with M5 copied at its length was too slow.** Mirror W 2 L 8 and M5 W 1.6 L 8
  read sigma 0.59 mV but a delay of 71 ns at tt and 1.43 % at ff (schematic with the old
  layout's wiring added by hand). Cause: V_SG of 1.29 V, a slow mirror pole (about 13 ns, by hand)
  and about 100 fF of M5 gate oxide on d2, the node that sets the delay. Fix: the mirror at W 4 L 4
  and M5 short and small. The length mismatch of M5 against M3, over the first stage's gain, then
  sets a systematic trip of -1.5 to -4.0 mV, where the old cell had -0.8 to -3.3 mV.
- **Latch-up rule LU.2 in the first drawing (12 errors).** Pair fingers of W 15 L 2 put the middle
  of the pair 15.5 um from the p-tap ring. Fix: fingers of W 12.5 L 2.4, the same 120 um2.
- **The larger pair tripled the dead time (1.71, 1.49 and 1.92 % at tt, ss and ff).** At tt the
  57.6 ns an edge (schematic comparator) split into 36 ns of veb dip, 5 ns of ramp bend and 16.5 ns
  from the ramp's real crossing of veb to the other ramp's release. Cause: when a ramp is
  reset, M2's gate falls 0.7 V in a few ns and pulls its comparator's tail down. M1 then turns hard
  on and draws its gate charge from veb, which dips by 5.8 mV and recovers through the threshold's
  filter in about 300 ns. The dead-time measure reads veb at e7, inside that dip, and so reaches
  veb about 35 ns early. The dip grows with the pair's gate area (0.6 mV for the old pair, 3.4 mV at
  W 80 L 1, 4.1 mV at W 120 L 1, 3.8 mV at W 240 L 0.5). Fix: a 1.3 pF MIM from tail to vss (one
  ramp unit) holds the tail through the reset. The dip falls to 1.7 mV and the extracted dead time
  to 1.14, 0.98 and 1.30 %.
- **Dead time 1.57 % at fs, 125 C, 1.62 V, low R and C with M5 at W 1.** Fix: M5 W 1.2, 1.32 %, for
  0.2 to 0.8 mV more systematic offset.
- **Open: 2.26 % at ss, 125 C, 1.62 V, low R and C (row 3 %, target 1.5 %; 1.52 % before).** From the
  ramp's crossing of veb to the release takes 29.5 ns there against 21.0 ns before. d2 must slew
  0.3 to 0.4 V past the crossing with the wider pair's drain and overlap capacitance, and half the
  signal waits for the mirror's pole. The rest is the remaining veb dip (1.1 mV, 4 ns) and the
  ramp's bend. A smaller mirror (W 3 L 3) gains 2 ns for about 1.3 mV of predicted offset. Reading
  veb just before e7 in the dead-time measure would remove the dip's share at every corner.
- **Open: the comparator's own delay over 0.6 % at 7 of the 40 crossings** (hot with low R and C at
  tt, sf and ss, and ss hot with high R and C; worst 0.922 % at ss, 125 C, 1.62 V; before, 2
  crossings and 0.677 %). The locked row holds at tt, ss and ff. The oscillator's dead time was run
  at four of these crossings (tt, sf and ss at 125 C, 1.62 V, low R and C, and fs there) and stays
  under the 3 % row; the other three were not run. A sixth tail unit (2 uA more in each comparator) takes
  the worst from 31.1 to 26.6 ns (schematic with wiring added by hand). It is not drawn, because the
  comparator's current was to stay as it is.
- The pair loads each ramp. At tt the extracted period grew 5.6 % (7.938 to 8.380 us) and at ss,
  125 C, low R and C the ramp's slope near veb is 8 % lower. The agreement row holds (0.002 to
  0.008 %), because the model takes its parameters from the same netlists.
- **The committed fit no longer matches the model.** tempmodel bench at tt, ss and ff with
  reading/fit.txt as committed: 1.78, 2.10 and 1.31 C (0.14, 0.56 and 0.44 C before), nearly all
  in the part the README calls curvature and passives (1.22 C). With the fit made again from the new tt run
  (scripts/make_fit.py into a scratch file, copied over reading/fit.txt for the run and then
  restored) the same bench reads 0.14, 0.43 and 0.38 C, and over 20 fixed-seed samples at tt
  (`--samples 20`) 0.40
  to 2.77 C (2 samples over the 2 C stretch; 0.41 to 2.78 C and 3 over before). The comparator
  part over those samples is 0.56 to 0.79 C (up to 1.03 C before). The fit and the logic bench's
  params copy (tests/cases/model/tt.params) are not committed here and must be made again.

## Degenerated copies on vg

Every PMOS on vg is now a count of one unit: the core's pfet_01v8_lvt W 2 L 4 with its own
res_high_po source resistor R_S (W 0.35, L 180, 180 kOhm at tt) between vdd and its source, and
the resistor's body on vdd. At tt, 27 C, 1.8 V the unit carries 0.99 uA and I R_S is 0.178 V (loop
bench's operating point). Larger copies are units in parallel, each with its own R_S; smaller ones
are four units in series with their four R_S on top of the stack, which makes the stack one unit of
4 L over 4 R_S, so it carries a quarter of the unit at the unit's V_SG.

| copy | units | current at tt |
|---|---|---|
| core, each branch | 2 in parallel | 2 uA |
| ith | 2 in parallel | 2 uA |
| ia, ib, iop, vc replica, timer comparator tail | 1 each | 1 uA |
| icmpa, icmpb, timer reference I_r | 2 in parallel each | 2 uA |
| icopy, veb detector pull-up, timer charge I_t | 4 in series each | 0.25 uA |

The analog current at tt is 40.2 uA (osc bench, idd_analog_ua), against 38.5 uA for the same bench
and netlists before the timer and vc changes below.

- **The units are not in weak inversion, so the degeneration is about 2.2, not 5.** At tt the
  unit's gm is 6.6 uS at 0.99 uA (gm/I 6.6 /V, moderate inversion, V_SG 0.78 V), so gm R_S is 1.19
  and 1 + gm R_S is 2.19; at ss, -40 C, 1.62 V, low R and C it is 2.07. A V_T step therefore moves a
  copy's current about 2.2 times less than before, and the loop's crossover fell 2.25 times, not
  five. I R_S is held at 0.178 V, inside the 0.15 to 0.2 V asked for; the W 2 L 4 shape is kept.
- **The mirror lost its V_DS at ss, -40 C, 1.62 V, low R and C.** With vc left as the V_GS of an
  nfet_01v8_lvt diode, the source drop came out of the mirror: mirror V_DS 0.121 V against a
  V_DSsat of 0.23 V (triode), while the cascode kept 0.548 V. Fix: vc is made from vdd. MVC2 copies
  the vc replica's unit current into MDC (a cascode unit, gate and drain on vc) under three R_S in
  series, so vc = vdd - 3 I R_S - V_SG(MDC) and every mirror unit sits near V_DS = 2 I R_S (0.25 V at
  ss, -40 C, 1.62 V, low R and C; 0.37 V at tt). The supply's range now falls on the cascodes only.
- **The loop crossover fell from 0.54 to 0.24 MHz at tt** with CC at 0.9 pF (PM 64.9 deg). Smaller
  CC restored the crossover, but the margin stayed near 59 to 64 deg at ff and fs, 125 C, 1.62 V,
  low (CC 14 um: 63.7 deg tt, 59.5 ff, 58.8 fs hot low). RZ moves the Miller zero into the left half
  plane near the crossover: CC 12 x 12 um (about 0.3 pF) and RZ 0.35 x 360 um (about 360 kOhm) give
  77.7 / 84.5 / 71.0 deg at tt / ss / ff, crossover 0.83 / 0.64 / 0.99 MHz. Smaller CC also made the
  start-up faster (below).
- **The first period at ss was 0.14 % off (row 0.1 %).** The degenerated core comes out of its
  start-up kick with a +45 % overshoot of V_R1 and then settles about 1 us later than before (osc
  deck at ss, V_R1 against its end value: -1.2 % at 6 us and -0.02 % at 8 us after t = 0, where the
  old core was at +0.2 % and -0.008 %). Fix: CT from 28 to 47 um (about 4.4 pF) with I_r two units
  over RT of two units (tr about 0.2 V at tt) and I_t four units in series, so rdy comes after
  8 CT RT. First period then 0.010 % at ss.
- **rdy kicked the core (first period 0.041 % at ff).** The gain stage's pull-up, a vg copy, sits
  in triode with r1 at vdd and enters saturation when r1 falls at rdy; with the unit's larger gate
  and its source swinging by I R_S, V_R1 stepped +0.26 % and -0.58 % over 0.3 us just as the first
  ramp started. Fix: the pull-up (MPU) is a pfet_01v8 W 0.42 L 8 with its gate on vss, off vg;
  its current is no copy, which the gain stage does not need. First period at ff 0.015 %.
- **At fs, 125 C, 1.62 V, high R and C, rdy rose at once and the first period was 15.9 % off.** With
  t and tr both near 0 at wake, the one-unit tail lifted the pair's drains while the load diode
  starved MK1, so kb rose to 0.5 V and MR2 pulled r1 low against the now weaker pull-up. Fix: MHN holds kb
  low while h is high (veb not yet up). First period 0.011 %, start-up 6.86 us.
- **veb detector.** The pull-up is four units in series (0.25 uA, 2.5 times the old 0.1 uA) and MV
  is W 10 instead of W 4 to keep the ratio. The veb bench now prints veb_detector_trip_pct: the
  detector's input is swept in DC from half of veb to veb, the rest of the sensor at its operating
  point, and the figure is where h crosses vdd/2. A first cut with 1,000 points took three minutes
  a corner (gmin stepping at many points) and lost its threshold vector after the sweep (a `let`
  of the op plot is not seen from the dc plot); the threshold is now a bench node and the sweep
  has 125 points, about 30 s a corner.

Headroom at ss, -40 C, 1.62 V, low R and C (loop bench's operating point, `signoff sim
signoff/arits_crossings.toml loop --corner ss_cold_low`; core unit MA1 and cascode MCA1):

| | no R_S (netlists of acb3b13) | R_S, old vc | R_S, vc from vdd (built) |
|---|---|---|---|
| I R_S | | 0.137 V | 0.137 V |
| V_SG | 0.906 V | 0.979 V | 0.934 V |
| mirror V_DS (V_DSsat) | 0.257 V (0.20) | 0.121 V (0.23) | 0.248 V (0.20) |
| cascode V_DS (V_DSsat) | 0.549 V (0.15) | 0.548 V (0.15) | 0.421 V (0.15) |
| vg | 0.714 V | 0.504 V | 0.549 V |
| va, vb | 0.814 V | 0.814 V | 0.814 V |
| vc | 0.516 V | 0.515 V | 0.359 V |
| loop gain at DC, crossover, PM | | 56.2 dB, 0.45 MHz, 71.9 deg | 62.8 dB, 1.01 MHz, 71.3 deg |

The op-amp's output stage there: M7 (sink) has V_DS 0.549 V against a V_DSsat of 0.073 V, and M6
has V_SD 1.071 V against 0.267 V, so vg can move from about 0.07 V to 1.35 V with both saturated,
and it sits 0.48 V above the bottom of that range. Degeneration fits, so dynamic element matching
was not needed.

Figures on the built sheets (schematic), `signoff sim signoff/arits.toml BENCH --corner tt,ss,ff
--samples 0 -j 2`:

| figure | tt | ss | ff |
|---|---|---|---|
| loop.phase_margin_deg | 77.7 | 84.5 | 71.0 |
| osc.startup_us | 5.23 | 6.54 | 4.29 |
| osc.first_period_error_pct | 0.0118 | 0.0102 | 0.0131 |
| osc.dead_time_pct | 0.58 | 0.48 | 0.70 |
| osc.idd_analog_ua | 40.2 | 28.8 | 51.7 |
| veb.veb_detector_trip_pct | 53.7 | 54.1 | 56.9 |

- All 40 crossings (`python3 scripts/crossings.py -j 2`, osc and loop, on netlists that netgen
  matches uniquely with the committed sheets): phase margin 68.7 to 87.3 deg (worst fs, 125 C,
  1.62 V, low), start-up 3.77 to 7.15 us (worst sf, 125 C, 1.62 V, high; every crossing within the
  8 us stretch), first period 0.0090 to 0.0141 % (worst fs, -40 C, 1.98 V, low), dead time 0.33 to
  1.51 % (worst ss, 125 C, 1.62 V, low), analog current 27.5 to 52.9 uA, every figure present. doc/crossings.md was not updated.
- Phase margin over 20 fixed-seed samples at fs, 125 C, 1.62 V, low R and C (`signoff sim
  signoff/arits_crossings.toml loop --corner fs_hot_low --samples 20`): 67.4 to 70.1 deg
  (58.1 deg before).
- veb detector trip: 65.2 % at ss, 125 C, 1.98 V, low R and C, and 66.6 % at fs there (a scratch
  configuration with those corners, veb bench).
- Planted Miller fault: the patch was made again against the new CC line (its context had the old
  size) and still fails the phase-margin row: -168.0 to -170.2 deg at tt, ss and ff (`signoff sim`
  loop on a patched copy).
- tempmodel over 20 fixed-seed samples at tt (`signoff sim signoff/arits.toml tempmodel --corner tt
  --samples 20 -j 2`), fit not made again: error_c 0.23 to 2.18 C (before 0.41 to 2.78 C); by
  sample 0.79, 0.35, 0.44, 1.84, 2.18, 0.77, 1.85, 0.27, 1.96, 1.90, 1.37, 0.35, 0.32, 2.03, 0.34,
  0.66, 0.23, 0.92, 0.59, 0.56 C, so 2 of 20 stay over the 2 C stretch. The op-amp part now reaches
  2.63 C (sample 5); nominal error 0.136 C.
- supply bench at 27 C (`--corner tt,ss,ff --samples 0`): period shift 1.62 to 1.98 V 0.0044 to
  0.0170 % (worst ss), core current shift 0.049 to 0.051 % (worst ss). sleep bench at 125 C: 11.7 /
  5.0 / 41.0 nA at tt / ss / ff.
- osc over 10 fixed-seed samples at tt: start-up 4.87 to 5.67 us, first period 0.0104 to
  0.0122 %. agreement bench: model against the osc deck 0.0119 / 0.0111 / 0.0139 % at tt / ss / ff.
- Not run: the conversion and current benches on the new core, and the tempmodel at ss and ff.

## Chopped op-amp and the chop signal

The op-amp's offset adds to delta-V_EB, so it moves the PTAT current by a share that goes as 1/T,
which the one-point trim cannot take out. The op-amp is now chopped by a `chop` bit from the
controller, and its offset cancels in the count to first order.

**Controller.** `chop` is a flop on the slow clock ck_s. It is 0 from en low, toggles on every
synchronised rising osc edge (the first and the four discarded ones too), and is cleared with the
stop edge, with an error and in the parked states, where the output is also gated by state[2].
Counted period k therefore runs in phase (4 + k) mod 2, so each phase holds exactly N/2 of the N
counted periods, and chop is already 0 at the stop edge for every even N. One flop was added; the
flow (`python3 benches/flow.py --out build/flow`, run under `taskset -c 6,7`) reads setup slack
19.77 ns (slow) and hold slack 0.113 ns (fast), with no routing or antenna violation (20.65 and
0.134 ns before). The logic bench checks chop in every conversion: 0 at the first osc edge, exactly
one change after each osc edge but the stop edge, 2 to 4 clk edges after it, N/2 counted periods in
each phase for every navg, and 0 through done, sleep, aborts and the parked states.

**Op-amp.** The input chopper puts inn on M1 and inp on M2 in phase 0, the reverse in phase 1.
The output chopper moves the pair's drains together with the mirror's drains: M1 and the load M3
share the node da, M2 and M4 share db, and chop swaps da and db between the diode node n0 (the
mirror gates) and the output n1 (M6's gate and CC). The pair and the mirror load thus change sides
together, and the load's mismatch changes sign too. It costs no switch more than chopping the pair
alone, and the load matters: by a hand estimate, a PMOS load of W 2 L 16 at 0.5 uA sits near
strong inversion with about a third of the pair's gm, so its mismatch is of the order of half of
the offset's variance (not separated by simulation).
Every switch is a transmission gate of lvt devices (NMOS W 1 L 0.15, PMOS W 2 L 0.35), driven by
chop and by a local minimum inverter for chopb; chop is 0 in power-down, so nothing changes there.
The systematic offset (-0.078 mV at tt) comes from the second stage and is not chopped.

Per-phase offset (`signoff sim signoff/arits.toml opamp --corner tt --samples 8`, schematic, op-amp
alone at 0.90 V common mode): phase 0 from -1.03 to +0.83 mV, phase 1 from -0.92 to +0.87 mV with
the opposite sign in every sample, and their mean from -0.115 to -0.045 mV (sigma 0.029 mV against
0.66 mV in one phase). In the core loop (loop bench, 20 samples at tt) the voltage across R1 moves
by up to 6.1 mV between the phases of one sample, while the mean of the two phases spreads over
53.3 to 55.2 mV.

### Failures and fixes

- **The core locked at five times its current at ss, -40 C, 1.62 V (output chopper of PMOS
  switches alone).** The osc bench read a settled period of 3.06 us instead of 14.28 us and 117 uA.
  A 9 us start-up deck cut from that run showed va stuck at 0.847 V. Cause: the start-up kick pulls
  the pair's drain da low. The PMOS switch that ties da to the mirror's gates, with its gate at 0 V,
  no longer conducts once da is below its threshold, so the mirror loses its diode, n0 floats high,
  and the first stage cannot recover. Fix: every switch is a transmission gate, and the lvt NMOS
  holds the diode there. The same deck then follows the unchopped circuit (first edge at 5.99 us
  against 6.03 us), and the osc bench at ss reads 14.285 us, start-up 3.99 us and a first period
  within 0.0196 %.
- **Wells on the signal nets (tried, not adopted).** Each switch PMOS in its own well on its input,
  n0 or n1 net took out the body effect and 2 deg of the phase-margin loss at ss, but the core still
  recovered slowly from the start-up overshoot (first period 0.99 % off at ss), and the tempmodel
  bench's first operating point then failed in source stepping.
- **Operating points fell to the core's zero-current state.** Once rdy is high the start-up is
  held off, so that state is a DC solution, and the chopper's switches, which carry no DC current,
  moved Newton's path: the loop bench fell to it at tt and in one phase of 3 of 20 mismatch samples,
  the veb bench at tt, and the tempmodel bench's first point found no solution by source stepping.
  Fix: the loop and veb benches hint every net of the core's level at its running value at tt; the
  tempmodel bench's first point (only a guess for the others) may take ngspice's gmin stepping, whose
  dynamic form's failure line alone is accepted (tests/test_ngspice_io.py). All 20 samples and the
  three corners then run in both phases.
- **The controller in d_cosim does not survive a reset.** The supply bench runs two supplies with a
  reset between them, and the co-simulation came back with no ports. The supply bench therefore
  drives chop from the controller's own chop logic in XSPICE gates on clk32 (synchroniser, edge,
  toggle flop, cleared while run is low), which changes chop on the same clk32 edge as the
  controller: its period at 1.62 V, 7.93831 us, equals the d_cosim run's to the last digit.

### Benches

The osc bench runs the controller itself through d_cosim (navg = 4, so run stays high), as the
conversion bench does, so that chop is exactly the controller's, and start-up is still timed from
the analog's run pin. The current bench's analog deck does the same, and its controller deck loads
chop with 30 fF. The agreement bench runs the osc deck, so chop toggles there too. The tempmodel
bench holds chop at 0 and so measures phase 0 only. The sleep bench holds chop at 0, as the
controller does in sleep.

The two phases' periods differ by the offset's share, up to a few per cent over mismatch, so a
period compared with the mean of both phases would never settle within 1 %. The start-up and
first-period measurements (benches/measure/startup.ctl) compare each period with the settled length
of its own phase: the mean of the two periods among 6 to 9 of the same parity. The settled period
is still the mean of periods 6 to 9, two in each phase. benches/measure/chop_periods.ctl prints each
phase's period, the step of the voltage across R1 over period 7, and the time from chop's edge until
it stays within 0.1 % of its final value. The loop bench reads the phase margin in both phases
(phase_margin.ctl with a name tag, and phase_margin_worst.ctl for the worse of the two).

Cost: the osc deck with d_cosim takes about 5 CPU-minutes at tt against 45 s before (a 40 us piece:
63 s with the controller, 10 s without, 21 s with clk32 from a digital d_osc source instead of an
analog pulse). The clock's edges set the time step. A digital clock would halve it, but the
specification feeds clocks through a real source with real edges, so it was not adopted.

### Figures

Each from `signoff sim signoff/arits.toml BENCH --corner C -j 1 --samples 0`, schematic core,
comparators, ramps and latch extracted, on commit 049ea23's netlists (the unchopped figures of the
README in parentheses).

| figure | tt | ss | ff |
|---|---|---|---|
| loop.phase_margin_deg, worse phase | 66.8 (67.7) | 64.3 (66.3) | 64.3 (65.3) |
| osc.startup_us | 4.54 (4.53) | 3.99 (4.03) | 3.94 (3.90) |
| osc.first_period_error_pct | 0.0118 | 0.0196 | 0.0107 |
| osc.dead_time_pct | 0.553 | 0.474 | 0.718 |
| osc.settled_period_us | 7.938 | 14.285 | 3.663 |
| osc.period_chop0_us, period_chop1_us | 7.9380, 7.9382 | 14.2848, 14.2846 | 3.6628, 3.6631 |
| osc.chop_settle_us (0.1 % band, period 7) | 0.40 | 0.66 | 0.04 |
| supply.period_shift_pct | 0.012 | 0.009 | 0.012 |
| supply.iptat_shift_pct | 0.043 | 0.046 | 0.041 |
| sleep.idd_off_na at 125 C | 11.2 | 4.8 | 42.3 |
| conversion.count_error_lsb (count) | 0 (2032) | 0 (3656) | 0 (936) |
| current.idd_run_ua (controller) | 47.8 (8.38) | | 63.1 (13.1) |
| tempmodel.error_c, chop held at 0 | 0.145 | 0.562 | no value |
| agreement.period_error_pct | 0.019 | | |

At the nominal corners the step at a toggle is only the systematic offset's and the charge that the
switches inject, so the settling figure reads the injection's recovery, within 5 % of the period;
no mismatch sample of the osc bench was run for a settling figure with a real step. The loop
over 20 samples at tt reads 64.0 to 69.2 deg in the worse phase (63.0 to 70.2 before).

The loop at the 40 crossings (`signoff sim` on the configuration that scripts/crossings.py writes,
loop bench only): 59.2 deg (fs, 125 C, low R and C, 1.62 V) to 70.2 deg where both phases found the
running state.

### Open

- At 4 of the 40 crossings the loop bench's operating point still lands on the zero-current state
  in one phase or both (fs, -40 C, low, 1.62 V both; ss, 125 C, low and high, 1.98 V phase 0; fs,
  -40 C, high, 1.62 V phase 1), so those read no margin or a false one. The same happens to the
  tempmodel bench's first point at ff (it reaches the zero-current state by Newton, and whether it
  does changes with ng_nomodcheck alone); hints of the core's level did not move it, hints of every
  core node at their tt values did. A start for the operating point that does not depend on Newton's
  path (a DC sweep of the supply from the running state, or nodesets from a transient start-up) is
  the next step.
- The current bench's analog deck runs a fixed 85 us, so it has no value at ss (six edges), as
  before; its row is at tt.
- The tempmodel bench measures phase 0 only, and the model does not yet carry the two phases.


## The accuracy changes together: model, benches and their cost

- **The model carries both chop phases.** rtl/arits_osc_model.sv takes veb and the ramp currents
  of each phase (veb_v, ir_a_a, ir_b_a in phase 0; veb1_v, ir_a1_a, ir_b1_a in phase 1) and
  toggles its phase at every ramp A release, from phase 1 at the first edge, as the controller's
  chop does. The controller's toggle comes two or three clk32 cycles after the edge and the core
  then settles; both move charge between the two periods of a pair and cancel in an even count,
  so the model leaves them out. The tempmodel bench measures each phase in its DC session (a
  sweep and the timing conditions' points in each phase) and shares the timing runs, taken in
  phase 0. The error split removes the op-amp's offset in each phase. Test: a row whose phase 1
  current and veb differ gives periods 5.5, 6.0, 5.5 us from period 1 on and a settled period of
  5.75 us (tests/test_reading.py).
- **The osc deck with the controller in d_cosim took 5 min 12 s of CPU at tt** (45 s before the
  chopper). Cause: the analog 32 MHz clock's 1 ns edges set the time step for 200 us. A digital
  clock (d_osc) into d_cosim failed with "time reversal in Icarus Shim VPI": the Icarus shim does
  not take the analog solver's steps back. Fix: the osc, supply and current decks drive chop from
  the controller's chop logic in XSPICE gates (synchroniser, edge, toggle flop, cleared while run
  is low) on a digital d_osc clock, which does take steps back. The osc deck at tt then takes 78 s
  and reads the same start-up (5.391 us) as the d_cosim run. clk32 reaches only those gates; the
  sensor's run and chop still come through a bridge with 1 ns edges and 1 kOhm. The conversion
  deck keeps the controller itself with the analog clock.
- **The tempmodel bench's DC points fell to the core's zero-current state in chop phase 1.** With
  the chopper's switches, which carry no DC current, the first operating point in phase 1 found by
  gmin stepping was the zero-current state (vg at 1.87 V at ff) in 3 of 20 samples, and the
  phase 1 sweep then failed in source stepping in 8 of 60 samples at tt, ss and ff; ngspice's
  transient operating point also landed on that state. Fix: the nodesets of each phase come from
  a wake transient (run rises at 0.2 us, the start-up brings the core up, read at 25 us), which
  guides an operating point at 0 C. Every sample at tt and ss then runs (20 and 20); at ff, 4 of
  20 samples and the crossing ff_cold_high still find no DC point from those nodesets (source
  stepping fails at the sweep's first point). Open: signoff/pending.
- **The loop and veb benches at ss, 125 C, 1.98 V, low R and C** (the veb detector's crossing)
  find the zero-current state too: the loop reads no crossover and the detector -23,510 %. Their
  nodesets are the running values at tt (from the chopper's merge); a wake transient as in the
  tempmodel bench is the next step. Open: signoff/pending.
- **The current bench gives each block's supply current.** Its analog deck puts arits_analog,
  with arits_core inside it, at the top level, each block's vdd on its own 0 V source, and checks
  that the blocks add up to the supply within 0.5 %. Its run was 85 us, too short for ten edges
  at ss (P about 15 us); it is now 175 us.

## The running state by construction

Once rdy was high the start-up was held off (MLA in arits_startup, gate rdy), so the core's
zero-current state was a DC solution, and ngspice's Newton path landed on it or not by chance: the
loop bench at sample 17 of the 20 at tt (0.0004 mV across R1), the loop and veb benches at ss,
125 C, 1.98 V, low R and C, the tempmodel bench at ff_cold_high and at 4 of 20 samples at ff, and
13 of the 40 crossings of the loop bench. Hints at typical values did not carry to the other
corners.

**Choice: the circuit, not the benches.** MLA and the start-up's rdy input are gone, so the kick
follows the core copy alone. At zero core current icopy is 0, the weak pull-up takes the sense node
sn high and the kick turns on, so that state is no longer a solution, and the running state is the
only DC point of the core. The hold-off had been added so that the start-up could not kick the
running core again (R11). That is now met by the sense margin: while the core runs, the two sinks
carry twice icopy (about 0.5 uA at tt) against the pull-up's 0.12 uA, so sn sits in the tens of
millivolts, and the first inverter (nfet_01v8 and pfet_01v8, L 1) trips at 0.59 V or more even
at ff (a DC sweep of that inverter alone at ff, 1.62 and 1.98 V, -40 and 125 C). A core that
collapses in a supply dip is now started again by the same kick, without waiting for pd.

The benches drop their hints: the loop and veb benches find the running state from ngspice's own
start, and the tempmodel bench's DC points may take gmin stepping, which can no longer reach a
false state (every point is still checked: core running, ramps in reset, the voltage across R1).
Its wake transient still guides the first point. New rows of the project's own hold the margin:
loop.startup_sn_mv and osc.startup_sn_max_mv (the highest sense node from osc edge 1 to edge 10)
at most 200 mV, and loop.startup_leak_ppm, the start-up's current into vg against the core
current, at most 500 ppm (0.05 %), each at the corners, over the mismatch samples and at the five
crossings of signoff/arits_crossings.toml.

Figures, each from `signoff sim` on the schematic core (comparators, ramps and latch extracted),
commit 856470d plus the sense measure:

| figure | tt | ss | ff |
|---|---|---|---|
| loop.phase_margin_deg, worse phase | 75.99 | 82.19 | 69.08 |
| loop.startup_sn_mv | 17.7 | 10.2 | 25.9 |
| loop.startup_leak_ppm | 0.43 | 0.41 | 3.83 |
| osc.startup_us | 5.39 | 6.79 | 4.43 |
| osc.first_period_error_pct | 0.0110 | 0.0093 | 0.0127 |
| osc.dead_time_pct | 1.09 | 0.98 | 1.07 |
| osc.startup_sn_max_mv, startup_kg_max_mv | 17.7, 0.005 | | |
| veb.veb_detector_trip_pct | 53.7 | 54.1 | 56.9 |

- Loop, 20 samples at tt: every sample valued in both phases, 74.98 to 76.39 deg in the worse
  phase; sn 16.4 to 18.9 mV; leakage 0.41 to 0.47 ppm.
- Loop at all 40 crossings (build/c40, the configuration that scripts/crossings.py writes, loop
  bench only): every crossing valued, 66.66 deg (fs, -40 C, low R and C, 1.62 V) to 86.20 deg;
  sn 7.6 to 44.4 mV (the highest at ff, -40 C, high R and C, 1.98 V); leakage 0.28 to 5.3 ppm
  (sf, 125 C, high, 1.98 V).
- veb detector at ss, 125 C, 1.98 V, low R and C: 65.2 % (row 93 %).
- tempmodel at ff_cold_high: 0.87 C; at ff over 20 samples every sample valued, 0.19 to 1.90 C
  (sample 9).

## The copies' ratio

After the chopper the worst of the 20 fixed-seed samples at tt, ss and ff was sample 9, and its
error sat in the remainder after the op-amp, comparator and pedestal parts were taken out. Its ramp
current against the nominal part's read 0.952 at -40 C, 0.963 at 27 C and 0.972 at 125 C: a ratio
error falling as 1/T, which a gain trim at one temperature cannot take out. The units sit in
moderate inversion (gm/I about 6.6 /V, I R_S 0.18 V), so I/gm, and with it the current error from
a V_T mismatch, goes with T.

**The split.** `make split` (scripts/split_blocks.py) runs the tempmodel bench on each sample's own
netlist with every device's mismatch off except one group's, the draws of the others kept: the ramp
copies (ia and ib with their R_S and cascodes), the threshold copy (ith's two units, their R_S and
cascodes, and Q3), the core mirror (the four branch units, their R_S and cascodes), the passives
(R1's five units and the ramp capacitors), the rest, and, as a part of the first three, the R_S of
the ratio-critical units alone. Two checks run at samples 1 and 9: every device wrapped at its full
mismatch gives the sample's own figure, and every device at none gives the nominal one; both agreed
to the last printed digit. The groups do not add up: each is the error with that group's mismatch
alone, against the nominal 0.143 C.

**The choice.** The split before the change named the core mirror (worst 1.16 C, sample 9) and the
ramp copies (0.93 C, sample 5) as the two large terms; the threshold copy (0.17 C), the passives
(0.26 C) and the source resistors alone (0.15 C, the nominal's 0.14 C plus little) were not. Both
large terms are V_T mismatch of the units on vg, which goes as 1 / sqrt(W L). Two ways were open:
units of four times the area at the same W/L (the same V_SG, headroom and currents, twice the
matching), or the core's branches swapped with chop and the ramp copies rotated through the core's
units. A rotation of R positions must compare periods 2R apart, take each bench's reference over
2R periods and use N a multiple of 2R, and six units divide no N from 4 to 64; it also leaves the
ramp copies' own error at the first periods, which the start-up and first-period rows read. The
area fix needs none of that, so it was taken: the core's two branches, ith, ia and ib on a W 4 L 8
unit (from W 2 L 4), each R_S kept at 180 kOhm (commit dace66b). The larger gates add load on vg;
the op-amp's zero resistor went from 360 to 540 kOhm, so that its zero sits below the output pole
that the load pulls in (commit 4269d0e), and the fixed fit was made again (`make fit`, commit
f6e19e2).

**The split again.** The same script and samples on the changed netlists. Before: commit 6c925bf
(the start-up by construction, the old units); after: commit 96dad89. Each from `make split`
(tempmodel bench, tt, 20 samples, schematic core with the comparator, ramps and latch extracted),
error_c in C, before / after:

| sample | whole | ramp | threshold | core | passives | rest | ratio_rs |
|---|---|---|---|---|---|---|---|
| 1 | 0.32 / 0.35 | 0.18 / 0.15 | 0.17 / 0.16 | 0.20 / 0.18 | 0.15 / 0.15 | 0.35 / 0.35 | 0.14 / 0.14 |
| 2 | 0.57 / 0.51 | 0.25 / 0.18 | 0.14 / 0.14 | 0.53 / 0.35 | 0.23 / 0.23 | 0.31 / 0.32 | 0.14 / 0.14 |
| 3 | 0.19 / 0.25 | 0.33 / 0.25 | 0.15 / 0.14 | 0.20 / 0.17 | 0.14 / 0.14 | 0.26 / 0.27 | 0.14 / 0.13 |
| 4 | 1.10 / 0.90 | 0.14 / 0.13 | 0.14 / 0.14 | 0.73 / 0.47 | 0.14 / 0.14 | 0.59 / 0.60 | 0.14 / 0.14 |
| 5 | 1.01 / 0.61 | 0.93 / 0.55 | 0.17 / 0.17 | 0.14 / 0.13 | 0.16 / 0.16 | 0.25 / 0.26 | 0.15 / 0.15 |
| 6 | 0.35 / 0.23 | 0.21 / 0.16 | 0.15 / 0.15 | 0.30 / 0.22 | 0.15 / 0.15 | 0.13 / 0.12 | 0.15 / 0.15 |
| 7 | 0.21 / 0.17 | 0.83 / 0.51 | 0.15 / 0.15 | 0.81 / 0.50 | 0.15 / 0.15 | 0.20 / 0.20 | 0.14 / 0.13 |
| 8 | 0.34 / 0.48 | 0.52 / 0.34 | 0.14 / 0.14 | 0.30 / 0.23 | 0.15 / 0.15 | 0.66 / 0.66 | 0.14 / 0.14 |
| 9 | 1.91 / 1.22 | 0.54 / 0.36 | 0.15 / 0.15 | 1.16 / 0.68 | 0.19 / 0.19 | 0.40 / 0.40 | 0.14 / 0.14 |
| 10 | 0.44 / 0.39 | 0.25 / 0.21 | 0.15 / 0.15 | 0.13 / 0.13 | 0.18 / 0.18 | 0.31 / 0.30 | 0.14 / 0.14 |
| 11 | 0.75 / 0.52 | 0.13 / 0.13 | 0.15 / 0.14 | 0.78 / 0.52 | 0.17 / 0.17 | 0.14 / 0.14 | 0.15 / 0.15 |
| 12 | 0.37 / 0.24 | 0.22 / 0.17 | 0.16 / 0.16 | 0.27 / 0.19 | 0.20 / 0.20 | 0.19 / 0.19 | 0.15 / 0.15 |
| 13 | 1.18 / 0.90 | 0.42 / 0.28 | 0.14 / 0.13 | 0.43 / 0.28 | 0.26 / 0.26 | 0.40 / 0.40 | 0.15 / 0.14 |
| 14 | 1.05 / 0.70 | 0.20 / 0.18 | 0.16 / 0.15 | 0.75 / 0.48 | 0.17 / 0.17 | 0.30 / 0.29 | 0.14 / 0.14 |
| 15 | 0.34 / 0.23 | 0.25 / 0.19 | 0.17 / 0.17 | 0.61 / 0.39 | 0.14 / 0.14 | 0.28 / 0.28 | 0.14 / 0.14 |
| 16 | 0.57 / 0.35 | 0.52 / 0.33 | 0.15 / 0.15 | 1.03 / 0.61 | 0.14 / 0.14 | 0.15 / 0.14 | 0.14 / 0.13 |
| 17 | 0.30 / 0.12 | 0.23 / 0.18 | 0.16 / 0.16 | 0.47 / 0.31 | 0.19 / 0.19 | 0.39 / 0.40 | 0.14 / 0.14 |
| 18 | 0.60 / 0.58 | 0.42 / 0.30 | 0.16 / 0.16 | 0.40 / 0.26 | 0.18 / 0.18 | 0.57 / 0.57 | 0.14 / 0.14 |
| 19 | 0.67 / 0.42 | 0.57 / 0.36 | 0.15 / 0.15 | 0.22 / 0.18 | 0.19 / 0.19 | 0.19 / 0.19 | 0.14 / 0.14 |
| 20 | 0.67 / 0.40 | 0.31 / 0.23 | 0.16 / 0.16 | 0.71 / 0.45 | 0.21 / 0.21 | 0.25 / 0.24 | 0.14 / 0.14 |
| worst | 1.91 / 1.22 | 0.93 / 0.55 | 0.17 / 0.17 | 1.16 / 0.68 | 0.26 / 0.26 | 0.66 / 0.66 | 0.15 / 0.15 |

The change acts on its own terms: the core's and the ramps' excess over the nominal 0.14 C fell to
0.53 and 0.52 of what it was (1.01 to 0.53 C and 0.79 to 0.41 C at their worst samples), the
1 / sqrt(4) of the larger area, while the threshold, passives, rest and R_S columns stayed within
0.01 C. The whole error at sample 9 fell from 1.91 to 1.22 C. What is left at the worst samples is
the core mirror (sample 9), the rest (sample 8: op-amp, comparators and the other copies, 0.66 C)
and their sum with the ramps; a sample's whole error is not the sum of its columns, since terms of
opposite sign cancel (sample 7: 0.51 and 0.50 C alone, 0.17 C together).

**With the larger load on vg.** The W 4 L 8 units put about four times the gate area on vg, so the
loop, the start-up and the first period were run again on the changed netlists (commit f6e19e2 and
later, one circuit; `signoff sim` on the schematic core with the comparator, ramps and latch
extracted). The phase margin is the same in both chop phases at the nominal corners to the printed
digit; over mismatch the table gives the worse phase. Before: commit 856470d, the table of The
running state by construction.

| figure | tt | ss | ff |
|---|---|---|---|
| loop.phase_margin_deg, both phases (before) | 71.99 (75.99) | 81.21 (82.19) | 64.35 (69.08) |
| loop.phase_margin_deg, 20 samples, worse phase | 70.78 to 72.40 | 79.38 to 81.68 | 63.65 to 64.87 |
| loop.startup_sn_mv (20 samples) | 17.0 (15.9 to 18.4) | 9.8 (8.9 to 10.7) | 25.0 (23.8 to 26.4) |
| loop.startup_leak_ppm (20 samples) | 0.42 (0.40 to 0.45) | 0.40 (0.37 to 0.44) | 3.82 (3.67 to 3.97) |
| osc.startup_us (before) | 5.61 (5.39) | 7.04 (6.79) | 4.63 (4.43) |
| osc.startup_us, 10 samples | 5.08 to 6.12 | 6.28 to 7.80 | 4.29 to 4.96 |
| osc.first_period_error_pct (before) | 0.0112 (0.0110) | 0.0093 (0.0093) | 0.0125 (0.0127) |
| osc.first_period_error_pct, 10 samples | 0.0014 to 0.0194 | 0.0028 to 0.0124 | 0.0076 to 0.0224 |
| osc.dead_time_pct | 1.10 | 0.97 | 1.04 |
| veb.veb_detector_trip_pct | 53.9 | 54.3 | 57.4 |

The corner figures are those of the CI run of commit f7637ce; the 20-sample loop runs at ss and ff
and the 10-sample osc runs at ss and ff were made once outside CI (`--samples 20` and `--samples
10`), the tt samples are CI's rows. The phase margin fell by 4 to 5 deg at tt and ff and 1 deg at
ss: the op-amp's second stage drives about four times the gate capacitance, so its output pole
falls, and the 540 kOhm zero resistor keeps the zero below it. The least margin over the 40
crossings is 62.3 deg (fs, 125 C, low R and C, 1.62 V; doc/crossings.md), above the 60 deg target.
The start-up is 0.2 to 0.25 us longer with the larger gates on vg; the worst of
the 40 crossings is 7.58 us (ff, 125 C, high R and C, 1.62 V), inside the 8 us stretch, and the
worst 10-sample figure 7.80 us at ss. The first period does not move.

## Continuous conversions, the hot flag and the period check

**Design.** rtl/arits_ctrl.sv keeps its ports of the single conversion and adds cont, trip,
hot_rst_n and hot. Continuous mode is a second exit of the counting state: at the stop edge, with
cont (a flop read on the internal ck_s edges) high, the count restarts on the same edge and the
conversion goes on with N read again from navg, so only the first conversion discards four periods
and no clk32 edge is lost between results. Each result goes into a 16-bit register (res) on a third
gated clock, ck_p, that runs on the clk32 edge of a synchronised osc edge and on an error, so count
holds while the next conversion counts; done = a result is held and the one-cycle flop drop is low,
and drop is set for one ck_s edge whenever a result replaces another. The period check takes each
period as the difference of the count's low 11 bits between two osc edges (lst on ck_p), and keeps
one 10-bit reference for each chop phase (ref1, ref0), loaded from the last two periods before a
start edge: discarded periods 3 and 4, or the last two of the conversion before. A counted period
outside the reference plus or minus reference/32 ends the conversion with 16'hFFFF. In continuous
mode an error returns to the arming state with the prescaler preset to 5, so run stays low for 4
clk32 cycles before the start-up and four discarded periods (R31). hot is its own flop with an
asynchronous set from hot_rst_n, on ck_p, which also runs while hot_rst_n is low so that the level
sets it in simulation with no edge; en does not reach it. Synthesis (`make synth`, yosys, typical
Liberty): 626 cells, 85 sky130_fd_sc_hd__dfrtp_1, 1 dfstp_1 (hot), 3 dlclkp_1; before, 43 flops. On
every clk32 edge there are still only the 8 flops of the reset and osc synchronisers and the
prescaler; the 48 flops of lst, ref0, ref1, res and hot see one edge a period (R29). The running
current was not measured again here. `verilator --lint-only -Wall` on the RTL and rtl/models reads
no warning. The contract is in the datasheet (Continuous conversions, Errors, Thermal-shutdown
flag). The period counter pc of the single-conversion controller is gone, and the short-period
limit is now judged at the osc edge itself, exact to the cycle.

**Failures met while building it.**

- **The logic bench did not build on the new RTL.** Cause: it named removed internals (dut.pc) in
  its random power-up states, and left the new ports open. Fix: cont, trip, hot_rst_n and hot
  connected (cont 0 in the single-conversion cases), and the random states cover every new flop
  and the third clock gate's latch.
- **Three reset cases failed: a parked state read done = 1** (state101, state111, state100). Cause:
  done had become `have & ~drop`, and a random have survives in a parked state, whose clocks are
  stopped. Fix: done and count show a result only in the running states and the done state
  (`shown`); the three cases pass.
- **four_periods_discarded read the error code.** Cause: the case ran discarded periods 3 and 4 at
  0.68 and 0.55 of the current, far from the counted ones, and they are now the window's references.
  Fix in the stimulus, not the window: periods 1 and 2 stay slow, periods 3 and 4 run 2 % fast
  (inside the window), and the case's own check that period 4 differs from period 8 asks for more
  than 3 cycles instead of 8. A count started an edge early or late still misses the reference.
- **Bench build: `inside` and then `within` as task arguments were syntax errors.** Both are
  SystemVerilog keywords; renamed in_win.
- **Case names padded with spaces** (`window_n4_phase1_ longer_ inside`) from a %s of a conditional
  between strings of different lengths in Icarus; benches/logic.py rejected the line as garbled.
  Fix: the strings set in variables first.
- **The continuous watcher flagged run low at the start of a run** and counted that stretch as the
  wake after an error (2 cycles instead of 4). Fix: run is judged from the first cycle it is seen
  high in each call.
- **The first walk case did not tell R28's fix from R25's first one.** With every period stepping
  up by one cycle under the window, a check against the period two before (same phase) also
  failed, so the case passed for either design. Fix: the periods walk in pairs, one of each phase,
  each pair one cycle under the window above the pair before, so that each period is inside the
  window of both periods before it; only a once-a-conversion reference catches it (at period 7).

**Checks of the bench on copies of the RTL** (in /tmp, not in the project), each with the logic
bench: the references of the two phases swapped (16 window cases and 2 hot cases fail), references
loaded at every period (the walk and one window case fail), no wake after an error in continuous
mode (cont_error_wake), done never low at a later result (7 cases), hot set at count < trip (2
cases), release at count > trip + trip/64 (1 case), N not read again at each start (1 case), hot
cleared by en (6 cases, 1 reset case), hot released at any count over trip (3 cases). The planted
faults: tests/faults/three_periods_discarded.patch, made again for this RTL (the phase-0 reference is
then never taken and conversions end in the error code: failures = 185, unknown_outputs = 11), and
tests/faults/hot_release_wrong_side.patch (release at trip - trip/64: failures = 7, in
hot_trip_up_and_down, hot_count_at_each_threshold and hot_held_en_low_and_between); both applied
with `git apply` to a copy of commit 3b51d57 and run there.

**Results.** `python3 benches/logic.py` and `signoff sim signoff/arits.toml
logic --corner tt`, both at commit d5e3fcb (rows logic_bench and logic_reset met): failures = 0,
unknown_outputs = 0, over the 35 earlier cases (the 9 random-state reset cases now with cont, trip and
hot_rst_n unknown at power-up) and 28 new ones. In continuous mode at 27 C (the
oscillator model at tt) the results of cont_results_navg_changed read 2,146 (N = 8), 1,073 (4), 4,293
(16), 1,073 (4), 8,584 (32) and 8,585 (32, after cont fell), each equal to the clk32 edges between
its osc edges, with done low for one cycle at each. hot_trip_up_and_down (periods set by the bench,
trip 1000, release 1015) reads 1024, 1008, 1000, 992, 1008, 1016, 1008, 1008 with hot 0, 0, 1, 1, 1,
0, 0, 0. hot_count_at_each_threshold: count 992 clears hot at release 992, leaves it clear at trip
991, sets it at trip 992 and leaves it set at release 993. The window cases put one counted period
at reference plus or minus reference/32 and one cycle beyond (256 cycles, window 248 to 264, in
phase 1; 240 cycles, window 233 to 247, in phase 0) at N = 4 and 64: every inside case counts the
periods' sum and every outside case reads FFFF at the edge that ends that period. The walk (263,
263, 270, 270, 277, 277 cycles against references of 256) reads FFFF at edge 8. cont_error_wake
reads FFFF with hot set, run low for 4 clk32 cycles, then 1,073 after four discarded periods with
hot clear. Figure doc/ctrl_cont_waveform.png is the case hot_trip_up_and_down from the same bench
(`scripts/ctrl_waveform.py`).

## Dip and continuous conversion decks

Two decks hold the controller's period check and its continuous mode on the whole sensor, both
built on the conversion deck (N = 8, clk32 and en through 1 kOhm, the controller's RTL in Icarus
through d_cosim, cont, trip[15:0] = 0 and hot_rst_n low for the first 100 ns).

- benches/conversion_dip.sp puts the analog sensor on its own supply, vdda, which falls from 1.8 V
  to vdip at 60 us in 20 ns, stays there 2 us and rises in 20 ns. The controller, its bridges and
  vref stay on 1.8 V, so the bridges' fixed levels stay right. At tt counting starts at the 5th osc
  edge (39.43 us), so the dip falls in the third counted period (edges 7 to 8). vdip is a
  parameter that each row sets with `at`; signoff writes it as a .param, and `signoff sim ...
  conversion_dip` runs the deck once for each row's value.
- benches/conversion_cont.sp holds cont high and stops 40 ns after done's second rising edge.

Both measure through benches/measure/count_result.ctl, the one piece of code that judges a result:
it reads the sixteen bits at a given time, fails a bit at no logic level, prints the count and
error_code (1 for 16'hFFFF), and only for a count that is not the error code measures the two osc
edges that bound the counted periods and prints the reference and count_error_lsb. count.ctl (the
conversion and dip decks) reads half a clk period after done's rising edge against osc edges 5 and
13; count_cont.ctl reads after done's first and second rising edges against edges 5 to 13 and 13
to 21 (the stop edge of one conversion is the start edge of the next) and prints the worse error.
Test cases in tests/cases/measure/ drive the measured nets from a stand-in for the controller's
outputs (standin_results.spice): a known answer in each mode, the error code, a count one bit short
of it, results swapped, a result one osc edge late in either conversion, a missing second result, a
bit loaded between the levels and bits that settle 10 ns after done.

| row | figure | limit | tt |
|---|---|---|---|
| conversion_dip_error, vdip = 1.0 V | conversion_dip.error_code | >= 1 | 1 (16'hFFFF, done at 66.41 us) |
| conversion_dip_exact, vdip = 1.3 V | conversion_dip.count_error_lsb | <= 1 LSB | 0 (2147, reference 2147) |
| conversion_cont | conversion_cont.count_error_lsb | <= 1 LSB | 0 (2147 and 2146, references 2147 and 2146) |
| conversion (deck changed, see below) | conversion.count_error_lsb | <= 1 LSB | 0 (2147) |
| ctrl_current | current.idd_ctrl_ua | <= 12 uA | 11.28 |
| run_current | current.idd_run_ua | <= 75 uA | 53.00 (analog 41.71) |

Each figure is from one `signoff sim signoff/arits.toml BENCH --corner tt` run on this branch with
the controller of commit 5e580e8 (taken from the controller's branch at 46e2da3: the period
check, continuous mode and hot): the core as
schematic, the comparator, ramps and latch extracted, the controller as RTL in the conversion decks
and as synthesised kit cells on transistors in the current bench. The dip and continuous decks
were not run at ss or ff or at the crossings. The controller's current rose from 8.38 uA (the earlier controller,
in the table of Chopped op-amp and the chop signal) to 11.28 uA, 0.72 uA under its row; the current
bench at ss and ff, run afterwards on the merged design (commit 9960a6e), reads 9.21 and 17.25 uA
(the earlier 6.75 and 13.08), and the running current 39.14 and 70.59 uA. The whole current
bench then took 594 CPU-s at tt (`/usr/bin/time` of `signoff sim ... current --corner tt`), about
560 of them in the controller's deck of 12,000 kit transistors, against 123 CPU-s for the bench with
the earlier controller (on main, commit a186e57); that deck alone, run again by hand on ngspice's
KLU solver (`.option klu`), took 241 CPU-s and read 11.338 against 11.333 uA, so the bench now
uses KLU there. The bench's
8-cycle window holds no osc edge, so the one clock edge a period of the period stores, the result
and hot is left out. At the review's 0.8 uA for a flop clocked every cycle, about 30 flops clocked
once in 268 cycles add about 0.1 uA; that is an estimate, not simulated.

The osc periods in clk cycles through the count, from the same decks run again by hand from their
signoff run folders (with signoff's .spiceinit) with the osc waveform written out; the window is
the reference of the same chop phase +-1/32, 8.4 cycles here:

| periods | 1 to 6 | 7 (edges 7 to 8), in the dip | 8 to 12 |
|---|---|---|---|
| vdip = 1.0 V | 268.29 to 268.34 | 324.12 (+20.8 %) | none: the conversion ended |
| vdip = 1.3 V | 268.29 to 268.34 | 268.05 (-0.10 %) | 268.32 |

At 1.0 V the long period ends the conversion at its closing osc edge (66.33 us) with the error code;
at 1.3 V the dip moves the 13th edge 8 ns earlier and the count is the undisturbed 2147.

The flow (benches/flow.py, ORFS on sky130hd, slow ss -40 C 1.60 V and fast ff 100 C 1.95 V
Liberty, 5 % derate) on the same controller: 874 cells in the flow's synthesis (86 flops, three
clock gates; 626 in the project's own, `make synth`, with abc), 9,065 um2 placed at 43 %, worst
setup slack 16.89 ns at slow (trip[0] to hot, the trip comparison), worst hold slack 0.108 ns at
fast (a removal check of res[0] against rst_n), no routing DRC violation and no antenna violation;
`signoff sim signoff/arits.toml flow` reads the same and meets its three rows. Before, with the
controller of two clock gates: 19.61 and 0.116 ns. The constraints already named the new ports:
cont and trip timed as static inputs like navg, hot_rst_n an asynchronous set with no path timed
from it, hot an output.

- **The bits were read before they settled.** The first run of the dip deck (with the controller
  that had only the new ports) printed bits_at_no_level = 6 and 5: at the stop, the first time
  point with done past 1.5 V, the high bits stood at 0.99 V. The conversion deck stopped and read
  the same way, so its count had rested on 0.09 V over the threshold. Fix: the conversion decks
  stop 40 ns after done rises (an XSPICE flop clocked by done, as the continuous deck's stop) and
  count.ctl reads the bits half a clk period after done's edge. The conversion deck reads 2147
  at tt, 3826 at ss and 1006 at ff, each 0 LSB as before (`signoff sim ... conversion --corner
  ss,ff`, same controller). A run that ends with done low now also fails the measure of done's
  edge (an ngspice error), where it printed only done = 0 before.
- **A stop on an unsaved node.** `stop when v(stopped) > 1.5` with v(stopped) not in the save list
  gave "no such node" at every step (seen in the test cases). Fix: each deck saves the node its
  stop reads.
- **The flow bench's clock gates.** It checks the routed block's clock gates by name, and the
  controller gained a third (u_cg_p, for the period stores, the result and hot). Fix: the list
  holds u_cg_f, u_cg_s and u_cg_p; its test case is the report of the run above.
- **The current bench's start state.** It set each dfrtp's slave node by .ic and had no start
  value for the new registers; hot, with its asynchronous set, is a dfstp, whose slave node has
  another name. Fix: start values for every flop (a first conversion in its third counted period,
  references of 268 cycles as at tt, hot low), each master's slave nodes named in the bench, and a
  failure for a flop of another master or a start value with no flop.

## Two-point trim

A second mode of the reading: the 27 C, 1.8 V gain trim, then the fitted temperature corrected
along the line through a second trim point, T = 27 + (T_fit - R_1) (T_2 - 27) / (R_2 - R_1),
R_1 and R_2 the fit read at the two points' trimmed ratios (reading/arits_reading.py, two_point,
read_two_point, trim_counts; the trip count from it, trip_count). The tempmodel bench prints
error_two_point_c beside error_c, and the trip point's error after each trim (trip_error_c,
trip_error_two_point_c, at 110 C).

**The second point's data.** A trim point is taken at 1.8 V, so at ss (1.62 V) and ff (1.98 V) the
sweep's rows are not the point. The bench adds, for every candidate T_2 of 85 to 125 C in 5 C
steps, a DC point at T_2 and 1.8 V to its DC session in each chop phase (rows t2_85 .. t2_125 of
params.txt), with the timing interpolated at T_2 at the corner's supply plus the step of each
timing value from the corner's supply to 1.8 V at 27 C; at tt the sweep's rows are the points. So
every candidate is read from the same runs, with no simulation for a candidate
(reading/arits_t2.py). The 18 DC points cost about 0.27 s each, 4.9 s of the 43 s of a sample at
ss (file times of the nominal ss run); tt takes none.

**Choice of T_2.** `signoff sim signoff/arits.toml tempmodel --corner C -j 2` at tt, ss and ff
(the nominal part and 20 samples each, 63 runs, bench of commit 250bffe, and again on commit
37f0eb8 with the same table), then `reading/arits_t2.py WORK RUN_tt RUN_ss RUN_ff`; model,
parameters from the schematic core with the extracted comparator, ramps and latch. Worst
|T_read - T| from -40 to 125 C (C), and the error at 110 C, T_read - T:

| T_2 (C) | worst, 63 parts | where | tt | ss | ff | error at 110 C, worst | lowest | highest |
|---|---|---|---|---|---|---|---|---|
| one-point | 1.387 | ss sample 9 | 1.215 | 1.387 | 1.328 | 1.246 | -0.998 | +1.246 |
| 85 | 0.583 | ff sample 6 | 0.411 | 0.514 | 0.583 | 0.285 | -0.285 | -0.013 |
| 90 | 0.580 | ff sample 6 | 0.371 | 0.484 | 0.580 | 0.246 | -0.246 | -0.009 |
| 95 | 0.574 | ff sample 6 | 0.330 | 0.519 | 0.574 | 0.203 | -0.203 | -0.001 |
| 100 | 0.567 | ff sample 6 | 0.313 | 0.557 | 0.567 | 0.157 | -0.157 | +0.011 |
| 105 | 0.597 | ss sample 9 | 0.298 | 0.597 | 0.557 | 0.107 | -0.107 | +0.025 |
| 110 | 0.640 | ss sample 9 | 0.330 | 0.640 | 0.546 | 0.063 | -0.063 | +0.042 |
| 115 | 0.684 | ss sample 9 | 0.369 | 0.684 | 0.533 | 0.075 | -0.030 | +0.075 |
| 120 | 0.729 | ss sample 9 | 0.410 | 0.729 | 0.520 | 0.116 | +0.004 | +0.116 |
| 125 | 0.775 | ss sample 9 | 0.451 | 0.775 | 0.506 | 0.156 | +0.039 | +0.156 |

T_2 = 100 C gives the least worst, 0.567 C, and is kept (T2_C). From 85 to 100 C the worst moves
by 0.016 C only, set by ff sample 6 at its cold end, which a hotter point helps; above 100 C ss
sample 9's cold end (-0.56 C at -40 C) grows by about 0.045 C for each 5 C. A second point at the
trip temperature would read the trip almost exactly in the model (within 0.063 C at 110 C: the
parts read at their corner's supply, the trim points are at 1.8 V) but costs 0.07 C of the
worst. The two-point gain (T_2 - 27) / (R_2 - R_1) is 0.983
to 1.012 over the 63 parts and all candidates, so the reading rejects a trim outside 0.9 to 1.1.
At T_2 = 100 C the nominal parts read 0.239, 0.254 and 0.435 C at tt, ss and ff against 0.143,
0.428 and 0.351 C after the gain trim alone: the line through the fit's residuals at 27 and 100 C
tilts the fit's curvature at the cold end, so the two-point trim is worse on the nominal tt and ff
parts and better on every sample whose error goes as 1/T. Row of the project's own:
tempmodel.error_two_point_c at most 1 C over the 20 samples at tt, ss and ff, met on commit 37f0eb8
(0.200 to 0.313 C at tt, 0.199 to 0.557 at ss, 0.239 to 0.567 at ff); the goal of 0.3 C is not met
at any corner.

**Failures met.**
- The two-point tests over rows of a made-up part failed: read through the committed fit, that
  part's line through 27 and 110 C had a gain of 0.84, outside the reading's 0.9 to 1.1 check.
  Cause: the made-up part's period against temperature is not the design's, so the design's fit
  reads it with a 16 % slope error. Fix: those tests fit their own nominal part, as the committed
  fit is the nominal tt part's; the check stays.
- A first form of the candidate analysis took r_2 at ss and ff from the sweep at the corner's
  supply, scaled by the supply's step at 27 C (P(T_2) P(trim) / P(t27)). Cause: the supply's
  effect on the period is not the same at T_2 as at 27 C; against the measured 1.8 V points of the
  same runs that estimate reads the second point up to 0.038 C off at T_2 = 100 C and moves a
  part's worst two-point error by -0.032 to +0.051 C, as much as the differences between the
  candidates from 85 to 100 C. Fix: the measured 1.8 V DC points above at every candidate; the
  estimate is gone.
- The planted fault threshold_pnp_count (Q3 drawn as eight pnp in parallel) was not caught in the
  CI run of commit aac702b: its faults check read "no item of spec:temp_error went from pass to
  fail", because the tempmodel bench exited 1 at tt and one other corner and so gave no value at
  all. Cause: with the wrong threshold the part's second point reads far off, its two-point gain
  was 0.899, outside 0.9 to 1.1, and the reading's refusal stopped the whole bench, one-point
  figures included. Fix: reading/arits_error.py returns the refusal's reason with no two-point
  figures, and the bench prints the one-point figures, leaves the two-point ones out (a row on
  them then has no value and fails) and says why on stderr; the check stays. On a patched copy of
  commit aac702b, `signoff sim signoff/arits.toml tempmodel --corner tt --samples 0` then read
  error_c 11.35 C (temp_error missed, as the fault must), with no two-point figure.
