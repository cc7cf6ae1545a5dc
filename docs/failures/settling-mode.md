# Settling with margin: the settling mode, what was tried, and what it brought with it

Seen: settling after a 1 us supply ramp at most 45.8 us at the five corners (ss_cold, code 31),
and 52.8 us at ff with R and C high, -40 C, 1.62 V (51.0 us at 0 C, the case of the design review
of the edges and low-noise circuit, G1), against the specification's 50 us, in a scan of 105
cases (tt, fs, sf, ff with R and C high, ss with R and C low, ss_cold's and ff_cold's passives;
1.62, 1.8, 1.98 V; -40, 0, 27, 85, 125 C; code 31; startup bench, signoff sim, schematic of the
undrawn blocks with the drawn leaves extracted, on the circuit of commit 3bb1031).

## The waveform before (ss_cold and ff with R and C high, -40 C, 1.62 V; code 31, 1 us ramp)

Read from copies of the startup deck that write vout, vdd, k, d1, d2, a, b, pbias, the tail and
the supply current:
- 0 to 1 us: the ramp; the kick turns on (k high).
- 1 to 8 or 9 us: the kick pulls pbias down from vdd with 1.5 times its bias (about 2.4 uA at
  ff with R high, cold) through some 20 pF (the 5 pF MIM, the gates of the tail and the stage-2
  source, the cascode gate's filter); vout creeps to 0.3 to 0.5 V.
- 9 to 12 us: stage 1 wakes; d2 follows vout through Cc and vout dips (0.5 to 0.15 V).
- 12 to 15 us: vout climbs at the rate the tail's current gives the Miller capacitor and the
  kick lets go at 1.0 V (0.91 V at ff with R high) at 15 us.
- 15 to 46 or 53 us: the loop closes the last 0.28 to 0.37 V with a time constant of 8 to 9 us
  (crossover 17 to 20 kHz): four time constants to 0.5%.

## Tried, on copies of the project (startup and loop benches, signoff sim)

1. A boost of the tail's current while the mode is on (a second tail device behind a pfet
   switch). At 1.5 times the tail: 42.0 us at ss_cold, code 31, and 48.1 us at ff with R high,
   -40 C, 1.62 V. At 2 times: the tail's Vsd in the mode falls to 0.070 V at the sf cold
   crossing (loop bench, code 31; bar 0.08 V), and a boost that also runs during the kick parked
   vout at 0.78 V with the kick on at ff_hot (the cascode-bias collapse of
   docs/failures/startup-kick-into-pbias-false-state.md). The boost is capped by the tail's
   headroom at about 1.5 times, too little.
2. A part of Cc switched out, its plate left floating. A floating plate follows vout, so at the
   return the switched part must take the charge of vout's whole move since it was opened (0.1 to
   0.45 V): a step of tens to hundreds of mV at vout. With a resistor in series instead of a
   switch, the branch is a pole-zero doublet; its slow tail, of amplitude about dV (Cs/Cf) /
   (w_wide Rs Cs), outlasts the low-noise loop's own settling for any resistor that takes the
   branch out at the wide crossover (analysis, not simulated).
3. The switched part's plate held, in the mode, by a replica of its normal-mode node (a quarter
   copy of the output-side mirror branch): 5 mV off from the cascode's drain voltage, and the
   plate floated up with vout during the kick (the replica sinks 0.9 uA): 108 us at ss_cold,
   with two re-kicks.
4. The two cascode sources n3 and n4 tied together in the mode (the plate's current then splits
   and cancels): the amplifier's gain falls from 91 to 50 dB in the mode and vout sits 5 to 9 mV
   higher than in the low-noise loop.
5. A capacitor moved to n3 from power-up (the kick included): 150 to 235 mV of overshoot after
   the release at ss_cold and ff_cold, the negative path staying on while the positive one (on
   n4) is limited by the cascode's current.

## Fix: the switched buffer capacitor (ip/vintor_ea.sp, ip/vintor_startup.sp)

Compensation of 98 pF at low frequency: the 45 pF Miller capacitor with Rz at d2, kept, and two
capacitors from out to the output-side cascode's source n4 (11.2 pF fixed, 42.0 pF switched),
whose currents the cascode passes into d2. In the settling mode the 42 pF capacitor moves to the
diode-side cascode's source n3: its current then reaches d2 through the mirror with the
opposite sign and cancels itself and the fixed one, 14 pF in all, the crossover 3.7 times
higher (loop bench, mode 1: 39 to 92 kHz over the corners). n3 and n4 are both low-impedance
nodes within 1 mV of each other (0.4 to 0.8 mV, loop bench's operating point), so the move back
carries no charge step: the mode's return leaves at most 0.45 mV at vout at the corners and on
the cold corners' mismatch samples, 0.52 mV over the crossings (startup bench, mode_step_mv;
whole runs of the landing and the crossings scan). The mode starts at the kick's release, not at power-up (item 5), and ends when
the start-up's RC timer (about 3.2 Mohm into 19.6 pF) crosses its NOR gate's threshold, 30 to
70 us later. The fixed 11.2 pF keeps the mode's gain margin: without it the cancellation has only
the mirror's path against the Miller capacitor (6 to 9.5 dB at 10 pF, loop bench, mode 1).

