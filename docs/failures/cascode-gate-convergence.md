# Operating point unsolved with the stage-2 cascode's gate from a diode of its own

Seen: with the stage-2 source cascoded (xm6c) and the cascode's gate pcas made by a pfet diode
from vdd (pq) fed by a sink from the cascode-bias diode, through a resistor to pcas, the psrr
deck's operating point failed (Newton, gmin and source stepping, then ngspice's transient
fallback, which ends on the way up at Vout near 1.05 V, so no figure) at 9 of the 32 codes at
the sf cold crossing (sf_cold_low), and, with the resistor taken out and a denser diode, at 15
of 32 codes at tt. The startup bench reached the working point at the same cases (Vout 1.2806 V
at sf_cold_low, code 31), so no second state was found: only the search failed.

Cause: the search starts from the decks' starting guess (vout, pbias, a and b) and zero on every
other node. x6 and the diode's node start at 0 V, far from 1.5 V and 0.5 V, and pbias's guess
(vdd - 1.1 V) is 60 mV off at sf, -40 C and 0.1 V off at tt; with the stage-2 source cascoded,
Newton did not find its way from there. At the sf cold crossing, starting pbias at its true
level (vdd - 1.16 V), or adding guesses for x6 and the diode's node, solved every failing case
(scratch copies of the deck); but those guesses live in decks that every bench has of its own.

Fix: pcas hangs from pbias through the resistor (ip/vintor_ea.sp: pcas = pbias - I*R), so that it
starts where pbias starts and moves with it. The psrr deck then solves at all 32 codes at each
of the five corners of signoff/vintor.toml and of signoff/vintor_cross.toml (320 runs), and the
loop, noise, startup, hold, amp_vin, trim, tc and model benches run at the corners listed in the
supply-path work's record (docs/supply-paths.md). The cascode's gate still follows vdd above
64 kHz through its own capacitor to vdd.
