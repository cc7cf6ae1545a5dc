# The crossings

The five locked corners are not the whole of the specification's ranges (architecture,
Crossings). Each block's shortest bench ran once at the crossings, outside CI:

- fs and sf (typical passives) at 1.62 and 1.98 V, -40 and 125 C;
- ss at 1.98 V and ff at 1.62 V, both temperature ends, with their own passives (ss: R and C
  high, ff: low);
- passives against the transistors: ff with R and C high at 1.98 V, ss with R and C low at
  1.62 V, both temperature ends.

Benches: startup (1 us and 1 ms ramps: the function, settle and start-up residual rows), loop
(10 and 50 pF: pm, the amplifier's gain with its load, the tail's and the pair's Vsd), psrr
(codes 0, 16 and 31), noise, hold (the start-up's DC release level and the hold level v* of
the circuit without it) and trimsw (each trim switch's Ron over its segment). The whole top
level runs in each: the undrawn blocks on their schematics, the three drawn leaves extracted.

Command: `make crossings` (runs/crossings/scan.sh), which runs for each bench

    signoff sim runs/crossings/scan.toml BENCH --corner fs,sf --samples 0 --at vdd=1.62,1.98 --at temp=-40,125 [AT]
    signoff sim signoff/vintor.toml BENCH --corner ss_cold --samples 0 --at vdd=1.98 --at temp=-40,125 [AT]
    signoff sim signoff/vintor.toml BENCH --corner ff_cold --samples 0 --at vdd=1.62 --at temp=-40,125 [AT]
    signoff sim runs/crossings/scan.toml BENCH --corner ff_rhigh --samples 0 --at vdd=1.98 --at temp=-40,125 [AT]
    signoff sim runs/crossings/scan.toml BENCH --corner ss_rlow --samples 0 --at vdd=1.62 --at temp=-40,125 [AT]

with AT `--at tramp=1e-6,1e-3` (startup), `--at cload=10p,50p` (loop) or `--at code=0,16,31`
(psrr), and writes what each printed, with its exit status, to runs/crossings/BENCH.log.
runs/crossings/scan.toml holds the base corners fs, sf, ff_rhigh and ss_rlow on the same leaves
and decks as signoff/vintor.toml (signoff/vintor.library.toml, signoff/vintor.benches.toml).

## The last scan

After the repairs of the drawn-core round (docs/review.md, C1 to C4; docs/failures/), run again
on the circuit of the model's landing (its benches now with ammeters on the emitters and the
psrr and loop decks writing their curves): only the settling time moved, by 0.1 us in two
cases, and no case missed anything new. Each cell is the
worst figure of the case over its ramps, loads and codes (Vout: both ends); a star marks a miss
of the specification's limit or of the project's row (residual in nA). Source: schematic of the
undrawn blocks with the extracted pnp array, resistor row and input pair.

<!-- table: runs/crossings/summary.py -->
| case | Vout V | settle us | residual nA | a0 dB | pm deg | tail Vsd V | pair Vsd V | PSRR dB | noise uVrms | release V | hold margin V | Ron/seg |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff, R C high, -40 C, 1.98 V | 1.2229 | 4.8 | 0.30 | 92.4 | 72.8 | 0.657 | 0.170 | 88.9 | 107.3 | 0.935 | 0.394 | 0.023 |
| ff, R C high, 125 C, 1.98 V | 1.2219 | 7.5 | 0.94 | 78.0 | 68.5 | 1.249 | 0.215 | 98.3 | 120.0 | 0.627 | 0.331 | 0.029 |
| ff, R C low, -40 C, 1.62 V | 1.2231 | 3.3 | 0.12 | 92.3 | 69.4 | 0.290 | 0.181 | 84.3 | 98.5 | 0.875 | 0.353 | 0.031 |
| ff, R C low, 125 C, 1.62 V | 1.2240 | 8.1 | 0.54 | 79.1 | 65.4 | 0.876 | 0.230 | 70.5 | 111.5 | 0.559 | 0.271 | 0.038 |
| fs, -40 C, 1.62 V | 1.2245 | 4.7 | 0.07 | 90.3 | 70.5 | 0.356 | 0.176 | 85.5 | 86.7 | 0.989 | 0.427 | 0.026 |
| fs, -40 C, 1.98 V | 1.2245 | 3.8 | 0.19 | 92.9 | 71.4 | 0.711 | 0.182 | 87.0 | 85.0 | 1.046 | 0.508 | 0.026 |
| fs, 125 C, 1.62 V | 1.2244 | 6.6 | 0.43 | 70.6 * | 67.2 | 0.945 | 0.217 | 57.8 | 107.5 | 0.672 | 0.302 | 0.032 |
| fs, 125 C, 1.98 V | 1.2245 | 5.8 | 0.71 | 71.0 * | 68.4 | 1.300 | 0.220 | 73.0 | 106.0 | 0.738 | 0.380 | 0.032 |
| sf, -40 C, 1.62 V | 1.2218 | 3.6 | 0.12 | 91.4 | 69.4 | 0.083 | 0.165 | 60.8 | 126.1 | 0.837 | 0.295 | 0.038 |
| sf, -40 C, 1.98 V | 1.2217 | 3.3 | 0.31 | 93.9 | 71.5 | 0.435 | 0.168 | 87.0 | 124.4 | 0.902 | 0.368 | 0.038 |
| sf, 125 C, 1.62 V | 1.2220 | 11.4 | 0.51 | 79.1 | 66.0 | 0.668 | 0.213 | 88.0 | 130.9 | 0.513 | 0.229 | 0.040 |
| sf, 125 C, 1.98 V | 1.2220 | 8.1 | 0.91 | 81.0 | 66.8 | 1.024 | 0.217 | 87.3 | 129.9 | 0.587 | 0.315 | 0.040 |
| ss, R C high, -40 C, 1.98 V | 1.2247 | 4.5 | 0.20 | 92.3 | 72.6 | 0.493 | 0.163 | 87.2 | 93.7 | 1.014 | 0.468 | 0.031 |
| ss, R C high, 125 C, 1.98 V | 1.2240 | 7.9 | 0.69 | 86.2 | 69.2 | 1.083 | 0.212 | 97.5 | 110.8 | 0.697 | 0.343 | 0.034 |
| ss, R C low, -40 C, 1.62 V | 1.2251 | 2.2 | 0.07 | 92.3 | 69.0 | 0.126 | 0.174 | 71.7 | 86.3 | 0.952 | 0.422 | 0.041 |
| ss, R C low, 125 C, 1.62 V | 1.2263 | 7.8 | 0.40 | 86.8 | 65.9 | 0.711 | 0.227 | 94.9 | 103.1 | 0.625 | 0.283 | 0.046 |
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

Noticed and left as they are: noise is highest at sf (124 to 131 uVrms, against 95 to 112 at
the locked corners), under the specification's 150 uVrms but at the plan's 130 uVrms target for
the worst corner at sf, 125 C; the tail's Vsd was not its cause (it has 0.67 V at sf, 125 C).
On a 1 us ramp the kick lets go at up to 1.15 V (fs, -40 C, 1.98 V), above the DC level that
the window rows hold: the sense node lags the fast ramp (as at the locked corners). The row
release_ss_cold, set for ss_cold at its own -40 C and 1.62 V, is judged by `signoff sim` at
every case of the scan's runs on signoff/vintor.toml's ss_cold and ff_cold corners, at other
supplies and temperatures, and missed there (the hold runs' exit 1 in runs/crossings/hold.log);
those verdicts are not findings.
