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

Still short: 57.2 dB at ff_hot, where the lvt pfets' low |Vth| leaves the pair's cascodes
in triode (0.1 V of Vsd). An lvt stage-2 sink lowered d2 and gave 73 dB there, but the tc
bench at ff_hot went from 24 to 37 ppm/C and PSRR at code 31 from 55 to 47 dB, so it was not
kept. The rows that the gain serves (tc_corner, psrr) hold at ff_hot; the plan's 74 dB there
is listed in signoff/pending.
