Design review of the plan
=========================

The plan was reviewed twice before design work, by reading the specification and the plan and
working concrete cases through them by hand. No simulation was part of either review. Each finding
below names its failing case, how severe it is, the fix taken into the plan, and the bench, row or
test that shows it. Every part that shows a finding is now built, and the pending list
(signoff/pending) is empty.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - About 45 flops on the free-running 32 MHz clock draw about 40 uA, so the sensor draws 82 to
       92 uA while a row on the analog deck alone reads about 45 uA.
     - High
     - The clock is gated off outside a conversion, and only a prescaler and the synchronisers see
       the free-running clock while counting. The row sums the analog sensor and the synthesised
       controller, both on transistors.
     - current.idd_run_ua at tt
   * - R2
     - An op-amp PSRR of 60 dB moves I_PTAT, and so the period, by about 0.65 % from 1.62 to 1.98 V.
     - High
     - DC PSRR of at least 75 dB as connected in the core, cascoded copies, comparator and latch
       delay within 0.1 % of the period over supply.
     - supply.period_shift_pct and the project row supply.iptat_shift_pct (at most 0.15 %)
   * - R3
     - V_EB at the PTAT current is 0.81 to 0.86 V at ss, -40 C, so input ranges that stop at
       0.75 V (comparator) and 0.80 V (op-amp) fail at the cold end.
     - High
     - A kit sweep of V_EB(T), input ranges 0.45 to 0.90 V at 1.62 V, pfet_01v8_lvt loads.
     - benches/veb.sp at three corners; comparator and op-amp runs at ss, -40 C, 1.62 V
   * - R4
     - From every node at a rail the core has no way to start, and the op-amp has no bias.
     - High
     - The start-up sinks current from vg and releases on a copy of the core current; the op-amp
       takes its bias from a copy of the core current.
     - osc and loop benches, which start from power-down
   * - R5
     - With only ramp A held, the first whole period starts near 18 us at ss, -40 C.
     - Medium
     - Both ramps held until rdy, which waits for the core, V_EB and a settling delay; the release
       of ramp A is the rising osc edge that starts period 1.
     - osc.startup_us and the project row osc.first_period_error_pct (at most 0.1 %)
   * - R6
     - At ff, 125 C a wake edge could shorten the discard to three periods.
     - Medium
     - As R5, with osc held low in power-down.
     - osc.first_period_error_pct at ff; a conversion at navg = 0 at ff
   * - R7
     - A core at a quarter of its current clears the 128 us time-out and reads as a valid count.
     - High
     - After the first edge, a period under 64 or over 1,024 clock cycles ends with 16'hFFFF.
     - logic.failures: the model at I x 0.25 at -40 C, at I x 4 at 125 C, and a stuck osc (before
       and during the count) each read FFFF. Near 27 C both lie at the window's edges (about 1,016
       and 64 cycles) and are not caught (doc/design-notes.md, Controller)
   * - R8
     - Power-up with en high leaves the controller in an arbitrary state.
     - Medium
     - en must be low while vdd rises and two cycles after; every unused state decodes to idle.
     - logic.unknown_outputs: six random flop states and the states 100, 101 and 111, each with en
       low for two clk32 cycles, then a correct conversion
   * - R9
     - The bench costs add to about 3,750 CPU-s, 38 to 46 minutes on two cores.
     - Medium
     - At most 2,400 CPU-s of simulation in all; faults aimed at short rows at three corners.
     - the bench times in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - T1
     - The temperature model takes ramp and dead-time parameters at the corner's one temperature.
       With a delay that scales as 1/T while the period falls by 39 % from 27 to 125 C, a dead
       time of 2.4 % at 27 C grows to about 3.0 % at 125 C, about 1 C of error after trim that the
       model never sees. Comparator offset and pedestal drift are lost the same way.
     - Medium
     - The temperature model runs the ramp and dead-time benches at -40, 27 and 125 C for every
       corner and mismatch sample, keeps each sample's draws, and interpolates.
     - the tempmodel bench: timing runs at -40, 27 and 125 C for every corner and sample, the delay
       interpolated as a quadratic in 1/T (extra runs at -20, 5, 50, 75 and 100 C at ss and ff put
       the interpolation's period error at 0.042 % at most). The case held
       on the schematic: the osc bench at tt over -40 to 125 C (signoff sim, --at temp) gives a
       comparator-plus-latch delay that stays at 47 to 50 ns for both edges while the period falls
       from 11.0 to 4.4 us, so the dead time grows from 0.45 % to 1.08 % of the period. Carried as
       a share of the period from 27 C, it would read about 0.8 C low at 125 C.
   * - T2
     - R1 sets I_th and so V_EB, whose value at 27 C sets the slope after trim. R1 20 % high lowers
       V_EB by about 4.7 mV, about 0.9 C at 125 C, and a pnp saturation current 20 % high doubles
       it. The locked corners pair slow devices with high R, where the two shifts oppose.
     - Medium
     - V_EB spread enters the error split, and tempmodel.error_c is held to 4 C in project rows at
       ss with low R and at ff with high R.
     - tempmodel.error_c in signoff/arits_crossings.toml at ss_cold_low and ff_cold_high: 0.66 and
       0.51 C (CI run of commit ebfdac6), against 0.56 and 0.44 C at the locked ss and ff.

Review of the first whole circuit
---------------------------------

The first whole circuit (commit 459890f) met every row at the three locked corners. It was then
reviewed by running its own decks and netlists, unchanged, at the pairings of process, supply,
temperature and passives that those corners leave out, with mismatch samples, and by driving the
controller in Icarus. The findings and their fixes are below. "Crossings" is the sweep of
doc/crossings.md (osc and loop benches at 40 corners, ``make crossings``); the rows named are those
of signoff/arits_crossings.toml and signoff/arits.toml. Figures after the fix come from the core's
schematic with the comparator, ramps and latch extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R10
     - The core loop limit-cycles at -40 C and 1.98 V with high R and C at tt, ff, sf and fs:
       settled periods of 0.13 to 0.17 us, dead time 55 to 84 %, phase margin 38.4 deg at ff.
     - High
     - The filter on the op-amp's M7 gate was a stack of triode NMOS with their gates on vdd, so
       its pole rose into the crossover with the supply. It is now a poly resistor of about
       1.2 MOhm. While the start-up kicks, the op-amp's n1 is held at vdd so M6 cannot throw vg
       back up when the kick ends.
     - Phase margin 63.5 to 76.3 deg over the 40 crossings; rows phase_margin at tt_cold_high and
       ff_cold_high (74.8 and 74.1 deg) and phase_margin_mismatch (20 samples at tt)
   * - R11
     - rdy follows the core current both ways, so osc toggles at the limit-cycle rate.
     - High
     - rdy is held by a latch in the timer once high, opened only by power-down. The start-up
       first could not kick once rdy was high; that hold-off is gone (R24), and the kick stays off
       in the running core by its sense margin.
     - The osc rows at the five crossing corners and the mismatch rows (start-up and first period
       over 10 samples at tt); since R24, osc.startup_sn_max_mv (the sense node from edge 1 to
       10)
   * - R12
     - At fs, 125 C, low R and C the oscillator stops after one edge; at fs, 125 C, 1.62 V, high
       the first period is 6.9 % off.
     - High
     - The veb detector could not pull its node low there, so the timer had run from wake, fired
       early and then stopped for good. The detector is four times wider, its node starts high in
       power-down, and the timer's comparator reads equal inputs as not ready.
     - Rows at fs_hot_low and fs_hot_high: start-up 4.16 and 6.84 us, first period 0.012 and
       0.010 %
   * - R13
     - At ss, -40 C, 1.62 V, low R and C the first period is 0.276 % off (row 0.1 %).
     - Medium
     - As R12: the timer now starts only once veb is up, and the core settles with a time constant
       of about 0.3 us against an 8.6 us period.
     - Row at ss_cold_low: first period 0.021 %
   * - R14
     - The dead-time figure reads each mV of comparator offset as about 5 ns of delay, and gives no
       value where the offset is negative.
     - Medium
     - Each ramp's reach of veb is taken from its straight line through 0.8 and 0.95 veb, so the
       figure always exists; it still carries the offset, so the dead-time row stays at the
       corners, and the mismatch rows hold start-up and the first period.
     - tests/test_measures.py (ramp reset below veb); 10 samples at tt on the old netlists read
       dead A from -10.1 to 58.1 ns with no failed run
   * - R15
     - In Icarus, en low from time zero with no edge leaves the controller's outputs unknown.
     - Medium
     - ck_f's clock gate also opens while the reset synchroniser is unsettled, so the clear acts
       on the level of en in simulation too.
     - logic.unknown_outputs, with en low from time zero by a declaration among its cases
   * - R16
     - The leaf schematics were typed out by two generators as grids of labelled devices.
     - Medium
     - The eight sheets are drawn by hand; the generators are gone. Each redrawn netlist matched
       the generated one in netgen, device for device, before any circuit change.
     - The netgen table in doc/design-notes.md; LVS of the three drawn cells in
       signoff/arits_comp.toml, arits_ramp.toml and arits_latch.toml

Review of the model, the logic, the drawn oscillator core and the accuracy plan
-------------------------------------------------------------------------------

The landed design met every locked row. It was reviewed by running its own decks at conditions
that its sign-off does not hold, and the plan's new sections (accuracy, two-point trim, thermal
shutdown, whole layout) by reading and hand calculation. Figures after the fix are from
``signoff sim`` runs on the schematic core with the comparator, ramps and latch extracted; the
runs are named in doc/review.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R17
     - After the one-point trim, fixed-seed mismatch takes the error past 2 C (model 0.41 to
       2.78 C over 20 samples at tt), with the 1/T shape of a ratio error and of an offset on
       delta-V_EB.
     - Medium
     - Degenerated copies on vg, a chopped op-amp, a comparator pair of five times the area.
     - tempmodel.error_c over 20 samples at tt (locked), ss and ff (project row): 0.12 to 1.22,
       0.38 to 1.39 and 0.19 to 1.33 C, every sample valued (R24, R26)
   * - R18
     - The copies on vg are of many shapes, so their currents do not follow their sizes.
     - Medium
     - Every PMOS on vg is a count of one unit (W 2 L 4 over a 180 kOhm res_high_po R_S).
     - The current bench's per-block currents at tt and ff (datasheet)
   * - R19
     - Sub-unit copies cannot be a count of the unit in parallel; a one-unit detector pull-up
       would never let rdy rise hot.
     - High
     - Currents below one unit are four units in series; the detector is wider.
     - veb.veb_detector_trip_pct at ss, 125 C, 1.98 V, low R and C in the crossings: 65.5 %
       (row 93 %) since R24; 53.9, 54.3 and 57.4 % at tt, ss and ff
   * - R20
     - A shared chop that changes after a ramp's release fires a false comparator trip.
     - High
     - The comparators are not chopped; their offset is cut by area (sigma 0.92 mV extracted).
       Every deck that runs the oscillator drives chop as the controller does.
     - agreement.period_error_pct with chop toggling in the osc deck; conversion.count_error_lsb
   * - R21
     - Source resistors slow the core loop, and rdy does not wait for it.
     - High
     - The op-amp's Miller capacitor to 0.3 pF with a 360 kOhm zero resistor; the rdy timer
       capacitor larger. The units sit in moderate inversion, so gm R_S is 1.2, not 4.
     - loop.phase_margin_deg in both chop phases; osc.first_period_error_pct at every corner
   * - R23
     - Twenty-sample model rows at three corners double the model's CI cost.
     - Medium
     - Each chop phase's DC points are measured in the DC session; the timing runs are shared.
     - The CPU time of the CI run, in the README

