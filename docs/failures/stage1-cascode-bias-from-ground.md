# Stage 1 lost its gain at fs, 125 C: the cascode bias hung from ground

Seen (design review of the built circuit, C1; the project's decks at the crossings): at fs,
125 C, 1.98 V, code 31 the amplifier's gain with its load was 39.8 dB, the loop gain 20.4 dB and
PSRR 40.6 dB (the specification's bar is 46 dB); at fs, 125 C, 1.62 V, code 0 PSRR was 43.9 dB;
at ff_hot the gain was 57.6 dB against the plan's 74 dB.

Cause: the pair's cascode gate vcp was one lvt nfet drop above ground, while the pair's source
(the tail) sits one lvt pfet drop above the input common mode. The pair's Vsd was the difference
of the two and followed the nfet-to-pfet skew and temperature: at fs, 125 C (slow nfet, fast
pfet, common mode 0.56 V) the whole stack from the tail down to the mirror's diode node d1 was
0.29 V, and both pfet cascodes sat in triode with 0.03 V. The operating-point reads (a scratch
deck of the loop bench's fixture at fs, 125 C, 1.62 V) also showed d2 pulled 0.11 V above d1 by
the standard-Vt stage-2 sink's VGS, which squeezed side 2 further.

Fix (ip/vintor_ea.sp), at the cause and in the stack:
- vcp hangs from the tail: a weak lvt pfet diode (1/2) from the tail into a 1.1 uA lvt sink, so
  the pair's Vsd is the difference of two lvt pfet drops, 0.16 to 0.24 V at every corner and
  crossing (loop bench, pair_vsd_v), where the ground-referenced bias gave 0.13 to 0.31 V;
- d1 lowered: the mirror devices at W/L = 512 (two 512/2 lvt devices a side, deep weak
  inversion) over 0.05 V of degeneration instead of W/L = 8 over 0.1 V; vcn lowered with them
  (its nfet diode 160/1 instead of 4/1) so the nfet cascodes keep their Vds;
- the stage-2 sink lvt at W/L = 512, so that d2 sits within about 25 mV of d1 and does not push
  side 2 up;
- the nfet cascodes at 48/3 (from 16/1), for their output resistance at 125 C.
The project's row pair_vsd (at least 0.15 V, both configurations) guards the cause, and the
fault tests/faults/vcp_from_ground.patch (the cascodes gated from the ground-referenced diode
again) must fail it in signoff/vintor_cross.toml. With these changes PSRR at fs, 125 C is 67.9 to
74 dB at codes 0 and 16 (crossings scan; 57.8 dB at 1.62 V and code 31, where the trim
switches set it: docs/failures/trim-switch-leakage-at-fs-hot.md), and the gain with its load
is 80.4 dB at ff_hot.

Still short: the plan's 74 dB of gain at every corner is missed at fs, 125 C, where the stack
from the tail (0.675 V at 1.62 V) to d1 (0.31 V) leaves 0.36 V for the pair and its cascode
together. Recorded attempts at fs, 125 C, 1.62 V (loop bench, a0_db, schematic):
1. vcp from the tail through an lvt pfet diode (1/2 to 0.5/4) with the first mirror (W/L 8,
   0.1 V of degeneration): 41 to 60 dB; the stack was 0.29 V and the cascodes stayed in triode.
2. The mirror at W/L 128 with 0.05 V of degeneration and an lvt stage-2 sink at W/L 128: 64.6
   dB; vcn lowered (its diode 160/1): 69.0 dB; the mirror and the sink at W/L 512, with the
   pair at 60/5 (docs/failures/tail-headroom-sf-cold.md): 70.1 dB; the stack grew to 0.36 V.
3. Longer nfet cascodes (48/3), the mirror at two 512/2 devices a side, and the vcp diode at
   1/3, 1/2, 1.5/2, 2/2 and 3/2: 67.8, 70.6, 71.3, 70.1 and 65.8 dB; the pair's output resistance
   falls with its Vsd as fast as the cascode's gain rises, so no split of the 0.36 V does better.
Best: 71.3 dB (diode 1.5/2); kept: the diode at 1/2, which gives 3 dB more at tt and ss_cold;
in the whole run of signoff/vintor_cross.toml 70.6 dB at 1.62 V and 71.0 dB at 1.98 V. The rows
that the gain serves hold there (PSRR 67.9 dB at code 16 and 57.8 dB at code 31, 1.62 V; pm
67.2 deg with 50 pF). The miss stands in signoff/pending as
vintor_cross:spec:a0_db. The road past it is a folded stage 1, whose stack does not include the
nfet mirror's VGS; it is not tried here.
