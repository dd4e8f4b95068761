# Review findings and what shows them

Each finding of the plan's review (R1 to R9) with the bench, figure or test that shows it, the
figure where there is one, and its status. The findings of the review of the first whole circuit
(R10 to R16) are in doc/design_review.rst. Unless a line names another run, the figures come from
the whole `.ci/run` on a clean clone of commit ebfdac6 with an empty HOME (signoff 1.6c), with the
comparator, ramps and latch simulated from their extracted layouts and the core from its schematic.
Temperature errors come from the real-number model with parameters from those netlists.

| finding | shown by | figure | status |
|---|---|---|---|
| R1, controller clock power | current.idd_run_ua at tt: the analog sensor over settled periods plus the synthesised controller (238 kit cells, 43 flops, 2 clock gates) on transistors, counting at 32 MHz | 47.6 uA (analog 39.4 uA, controller 8.2 uA) against 75 uA | met |
| R2, supply rejection | supply.period_shift_pct and supply.iptat_shift_pct at 27 C, tt / ss / ff | period 0.016 / 0.010 / 0.018 %; core current 0.046 / 0.047 / 0.045 % (row 0.15 %) | met |
| R3, V_EB and input ranges | veb bench (table below); comp and opamp benches at ss (1.62 V, -40 C) | comparator delay 0.161 % of the period (22.0 ns, extracted, signoff/arits_comp.toml) at V_EB 0.815 V; op-amp at 0.90 V common mode: 79.1 dB, input pair 0.25 V above saturation, tail 0.31 V (run of commit 459890f) | met |
| R4, start-up closes | osc bench from power-down at every corner (core, op-amp and ramps start from the rails); loop bench prints the running core (54.4 mV across R1 at tt) | osc starts at tt, ss and ff | met |
| R5, start-up budget | osc.startup_us and osc.first_period_error_pct, tt / ss / ff | 4.53 / 4.03 / 3.90 us (row 20 us, stretch 8 us); 0.0118 / 0.0182 / 0.0109 % (row 0.1 %); at all 40 crossings 2.13 to 6.61 us and at most 0.054 % (doc/crossings.md, After the mirror resize) | met |
| R6, settling before counting at hot | osc.first_period_error_pct at ff; a conversion at navg = 0 at ff (a copy of the conversion deck with navg = 0, counting from the 5th to the 9th osc edge, `signoff sim` at ff on the netlists of commit d952b57) | 0.0109 %; count 442 against 442 clock edges (commit d952b57) | met; the navg = 0 run is not part of CI and was not repeated on the present netlists |
| R7, wrong-speed oscillator | logic bench (benches/logic.py around rtl/arits_osc_model.sv with the tt parameters): the model at I x 0.25 at -40 C and I x 4 at 125 C, a stuck osc, and osc stuck during the count, each expecting FFFF | logic.failures 0 | met; near 27 C a core at a quarter or four times its current lies at the window's edges and is not caught (doc/design-notes.md) |
| R8, power-up with en high | logic bench, reset cases: six random flop states (fixed seeds) and the states 100, 101 and 111, each with en low for two clk32 cycles, then a conversion | logic.unknown_outputs 0; every conversion after them counted right | met |
| R9, CI time | the whole `make test` in `.ci/run` (build, tests, sign-off with the planted faults, the flow) | 2,755 CPU-s (user and system), 8 min 25 s on 8 cores, for everything: builds, tests, ngspice, Icarus, Magic, KLayout and the OpenROAD flow | 8 min 25 s is inside the 30-minute aim. The simulation share was not separated from the rest: if all 2,755 CPU-s counted, the run would be 355 CPU-s over the plan's 2,400 CPU-s of simulation. No run on a 2-core machine was made |

## Threshold V_EB(T) of Q3 at I_th (R3)

Q3 is one pnp_05v5_W3p40L3p40 on the core's copy I_th. `signoff sim signoff/arits.toml veb --corner
C --at temp=-40,27,125` on the netlists of commit 459890f (ss and ff keep their corner's supply and
resistor and capacitor corner):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.8134 V (1.58 uA) | 0.6975 V (1.98 uA) | 0.5166 V (2.50 uA) |
| ss | 0.8148 V (1.43 uA) | 0.6991 V (1.80 uA) | 0.5186 V (2.27 uA) |
| ff | 0.8120 V (1.78 uA) | 0.6959 V (2.24 uA) | 0.5147 V (2.84 uA) |

The kit's pnp model moves little with process, so V_EB spreads by about 4 mV across corners.

## Comparator and op-amp at ss, -40 C, 1.62 V (R3)

- Comparator (signoff/arits_comp.toml, extracted): the bench builds its bias from delta-V_EB over the
  kit's R1, its threshold from a pnp on a copy of that current and its ramp from the real C_R, so at
  ss the threshold is 0.815 V and the bias 1.42 uA. It switches 22.0 ns (0.161 % of the period) after
  the ramp's crossing. (The first comparator bench, on the netlists of commit 459890f, read 26.7 ns
  at a fixed 0.90 V threshold and 1.5 uA.)
- Op-amp (`signoff sim ... opamp --corner ss`): inputs at 0.90 V, output held at 0.755 V. DC gain
  79.1 dB, offset -0.08 mV, input pair 0.25 V and tail 0.31 V above saturation. As a unity-gain
  follower its phase margin is 34.5 deg; in the core loop, which feeds back about a third, it is
  74.7 deg at ss (loop bench, CI run of 72832c8). These op-amp figures are of commit 459890f; the
  op-amp bench on commit 98ddbf6 gave 79.1 dB and the same margins to saturation at ss.

## Not met among the design targets (no row binds them)

- The op-amp's sigma(Vos) is 0.744 mV over 20 fixed-seed samples at tt (opamp bench, commit
  c61ff0c) against the plan's 0.5 mV. Its part of the temperature error (split_opamp_c of the
  tempmodel bench) is at most 1.74 C over the 20 samples at tt, inside the 4 C row. Larger input
  pairs cost phase margin (doc/design-notes.md).
- At ff, 125 C with a 0.45 V input the op-amp's tail is 25 mV short of saturation (gain still 69 dB).

## Temperature model (T1, T2)

- T1: the tempmodel bench times the ramps, comparators and latch at -40, 27 and 125 C for every
  corner and every mismatch sample, each sample's draw kept, and interpolates the delay as a
  quadratic in 1/T. Extra timing runs at -20, 5, 50, 75 and 100 C at ss and ff put the
  interpolation's period error at 0.042 % at most, under 0.1 C.
- T2: tempmodel.error_c is held to 4 C at ss with low R and C and at ff with high R and C
  (signoff/arits_crossings.toml): 0.66 and 0.51 C, against 0.56 and 0.44 C at the locked ss and ff.
  The error split prints the supply, op-amp offset, comparator and pedestal parts beside the total.
