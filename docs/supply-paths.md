# Supply paths: each block's share of the supply rejection

The specification holds PSRR at DC only; the plan holds it at 100 kHz and 1 MHz too, because a
droop monitor compares the supply against Vout while the supply droops (architecture, Output
at its edges; design review of the drawn core and the whole circuit, E3; review of the plan
for the output's edges, F3). This record gives each path's share before and after each
repair, the figures of the rows psrr_100k (at least 40 dB) and psrr_1m (at least 30 dB) at the
corners and crossings, and what stays open. Every figure here is simulated on the schematic of
the undrawn blocks (amplifier, bias, start-up, trim switches, top level) with the three drawn
leaves extracted.

## The bench

`make psrr-paths CORNER=ss_hot CODES=16,31` runs the psrr_paths command bench
(benches/psrr_paths.py, vintor/supply_paths.py; no row). It solves the whole circuit as the psrr
deck does (supply through 10 ohm, 10 pF + 100 kohm, trim pins from the code), then, in one
operating point and one AC sweep beside it, one copy of the top level for each path, rewritten
in the run folder from ip/vintor_ea.sp and ip/vintor_bgr.sp with its supply cut into paths:

| path | what moves with the supply in that copy |
|---|---|
| bias cell | the bias cell's supply (the pbias diode), and the capacitors from pbias to vdd: pbias against vdd, into the gates of the stage-2 source, the tail and the cascode bias |
| stage-2 source, drain | the stage-2 source xm6 with its gate (held to its source by a bench-only controlled source), its cascode's gate and the capacitors that hold that gate to vdd: what is left is the drain's coupling to vout |
| tail | the tail xmt with its gate held to its source |
| cascode bias | xmcp with its gate held to its source |
| trim gates | the trim switches' gate buffers: the off gates over their wells at vout |
| start-up | the start-up cell's supply |

Each copy is the same circuit; with every path at the same AC level the controlled sources are
zero. The shares (each copy's v(vout) over its path's source, times v(vdd)/v(sup) of the whole
circuit for the 10 ohm feed) add up, as complex numbers, to the whole circuit's v(vout)/v(sup);
the bench prints both and fails when they differ by more than 0.1% of the largest term. The
tables below give each share as the PSRR that path alone would give, in dB (larger is better);
its table in each run folder (paths.md) adds each share's part of the whole, Re(share/whole),
which shows the paths that cancel.

The first look of the supply-rejection brief (tt, code 16, each pfet's gate held at its
source's level, scratch what-ifs) is confirmed: on the branch's base the bias cell's path alone
gives 38.6 dB at 100 kHz (about 39 dB in that look), the stage-2 source's output conductance
46.9 dB (about 47 dB), the tail 58.2 dB (about 58 dB); the trim gates give 54.8 dB and 34.4 dB
at 100 kHz and 1 MHz at code 31 (82.1 and 61.9 dB at code 16), the start-up 90 dB and more.

## Before: the branch's base

psrr_paths bench on a copy of the branch's base (commit d0d351c, Miller Cc 60 pF) with this
bench added: `signoff sim signoff/vintor.toml psrr_paths --corner tt,ss_hot --at code=16,31`.
ss_hot is the worst of the five corners there and after every repair.

| tt | DC, code 16 | 100 kHz, 16 | 1 MHz, 16 | DC, code 31 | 100 kHz, 31 | 1 MHz, 31 |
|---|---|---|---|---|---|---|
| bias cell (pbias against vdd) | 93.4 | 38.6 | 32.1 | 94.1 | 39.2 | 33.4 |
| stage-2 source, drain | 97.9 | 46.9 | 38.2 | 96.7 | 46.3 | 38.9 |
| tail | 93.3 | 58.2 | 53.9 | 93.4 | 57.7 | 52.9 |
| cascode bias | 109.7 | 75.9 | 68.8 | 111.0 | 75.6 | 68.5 |
| trim gates | 167.1 | 82.1 | 61.9 | 162.2 | 54.8 | 34.4 |
| start-up | 165.5 | 89.7 | 73.3 | 174.4 | 90.5 | 73.6 |
| sum of the paths | 91.4 | 36.3 | 28.5 | 92.6 | 36.4 | 26.1 |
| whole circuit (10 ohm feed) | 91.4 | 36.3 | 28.5 | 92.6 | 36.4 | 26.1 |

| ss_hot | DC, code 16 | 100 kHz, 16 | 1 MHz, 16 | DC, code 31 | 100 kHz, 31 | 1 MHz, 31 |
|---|---|---|---|---|---|---|
| bias cell (pbias against vdd) | 112.0 | 35.4 | 26.5 | 118.3 | 36.1 | 27.5 |
| stage-2 source, drain | 87.5 | 40.4 | 32.1 | 84.2 | 38.1 | 31.4 |
| tail | 90.2 | 58.1 | 52.1 | 89.9 | 57.5 | 51.8 |
| cascode bias | 109.1 | 73.5 | 66.2 | 109.8 | 73.2 | 65.7 |
| trim gates | 121.3 | 79.2 | 59.6 | 102.8 | 52.1 | 32.0 |
| start-up | 150.4 | 84.0 | 67.2 | 149.8 | 85.1 | 67.6 |
| sum of the paths | 97.4 | 31.8 | 22.5 | 88.1 | 31.2 | 20.8 |
| whole circuit (10 ohm feed) | 97.4 | 31.8 | 22.5 | 88.1 | 31.2 | 20.8 |

## After the bias cell's repair

The bias mirror cascoded (low-voltage cascode mirror, gates at the middle of Rb), pbias held to
vdd by 5 pF of MIM and its wire over vdd (ip/vintor_bias.sp of this branch, with its final
sizes, on the same base copy; same command). The bias cell's path gains 13 dB at 100 kHz at tt
and 10 to 11 dB at ss_hot; what is left is the stage-2 source's drain at 100 kHz and the trim
gates at 1 MHz at code 31.

| tt | DC, code 16 | 100 kHz, 16 | 1 MHz, 16 | DC, code 31 | 100 kHz, 31 | 1 MHz, 31 |
|---|---|---|---|---|---|---|
| bias cell (pbias against vdd) | 138.7 | 51.9 | 38.3 | 140.1 | 53.0 | 38.9 |
| stage-2 source, drain | 95.3 | 45.0 | 37.8 | 94.1 | 44.6 | 37.9 |
| tail | 92.2 | 58.9 | 59.9 | 92.3 | 58.4 | 57.7 |
| cascode bias | 107.1 | 76.1 | 69.7 | 108.6 | 75.9 | 69.1 |
| trim gates | 167.1 | 79.6 | 60.0 | 162.3 | 52.3 | 32.5 |
| start-up | 162.0 | 88.1 | 70.8 | 159.3 | 88.9 | 71.2 |
| sum of the paths | 110.2 | 43.5 | 31.8 | 121.5 | 41.9 | 27.1 |
| whole circuit (10 ohm feed) | 110.2 | 43.5 | 31.8 | 121.5 | 41.9 | 27.1 |

| ss_hot | DC, code 16 | 100 kHz, 16 | 1 MHz, 16 | DC, code 31 | 100 kHz, 31 | 1 MHz, 31 |
|---|---|---|---|---|---|---|
| bias cell (pbias against vdd) | 129.3 | 45.8 | 34.7 | 129.6 | 47.3 | 35.0 |
| stage-2 source, drain | 84.0 | 38.0 | 33.1 | 81.0 | 36.0 | 31.5 |
| tail | 89.2 | 58.8 | 60.3 | 89.1 | 58.3 | 59.8 |
| cascode bias | 106.8 | 73.7 | 69.0 | 108.2 | 73.4 | 67.8 |
| trim gates | 121.3 | 76.2 | 57.9 | 102.8 | 49.2 | 30.2 |
| start-up | 137.5 | 82.1 | 64.3 | 138.3 | 83.2 | 64.8 |
| sum of the paths | 89.2 | 36.1 | 27.4 | 83.7 | 34.3 | 23.4 |
| whole circuit (10 ohm feed) | 89.2 | 36.1 | 27.4 | 83.7 | 34.3 | 23.4 |

## After the stage-2 source's cascode

xm6 cascoded by xm6c in its own well, the cascode's gate pcas hung from pbias by 0.5 Mohm with
4.9 pF to vdd, xm6 640 um (ip/vintor_ea.sp of this branch on the same copy; same command). The
stage-2 source's path gains 7 to 10 dB at 100 kHz and 11 to 16 dB at 1 MHz; its cascode has
the least room at ss_hot, code 31 (0.16 V). Left: the trim gates at code 31.

| tt | DC, code 16 | 100 kHz, 16 | 1 MHz, 16 | DC, code 31 | 100 kHz, 31 | 1 MHz, 31 |
|---|---|---|---|---|---|---|
| bias cell (pbias against vdd) | 134.3 | 55.8 | 42.8 | 134.6 | 56.9 | 43.9 |
| stage-2 source, drain | 114.3 | 51.9 | 52.8 | 117.7 | 52.8 | 53.8 |
| tail | 93.3 | 58.6 | 55.1 | 93.4 | 57.9 | 53.5 |
| cascode bias | 109.1 | 69.7 | 69.4 | 110.6 | 70.2 | 68.9 |
| trim gates | 167.1 | 82.3 | 62.3 | 162.2 | 55.1 | 34.9 |
| start-up | 163.5 | 91.3 | 72.8 | 166.3 | 92.0 | 73.4 |
| sum of the paths | 95.7 | 53.8 | 40.7 | 95.2 | 52.6 | 32.3 |
| whole circuit (10 ohm feed) | 95.7 | 53.8 | 40.7 | 95.2 | 52.6 | 32.3 |

| ss_hot | DC, code 16 | 100 kHz, 16 | 1 MHz, 16 | DC, code 31 | 100 kHz, 31 | 1 MHz, 31 |
|---|---|---|---|---|---|---|
| bias cell (pbias against vdd) | 157.7 | 50.9 | 38.9 | 150.7 | 52.3 | 39.6 |
| stage-2 source, drain | 94.8 | 47.5 | 46.2 | 94.4 | 43.9 | 42.1 |
| tail | 90.3 | 58.8 | 57.3 | 90.1 | 58.0 | 54.4 |
| cascode bias | 105.3 | 67.6 | 68.1 | 106.7 | 68.4 | 66.9 |
| trim gates | 121.3 | 79.7 | 60.3 | 102.7 | 53.0 | 33.0 |
| start-up | 148.3 | 86.4 | 66.6 | 151.3 | 87.4 | 67.5 |
| sum of the paths | 104.2 | 46.3 | 35.5 | 124.4 | 42.3 | 28.7 |
| whole circuit (10 ohm feed) | 104.2 | 46.3 | 35.5 | 124.4 | 42.3 | 28.7 |

## After the trim gates' repair: this branch

The trim switches' buffers fed from vdd through about 1 Mohm with 1 pF to vss, their devices at
L = 1 um (ip/vintor_trimsw.sp). Same command on this branch.

| tt | DC, code 16 | 100 kHz, 16 | 1 MHz, 16 | DC, code 31 | 100 kHz, 31 | 1 MHz, 31 |
|---|---|---|---|---|---|---|
| bias cell (pbias against vdd) | 134.3 | 55.8 | 42.9 | 134.6 | 56.9 | 43.9 |
| stage-2 source, drain | 114.3 | 51.9 | 52.8 | 117.7 | 52.8 | 53.8 |
| tail | 93.3 | 58.6 | 55.1 | 93.4 | 57.9 | 53.5 |
| cascode bias | 109.1 | 69.7 | 69.4 | 110.6 | 70.2 | 68.9 |
| trim gates | 198.6 | 84.1 | 79.6 | 162.2 | 61.3 | 59.9 |
| start-up | 163.5 | 91.3 | 72.8 | 166.3 | 92.0 | 73.4 |
| sum of the paths | 95.7 | 53.7 | 41.3 | 95.2 | 52.5 | 42.1 |
| whole circuit (10 ohm feed) | 95.7 | 53.7 | 41.3 | 95.2 | 52.5 | 42.1 |

| ss_hot | DC, code 16 | 100 kHz, 16 | 1 MHz, 16 | DC, code 31 | 100 kHz, 31 | 1 MHz, 31 |
|---|---|---|---|---|---|---|
| bias cell (pbias against vdd) | 157.7 | 50.9 | 38.9 | 150.7 | 52.3 | 39.6 |
| stage-2 source, drain | 94.8 | 47.5 | 46.2 | 94.4 | 43.9 | 42.1 |
| tail | 90.3 | 58.8 | 57.4 | 90.1 | 58.0 | 54.4 |
| cascode bias | 105.3 | 67.6 | 68.1 | 106.7 | 68.4 | 66.9 |
| trim gates | 121.8 | 82.5 | 79.7 | 102.7 | 59.6 | 58.6 |
| start-up | 148.3 | 86.4 | 66.7 | 151.3 | 87.4 | 67.5 |
| sum of the paths | 104.1 | 46.3 | 35.8 | 124.6 | 42.2 | 34.6 |
| whole circuit (10 ohm feed) | 104.1 | 46.3 | 35.8 | 124.6 | 42.2 | 34.6 |

## The rows at every corner and crossing

psrr deck (benches/psrr.sp: psrr_db, psrr_100k_db, psrr_1m_db), codes 0, 16 and 31:
`signoff sim signoff/vintor.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
code=0,16,31`, the same on signoff/vintor_cross.toml's five corners, and the crossings scan's
cases (`signoff sim runs/crossings/scan.toml psrr --corner fs,sf --at vdd=1.62,1.98 --at
temp=-40,125`, `signoff sim signoff/vintor.toml psrr --corner ss_cold --at vdd=1.98 --at
temp=-40,125`, ff_cold at 1.62 V, ff_rhigh at 1.98 V and ss_rlow at 1.62 V at both
temperatures). Each cell is DC / 100 kHz / 1 MHz in dB; the base's figures come from the same
deck's curve (psrr.txt) on the copy of the branch's base.

| case | code 0 | code 16 | code 31 | base, worst of the three codes (100 kHz / 1 MHz) |
|---|---|---|---|---|
| tt | 96.4 / 51.7 / 40.0 | 95.7 / 53.7 / 41.3 | 95.2 / 52.5 / 42.1 | 36.1 / 26.1 |
| ss_cold | 79.2 / 67.6 / 40.1 | 77.8 / 55.3 / 40.6 | 76.5 / 52.2 / 40.3 | 35.0 / 23.8 |
| ss_hot | 123.7 / 44.8 / 35.0 | 104.1 / 46.3 / 35.8 | 124.6 / 42.2 / 34.6 | 31.2 / 20.8 |
| ff_cold | 93.5 / 55.9 / 43.8 | 93.3 / 57.6 / 45.1 | 93.2 / 55.8 / 46.1 | 39.4 / 29.6 |
| ff_hot | 100.2 / 49.5 / 37.0 | 95.9 / 52.0 / 38.1 | 92.6 / 51.4 / 38.9 | 36.5 / 25.2 |
| fs, 125 C, 1.62 V (fs_hot_low) | 78.8 / 44.3 / 34.6 | 74.2 / 45.8 / 35.4 | 59.8 / 41.6 / 34.1 | 31.7 / 21.6 |
| fs, 125 C, 1.98 V (fs_hot_high) | 81.8 / 46.9 / 35.4 | 85.3 / 49.3 / 36.5 | 92.9 / 48.9 / 37.2 | 34.5 / 23.3 |
| sf, -40 C, 1.62 V (sf_cold_low) | 65.5 / **34.2** / 30.8 | 62.8 / **30.5** / **27.0** | 60.3 / **27.8** / **23.9** | 33.3 / 22.1 |
| fs, -40 C, 1.98 V (fs_cold_high) | 94.4 / 53.2 / 40.8 | 94.2 / 54.8 / 41.9 | 94.1 / 53.0 / 42.6 | 37.2 / 27.3 |
| ss, R C low, 125 C, 1.62 V (ss_rlow_hot) | 104.7 / 44.7 / 36.5 | 100.1 / 46.1 / 37.4 | 108.0 / 41.8 / 35.6 | 33.5 / 23.9 |
| fs, -40 C, 1.62 V | 91.9 / 50.3 / 39.8 | 91.4 / 51.8 / 40.8 | 91.1 / 50.8 / 41.1 | |
| sf, -40 C, 1.98 V | 92.5 / 58.3 / 44.3 | 92.2 / 60.4 / 45.8 | 92.0 / 56.6 / 46.9 | |
| sf, 125 C, 1.62 V | 92.7 / 47.8 / 36.2 | 90.3 / 49.2 / 36.9 | 90.7 / 43.6 / 35.3 | |
| sf, 125 C, 1.98 V | 92.1 / 50.2 / 36.9 | 90.3 / 52.7 / 38.0 | 88.6 / 51.5 / 38.6 | |
| ss, R C high, -40 C, 1.98 V | 93.5 / 54.2 / 41.3 | 93.2 / 55.9 / 42.6 | 93.0 / 53.2 / 43.4 | |
| ss, R C high, 125 C, 1.98 V | 105.6 / 47.1 / 35.8 | 100.1 / 49.3 / 36.9 | 97.6 / 48.7 / 37.5 | |
| ff, R C low, -40 C, 1.62 V | 89.3 / 54.0 / 42.7 | 88.9 / 56.1 / 43.7 | 88.6 / 55.4 / 44.1 | |
| ff, R C low, 125 C, 1.62 V | 111.9 / 46.7 / 36.2 | 95.9 / 48.0 / 37.0 | 73.0 / 42.5 / 35.1 | |
| ff, R C high, -40 C, 1.98 V | 94.7 / 55.6 / 41.4 | 94.5 / 57.1 / 42.6 | 94.3 / 54.5 / 43.5 | |
| ff, R C high, 125 C, 1.98 V | 100.9 / 48.2 / 35.4 | 95.2 / 50.3 / 36.3 | 91.7 / 49.6 / 36.7 | |
| ss, R C low, -40 C, 1.62 V | 75.6 / 51.8 / 41.0 | 73.9 / 45.7 / 39.7 | 72.3 / 42.6 / 37.9 | |

Met everywhere but at sf, -40 C, 1.62 V: at least 41.6 dB at 100 kHz and 34.1 dB at 1 MHz
(fs, 125 C, 1.62 V, code 31), against the bars of 40 and 30 dB. The plan's targets (46 and
34 dB) are met at 1 MHz, and at 100 kHz missed where the supply is 1.62 V and the temperature
125 C (41.6 to 45.8 dB) and at ss with R and C low, -40 C, 1.62 V (42.6 and 45.7 dB at codes 31
and 16). PSRR at DC at least 59.8 dB (bar 46).

## Open: the sf cold crossing

At sf, -40 C, 1.62 V the tail's path alone sets the figure (psrr_paths bench,
`signoff sim runs/crossings/scan.toml psrr_paths --corner sf --at vdd=1.62 --at temp=-40 --at
code=16,31`, on the base copy and on this branch):

