# The oscillator and the core loop at every crossing

The specification's ranges allow more pairings than the three locked corners (slow, cold and
low supply; typical; fast, hot and high supply). `make crossings` runs the osc and loop benches at
all 40 of them: process tt, ss, ff, sf and fs; -40 and 125 C; resistors and capacitors both low or
both high; 1.62 and 1.98 V. It writes build/crossings/table.md, and the tempmodel bench's errors at
the 20 pairings of process, passives and supply to build/crossings/tempmodel.md. The sweep takes
about 20 minutes at 4 jobs (commit 2d1f0b5), so it is not part of CI; the crossings that failed, or that stand closest to a limit after the mend,
are rows of signoff/arits_crossings.toml, which CI runs.

Columns: start-up from run rising to the first settled period (row 20 us, target 8 us), the first
period against the settled one (project row 0.1 %), the dead time over both edges (row 3 %, target
1.5 %), the settled period, and the core loop's phase margin (row 55 deg, target 60 deg). "no value"
means that the oscillator gave fewer than ten edges, so no period could be measured.

## Before the mend

The design as it first landed (commit 459890f), every block schematic, `scripts/crossings.py` run on
a clone of that commit. Its dead-time figure is the one of that commit (from each ramp's own
crossing of veb).

| corner | start-up (us) | first period (%) | dead time (%) | period (us) | phase margin (deg) |
|---|---|---|---|---|---|
| tt_cold_low_1v62 | 3.78 | 0.0266 | 0.54 | 8.333 | 70.9 |
| tt_cold_low_1v98 | 3.41 | 0.0018 | 0.52 | 8.332 | 58.0 |
| tt_cold_high_1v62 | 6.07 | 0.0012 | 0.40 | 14.035 | 75.9 |
| tt_cold_high_1v98 | 4.74 | 6.4662 | 55.07 | 0.160 | 48.1 |
| tt_hot_low_1v62 | 3.70 | 0.0571 | 1.35 | 3.360 | 67.9 |
| tt_hot_low_1v98 | 3.59 | 0.0055 | 1.28 | 3.359 | 65.6 |
| tt_hot_high_1v62 | 5.86 | 0.0034 | 0.94 | 5.660 | 74.9 |
| tt_hot_high_1v98 | 5.80 | 0.0035 | 0.89 | 5.658 | 64.4 |
| ss_cold_low_1v62 | 3.25 | 0.2758 | 0.58 | 8.079 | 72.6 |
| ss_cold_low_1v98 | 2.84 | 0.0014 | 0.55 | 8.084 | 65.1 |
| ss_cold_high_1v62 | 5.01 | 0.0119 | 0.44 | 13.612 | 80.1 |
| ss_cold_high_1v98 | 4.71 | 0.0010 | 0.41 | 13.612 | 57.8 |
| ss_hot_low_1v62 | 3.96 | 0.1399 | 1.64 | 3.268 | 68.4 |
| ss_hot_low_1v98 | 3.70 | 0.0045 | 1.54 | 3.267 | 67.4 |
| ss_hot_high_1v62 | 5.41 | 0.0030 | 1.15 | 5.504 | 76.5 |
| ss_hot_high_1v98 | 5.35 | 0.0031 | 1.09 | 5.502 | 69.7 |
| ff_cold_low_1v62 | 4.39 | 0.0024 | 0.50 | 8.599 | 69.5 |
| ff_cold_low_1v98 | 3.94 | 0.0021 | 0.49 | 8.596 | 49.1 |
| ff_cold_high_1v62 | 7.30 | 0.0013 | 0.37 | 14.481 | 67.2 |
| ff_cold_high_1v98 | 5.23 | 1.9670 | 84.30 | 0.126 | 38.4 |
| ff_hot_low_1v62 | 3.93 | 0.0014 | 1.09 | 3.458 | 67.8 |
| ff_hot_low_1v98 | 3.85 | 0.0058 | 1.02 | 3.456 | 62.7 |
| ff_hot_high_1v62 | 6.31 | 0.0037 | 0.74 | 5.824 | 71.0 |
| ff_hot_high_1v98 | 6.28 | 0.0039 | 0.69 | 5.822 | 57.2 |
| sf_cold_low_1v62 | 3.11 | 0.0131 | 0.48 | 8.313 | 71.7 |
| sf_cold_low_1v98 | 2.86 | 0.0015 | 0.46 | 8.314 | 55.8 |
| sf_cold_high_1v62 | 4.91 | 0.0007 | 0.35 | 14.007 | 71.7 |
| sf_cold_high_1v98 | 4.22 | 0.4698 | 73.11 | 0.172 | 46.7 |
| sf_hot_low_1v62 | 3.30 | 0.0419 | 1.24 | 3.349 | 67.3 |
| sf_hot_low_1v98 | 3.23 | 0.0051 | 1.19 | 3.349 | 64.7 |
| sf_hot_high_1v62 | 5.17 | 0.0033 | 0.89 | 5.643 | 74.2 |
| sf_hot_high_1v98 | 5.15 | 0.0031 | 0.85 | 5.642 | 64.2 |
| fs_cold_low_1v62 | 4.34 | 0.0899 | 0.59 | 8.341 | 69.5 |
| fs_cold_low_1v98 | 3.87 | 0.0022 | 0.56 | 8.338 | 59.5 |
| fs_cold_high_1v62 | 6.92 | 0.0007 | 0.44 | 14.043 | 78.3 |
| fs_cold_high_1v98 | 5.71 | 8.5203 | 65.80 | 0.157 | 48.9 |
| fs_hot_low_1v62 | no value | no value | no value | no value | 70.2 |
| fs_hot_low_1v98 | no value | no value | no value | no value | 66.7 |
| fs_hot_high_1v62 | 6.62 | 6.8944 | 0.98 | 5.661 | 75.0 |
| fs_hot_high_1v98 | 6.48 | 0.0036 | 0.90 | 5.658 | 62.2 |