What the capacitors on n4 cost: the tail's supply path at the sf cold crossing. With 67.5 pF on
n4 and 22.5 pF of Miller capacitor, psrr_100k there read 36.1 dB at code 31; with 45 + 45 pF,
39.3 dB; with the Miller capacitor alone at 90 pF, 50.9 dB (psrr bench, sf_cold_low, code 31).
The capacitors on n4 take part of the mirror's output current at 100 kHz that the diode side
keeps; a dummy capacitor at n3 (19.5 pF to vss) loads the diode side alike. A dummy as large
as the capacitors on n4 (67.5 pF) gave 44.3 dB at 100 kHz but 28.9 dB at 1 MHz (psrr_1m bar
30 dB); at 19.5 pF, 41.3 and 32.3 dB (whole run of signoff/vintor_cross.toml).

## Two slips that the mode brought with it, and their fixes

Slow ramps, windup: on 1 ms ramps the loop cannot regulate until the supply reaches about
1.3 V; meanwhile stage 1 pulls d2 to 0 V, and the compensation must be recharged before the sink
can stop vout. With 98 pF vout ran 58.0 mV past its final value at tt, code 16, and 69.1 mV at
fs, 27 C, 1.98 V (startup bench, 1 ms ramp; the bar of vout_peak is 60 mV). The Miller
capacitor alone at 90 pF gave 60.9 mV at tt; the circuit before this work 44.6 mV at tt and
52.6 mV at fs, 27 C, 1.98 V, a temperature that the crossings scan did not visit. Fix: an
anti-windup clamp on d2 (xmwp, xmwc, xmwi): a 1/128 copy of the sink against about 4 nA lets
an nfet source into d2 only when d2 sits about 0.1 V under its working level; the peak on 1 ms
ramps fell to 7.8 to 19 mV over 60 cases (fs, sf, tt, ff with R high, ss with R low, ss_cold's
and ff_cold's passives; 1.62 and 1.98 V; -40, 27, 125 C; codes 0 and 31). Vout, the loop's
gain and crossover at tt, ff_hot and ss_cold are unchanged by it (loop bench).

The mode at a low supply: on a 1 ms ramp at ss with R low, -40 C, the kick lets go with the
supply at 1.37 V, where the tail has 6 to 25 mV: the mode's loop had 21 deg of phase margin at
1.35 V, 30 deg at 1.40 V, 55 deg at 1.45 V (loop bench, mode 1; the low-noise loop 81 to
83 deg), and vout overshot by 35.7 to 41.0 mV. Fix: stage 1's current is sensed (a 1/128 copy
of the tail into a copy of the pair on node a, against 0.78 of its current; line stv), and the
start-up holds the mode off and its timer at zero while stage 1 is short: 2.1 mV there. In the
low-noise loop stv reads 0.06 to 0.21 V at the corners and the sf cold crossing (loop bench);
at ss with R low, -40 C it goes high below about 1.48 V.

## Benches that the mode line broke, and their fixes

- The hold bench (the circuit without its start-up, and the start-up cell alone) left the mode
  line sm of the amplifier and the stage-1 input stv of the lone start-up cell undriven: gate-only
  nodes, a singular matrix, every operating-point method failed and the transient's fallback
  started from a wrong state; hold_margin read -0.24 V at ff_cold (whole run, before the fix).
  Fix: bench sources hold sm low (the low-noise loop, as the start-up leaves it) and the lone
  cell's stv low (stage 1 has its current): hold margin 0.255 V at ss_cold, at least 0.23 V over
  the crossings.
- The model bench's amplifier servo failed its operating point by every method at ff_hot,
  25 C (whole run): sm is the output of a NOR whose timer input hangs on 3.2 Mohm. Fix: the
  starting guesses (vintor/bench.py, vintor/blocks.py and the decks' .nodeset lines) hold sm at
  0 V; the standalone deck then solved at 13 temperatures from -40 to 125 C without a failure.

## The waveform after (ss_cold, code 31, 1 us ramp)

The kick phase is as before (release at about 16 us at ss_cold, 19 us at ff with R high, cold:
the larger compensation slows the climb before the release by 3 to 4 us); the mode then closes
the last 0.28 to 0.39 V with a time constant of about 4 us, settled 31 to 33 us after the ramp
at the slowest cases, and returns to the low-noise loop 26 to 79 us after the release
(crossings scan), inside the 0.5% band. Settling at most 32.7 us over the 105 cases of the scan
above (ff with R and C high, -40 C, 1.62 V, code 31; the corner ff_rhigh_cold_low of
signoff/vintor_edges.toml), 30.8 us at the five corners (was 43.7), 28.7 us over the crossings
scan; noise 67.8 uVrms at tt (noise deck; 79.5 before).

## What the mode brings under a slip

With the first circuit's kick into vout put back (the planted fault
tests/faults/startup_vout_kick_by_vdd.patch), the kick chatters at its release level on the
1 us ramps and the circuit does not start at 12 of 15 cases: each release starts the mode and
each re-kick ends it, and the release has no hysteresis. On the circuit as it is, the 1 ms ramp
at ss with R low, -40 C, 1.62 V showed k fall, rise and fall again within 2 us before the
release held; no case of the scans or of the mismatch rows stayed in such a chatter. A release
with hysteresis is not built.
