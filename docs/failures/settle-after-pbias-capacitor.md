# Settling over 50 us once pbias was held to vdd and the tail's current came down

Seen: after the supply-rejection repairs (5 pF of MIM from pbias to vdd, the stage-2 source
cascoded with its gate on a 0.5 Mohm, 4.9 pF filter, the tail at 300/2 with 8.2 uA at tt) and
the new start-up, the startup bench's settling on a 1 us ramp at code 16 was 56.1 us at
ss_cold, 52.3 us at ss_hot and 42.2 us at tt, 58.9 us at ss_cold with code 31 (row settle, bar
50 us; startup bench, signoff sim, schematic). The whole run before the start-up was merged
read 81.4 us at ss_hot.

Cause, read from the waveforms of a copy of the tt and ss_cold decks (vout, pbias, pcas, the
stage-2 cascode's source, d1, d2, the tail): the kick pulls pbias down with 1.5 times its bias
(about 3 uA at tt), and pbias now carries the 5 pF MIM and the gates of the 640 um source and
the 300/2 tail, so it takes 4 us at tt and 8 us at ss_cold to come down; until then the tail is
starved and stage 1 asleep, d2 follows vout through Cc, and when stage 1 wakes d2 drops and
pulls vout down with it (0.50 to 0.21 V at ss_cold, 10 to 11 us). The kick lets go at 1.0 V
at 11 us (tt) and 16 us (ss_cold), and from there the loop closes 0.23 V with a time constant
of 8 us at tt and 10 to 12 us at ss_cold (crossover 22 kHz at tt, 15 kHz at ss_cold with the
60 pF Miller capacitor): 3.6 time constants to 0.5%.

Tried on copies of the decks (tt, ss_cold, ss_hot, ff_cold, ff_hot, code 16):
- a pfet_01v8_lvt diode from pcas to pbias to drag the cascode's gate down with pbias: no
  change (56.2 us at ss_cold), pcas was not what held the source back;
- the kick into pbias 1.5 to 4.5 times its bias (w 3 to 9): 50.9 us (w 4.5) and 47.8 us (w 6)
  at ss_cold, but vout then outruns the senses and the kick lets go at 1.066 V (tt, w 6) and
  1.20 V (ss_cold, w 9), over the window's 1.05 V (row release_max);
- the Miller capacitor at 45 pF (105.3 um square) with the kick as it was: release 0.997 to
  1.026 V, settling 42.9 us at ss_cold, 39.5 us at ss_hot, 31.7 us at tt. At 40 pF (99.3 um)
  31.7 to 38.5 us, but the kick let go at 1.059 V at ff_cold.

Fix: the Miller capacitor at 45 pF. Settling on a 1 us ramp over codes 0, 16 and 31 at the five
corners: 20.5 to 45.3 us (ss_cold, code 31); release 0.994 to 1.035 V; vout_peak at most
47.3 mV (tt, 1 ms ramp); crossover 20 to 32 kHz, phase margin 81.5 deg and gain margin 22.1 dB
at worst (loop bench, 10 and 50 pF); noise 78.9 uVrms at tt (was 74.7 at 60 pF), 73.3 to
86.2 uVrms at the five corners (noise deck); PSRR at 100 kHz 42.1 dB and at 1 MHz 34.0 dB at
worst (ss_hot, code 31; psrr bench). The plan's 35 us target is not met at ss_cold and
ss_hot.