| path, 100 kHz / 1 MHz, dB | base, code 16 | base, code 31 | this branch, code 16 | this branch, code 31 |
|---|---|---|---|---|
| tail | 30.5 / 26.8 | 28.0 / 24.0 | 29.5 / 26.2 | 27.0 / 23.1 |
| bias cell | 37.3 / 32.4 | 37.5 / 33.0 | 55.8 / 42.6 | 55.4 / 42.0 |
| stage-2 source, drain | 45.9 / 38.0 | 44.9 / 37.9 | 50.6 / 52.2 | 50.8 / 51.9 |
| trim gates | 81.9 / 61.7 | 54.3 / 34.0 | 84.7 / 79.9 | 62.0 / 60.6 |
| whole circuit | 38.6 / 25.6 | 33.3 / 22.1 | 30.5 / 27.0 | 27.8 / 23.9 |

On the base the bias cell's path had the opposite sign to the tail's (its part of the whole at
100 kHz -1.06 against +2.44 at code 16) and hid half of it. The tail sits at 0.081 V there,
where its output conductance is some thirty times that at tt; docs/failures/
psrr-100k-sf-cold-tail.md gives the cause and what was tried. The rows psrr_100k and psrr_1m
missed at this corner of signoff/vintor_cross.toml (sf_cold_low) on this branch.

