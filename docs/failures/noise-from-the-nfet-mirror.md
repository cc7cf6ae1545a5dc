# Output noise 168 uVrms at typical: the nfet mirror dominates

Seen: the noise bench at tt gave 168 uVrms (10 Hz to 100 kHz) against the 150 uVrms limit.
Split from ngspice's per-device integrated noise at tt: the stage-1 nfet mirror M3 and M4 about
100 uVrms each (flicker 82, thermal 58), the nine pnps 88 in all (Q1 47, mostly base-current
flicker), the resistors 60, the input pair 45 (16 fingers at about 11 each).

Cause: the mirror runs in weak inversion (W/L 8) so that d1 stays at about 0.5 V at 125 C for
the pair's headroom; its gm is then close to the pair's, so it adds as much noise as the pair
itself, and its gate area (128 um^2 a side) is small for flicker.

Tried: a degenerated mirror (lvt nfets over 40 kohm each) in place of the cascoded one. Its
noise share falls with gm*R, but d1 rises by I*R = 0.22 V: at ff_hot the pair's cascodes went
into triode and Vout sat at 1.08 V; at low common mode during start-up the pair could not steer
and the circuit found a false state (vout 0.03 V with the kick on). Reverted.

Open: listed in signoff/pending. The next attempts are a longer, wider mirror inside the same
headroom, and a lower-noise mirror arrangement for the cascoded stage.
