# Output noise 168 uVrms at typical: the nfet mirror dominated

Seen: the noise bench at tt gave 168 uVrms (10 Hz to 100 kHz) against the 150 uVrms limit.
Split from ngspice's per-device integrated noise at tt: the stage-1 nfet mirror M3 and M4 about
100 uVrms each (flicker 82, thermal 58), the nine pnps 88 in all (Q1 47, mostly base-current
flicker), the resistors 60, the input pair 45 (16 fingers at about 11 each).

Cause: the mirror runs in weak inversion (W/L 8) so that d1 stays at about 0.5 V at 125 C for
the pair's headroom; its gm is then close to the pair's, so it adds as much noise as the pair
itself, and its gate area (128 um^2 a side) is small for flicker.

First attempt: a degenerated mirror (lvt nfets over 40 kohm each, no nfet cascodes) in place of
the cascoded one. Its noise share fell with gm*R, but d1 rose by I*R = 0.22 V: at ff_hot the
pair's cascodes went into triode and Vout sat at 1.08 V, and at low common mode during start-up
the pair could not steer and the circuit found a false state (vout 0.03 V with the kick on;
see startup-false-state-low-common-mode.md). Reverted.

Fix: keep the low-voltage cascode and degenerate the mirror devices under it: lvt nfets
W 64, L 8 (weak inversion, 512 um^2 each for flicker) over 18 kohm (0.1 V), so that d1 stays
near 0.5 V at 125 C. With the stronger kicks and the stage-2 sink limiter (vintor_ea, xm5l) the
circuit starts at every corner. Noise bench: 96 uVrms at tt, 89 to 108 uVrms over the five
corners (`signoff run signoff/vintor.toml`, schematic).