The failing crossings are those of the review: the core loop limit-cycles at -40 C and 1.98 V with
high R and C at tt, ff, sf and fs (periods of 0.13 to 0.17 us, dead time 55 to 84 %, phase margin
38.4 to 48.9 deg), the oscillator stops after one edge at fs, 125 C, low R and C at either supply,
the first period is 6.9 % off at fs, 125 C, 1.62 V, high, and 0.276 % and 0.140 % off at ss with low
R and C, 1.62 V, cold and hot.

## After the mend

Commit d7fa436: the core's schematic, with the comparator, the ramps and the latch simulated from
their extracted layouts, `scripts/crossings.py -j 7` on a clone of that commit. Every figure is
present and every row is met. Start-up 2.35 to 6.90 us (fs, 125 C, high, 1.98 V), first period
0.0081 to 0.0298 % (sf, -40 C, low, 1.62 V), dead time 0.34 to 1.51 % (ss, 125 C, low, 1.62 V),
phase margin 63.5 (sf, 125 C, low, 1.98 V) to 76.3 deg. The settled periods read about 4 % longer
than on the schematic, because Magic's extraction adds metal4-to-metal3 capacitance under each MIM
unit (doc/design-notes.md, Ramps and latch drawn).

| corner | start-up (us) | first period (%) | dead time (%) | period (us) | phase margin (deg) |
|---|---|---|---|---|---|
| tt_cold_low_1v62 | 3.01 | 0.0192 | 0.63 | 8.858 | 67.1 |
| tt_cold_low_1v98 | 3.00 | 0.0134 | 0.60 | 8.857 | 67.2 |
| tt_cold_high_1v62 | 5.95 | 0.0107 | 0.47 | 14.731 | 74.1 |
| tt_cold_high_1v98 | 5.22 | 0.0108 | 0.44 | 14.727 | 74.8 |
| tt_hot_low_1v62 | 3.91 | 0.0104 | 1.16 | 3.565 | 63.8 |
| tt_hot_low_1v98 | 4.06 | 0.0103 | 1.08 | 3.564 | 64.0 |
| tt_hot_high_1v62 | 6.33 | 0.0083 | 0.72 | 5.928 | 72.0 |
| tt_hot_high_1v98 | 6.45 | 0.0085 | 0.68 | 5.927 | 72.5 |
| ss_cold_low_1v62 | 2.65 | 0.0206 | 0.68 | 8.585 | 69.1 |
| ss_cold_low_1v98 | 2.39 | 0.0170 | 0.63 | 8.591 | 67.3 |
| ss_cold_high_1v62 | 4.60 | 0.0104 | 0.49 | 14.285 | 74.7 |
| ss_cold_high_1v98 | 4.10 | 0.0110 | 0.46 | 14.286 | 75.2 |
| ss_hot_low_1v62 | 3.60 | 0.0109 | 1.51 | 3.469 | 64.2 |
| ss_hot_low_1v98 | 3.78 | 0.0106 | 1.42 | 3.468 | 63.9 |
| ss_hot_high_1v62 | 5.91 | 0.0085 | 1.00 | 5.768 | 72.0 |
| ss_hot_high_1v98 | 6.00 | 0.0089 | 0.94 | 5.766 | 72.4 |
| ff_cold_low_1v62 | 3.57 | 0.0127 | 0.59 | 9.142 | 66.4 |
| ff_cold_low_1v98 | 3.52 | 0.0127 | 0.57 | 9.139 | 67.0 |
| ff_cold_high_1v62 | 6.27 | 0.0105 | 0.43 | 15.202 | 73.4 |
| ff_cold_high_1v98 | 6.25 | 0.0108 | 0.43 | 15.197 | 74.1 |
| ff_hot_low_1v62 | 4.23 | 0.0098 | 0.78 | 3.664 | 63.9 |
| ff_hot_low_1v98 | 4.07 | 0.0096 | 0.71 | 3.663 | 64.3 |
| ff_hot_high_1v62 | 6.84 | 0.0081 | 0.39 | 6.094 | 71.7 |
| ff_hot_high_1v98 | 6.70 | 0.0081 | 0.34 | 6.092 | 72.2 |
| sf_cold_low_1v62 | 2.71 | 0.0298 | 0.66 | 8.838 | 68.7 |
| sf_cold_low_1v98 | 2.35 | 0.0230 | 0.59 | 8.839 | 67.7 |
| sf_cold_high_1v62 | 4.66 | 0.0107 | 0.47 | 14.704 | 75.7 |
| sf_cold_high_1v98 | 4.16 | 0.0109 | 0.45 | 14.700 | 76.3 |
| sf_hot_low_1v62 | 3.50 | 0.0141 | 1.15 | 3.555 | 63.7 |
| sf_hot_low_1v98 | 3.65 | 0.0128 | 1.10 | 3.554 | 63.5 |
| sf_hot_high_1v62 | 5.66 | 0.0088 | 0.77 | 5.914 | 73.0 |
| sf_hot_high_1v98 | 5.77 | 0.0090 | 0.74 | 5.914 | 73.4 |
| fs_cold_low_1v62 | 3.64 | 0.0127 | 0.60 | 8.864 | 65.9 |
| fs_cold_low_1v98 | 3.52 | 0.0125 | 0.57 | 8.861 | 66.4 |
| fs_cold_high_1v62 | 6.24 | 0.0106 | 0.45 | 14.738 | 71.7 |
| fs_cold_high_1v98 | 6.09 | 0.0106 | 0.43 | 14.732 | 72.4 |
| fs_hot_low_1v62 | 4.16 | 0.0123 | 1.11 | 3.563 | 64.1 |
| fs_hot_low_1v98 | 4.38 | 0.0093 | 1.00 | 3.561 | 64.5 |
| fs_hot_high_1v62 | 6.84 | 0.0100 | 0.53 | 5.918 | 69.8 |
| fs_hot_high_1v98 | 6.90 | 0.0084 | 0.44 | 5.915 | 70.2 |

