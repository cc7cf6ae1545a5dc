# The kick's DC release level under the plan's window at ss_cold

Seen: the hold bench, which sweeps the start-up cell's vout input up at the corner's supply,
put its release (sense node through half the supply) at 0.92 V at ss_cold with sense devices of
W = 48 um, under the plan's 0.95 V; the startup bench had printed 1.00 V there, because on a
1 us ramp the sense node falls late.

Cause: the release level was tuned on the transient figure, which reads high by the sense
node's delay.

Fix: the two sense devices at W = 27 um: 0.957 V (DC) and 1.040 V (1 us ramp) at ss_cold, 0.63
V (DC) at 125 C, 0.27 V or more above the hold level of the circuit without its start-up at
every corner (hold bench). The project's rows release_ss_cold, release_max and hold_margin hold
the window on the DC level.