Review of the accuracy changes
------------------------------

The design with the degenerated copies, the chopped op-amp and the larger comparator pair was
reviewed by running its own decks at its locked corners, samples and crossings, changing only
conditions, and the plan's rotation of the ramp copies by hand calculation. Figures after each fix
are from ``signoff sim`` runs on the schematic core with the comparator, ramps and latch extracted
(commits f6e19e2 to 2d1f0b5, one circuit), and from ``make crossings`` and ``make split``; the
design notes name each run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R24
     - Once rdy was high the start-up was held off, so the core's zero-current state was a DC
       solution and Newton's path landed on it: no phase margin at sample 17 of the locked
       20-sample loop row (0.0004 mV across R1), the loop and veb benches at ss, 125 C, 1.98 V,
       low R and C, the tempmodel bench at ff_cold_high and at 4 of 20 samples at ff, and the loop
       bench at 13 of the 40 crossings.
     - High
     - The start-up's kick is qualified by the core current alone (its rdy input and MLA are gone),
       so the running state is the only DC point of the core; the benches take no hints. The kick
       stays off in the running core by its sense margin, printed as rows of the project's own.
     - Loop bench valued in both chop phases at 20 samples at tt (70.8 to 72.4 deg, the worse
       phase), ss (79.4 to 81.7) and ff (63.6 to 64.9) and at all 40 crossings (62.3 to 85.0);
       loop.startup_sn_mv 7.4 to 40.4 mV and loop.startup_leak_ppm 0.27 to 5.31 ppm at the 40
       (rows 200 mV and 500 ppm); veb detector 65.5 % at ss_hot_low_high_vdd; tempmodel valued at
       every sample at ff and at ff_cold_high (0.85 C)
   * - R26
     - The copies' ratio error goes as 1/T and was the largest term: sample 9, the worst at tt, ss
       and ff (2.06, 2.23 and 2.06 C), had 2.48 C left after the op-amp, comparator and pedestal
       parts were removed; its ramp current against the nominal part's ran 0.952 to 0.972.
     - Medium
     - The split by block (``make split``) named the core mirror and the ramp copies; the core's
       two branches, ith, ia and ib went to W 4 L 8 units (four times the area, the same W/L, the
       same 180 kOhm R_S), the op-amp's zero resistor to 540 kOhm, and the fit was made again.
     - The split before and after (design notes, The copies' ratio): the core's and ramps' excess
       fell to 0.53 and 0.52 of before, the other groups within 0.01 C; tempmodel.error_c over 20
       samples 0.12 to 1.22 C at tt, 0.38 to 1.39 at ss, 0.19 to 1.33 at ff (0.27 to 2.06, 0.45
       to 2.23 and 0.21 to 2.06 before)
   * - R27
     - Rotating the ramp copies through the core's units makes periods k and k - 2 use other
       units, about 1.2 % apart, so the same-phase comparisons and each bench's settled reference
       break, and six units divide no N.
     - Medium
     - Not rotated: the area fix (R26) was taken, so no period uses another unit than the one
       before it, and no comparison, reference or N changes.
     - osc.first_period_error_pct and osc.startup_us over 10 samples at tt (0.0014 to 0.0194 %,
       5.08 to 6.12 us), ss (0.0028 to 0.0124 %, 6.28 to 7.80 us) and ff (0.0076 to 0.0224 %,
       4.29 to 4.96 us)

The controller's findings
-------------------------

R22 comes from the review of the plan's thermal-shutdown section, R25 from running the conversion
deck with a supply dip, and R28 to R31 from one reading of the plan's period check and continuous
mode, by hand calculation. They were shown on the controller with continuous conversions, the hot
flag and the period check: the logic bench (RTL in Icarus around the oscillator model), the
conversion_dip and conversion_cont decks and the current bench at tt (schematic core with the
comparator, ramps and latch extracted; the controller's RTL through d_cosim in the decks and its
synthesised netlist as kit cells in the current bench), in the CI run of commit 7e24638.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R22
     - A thermal-shutdown flag that en clears is low through every sleep: with trip at 110 C and
       release at 107 C, a reading of 111 C sets it, en falling clears it, and a next reading of
       109 C leaves it low, so the hysteresis never acts.
     - High
     - hot is its own flop that en does not clear, set asynchronously by hot_rst_n (the host's
       power-on reset), set by a count at or under trip or an error reading, and cleared only by a
       valid count at or over trip + (trip >> 6).
     - Logic-bench cases hot_trip_up_and_down, the counts at each threshold, hot through en low
       and between conversions, hot_rst_n at power-up with every other input unknown; the planted
       fault tests/faults/hot_release_wrong_side.patch fails logic.failures (7 failed checks)
   * - R25
     - A 2 us dip of the analog supply to 1.0 V in the count at tt read 2,208 against 2,147 (a
       period of 10.32 against 8.38 us), 2.8 % long and about 4.5 C cold, with done and no error.
     - High
     - Each counted period is compared with a reference of its own chop phase taken once in a
       conversion; outside reference +- reference/32 the conversion ends with 16'hFFFF, which sets
       hot.
     - conversion_dip at tt: 1.0 V reads 16'hFFFF with done (the dipped period 324.1 against 268.3
       clk32 cycles); 1.3 V reads 2,147, 0 LSB against its osc edges. Logic-bench cases with a
       period just inside and just outside the window, longer and shorter, in both phases, at N = 4
       and 64
   * - R28
     - A window against the period before misses a slow sag: pairs of 276, 284, 292 and 300
       cycles at N = 8, each within 8 cycles of the one before, read 2,304 against 2,144, about 12 C
       cold.
     - High
     - The reference is taken once in a conversion (the last two discarded periods, or in
       continuous mode the last two counted periods of the conversion before), never the period
       before.
     - Logic-bench case with periods walking by just under the window each step (263, 263, 270,
       270, 277, 277 against references of 256): 16'hFFFF at edge 8
   * - R29
     - An 11-bit period counter and two 11-bit stores on clk32 would add about 26 uA, taking the
       running current to about 75 uA, at the row.
     - Medium
     - Each period is the difference of the main count taken at the synchronised osc edge, into
       11-bit registers behind a kit clock gate that opens once a period.
     - current bench at tt: the controller counting 11.285 uA (budget 12), the running current
       53.00 uA (row 75); 8 of the 86 flops see every clk32 edge
   * - R30
     - In duty-cycled use a reading of 60 C clears hot, firmware drops en and stops, and the power
       stage heats the die past 125 C with hot low, since no conversion runs.
     - Medium
     - The datasheet (Thermal-shutdown flag) states that the cutoff acts without firmware only in
       continuous mode with en and cont held high by the host's hardware, and that in duty-cycled
       use hot holds the last result.
     - The datasheet's section; logic-bench cases of continuous conversions with hot
       (hot_trip_up_and_down runs in continuous mode)
   * - R31
     - In continuous mode a dip could leave the core stopped, and with en high pd never cycles, so
       every later conversion would end in the error code.
     - Medium
     - After an error in continuous mode, run falls for 4 clk32 cycles and the sensor is woken
       again, with four discarded periods; the start-up by construction (R24) removes the cause.
     - Logic-bench case cont_error_wake: 16'hFFFF with hot set, run low for 4 cycles, then 1,073
       after four discarded periods