## After the mirror resize

Commit 34ae6fb: the mirror units that set the period (the core's four, and the copies ith, ia and
ib) went from W 1 L 2 to W 2 L 4, and the op-amp's Miller capacitor from 0.5 to 0.9 pF, to hold the
temperature error over mismatch (doc/design-notes.md, Temperature model). Same netlists otherwise,
`make crossings` (scripts/crossings.py, 8 jobs) on the working tree of that commit. Every figure is
present and every row is met. Start-up 2.13 to 6.61 us (fs, 125 C, high, 1.62 V), first period
0.0014 to 0.0536 % (sf, -40 C, low, 1.62 V), dead time 0.33 to 1.52 % (ss, 125 C, low, 1.62 V),
phase margin 60.4 (fs, 125 C, low, 1.62 V) to 71.0 deg. The larger gate load on vg costs phase
margin at hot with low R, where the core's current is highest; the 0.9 pF Miller capacitor keeps it
above the 60 deg target.

| corner | start-up (us) | first period (%) | dead time (%) | period (us) | phase margin (deg) |
|---|---|---|---|---|---|
| tt_cold_low_1v62 | 3.00 | 0.0032 | 0.60 | 8.855 | 65.4 |
| tt_cold_low_1v98 | 3.20 | 0.0091 | 0.55 | 8.854 | 66.4 |
| tt_cold_high_1v62 | 5.20 | 0.0121 | 0.43 | 14.728 | 67.8 |
| tt_cold_high_1v98 | 5.38 | 0.0122 | 0.40 | 14.723 | 68.9 |
| tt_hot_low_1v62 | 3.75 | 0.0099 | 1.16 | 3.564 | 63.7 |
| tt_hot_low_1v98 | 3.75 | 0.0108 | 1.07 | 3.563 | 64.3 |
| tt_hot_high_1v62 | 6.15 | 0.0092 | 0.72 | 5.928 | 68.7 |
| tt_hot_high_1v98 | 6.10 | 0.0093 | 0.66 | 5.926 | 69.4 |
| ss_cold_low_1v62 | 2.22 | 0.0311 | 0.66 | 8.585 | 64.1 |
| ss_cold_low_1v98 | 2.62 | 0.0014 | 0.60 | 8.590 | 64.9 |
| ss_cold_high_1v62 | 4.03 | 0.0182 | 0.48 | 14.283 | 66.3 |
| ss_cold_high_1v98 | 4.33 | 0.0115 | 0.44 | 14.284 | 67.4 |
| ss_hot_low_1v62 | 3.51 | 0.0059 | 1.52 | 3.468 | 61.9 |
| ss_hot_low_1v98 | 3.60 | 0.0103 | 1.41 | 3.467 | 62.3 |
| ss_hot_high_1v62 | 5.81 | 0.0093 | 0.99 | 5.767 | 66.9 |
| ss_hot_high_1v98 | 5.81 | 0.0094 | 0.93 | 5.765 | 67.6 |
| ff_cold_low_1v62 | 3.61 | 0.0113 | 0.54 | 9.138 | 66.2 |
| ff_cold_low_1v98 | 3.75 | 0.0126 | 0.51 | 9.135 | 67.2 |
| ff_cold_high_1v62 | 6.16 | 0.0111 | 0.39 | 15.197 | 68.7 |
| ff_cold_high_1v98 | 5.96 | 0.0107 | 0.37 | 15.191 | 69.7 |
| ff_hot_low_1v62 | 3.94 | 0.0104 | 0.79 | 3.664 | 64.8 |
| ff_hot_low_1v98 | 3.90 | 0.0109 | 0.71 | 3.663 | 65.3 |
| ff_hot_high_1v62 | 6.46 | 0.0091 | 0.38 | 6.094 | 69.3 |
| ff_hot_high_1v98 | 6.44 | 0.0092 | 0.33 | 6.092 | 69.9 |
| sf_cold_low_1v62 | 2.13 | 0.0536 | 0.63 | 8.837 | 65.6 |
| sf_cold_low_1v98 | 2.56 | 0.0029 | 0.57 | 8.838 | 66.7 |
| sf_cold_high_1v62 | 3.86 | 0.0037 | 0.46 | 14.702 | 68.3 |
| sf_cold_high_1v98 | 4.34 | 0.0096 | 0.43 | 14.699 | 69.6 |
| sf_hot_low_1v62 | 3.37 | 0.0063 | 1.14 | 3.554 | 64.7 |
| sf_hot_low_1v98 | 3.41 | 0.0092 | 1.08 | 3.554 | 65.3 |
| sf_hot_high_1v62 | 5.51 | 0.0097 | 0.75 | 5.913 | 70.3 |
| sf_hot_high_1v98 | 5.50 | 0.0098 | 0.71 | 5.913 | 71.0 |
| fs_cold_low_1v62 | 3.65 | 0.0122 | 0.55 | 8.860 | 63.4 |
| fs_cold_low_1v98 | 3.72 | 0.0137 | 0.51 | 8.858 | 64.4 |
| fs_cold_high_1v62 | 6.17 | 0.0107 | 0.40 | 14.733 | 65.3 |
| fs_cold_high_1v98 | 6.23 | 0.0108 | 0.38 | 14.727 | 66.2 |
| fs_hot_low_1v62 | 4.01 | 0.0115 | 1.17 | 3.564 | 60.4 |
| fs_hot_low_1v98 | 4.00 | 0.0118 | 1.06 | 3.562 | 60.8 |
| fs_hot_high_1v62 | 6.61 | 0.0082 | 0.60 | 5.922 | 63.9 |
| fs_hot_high_1v98 | 6.57 | 0.0084 | 0.51 | 5.918 | 64.4 |

