# 56 dB of amplifier gain where the plan asks 80 dB

Seen: the loop bench at tt gave a0_db = 56 (loop gain 37 dB), far below the plan's 80 dB, and
the finite-gain term drifted by several mV over temperature.

Cause: stage 2 drives the 100 kohm load, both legs and Rb, about 26 kohm in all, so a sink at
13 uA gives only about 17 dB; stage 1 with a plain nfet mirror (Early voltage about 20 V) gave
under 45 dB.

Fix: stage 1 with a low-voltage cascode nfet mirror and lvt pfet cascodes on the pair
(vintor_ea), biased by one 1.2 uA branch (vcp one lvt gate drop, vcn one nfet VGS above it);
stage-2 sink W/L = 32 and a stage-2 source of 24x the pbias diode. The whole run's loop bench
prints a0_db of 97.8 dB at tt, 100.6 and 104.5 dB at the cold corners, 78.1 dB at ss_hot.

Still short: 57.2 dB at ff_hot (loop gain t0_db 38.4 dB), where the lvt pfets' low |Vth|
leaves the pair's cascodes in triode: 0.09 V of Vsd against a Vdsat of 0.15 V, with d2 held at
0.54 V by the stage-2 sink's VGS. Tried, each in a copy, with the whole set of benches at the
five corners:
- an lvt stage-2 sink (d2 about 0.1 V lower): a0 73 dB at ff_hot, but tc_corner at ff_hot 37 to
  44 ppm/C (from 21) and psrr at code 31 46 to 47 dB (from 55);
- a stage-2 sink of W 256, L 2 (d2 about 0.06 V lower): a0 70 dB at ff_hot, tc_corner 38.7 ppm/C
  and psrr 47.1 dB there;
- vcp one lvt diode narrower or four times wider: a0 at ff_hot 54.6 and 57.8 dB.
The two that lower d2 move it away from d1 (0.53 V at ff_hot), which unbalances stage 1; the
likely path is the tail current's change with temperature and supply, seen through that
imbalance, but no run isolates it yet. Not kept. The rows that the gain serves (tc_corner,
psrr) hold at ff_hot; the plan's 74 dB there is listed in signoff/pending.

Later (design review of the built circuit, C1): the cause at ff_hot was the ground-referenced
cascode bias and the stage-1 stack; with vcp from the tail, the mirror and an lvt stage-2 sink
at W/L 512 (both, so that d2 stays on d1 and the imbalance above does not appear), the gain
with its load is 80.4 dB at ff_hot, tc_corner 20.4 ppm/C there and PSRR at least 76 dB at the
corners: docs/failures/stage1-cascode-bias-from-ground.md.