Since (docs/failures/psrr-100k-sf-cold-tail.md): the pair at W = 100 um and the tail at 300/2
gave 40.7 / 32.8 dB at code 31 with the 60 pF Miller capacitor; the Miller capacitor then went
to 45 pF for the settling (37.2 / 31.1 dB, the tail's path alone 35.0 / 32.8 dB), and the
stage-1 mirror to 256/1, whose pole at d1 is four times higher: 44.0 / 35.3 dB at code 31 (psrr
bench; crossings scan, docs/crossings.md).

## Area

MIM added: 5 pF from pbias to vdd (bias cell, 50 um square, 2,500 um^2), 4.9 pF from the
stage-2 cascode's gate to vdd (two layers stacked, 35 um square, 1,225 um^2), 1 pF on the trim
buffers' supply (22.4 um square, 500 um^2): 4,225 um^2 of the macro beside the Miller
capacitor's 14,800 um^2 (11,100 um^2 since it went to 45 pF). Resistors added: 1 Mohm for the trim buffers (10 units of w 0.35,
l 100) and 0.5 Mohm for the cascode's gate (5 units); devices: the stage-2 cascode (600/1, in
its own n-well), two bias cascodes, a 8/1 sink.

## The other rows, run again on this branch

Schematic of the undrawn blocks, drawn leaves extracted; base figures from the same benches on
the copy of the branch's base.