## After the chopper, the start-up by construction and the copies' ratio

Commit 2d1f0b5 (its circuit is that of f6e19e2): the chopped op-amp; the start-up's kick qualified
by the core current alone, with no hold-off on rdy (doc/design-notes.md, The running state by
construction); the ratio-critical units on vg at W 4 L 8 and the op-amp's zero resistor at 540
kOhm (The copies' ratio). `python3 scripts/crossings.py --tempmodel -j 4 --out build/crossings` on
the working tree of that commit, about 20 minutes. The phase margin is the worse of the two chop
phases. Three columns are new: the start-up's sense node in the loop bench (the running core's DC
point) and the highest over osc edges 1 to 10 in the osc bench (the kick is off below about
0.59 V), and the start-up's current into vg against the core current (row 500 ppm). Every one of
the 320 figures has a value, and every limit and target is met: start-up 4.12 to 7.58 us (ff,
125 C, high R and C, 1.62 V; target 8 us), first period 0.0079 to 0.0135 %, dead time 0.43 to
2.24 % (ss, 125 C, low, 1.62 V; target 2.5 % after the change), phase margin 62.3 (fs, 125 C, low,
1.62 V) to 85.0 deg, sense node 7.4 to 40.4 mV, leakage 0.27 to 5.31 ppm. Against the table before
it (commit 34ae6fb), start-up is 0.37 to 3.18 us longer and dead time -0.09 to +0.86 points
higher; the chopper, the start-up's change and the larger units all came between the two runs, and
no run here separates their parts.

