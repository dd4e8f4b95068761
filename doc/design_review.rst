Design review of the plan
=========================

The plan was reviewed twice before design work, by reading the specification and the plan and
working concrete cases through them by hand. No simulation was part of either review. Each finding
below names its failing case, how severe it is, the fix taken into the plan, and the bench, row or
test that shows it. Where the part that shows a finding is not built yet, the finding stands on the
pending list (signoff/pending) under the key given.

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
     - the controller's logic bench (pending)
   * - R8
     - Power-up with en high leaves the controller in an arbitrary state.
     - Medium
     - en must be low while vdd rises and two cycles after; every unused state decodes to idle.
     - the controller's logic bench from random initial states (pending)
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
     - the tempmodel bench (not built yet; pending as tempmodel_temperature_runs). The case held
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
     - the tempmodel bench (not built yet; pending as tempmodel_veb_spread). Not simulated: the
       locked corners pair ss with high R and ff with low R, so the opposite pairing needs corners
       of the project's own, which come with the model.