| bench, corners | this branch | base |
|---|---|---|
| loop, five corners, 10 and 50 pF | pm at least 82.2 deg; gain margin (from loop.txt) at least 24.1 dB (ss_hot, 50 pF); a0_db at least 80.7 dB; tail_vsd 0.137 V at ss_cold; crossover 15 to 31 kHz | pm at least 82.5 deg; gain margin at least 19.0 dB |
| loop, signoff/vintor_cross.toml | pm at least 82.1 deg; gain margin at least 23.5 dB; tail_vsd 0.081 V at sf_cold_low; pair_vsd at least 0.168 V; a0_db 71.3 dB at fs, 125 C (listed in signoff/pending, as on the base) | tail_vsd 0.083 V |
| noise | 75.6 uVrms at tt, 101.1 uVrms at sf, 125 C, 1.62 V; 70.8 to 82.1 uVrms at the other corners; 62.6 to 106.1 uVrms at signoff/vintor_cross.toml's corners (sf_cold_low the highest) | 75.3 and 100.8 uVrms; 62.3 to 105.7 uVrms at signoff/vintor_cross.toml's corners |
| iq, tt | 48.3 uA | 48.1 uA |
| startup, tt, 1 us and 1 ms | function_tt 1.2275 V, settle 35.7 us, residual 0.29 nA | settle 37.6 us |
| startup, other corners, 1 us (not rows here) | settle 33.9 us ss_cold, 76.7 us ss_hot, 21.2 us ff_cold, 44.0 us ff_hot | 41.3, 65.4, 23.3, 37.9 us |
| trimsw | Ron at most 0.038 of its segment at the corners, 0.046 at ss_rlow_hot | unchanged |
| hold, five corners | v* 0.37 to 0.62 V, hold_margin at least 0.131 V (ss_hot); release levels unchanged (0.625 to 0.952 V) | v* 0.28 to 0.60 V, hold_margin at least 0.256 V |
| tc, tt, ss_cold, ff_hot | 19.24, 21.30, 20.43 ppm/C | 19.27, 21.34, 20.42 ppm/C |
| model, tt | model_match 0.061 mV | 0.063 mV |
| trim, tt, 5 samples | vout_trim within 1.4 mV | |
| amp_vin, tt, 5 samples | -0.39 to 0.47 mV | |
