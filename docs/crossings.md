# The crossings

The five locked corners are not the whole of the specification's ranges (architecture,
Crossings). Each block's shortest bench ran once at the crossings, outside CI:

- fs and sf (typical passives) at 1.62 and 1.98 V, -40 and 125 C;
- ss at 1.98 V and ff at 1.62 V, both temperature ends, with their own passives (ss: R and C
  high, ff: low);
- passives against the transistors: ff with R and C high at 1.98 V, ss with R and C low at
  1.62 V, both temperature ends.

Benches: startup (1 us and 1 ms ramps, codes 0, 16 and 31: the function, settle and start-up
residual rows, the settling mode's end and the step of its return), loop (10 and 50 pF, in the
low-noise loop and in the settling mode, the deck's mode 0 and 1: pm and gain margin, the
amplifier's gain with its load, the tail's and the pair's Vsd, the bias mirror's Vds), psrr
(codes 0, 16 and 31), noise, hold (the start-up's DC release level and the hold level v* of
the circuit without it) and trimsw (each trim switch's Ron over its segment). The whole top
level runs in each: the undrawn blocks on their schematics, the three drawn leaves extracted.

Command: `make crossings` (runs/crossings/scan.sh), which runs for each bench

    signoff sim runs/crossings/scan.toml BENCH --corner fs,sf --samples 0 --at vdd=1.62,1.98 --at temp=-40,125 [AT]
    signoff sim signoff/vintor.toml BENCH --corner ss_cold --samples 0 --at vdd=1.98 --at temp=-40,125 [AT]
    signoff sim signoff/vintor.toml BENCH --corner ff_cold --samples 0 --at vdd=1.62 --at temp=-40,125 [AT]
    signoff sim runs/crossings/scan.toml BENCH --corner ff_rhigh --samples 0 --at vdd=1.98 --at temp=-40,125 [AT]
    signoff sim runs/crossings/scan.toml BENCH --corner ss_rlow --samples 0 --at vdd=1.62 --at temp=-40,125 [AT]

with AT `--at tramp=1e-6,1e-3 --at code=0,16,31` (startup), `--at cload=10p,50p --at mode=0,1`
(loop) or `--at code=0,16,31` (psrr), and writes what each printed, with its exit status, to
runs/crossings/BENCH.log. On signoff/vintor.toml's corners `signoff sim` also runs the rows' own
parameters (the loop at codes 0, 16 and 31 for the rows tail_vsd_modes and bias_vds); on
runs/crossings/scan.toml's corners, which hold no row, the loop runs at code 16 only.
runs/crossings/scan.toml holds the base corners fs, sf, ff_rhigh and ss_rlow on the same leaves
and decks as signoff/vintor.toml (signoff/vintor.library.toml, signoff/vintor.benches.toml).

The table's columns (runs/crossings/summary.py, from the logs): each cell is the worst figure of
the case over its runs, and a star marks a miss. Vout (both ends, over the codes; the
specification's function row), settle us (over both ramps, marked over the project's
settle_margin, 40 us, under the specification's 50 us), peak mV (the project's vout_peak, 60
mV), mode step mV and mode end us (over the 1 us ramps only: on the 1 ms ramp the mode ends
while the supply still ramps, and the figure after it is Vout's approach, not the return's step;
the project's mode_step, 2 mV, and mode_end, 120 us), residual nA (the specification's
startup_off), a0 dB, pm deg, gm dB and pair Vsd V (the loop in mode 0; the project's a0_db, 74
dB, the specification's pm, 50 deg, the project's gm_db, 10 dB, and pair_vsd, 0.15 V), pm wide
deg and gm wide dB (the loop in mode 1; the project's pm_wide, 50 deg, and gm_db_wide, 10 dB),
tail Vsd V (the psrr bench's, over codes 0, 16 and 31, shown and not marked: its row tail_vsd
stands at ss_cold and the sf cold crossing only), bias Vds V (the loop's, least over both modes;
the project's bias_vds, 0.1 V), PSRR dB (the specification's psrr, 46 dB), PSRR 100k and 1M dB
(the project's psrr_100k and psrr_1m, 40 and 30 dB), noise uVrms (the project's noise_corners,
120 uVrms, under the specification's 150), release V and hold margin V (the project's
release_max, 1.05 V, and hold_margin, 0.05 V), Ron/seg (the project's trimsw_ron, 0.05).

## The last scan

Run on the circuit with the settling mode (the switched buffer capacitor between the mirror's
cascode sources, the start-up's timer, the anti-windup clamp on d2 and stage 1's current sense;
docs/failures/settling-mode.md), `make crossings` on the landing's commit; the loop bench in
both modes. Each cell is the worst figure of the case over its ramps, loads, codes and modes
(Vout: both ends, over the codes; the mode's step and end over the 1 us ramps only; pm, gm, a0
and the pair's Vsd from the low-noise loop, pm wide and gm wide from the settling mode, the bias
mirror's Vds over both); a star marks a miss of the specification's limit or of the project's
row (residual in nA; settle against settle_margin's 40 us). Source: schematic of the undrawn
blocks with the extracted pnp array, resistor row and input pair.

<!-- table: runs/crossings/summary.py -->
| case | Vout V | settle us | peak mV | mode step mV | mode end us | residual nA | a0 dB | pm deg | gm dB | pm wide deg | gm wide dB | tail Vsd V | pair Vsd V | bias Vds V | PSRR dB | PSRR 100k dB | PSRR 1M dB | noise uVrms | release V | hold margin V | Ron/seg |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff, R C high, -40 C, 1.98 V | 1.1604 to 1.2828 | 27.6 | 5.4 | 0.50 | 68.0 | 0.00 | 90.4 | 86.9 | 28.4 | 76.2 | 16.0 | 0.692 | 0.180 | 0.317 | 102.2 | 54.0 | 38.4 | 77.6 | 0.935 | 0.241 | 0.023 |
| ff, R C high, 125 C, 1.98 V | 1.1147 to 1.3247 | 27.2 | 12.6 | 0.38 | 93.9 | 0.13 | 77.7 | 85.2 | 24.8 | 69.6 | 14.5 | 1.282 | 0.217 | 0.361 | 93.1 | 49.5 | 35.9 | 73.8 | 0.913 | 0.438 | 0.029 |
| ff, R C low, -40 C, 1.62 V | 1.1609 to 1.2826 | 20.0 | 3.2 | 0.25 | 40.9 | 0.00 | 91.0 | 86.9 | 28.3 | 72.2 | 15.8 | 0.320 | 0.189 | 0.173 | 96.1 | 52.2 | 39.5 | 74.1 | 0.919 | 0.256 | 0.031 |
| ff, R C low, 125 C, 1.62 V | 1.1173 to 1.3262 | 19.8 | 12.4 | 0.31 | 55.0 | 0.13 | 77.4 | 84.9 | 25.0 | 65.5 | 14.1 | 0.906 | 0.224 | 0.311 | 71.4 | 45.1 | 35.3 | 72.6 | 0.929 | 0.528 | 0.038 |
| fs, -40 C, 1.62 V | 1.1621 to 1.2844 | 27.6 | 6.4 | 0.39 | 57.4 | 0.00 | 89.7 | 86.5 | 27.3 | 70.5 | 17.9 | 0.389 | 0.191 | 0.255 | 104.8 | 50.3 | 37.4 | 55.5 | 0.987 | 0.285 | 0.026 |
| fs, -40 C, 1.98 V | 1.1621 to 1.2844 | 23.0 | 9.1 | 0.45 | 57.3 | 0.00 | 90.5 | 86.6 | 27.4 | 71.9 | 17.2 | 0.747 | 0.193 | 0.296 | 102.3 | 53.0 | 38.2 | 55.5 | 1.045 | 0.347 | 0.026 |
| fs, 125 C, 1.62 V | 1.1175 to 1.3273 | 28.2 | 12.1 | 0.40 | 76.5 | 0.10 | 66.9 * | 84.9 | 24.1 | 65.5 | 15.5 | 0.976 | 0.212 | 0.336 | 58.7 | 44.5 | 33.3 | 59.5 | 0.979 | 0.437 | 0.032 |
| fs, 125 C, 1.98 V | 1.1176 to 1.3274 | 25.9 | 12.5 | 0.33 | 79.8 | 0.10 | 67.0 * | 85.1 | 24.3 | 66.6 | 15.0 | 1.335 | 0.212 | 0.339 | 74.4 | 48.7 | 35.0 | 59.2 | 1.039 | 0.517 | 0.032 |
| sf, -40 C, 1.62 V | 1.1601 to 1.2806 | 24.0 | 1.1 | 0.29 | 48.2 | 0.00 | 92.1 | 86.9 | 29.5 | 77.1 | 13.4 | 0.105 | 0.172 | 0.146 | 73.3 | 41.3 | 32.3 | 99.7 | 0.901 | 0.230 | 0.038 |
| sf, -40 C, 1.98 V | 1.1601 to 1.2806 | 19.7 | 0.5 | 0.33 | 48.9 | 0.00 | 92.8 | 87.1 | 29.4 | 78.7 | 11.7 | 0.463 | 0.173 | 0.317 | 101.0 | 55.3 | 41.0 | 99.9 | 0.939 | 0.272 | 0.038 |
| sf, 125 C, 1.62 V | 1.1160 to 1.3233 | 23.1 | 13.5 | 0.38 | 63.4 | 0.14 | 80.8 | 85.3 | 25.7 | 69.6 | 13.4 | 0.691 | 0.215 | 0.357 | 95.9 | 46.0 | 35.1 | 92.6 | 0.909 | 0.504 | 0.040 |
| sf, 125 C, 1.98 V | 1.1160 to 1.3233 | 21.4 | 14.6 | 0.52 | 68.6 | 0.14 | 81.5 | 85.5 | 25.8 | 70.6 | 12.7 | 1.050 | 0.217 | 0.360 | 107.0 | 51.0 | 36.3 | 92.5 | 0.965 | 0.572 | 0.040 |
| ss, R C high, -40 C, 1.98 V | 1.1626 to 1.2841 | 25.8 | 1.2 | 0.25 | 64.5 | 0.00 | 89.4 | 86.7 | 28.6 | 75.5 | 14.9 | 0.523 | 0.165 | 0.275 | 105.0 | 53.6 | 38.5 | 64.0 | 1.013 | 0.307 | 0.031 |
| ss, R C high, 125 C, 1.98 V | 1.1173 to 1.3261 | 28.7 | 17.3 | 0.44 | 90.2 | 0.11 | 82.9 | 84.3 | 24.5 | 66.4 | 14.5 | 1.112 | 0.204 | 0.302 | 99.0 | 48.9 | 35.7 | 64.0 | 1.027 | 0.505 | 0.034 |
| ss, R C low, -40 C, 1.62 V | 1.1635 to 1.2840 | 19.3 | 2.6 | 0.23 | 40.7 | 0.00 | 92.4 | 86.7 | 28.7 | 72.4 | 15.2 | 0.152 | 0.183 | 0.192 | 82.8 | 57.8 | 38.0 | 61.7 | 1.017 | 0.342 | 0.041 |
| ss, R C low, 125 C, 1.62 V | 1.1203 to 1.3278 | 21.6 | 15.1 | 0.33 | 54.0 | 0.11 | 86.8 | 85.1 | 25.6 | 65.9 | 14.2 | 0.737 | 0.230 | 0.335 | 95.2 | 44.7 | 35.8 | 63.9 | 1.045 | 0.581 | 0.046 |
<!-- end of table -->

## What missed, and where it stands

The first scan of this round ran on the circuit as the review of the built circuit found it,
then after each repair (same commands, before the leaves were drawn). The cases that missed a
row, each now a corner of signoff/vintor_cross.toml, which CI runs (the last one was found by
the scan on the drawn leaves):

| case | missed | cause | now (last scan) |
|---|---|---|---|
| fs, 125 C, 1.98 V | amplifier gain 39.8 dB, PSRR 40.6 dB at code 31 (C1) | the cascode gate vcp one nfet drop above ground: the pair's cascodes in triode | PSRR at least 73 dB; gain with its load 71 dB against the plan's 74 dB: listed after three attempts (docs/failures/stage1-cascode-bias-from-ground.md) |
| fs, 125 C, 1.62 V | PSRR 43.9 dB at code 0 (C1); after the C1 repair, 41.1 dB at code 31 | C1; then the off trim switches' leakage at L = 0.35 um following the supply | PSRR at least 57.8 dB; gain 71 dB: listed as above (docs/failures/trim-switch-leakage-at-fs-hot.md) |
| sf, -40 C, 1.62 V | tail Vsd 0.05 V, noise 131 uVrms (C1) | headroom: the slowest lvt pfet's Vsg on the highest common mode | tail Vsd 0.083 V, noise 126 uVrms (docs/failures/tail-headroom-sf-cold.md) |
| ss, R C low, 125 C, 1.62 V | trim-switch Ron 0.052 of its segment (project's row trimsw_ron, at most 0.05) | slow switches against the shortest segments | 0.046 with the switches 15% wider (docs/failures/trim-switch-leakage-at-fs-hot.md) |
| fs, -40 C, 1.98 V | start-up release 1.051 V (project's row release_max, at most 1.05 V) | the bleed's spread over skew and supply | 1.046 V (docs/failures/release-window-at-crossings.md) |

signoff/vintor_cross.toml holds these five cases as corners (fs_hot_high, fs_hot_low,
sf_cold_low, fs_cold_high, ss_rlow_hot) with the rows they missed at the specification's limits
(psrr at codes 0, 16 and 31, noise, pm at 10 and 50 pF, function), and the project's rows a0_db
(at least 74 dB at every corner), tail_vsd (at least 0.08 V at sf_cold_low), pair_vsd (at least
0.15 V), release_max and trimsw_ron; the fault tests/faults/vcp_from_ground.patch must fail its
pair_vsd row.

Noticed and left as they are: noise is highest at sf, -40 C (99.9 uVrms at 1.98 V, 99.7 at
1.62 V), just under the plan's 100 uVrms for this step and under the project's 120 (docs/noise.md;
108.9 before the settling mode's compensation). The PSRR at 100 kHz keeps 1.3 dB over its 40 dB
bar at sf, -40 C, 1.62 V, code 31 (41.3 dB): the tail's path through the capacitors on n4
(docs/failures/settling-mode.md). The settling mode's gain margin is 11.7 dB at sf, -40 C,
1.98 V, under the plan's 12 dB and over the row's 10 dB. Settling is at most 28.7 us over the
crossings (ss with R and C high, 125 C, 1.98 V), under settle_margin's 40 us and the plan's
30 us; the slowest cases of the 105-case scan of the settling note are corners of
signoff/vintor_edges.toml. On a 1 us ramp the kick lets go at up to 1.08 V at the hot cases (fs,
125 C, 1.98 V and ss with R and C low, 125 C, 1.62 V: the sense lags the fast rise), above the
DC level that the window rows hold; over both ramps Vout passes its final value by at most
17.3 mV (ss with R and C high, 125 C, 1.98 V). The rows mode_step and mode_end, set on the 1 us ramp, are judged by `signoff sim` at
the 1 ms ramp too in the scan's start-up runs on signoff/vintor.toml's ss_cold and ff_cold
corners, where the mode ends while the supply still ramps (the startup runs' exit 1); those
verdicts are not findings. The row function_tt
(the nominal's window, 1.18 to 1.26 V) is judged by `signoff sim` at codes 0 and 31 too in the
start-up runs on signoff/vintor.toml's corners, where the trim sets Vout outside that window by
design (the startup runs' exit 1); those verdicts are not findings either. The row release_ss_cold, set for ss_cold at its own -40 C and
1.62 V, is judged by `signoff sim` at every case of the scan's runs on signoff/vintor.toml's
ss_cold and ff_cold corners, at other supplies and temperatures, and missed there (the hold
runs' exit 1 in runs/crossings/hold.log); those verdicts are not findings.
