# PSRR at 100 kHz 38.6 dB at tt: pbias did not follow the supply

Seen: the psrr_paths bench on a copy of the supply work's base (commit d0d351c, docs/
supply-paths.md, "Before"; schematic of the undrawn blocks, drawn leaves extracted) gave the
bias cell's path alone 38.6 dB at 100 kHz at tt and 35.4 dB at ss_hot, code 16: the largest
share of the supply rejection at 100 kHz (design review of the drawn core and the whole
circuit, E3).

Cause: above the loop's crossover the stage-2 source's gate sees whatever pbias does against
vdd, so pbias must follow vdd. The pbias diode follows it only as well as the current it is fed
stays put: with a plain nfet mirror, whose output sat at pbias, the mirror's output conductance
let that current follow vdd, and pbias carried about 1% of a supply step into the pfets' Vsg.

Tried (psrr_paths bench on scratch copies, ss_hot, code 31, with the cascode mirror in and
before the stage-2 source's cascode):
- a capacitor from pbias to vdd, to hold pbias to vdd above the diode's own bandwidth (gm about
  38 uS): the bias cell's path at 1 MHz read 25.3 dB with none, 31.1 dB with 5 pF of MIM and
  39.8 dB with 20 pF; 5 pF (2,500 um^2 of the macro, a quarter of 20 pF's area) with pbias's
  wire over vdd (below) gave 35.6 dB, and was kept;
- pbias's own estimated wire load to vss: 43.6 dB at 100 kHz and 31.1 dB at 1 MHz; the same
  wire routed over vdd, its load to vdd: 48.0 and 35.6 dB. pbias is routed over vdd, never over
  vss (architecture, Output at its edges).

Fix (commit f1b3f9b, ip/vintor_bias.sp): a low-voltage cascode mirror, xmnbc and xmnc with their
gates at rb5 (half of Rb above the diode, about 0.35 V above nbt at tt). They hold the drains of
the diode xmnb (nbd) and of the mirror xmnm (nm) at the same 0.30 to 0.40 V (psrr deck's
operating point, ss_cold to ff_hot), so that the two match, and xmnc keeps pbias's swing off
xmnm, so that the current into the pbias diode no longer follows vdd (xmnc's Vds 0.17 V at
ss_cold, code 31, 0.48 V at tt). With it 5 pF of MIM from pbias to vdd (top plate c0 on pbias)
and pbias's wire over vdd. The bias cell's path then gave 51.9 dB at 100 kHz and 38.3 dB at
1 MHz at tt, code 16, and, once the stage-2 source was cascoded, 55.8 and 42.9 dB at tt and
50.9 and 38.9 dB at ss_hot (psrr_paths bench; docs/supply-paths.md, "After the bias cell's
repair" and "After the trim gates' repair").

The cascoded mirror gives one ratio everywhere, which took the tail's headroom at the sf cold
crossing: docs/failures/tail-headroom-bias-ratio.md (the mirror at 9.4:10).

On the circuit of commit bf25568 (`signoff sim signoff/vintor.toml psrr_paths --corner
tt,ss_hot --samples 0 --at code=16,31`): the bias cell's path 58.7 dB at 100 kHz and 41.5 dB at
1 MHz at tt, code 16 (59.8 and 42.2 dB at code 31), 54.4 and 38.9 dB at ss_hot, code 16 (55.8
and 38.8 dB at code 31); the loop bench's bias_vds (the smaller Vds of xmnm and xmnc) 0.173 V
at ss_cold, code 31 (`signoff sim signoff/vintor.toml loop --corner tt,ss_cold --samples 0
--at code=31`).
