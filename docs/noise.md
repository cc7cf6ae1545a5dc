# Low noise: the steps

The aim (architecture, Low noise): output noise from 10 Hz to 100 kHz at most 80 uVrms at tt
(the specification's stretch row; the plan's split adds up to 77 uVrms in quadrature) and at most
120 uVrms at every corner and crossing (the project's row noise_corners), the sf, 125 C, 1.62 V
crossing among them (design review of the drawn core and the whole circuit, E1), with the supply
current at most 57 uA at tt (locked bar 60 uA). Each step: the lever, what the model predicted
before the circuit took it (`make budget`), what the noise deck gave after, and what else moved.

Sources: "model" is vintor/model.py on the model bench's block data (`make budget`, which runs
`signoff sim CONFIG model`, `noise` and `amp_vin` at the corner); "noise deck" is `signoff sim
CONFIG noise --corner C` on the schematic of the undrawn blocks with the three drawn leaves
extracted; per-device shares are ngspice's own integrated noise of each device on a copy of that
run's deck (`noise ... 1`, the noise2 plot), grouped by block.

## Where it started

The circuit of the model's landing (Miller capacitor 7.5 pF, crossover about 160 kHz at tt),
noise deck: 101.8 uVrms at tt, 130.9 uVrms at sf, 125 C, 1.62 V (crossings scan), 95 to 112 at
the five locked corners. Per-device at tt: pnp flicker 62, amplifier white 62 (the pair 41, the
mirror's degeneration resistors 37, the mirror devices 29), core resistors 45, pnp shot 22, pair
flicker 8. At sf, 125 C, 1.62 V: pnp 96.5 (its flicker 89), core resistors 54, pair 51, mirror
resistors 42, mirror devices 33.

Step 0, not a noise lever: the input pair at W = 75 um a finger (was 60) for the tail's headroom
at code 31 (review of the plan for the output's edges). Noise deck: 101.0 uVrms at tt, 130.1 at
sf, 125 C, 1.62 V.

## The model's split before the circuit changed

The model's noise now passes each source through the loop's closed-loop response T/(1+T),
T = A(f) beta, with the amplifier's open-loop gain A(f) measured in its load by the model bench
and beta from the core's equations; the bandwidth lever puts the Miller capacitor at k times the
circuit's own (vintor/model.py, noise_split and open_loop_with_cc). Against the noise deck at
7.5 pF: 100.4 against 101.0 uVrms at tt, 129.7 against 130.1 at sf, 125 C, 1.62 V.

`make budget CORNER=tt` (run as `python3 -m vintor.budget --corner tt`), model, uVrms:

| Cc x k | loop bandwidth, kHz | pnp shot | pnp flicker | resistor thermal | amplifier white | amplifier flicker | total |
|---|---|---|---|---|---|---|---|
| 1 (7.5 pF) | 170.8 | 21.9 | 62.0 | 45.2 | 60.6 | 7.1 | 100.4 |
| 2 | 85.4 | 19.7 | 60.9 | 40.6 | 54.5 | 7.0 | 93.7 |
| 4 | 42.7 | 16.2 | 59.1 | 33.3 | 44.6 | 6.8 | 83.1 |
| 8 (60 pF) | 21.4 | 12.3 | 56.8 | 25.4 | 34.0 | 6.5 | 72.3 |

`make budget CONFIG=signoff/vintor_edges.toml CORNER=sf_hot_low` (sf, 125 C, 1.62 V), model:

| Cc x k | loop bandwidth, kHz | pnp shot | pnp flicker | resistor thermal | amplifier white | amplifier flicker | total |
|---|---|---|---|---|---|---|---|
| 1 (7.5 pF) | 156.2 | 26.1 | 89.7 | 53.5 | 71.9 | 7.7 | 129.7 |
| 4 | 39.1 | 18.7 | 85.2 | 38.3 | 51.4 | 7.4 | 108.5 |
| 8 (60 pF) | 19.5 | 14.1 | 81.7 | 29.0 | 38.9 | 7.1 | 96.4 |

The lever chosen: the Miller capacitor at 8 times (60 pF), which the model puts at 72.3 uVrms at
tt (the plan's 77) and 96.4 at the sf hot crossing (the plan's 120). Its cost, as the plan
names it: settling, loop gain between 10 and 100 kHz (so supply rejection there rests on the
output's own coupling), and 14,800 um^2 of stacked MIM. The other levers of the plan, not taken
in this step: the current ratio I1/I2 (the resistor row redrawn and the nominal moved, and the
tail's headroom at sf cold spent on a larger VEB1); the legs' current (twice its cost in the
supply, through the stage-2 source); the pair's current (at a fixed Cc the loop's bandwidth
grows with the pair's gm as its input noise falls, so the white share at the output stays: the
plan's F2 puts its current in the supply margin and Cc with it); the mirror (only with a folded
stage 1, F1).

## Step 1: the Miller capacitor 7.5 to 60 pF

Circuit: ip/vintor_ea.sp, Cc two 30 pF MIM layers stacked (cap_mim_m3_1 under cap_mim_m3_2,
121.6 um square). Noise deck, uVrms:

| corner | before (7.5 pF) | model's prediction | noise deck (60 pF) |
|---|---|---|---|
| tt | 101.0 | 72.3 | 75.1 |
| sf, 125 C, 1.62 V (signoff/vintor_edges.toml) | 130.1 | 96.4 | 100.6 |
| sf, -40 C, 1.62 V (signoff/vintor_cross.toml) | 126.1 (W = 60 um) | - | 105.7 |

Per-device at tt with 60 pF: pnp 59.9, core resistors 26.6, pair 24.1, mirror resistors 21.5,
mirror devices 16.6, bias 13.3 (4.8 before), Rz 3.0. At sf, 125 C, 1.62 V: pnp 84.6, core
resistors 30.8, pair 29.1, mirror resistors 23.7, bias 20.8, mirror devices 18.7.

The model reads 3 to 4% low at 60 pF: the lever keeps the amplifier's input-referred noise as
measured at 7.5 pF, while the bias cell's noise, which enters at the output through the stage-2
source and the tail, is held down by the loop gain, and there is less of it between 10 and
100 kHz once the crossover is lower (bias 4.8 to 13.3 uVrms at tt). The model bench run on the
new circuit measures it again, so the split of the whole run carries it.

What else moved (tt unless named; loop, psrr and startup benches, schematic with the drawn
leaves extracted): crossover 172 to 22 kHz (15 to 32 kHz over the five corners); phase margin 76
to 86 deg, gain margin 14 to 23 dB (19 dB or more at every corner); settling after a 1 us ramp
4.5 to 37.6 us, and 65 us at ss_hot, over the 50 us bar (the start-up's hand-over to a slower
loop, mended with the start-up: see the start-up's rows and docs/failures/); PSRR at 10 kHz 62
to 45 dB, at 100 kHz 42 to 36 dB, at 1 MHz 20 to 28.5 dB (mended with the supply paths, E3,
F3: docs/supply-paths.md).

## Step 2, not a noise lever: the supply paths and the tail's headroom

The supply-rejection repairs (docs/supply-paths.md: the bias mirror cascoded, 5 pF of MIM from
pbias to vdd, the stage-2 source cascoded, the trim buffers' supply filtered), then the input
pair at W = 100 um a finger and the tail at 300/2 (docs/failures/psrr-100k-sf-cold-tail.md).
Noise deck: 74.7 uVrms at tt, 100.4 at sf, 125 C, 1.62 V, 69.9 to 81.1 at the five corners.
The model was not run for this step.

## Step 3, a cost: the Miller capacitor 60 to 45 pF

Taken for the start-up's settling, not for noise: at 60 pF the loop closed the last 0.23 V after
the kick let go in 56 us at ss_cold (bar 50; docs/failures/settle-after-pbias-capacitor.md).
The model was not run before this step; the lever table of step 1 brackets it (Cc x 4 and x 8).
Noise deck: 78.9 uVrms at tt (74.7 before), 73.3 to 86.2 at the five corners; the crossover 25
kHz at tt, 20 to 32 kHz at the five corners (loop bench).

## Step 4, a cost: the stage-1 mirror 512/2 to 256/1

Taken for the supply rejection at 100 kHz at the sf cold crossing (the mirror's pole at d1 four
times higher; docs/failures/psrr-100k-sf-cold-tail.md). Its flicker rises with the smaller gate
area. Noise deck: 79.5 uVrms at tt (78.9 before), 73.8 to 86.8 at the five corners, at most
108.9 at the crossings (sf, -40 C, 1.98 V; crossings scan, docs/crossings.md).

## Step 5: the settling mode frees the compensation (45 to 98 pF at low frequency)

Lever: the loop's crossover, now that settling no longer rests on it (docs/failures/settling-mode.md):
the compensation at low frequency from the 45 pF Miller capacitor alone to 98 pF (the same
Miller capacitor and 53 pF on the output-side cascode's source n4, of which 42 pF moves to n3
while the settling mode is on), 2.18 times, the crossover at tt from 28 to 13 kHz (model's
beta fu, 28.2 to 12.7 kHz).

Predicted, before the circuit changed: the lever table of `make budget CORNER=tt` and of `make
budget CONFIG=signoff/vintor_edges.toml CORNER=sf_hot_low` on the circuit of commit 3bb1031
(model, uVrms), Cc x 2, the nearest step:

| corner | before: model / noise deck | predicted, model, Cc x 2 | after: noise deck | after: model |
|---|---|---|---|---|
| tt | 79.9 / 79.5 | 68.7 | 67.8 | 68.1 |
| sf, 125 C, 1.62 V | 106.4 / 105.4 | 93.7 | 92.6 | 93.3 |

The split after the step, model at tt: pnp shot 9.8, pnp flicker 54.9, resistor thermal 20.1,
amplifier white 32.4, amplifier flicker 9.0 uVrms (before: 13.7, 57.7, 28.1, 44.6, 9.5).
Simulated, noise deck (whole runs of the landing, schematic of the undrawn blocks with the drawn
leaves extracted): 67.8 uVrms at tt (the stretch row, 80, met by 12.2), at most 74.2 at the five
corners (was 86.8), 92.6 at sf, 125 C, 1.62 V, at most 99.7 over signoff/vintor_cross.toml's
corners (sf, -40 C, 1.62 V), 99.9 at worst over the crossings scan (sf, -40 C, 1.98 V; was
108.9): the targets of the settling work (70 uVrms at tt, 100 at every corner and crossing) met, the second by
0.1 uVrms.

What else moved (same runs): settling after a 1 us ramp 43.7 to 30.8 us at the five corners
(the mode's work, not this step's); PSRR at 100 kHz at least 45.1 dB at the five corners (was
41.1) and 41.3 dB at the sf cold crossing (was 44.0; the capacitors on n4 take some of the
mirror's copy of the tail's supply path, docs/failures/settling-mode.md); PSRR at 1 MHz at
least 33.8 dB at the five corners (34.4), 32.3 dB at the crossings (33.4); gain margin at least
24.1 dB in the low-noise loop (22.7); the peak on 1 ms ramps 44.6 to 17.1 mV at the five corners
with the anti-windup clamp that the larger compensation needed. Area: the capacitors on n4 and
n3 and the timer's add 23,100 um^2 of stacked MIM footprint (11.2 pF on 2,809 um^2, 42.0 pF on
10,506, the 19.5 pF dummy on 4,872, the timer's 19.6 pF on 4,900) beside the Miller
capacitor's 11,088 um^2; the macro's target is 0.1 mm^2 (architecture, Low noise).

## Where it ends

`make budget CORNER=tt` and `make budget CONFIG=signoff/vintor_edges.toml CORNER=sf_hot_low` on
the circuit as it now is (model, uVrms, beside the noise deck's .noise total at the same corner;
plan targets from architecture, Low noise):

| source | plan target at tt | model, tt | model, sf, 125 C, 1.62 V |
|---|---|---|---|
| pnp shot | 20 | 9.8 | 12.1 |
| pnp flicker | 50 | 54.9 | 80.0 |
| resistor thermal | 38 | 20.1 | 24.9 |
| amplifier white | 35 | 32.4 | 38.1 |
| amplifier flicker | 10 | 9.0 | 9.2 |
| total, in quadrature | 77 | 68.1 | 93.3 |
| noise deck (.noise) | - | 67.8 | 92.6 |

The loop's bandwidth (beta fu) in the model: 12.7 kHz at tt, 14.0 kHz at sf, 125 C, 1.62 V.
Met: the stretch row (at most 80 uVrms at tt: 67.8, noise deck), the project's row
noise_corners (at most 120 at every corner and crossing: 99.7 at worst in the configurations)
and the targets of the settling work (70 at tt, 100 everywhere: 99.9 at worst over the
crossings scan). Not met: the plan's split, where the pnp's flicker stands over its 50 (54.9 at
tt, 80.0 at sf, 125 C); it is the next step's (the pnp array four times larger, architecture,
Curvature correction, the trim's switches and the pnp array). The levers left, with their
costs: the current ratio I1/I2, the pnp array, and a crossover lower again, which the supply
rejection at 100 kHz at the sf cold crossing (41.3 dB, code 31) and the peak on 1 ms ramps now
hold in place. The supply current at tt stays under the plan's 57 uA (iq row, 47.2 uA).