| corner | start-up (us) | first period (%) | dead time (%) | period (us) | phase margin (deg) | sense node (mV) | sense node running (mV) | start-up leakage (ppm) |
|---|---|---|---|---|---|---|---|---|
| tt_cold_low_1v62 | 4.51 | 0.0114 | 1.20 | 9.366 | 65.8 | 8.9 | 8.9 | 0.34 |
| tt_cold_low_1v98 | 4.15 | 0.0133 | 1.10 | 9.360 | 66.9 | 25.5 | 25.6 | 0.53 |
| tt_cold_high_1v62 | 6.99 | 0.0105 | 0.76 | 15.393 | 81.4 | 11.0 | 11.0 | 0.47 |
| tt_cold_high_1v98 | 6.59 | 0.0109 | 0.92 | 15.382 | 82.4 | 33.9 | 34.1 | 0.73 |
| tt_hot_low_1v62 | 4.83 | 0.0098 | 1.72 | 3.834 | 63.4 | 10.6 | 10.6 | 3.23 |
| tt_hot_low_1v98 | 4.59 | 0.0122 | 1.66 | 3.832 | 64.2 | 22.3 | 22.4 | 3.37 |
| tt_hot_high_1v62 | 7.49 | 0.0092 | 1.09 | 6.278 | 78.1 | 12.9 | 12.9 | 4.33 |
| tt_hot_high_1v98 | 7.18 | 0.0103 | 1.05 | 6.275 | 78.8 | 27.7 | 27.8 | 4.51 |
| ss_cold_low_1v62 | 4.56 | 0.0110 | 1.33 | 9.096 | 65.0 | 8.0 | 8.0 | 0.28 |
| ss_cold_low_1v98 | 4.19 | 0.0131 | 1.26 | 9.088 | 67.3 | 22.8 | 22.8 | 0.47 |
| ss_cold_high_1v62 | 7.04 | 0.0093 | 0.97 | 14.946 | 81.2 | 9.8 | 9.8 | 0.40 |
| ss_cold_high_1v98 | 6.61 | 0.0112 | 0.90 | 14.933 | 83.0 | 29.7 | 29.8 | 0.65 |
| ss_hot_low_1v62 | 4.87 | 0.0082 | 2.24 | 3.735 | 63.4 | 9.3 | 9.3 | 2.92 |
| ss_hot_low_1v98 | 4.61 | 0.0110 | 2.14 | 3.733 | 64.1 | 19.9 | 20.0 | 3.05 |
| ss_hot_high_1v62 | 7.49 | 0.0086 | 1.50 | 6.114 | 78.3 | 11.3 | 11.3 | 3.91 |
| ss_hot_high_1v98 | 7.17 | 0.0099 | 1.45 | 6.111 | 79.0 | 24.6 | 24.6 | 4.08 |
| ff_cold_low_1v62 | 4.45 | 0.0119 | 1.10 | 9.655 | 65.3 | 9.9 | 9.9 | 0.39 |
| ff_cold_low_1v98 | 4.12 | 0.0133 | 1.01 | 9.649 | 66.4 | 29.1 | 29.2 | 0.59 |
| ff_cold_high_1v62 | 6.97 | 0.0105 | 0.80 | 15.870 | 80.7 | 12.3 | 12.4 | 0.54 |
| ff_cold_high_1v98 | 6.61 | 0.0110 | 0.58 | 15.860 | 81.7 | 40.2 | 40.4 | 0.81 |
| ff_hot_low_1v62 | 4.86 | 0.0109 | 1.13 | 3.935 | 63.6 | 12.0 | 12.0 | 3.67 |
| ff_hot_low_1v98 | 4.63 | 0.0125 | 1.04 | 3.933 | 64.4 | 25.0 | 25.0 | 3.82 |
| ff_hot_high_1v62 | 7.58 | 0.0100 | 0.54 | 6.442 | 78.1 | 14.6 | 14.6 | 4.92 |
| ff_hot_high_1v98 | 7.28 | 0.0108 | 0.49 | 6.439 | 78.7 | 31.2 | 31.3 | 5.11 |
| sf_cold_low_1v62 | 4.53 | 0.0108 | 1.32 | 9.356 | 67.6 | 7.4 | 7.4 | 0.27 |
| sf_cold_low_1v98 | 4.19 | 0.0131 | 1.22 | 9.345 | 69.3 | 22.2 | 22.3 | 0.46 |
| sf_cold_high_1v62 | 7.04 | 0.0095 | 1.04 | 15.376 | 83.9 | 9.1 | 9.1 | 0.38 |
| sf_cold_high_1v98 | 6.66 | 0.0109 | 0.96 | 15.361 | 85.0 | 29.1 | 29.2 | 0.64 |
| sf_hot_low_1v62 | 4.89 | 0.0079 | 2.00 | 3.832 | 64.5 | 9.2 | 9.2 | 3.82 |
| sf_hot_low_1v98 | 4.62 | 0.0105 | 1.88 | 3.830 | 65.0 | 20.1 | 20.1 | 3.97 |
| sf_hot_high_1v62 | 7.54 | 0.0087 | 1.34 | 6.275 | 79.2 | 11.2 | 11.2 | 5.12 |
| sf_hot_high_1v98 | 7.21 | 0.0101 | 1.28 | 6.273 | 79.6 | 24.9 | 24.9 | 5.31 |
| fs_cold_low_1v62 | 4.43 | 0.0126 | 1.07 | 9.365 | 62.7 | 10.5 | 10.5 | 0.40 |
| fs_cold_low_1v98 | 4.13 | 0.0135 | 1.00 | 9.359 | 64.3 | 29.0 | 29.1 | 0.60 |
| fs_cold_high_1v62 | 6.96 | 0.0108 | 0.80 | 15.390 | 77.9 | 13.1 | 13.1 | 0.56 |
| fs_cold_high_1v98 | 6.60 | 0.0112 | 0.63 | 15.380 | 79.3 | 39.7 | 39.7 | 0.82 |
| fs_hot_low_1v62 | 4.64 | 0.0125 | 1.30 | 3.818 | 62.3 | 12.1 | 12.1 | 2.95 |
| fs_hot_low_1v98 | 4.65 | 0.0131 | 1.18 | 3.816 | 63.4 | 24.8 | 24.8 | 3.08 |
| fs_hot_high_1v62 | 7.43 | 0.0109 | 0.51 | 6.247 | 77.1 | 14.8 | 14.8 | 3.95 |
| fs_hot_high_1v98 | 7.39 | 0.0115 | 0.43 | 6.243 | 77.8 | 30.9 | 30.9 | 4.12 |

