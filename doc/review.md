# Review findings and what shows them

Each finding of the plan's review (R1 to R9) with the bench, figure or test that shows it, the
figure where there is one, and its status. The findings of the review of the first whole circuit
(R10 to R16) are in doc/design_review.rst. Unless a line names another run, the figures come from
the whole `.ci/run` on a clean clone of commit 72832c8 with an empty HOME (signoff 1.6c), with the
comparator, ramps and latch simulated from their extracted layouts and the core from its schematic.

| finding | shown by | figure | status |
|---|---|---|---|
| R1, controller clock power | current.idd_run_ua at tt: the analog sensor over settled periods plus the synthesised controller (230 kit cells, 43 flops, 2 clock gates) on transistors, counting at 32 MHz | 43.8 uA (analog 35.6 uA, controller 8.2 uA) against 75 uA | met |
| R2, supply rejection | supply.period_shift_pct and supply.iptat_shift_pct at 27 C, tt / ss / ff | period 0.012 / 0.008 / 0.012 %; core current 0.046 / 0.047 / 0.046 % (row 0.15 %) | met |
| R3, V_EB and input ranges | veb bench (table below); comp and opamp benches at ss (1.62 V, -40 C) | comparator delay 0.161 % of the period (22.0 ns, extracted, signoff/arits_comp.toml) at V_EB 0.815 V; op-amp at 0.90 V common mode: 79.1 dB, input pair 0.25 V above saturation, tail 0.31 V (run of commit 459890f) | met |
| R4, start-up closes | osc bench from power-down at every corner (core, op-amp and ramps start from the rails); loop bench prints the running core (54.4 mV across R1 at tt) | osc starts at tt, ss and ff | met |
| R5, start-up budget | osc.startup_us and osc.first_period_error_pct, tt / ss / ff | 4.59 / 4.60 / 4.07 us (row 20 us, stretch 8 us); 0.0110 / 0.0105 / 0.0097 % (row 0.1 %); at all 40 crossings 2.35 to 6.90 us and at most 0.030 % (doc/crossings.md) | met |
| R6, settling before counting at hot | osc.first_period_error_pct at ff; a conversion at navg = 0 at ff (a copy of the conversion deck with navg = 0, counting from the 5th to the 9th osc edge, `signoff sim` at ff on the netlists of commit d952b57) | 0.0097 %; count 442 against 442 clock edges (commit d952b57) | met; the navg = 0 run is not part of CI and was not repeated on the present netlists |
| R7, wrong-speed oscillator | the controller's period window (64 to 1,024 cycles, judged in steps of 8 cycles); the controller's own Icarus bench (tests/ctrl_tb.sv, in `make unit`) reads FFFF for 1.5 us and 40 us periods and for no osc edge | 0 failures | open: the logic rows with the oscillator model come with the controller's bench |
| R8, power-up with en high | unused states 101 and 111 decode to idle with run and done low, and stop both clocks | none | open: the random-start case comes with the controller's bench |
| R9, CI time | the whole `make test` in `.ci/run` (build, tests, sign-off with the planted fault) | 1,567 CPU-s, 5 min 58 s on 8 cores, for the five configurations with their faults | met (limit 2,400 CPU-s) |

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

## Not met among the design targets (no row binds them yet)

- The op-amp's sigma(Vos) is 0.744 mV over 20 fixed-seed samples at tt (opamp bench, commit
  c61ff0c) against the plan's 0.5 mV. The error split gives 1 mV of offset about 0.8 C at the ends of the range, so this
  weighs on the mismatch row of the temperature error, which comes with the model. Larger input
  pairs cost phase margin (doc/design-notes.md).
- At ff, 125 C with a 0.45 V input the op-amp's tail is 25 mV short of saturation (gain still 69 dB).

## Rules for the temperature model, which is not built yet

The second review of the plan added two rules that the tempmodel bench must keep when it is built.
Both stand in signoff/pending until then.

- The ramp and dead-time parameters are taken from runs at -40, 27 and 125 C for every corner and
  every mismatch sample, keeping each sample's draws, and interpolated. The osc bench at tt shows why:
  the comparator-plus-latch delay stays at 47 to 50 ns from -40 to 125 C while the period falls from
  11.0 to 4.4 us, so the dead time grows from 0.45 % to 1.08 % of the period.
- The error split carries the spread of V_EB that R1 and the pnp's saturation current cause, and
  tempmodel.error_c is held to 4 C in project rows at ss with low R and at ff with high R, corners
  of the project's own beside the locked ones.
