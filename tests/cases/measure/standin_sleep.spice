* Stand-in for arits_analog in the power-down tests: a supply current that rises linearly with
* time, i0 at t = 0 and i0 + di at 20 us, so that its mean over 10 to 20 us is i0 + 0.75*di and
* any other window reads otherwise. Stimulus only.
.subckt standin_sleep vdd vss run osc i0=5n di=10n
bidd vdd vss i = i0 + di*time/20u
rosc osc vss 1meg
rrun run vss 1meg
.ends standin_sleep