The tempmodel bench at the 20 pairings of process, passives and supply, same run, after the 27 C
trim and the fixed fit of commit f6e19e2 (model, parameters from these netlists). Every pairing is
within 0.94 C (fs, high R and C, 1.98 V); the crossing ff_cold_high of signoff/arits_crossings.toml
reads 0.85 C, ss_cold_low 0.92 C.

| process, passives, supply | temperature error (C) |
|---|---|
| tt, low, 1.62 V | 0.44 |
| tt, low, 1.98 V | 0.35 |
| tt, high, 1.62 V | 0.28 |
| tt, high, 1.98 V | 0.23 |
| ss, low, 1.62 V | 0.92 |
| ss, low, 1.98 V | 0.81 |
| ss, high, 1.62 V | 0.43 |
| ss, high, 1.98 V | 0.34 |
| ff, low, 1.62 V | 0.26 |
| ff, low, 1.98 V | 0.35 |
| ff, high, 1.62 V | 0.76 |
| ff, high, 1.98 V | 0.85 |
| sf, low, 1.62 V | 0.65 |
| sf, low, 1.98 V | 0.55 |
| sf, high, 1.62 V | 0.36 |
| sf, high, 1.98 V | 0.19 |
| fs, low, 1.62 V | 0.20 |
| fs, low, 1.98 V | 0.30 |
| fs, high, 1.62 V | 0.82 |
| fs, high, 1.98 V | 0.94 |

