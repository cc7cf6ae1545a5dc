# 56 dB of amplifier gain where the plan asks 80 dB

Seen: the loop bench at tt gave a0_db = 56 (loop gain 37 dB), far below the plan's 80 dB, and
the finite-gain term drifted by several mV over temperature.

Cause: stage 2 drives the 100 kohm load, both legs and Rb, about 26 kohm in all, so a sink at
13 uA gives only about 17 dB; stage 1 with a plain nfet mirror (Early voltage about 20 V) gave
under 45 dB.

Fix: stage 1 with a low-voltage cascode nfet mirror and lvt pfet cascodes on the pair
(vintor_ea), biased by one 1.2 uA branch (vcp one lvt gate drop, vcn one nfet VGS above it);
stage-2 sink W/L = 32. The loop bench now prints a0_db = 92 at tt. Still open: 59 dB at
ff_hot, where the lvt devices' low |Vth| squeezes the pair's cascodes (listed in
signoff/pending with the noise work, which touches the same stage).
