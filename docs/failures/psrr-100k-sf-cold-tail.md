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
current falls (8.2 uA at tt, 6.4 uA at ss_cold: another 10 mV off the pair's Vsg) and whose output conductance at a given Vsd falls with its length (what-ifs on a
copy of the psrr deck at the case, code 31: 125/1 30.8 dB, 300/2 36.9 dB at W = 75 um; at
W = 100 um 34.2 and 40.7 dB). The tail then keeps 0.105 to 0.119 V over codes 31 to 0, and the
case gives 40.7 to 48.4 dB at 100 kHz and 32.8 to 35.3 dB at 1 MHz (psrr bench, signoff sim on
signoff/vintor_cross.toml). The price: the stage-1 stack at fs, 125 C loses about 30 mV
(amplifier gain 67.1 dB there, against 69.2 at W = 75 um; it stands in signoff/pending), the
crossover at tt 22 to 19 kHz, and the margins of the new rows are thin at code 31: 40.7 dB at
the sf cold crossing, 40.9 dB at fs, 125 C, 1.62 V, 41.1 dB at ss, low R and C, 125 C, 41.5 dB
at ss_hot.

Again, after the Miller capacitor went from 60 to 45 pF for the start-up's settling
(docs/failures/settle-after-pbias-capacitor.md): 37.2 dB at 100 kHz at this case, code 31
(39.8 at code 16; crossings scan), the tail's path alone 35.0 dB (psrr_paths bench, part +1.28
of the whole). Above the crossover the part of the tail's ripple current that the mirror does
not yet copy, about f/fp of half of it, is integrated on the Miller capacitor, so this path
scales with Cc and with the mirror's pole fp, not with the frequency. Tried on copies of the
project (psrr bench at the case, codes 16 and 31; startup bench at the five corners):
- the tail at 450/3 and 600/4 (less output conductance, and 15% less current at 600/4): 40.8
  and 42.4 dB, but the larger gate on pbias slows the start-up: settling 51.3 and 55.8 us at
  ss_cold, code 31 (bar 50);
- the same with the kick into pbias two times stronger (600/4, w 6): settling 44.4 us, but at
  sf, 125 C, 1.98 V the start-up parked with the kick on (no start at codes 0, 16 and 31; the
  false state of docs/failures/startup-kick-into-pbias-false-state.md), and vout_peak 73.6 mV at
  fs, -40 C, 1.98 V (crossings scan on the copy);
- the mirror's devices at 384/1.5 and 256/1 (the same W/L, 0.56 and 0.25 of the gate area, so
  the pole at d1 1.8 and 4 times higher): 40.6 and 44.0 dB.
Fix: the mirror at 256/1 (two in parallel a side). At this case 44.0 dB at 100 kHz and 35.3 dB
at 1 MHz at code 31; over the crossings scan at least 40.5 dB at 100 kHz (fs, 125 C, 1.62 V,
code 31) and 33.4 dB at 1 MHz; noise 79.5 uVrms at tt (78.9 before), amplifier gain at fs,
125 C 66.9 dB (67.05 before), amp_offset on 30 samples -0.57 to 0.51 mV (schematic of the
undrawn blocks, drawn leaves extracted).

Why the pair stops at W = 100 um a finger (W/L 160 a side at 3.5 to 4 uA, weak inversion): the
case is sf, -40 C, 1.62 V because there the lvt pfet is slowest against the highest input common
mode (0.84 V, and a few mV more at code 31, whose higher Vout lifts I1 and the bias). The tail's
Vsd there at code 31 (psrr bench's operating point, schematic): 0.077 V at W = 60 um and
0.087 V at 75 um (commit f1d8438), 0.085 V at 75 um after the supply work, 0.105 V at 100 um. A larger W/L lowers the tail at fs, 125 C,
where the stage-1 stack is shortest: amplifier gain there 70.6 dB at W = 60 um, 67.1 dB at
W = 100 um with the tail at L = 2 (loop bench, commit a79f2b9). On the circuit of commit
bf25568: the tail 0.105 V at the case, code 31 (`signoff sim signoff/vintor_cross.toml psrr
--corner sf_cold_low --samples 0 --at code=31`), and a0_db at fs, 125 C, 1.62 V 66.9 dB at
code 16, 65.4 dB at code 0 and 68.0 dB at code 31 (`signoff sim signoff/vintor_cross.toml loop
--corner fs_hot_low --samples 0`).