## Temperature error at every crossing, after the mirror resize

`make crossings` (scripts/crossings.py --tempmodel) also runs the tempmodel bench at the 20
pairings of process, passives and supply. The bench sweeps the temperature itself, so each pairing
runs once, under its -40 C corner. The figure is the error after the 27 C trim (at 1.8 V) and the
fixed fit, from the real-number model with parameters measured on the netlists of commit 0853a9d
(the circuit of 34ae6fb), in the same run as the table of the mirror resize, whose osc and loop figures equal
those of the run before. Every pairing is within 0.66 C. The two pairings that design review T2
names, ss with low R and C at 1.62 V and ff with high R and C at 1.98 V, give the largest error at
their process, and both are rows of signoff/arits_crossings.toml.

| process, passives, supply | temperature error (C) |
|---|---|
| tt, low, 1.62 V | 0.19 |
| tt, low, 1.98 V | 0.15 |
| tt, high, 1.62 V | 0.13 |
| tt, high, 1.98 V | 0.15 |
| ss, low, 1.62 V | 0.66 |
| ss, low, 1.98 V | 0.60 |
| ss, high, 1.62 V | 0.56 |
| ss, high, 1.98 V | 0.51 |
| ff, low, 1.62 V | 0.38 |
| ff, low, 1.98 V | 0.44 |
| ff, high, 1.62 V | 0.44 |
| ff, high, 1.98 V | 0.51 |
| sf, low, 1.62 V | 0.21 |
| sf, low, 1.98 V | 0.23 |
| sf, high, 1.62 V | 0.19 |
| sf, high, 1.98 V | 0.15 |
| fs, low, 1.62 V | 0.20 |
| fs, low, 1.98 V | 0.15 |
| fs, high, 1.62 V | 0.14 |
| fs, high, 1.98 V | 0.24 |

The five corners of signoff/arits_crossings.toml are the crossings that failed before the mend,
kept as rows so that they stay mended: tt and ff at -40 C, 1.98 V, high R and C (the limit cycle,
and the least phase margin before); fs at 125 C, 1.62 V, low and high (the stopped oscillator and
the 6.9 % first period); ss at -40 C, 1.62 V, low (rdy before the core settled). Those corners also
pair ss with low R and ff with high R, which the locked corners do not.
