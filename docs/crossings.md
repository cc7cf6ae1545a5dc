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

This table is from the scan before the settling mode, with that scan's columns (settle marked
against 50 us), and is to be run again: runs/crossings/summary.py refuses its loop log, which
has no mode.

Run on the circuit of the output's edges and low noise (the start-up whose kick is bounded by a
bias, the supply-path repairs, the input pair at W = 100 um, the tail at 300/2, the Miller
capacitor at 45 pF, the stage-1 mirror at 256/1), the start-up now at codes 0, 16 and 31 on
both ramps. Each cell is the worst figure of the case over its ramps, loads and codes (Vout:
both ends, over the codes); a star marks a miss of the specification's limit or of the
project's row (residual in nA). Source: schematic of the undrawn blocks with the extracted pnp
array, resistor row and input pair.

<!-- table: runs/crossings/summary.py -->
| case | Vout V | settle us | peak mV | residual nA | a0 dB | pm deg | gm dB | tail Vsd V | pair Vsd V | PSRR dB | PSRR 100k dB | PSRR 1M dB | noise uVrms | release V | hold margin V | Ron/seg |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff, R C high, -40 C, 1.98 V | 1.1604 to 1.2828 | 46.6 | 7.3 | 0.00 | 90.4 | 85.3 | 29.0 | 0.692 | 0.180 | 102.2 | 50.8 | 39.0 | 87.0 | 0.935 | 0.323 | 0.023 |
| ff, R C high, 125 C, 1.98 V | 1.1147 to 1.3246 | 43.4 | 27.3 | 0.13 | 77.7 | 82.3 | 23.8 | 1.282 | 0.217 | 92.8 | 46.3 | 35.4 | 88.3 | 0.913 | 0.508 | 0.029 |
| ff, R C low, -40 C, 1.62 V | 1.1609 to 1.2826 | 30.9 | 17.4 | 0.00 | 92.1 | 85.0 | 27.9 | 0.320 | 0.194 | 96.1 | 48.8 | 39.8 | 83.7 | 0.919 | 0.323 | 0.031 |
| ff, R C low, 125 C, 1.62 V | 1.1172 to 1.3262 | 28.6 | 19.6 | 0.13 | 78.7 | 82.2 | 23.8 | 0.906 | 0.234 | 71.3 | 41.2 | 34.6 | 87.1 | 0.929 | 0.547 | 0.038 |
| fs, -40 C, 1.62 V | 1.1621 to 1.2844 | 41.1 | 47.8 | 0.00 | 89.8 | 84.3 | 27.4 | 0.389 | 0.191 | 105.5 | 47.0 | 37.7 | 66.4 | 0.987 | 0.363 | 0.026 |
| fs, -40 C, 1.98 V | 1.1621 to 1.2844 | 35.8 | 45.4 | 0.00 | 90.6 | 84.7 | 27.5 | 0.747 | 0.194 | 102.7 | 49.7 | 38.5 | 66.2 | 1.045 | 0.429 | 0.026 |
| fs, 125 C, 1.62 V | 1.1175 to 1.3273 | 37.2 | 30.5 | 0.10 | 66.9 * | 81.3 | 22.7 | 0.976 | 0.212 | 58.7 | 40.5 | 33.4 | 76.6 | 0.979 | 0.484 | 0.032 |
| fs, 125 C, 1.98 V | 1.1176 to 1.3274 | 33.4 | 34.6 | 0.10 | 67.0 * | 81.8 | 22.9 | 1.335 | 0.212 | 74.4 | 45.2 | 35.0 | 76.0 | 1.039 | 0.564 | 0.032 |
| sf, -40 C, 1.62 V | 1.1601 to 1.2806 | 36.2 | 0.0 | 0.00 | 92.1 | 85.4 | 29.3 | 0.105 | 0.172 | 73.3 | 44.0 | 35.3 | 108.8 | 0.901 | 0.305 | 0.038 |
| sf, -40 C, 1.98 V | 1.1601 to 1.2806 | 31.1 | 0.1 | 0.00 | 92.9 | 85.8 | 28.8 | 0.463 | 0.173 | 101.0 | 51.9 | 42.0 | 108.9 | 0.939 | 0.343 | 0.038 |
| sf, 125 C, 1.62 V | 1.1160 to 1.3233 | 33.8 | 18.5 | 0.14 | 80.8 | 82.6 | 25.0 | 0.691 | 0.215 | 95.6 | 42.1 | 35.7 | 105.4 | 0.909 | 0.527 | 0.040 |
| sf, 125 C, 1.98 V | 1.1160 to 1.3233 | 29.6 | 21.3 | 0.14 | 81.5 | 82.9 | 25.1 | 1.050 | 0.217 | 106.1 | 48.0 | 37.3 | 105.2 | 0.965 | 0.595 | 0.040 |
| ss, R C high, -40 C, 1.98 V | 1.1626 to 1.2841 | 39.7 | 0.1 | 0.00 | 90.7 | 85.0 | 29.3 | 0.523 | 0.170 | 105.0 | 49.9 | 39.5 | 73.7 | 1.013 | 0.393 | 0.031 |
| ss, R C high, 125 C, 1.98 V | 1.1173 to 1.3261 | 38.2 | 35.3 | 0.11 | 85.0 | 82.0 | 24.2 | 1.112 | 0.213 | 98.5 | 45.5 | 35.7 | 79.4 | 1.027 | 0.552 | 0.034 |
| ss, R C low, -40 C, 1.62 V | 1.1635 to 1.2840 | 26.6 | 0.0 | 0.00 | 92.4 | 84.7 | 28.4 | 0.152 | 0.183 | 82.8 | 50.0 | 38.7 | 71.5 | 1.017 | 0.417 | 0.041 |
| ss, R C low, 125 C, 1.62 V | 1.1203 to 1.3278 | 25.2 | 24.9 | 0.11 | 86.8 | 81.8 | 24.5 | 0.737 | 0.230 | 94.9 | 40.7 | 35.1 | 79.2 | 1.045 | 0.601 | 0.046 |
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

Noticed and left as they are: noise is highest at sf, -40 C (108.9 uVrms) and sf, 125 C
(105.4), under the project's 120 uVrms (docs/noise.md). The PSRR at 100 kHz has less than 1 dB
over its 40 dB bar at fs, 125 C, 1.62 V (40.5 dB) and ss with R and C low, 125 C, 1.62 V
(40.7 dB), both at code 31: above the crossover the off trim switches and the stage-2 source's
drain reach vout through the Miller capacitor's integration, and 45 pF is what the settling
leaves. The settling has 3.4 us under its 50 us bar at ff with R and C high, -40 C, 1.98 V
(46.6 us). On a 1 us ramp the kick lets go at up to 1.08 V at the hot cases (fs, 125 C, 1.98 V and ss
with R and C low, 125 C, 1.62 V: the sense lags the fast rise), above the DC level that the
window rows hold; Vout does not pass its final value on those ramps. The row function_tt
(the nominal's window, 1.18 to 1.26 V) is judged by `signoff sim` at codes 0 and 31 too in the
start-up runs on signoff/vintor.toml's corners, where the trim sets Vout outside that window by
design (the startup runs' exit 1); those verdicts are not findings either. The row release_ss_cold, set for ss_cold at its own -40 C and
1.62 V, is judged by `signoff sim` at every case of the scan's runs on signoff/vintor.toml's
ss_cold and ff_cold corners, at other supplies and temperatures, and missed there (the hold
runs' exit 1 in runs/crossings/hold.log); those verdicts are not findings.
