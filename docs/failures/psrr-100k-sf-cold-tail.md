# PSRR at 100 kHz under its bar at the sf cold crossing: the squeezed tail

Seen: at sf, -40 C, 1.62 V (sf_cold_low in signoff/vintor_cross.toml) the psrr deck gives 34.2,
30.5 and 27.8 dB at 100 kHz and 30.8, 27.0 and 23.9 dB at 1 MHz at codes 0, 16 and 31, against
the rows psrr_100k (40 dB) and psrr_1m (30 dB). Every other corner and crossing holds them
(worst 41.6 and 34.1 dB, fs, 125 C, 1.62 V, code 31). On the branch's base the case gave 46.2,
38.6 and 33.3 dB at 100 kHz and 26.4, 25.6 and 22.1 dB at 1 MHz.

Cause: the tail's path (psrr_paths bench at the case): 29.5 dB at 100 kHz and 26.2 dB at 1 MHz
alone at code 16, against 50 dB or more for every other path. The tail sits at 0.081 V (the plan
budgets 0.08 V there), within four thermal voltages of triode at -40 C, so its output
conductance is about 15 uS against 0.45 uS at tt, and the supply moves its current. That is a
common-mode current into the pair, which the stage-1 mirror converts into the stage-2 input
above its pole (about 550 kHz): 2.4 kohm from the tail's current to vout at 100 kHz, nearly flat
to 1 MHz (an AC current source at the tail node, psrr deck at the case). On the base the
pbias path (37.3 dB) had the opposite sign and took half of it away; mending the bias cell
removed that.

Tried, on the tail alone (a pfet biased as the tail at 0.08 V, the case's models): four times
longer at the same W/L, 12.5 to 12.2 uS; four times wider at the same L (a wider pbias diode
with it), 8.8 uS; 20 mV more Vsd halves it. The tail's headroom is set by the input common mode
and the pair's Vsg (ip/vintor_pair.sp, a drawn leaf); a lower tail current buys little (about
0.5 mV a percent) and raises the noise. Not mended in this work: it wants stage-1 headroom at
the sf cold crossing (the plan's folded stage 1, review of the plan for the output's edges, F1)
or a stage-1 mirror whose pole sits far above 100 kHz.

Fix, after the supply work merged with the input pair already at W = 75 um (tail 0.085 to 0.098
V there, 30.8 to 37.2 dB at 100 kHz, 26.6 to 32.7 dB at 1 MHz): the pair at W = 100 um a finger
(its Vsg lower by about 10 mV at -40 C) and the tail at W/L = 300/2 instead of 125/1, whose
current falls to 0.33 of the pbias diode's (8.2 uA at tt, 6.4 uA at ss_cold: another 10 mV off
the pair's Vsg) and whose output conductance at a given Vsd falls with its length (what-ifs on a
copy of the psrr deck at the case, code 31: 125/1 30.8 dB, 300/2 36.9 dB at W = 75 um; at
W = 100 um 34.2 and 40.7 dB). The tail then keeps 0.105 to 0.119 V over codes 31 to 0, and the
case gives 40.7 to 48.4 dB at 100 kHz and 32.8 to 35.3 dB at 1 MHz (psrr bench, signoff sim on
signoff/vintor_cross.toml). The price: the stage-1 stack at fs, 125 C loses about 30 mV
(amplifier gain 67.1 dB there, against 69.2 at W = 75 um; it stands in signoff/pending), the
crossover at tt 22 to 19 kHz, and the margins of the new rows are thin at code 31: 40.7 dB at
the sf cold crossing, 40.9 dB at fs, 125 C, 1.62 V, 41.1 dB at ss, low R and C, 125 C, 41.5 dB
at ss_hot.
