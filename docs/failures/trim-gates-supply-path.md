# PSRR at 1 MHz 34 dB at tt, code 31: the off trim gates followed the supply

Seen: the psrr_paths bench on a copy of the supply work's base (commit d0d351c, docs/
supply-paths.md, "Before"; schematic of the undrawn blocks, drawn leaves extracted) gave the
trim gates' path alone, at code 31, 54.8 dB at 100 kHz and 34.4 dB at 1 MHz at tt, 52.1 and
32.0 dB at ss_hot (82.1 and 61.9 dB at tt, code 16): once the bias cell's and the stage-2
source's paths were mended, the largest share at 1 MHz at code 31 (review of the plan for the
output's edges, F3).

Cause: the gate buffers drove an off switch's gate to vdd itself, and that gate sits over the
switch's channel and its n-well at vout: about 4.5 pF in all at code 31, every switch off, a
capacitor from vdd into the output.

Fix (commit f1b3f9b, ip/vintor_trimsw.sp): the buffers fed from vddf, vdd through about 1 Mohm
of res_high_po (10 x w 0.35, l 100) with 1 pF of MIM to vss (22.4 um square, 500 um^2). The
gates' own capacitance joins the filter's: with the off gates' 4.5 pF at code 31 its corner is
near 30 kHz. The trim gates' path at code 31 then gave 61.3 and 59.9 dB at tt and 59.6 and 58.6
dB at ss_hot (psrr_paths bench; docs/supply-paths.md, "After the trim gates' repair"). The
buffers only leak, but at their first length (L = 0.15 um) that leakage dropped the filtered
supply by 0.2 V at fs, 125 C: docs/failures/trim-buffer-leakage.md (the buffers at L = 1 um).

On the circuit of commit bf25568 (`signoff sim signoff/vintor.toml psrr_paths --corner
tt,ss_hot --samples 0 --at code=16,31`): the trim gates' path at code 31 67.0 dB at 100 kHz and
64.0 dB at 1 MHz at tt, 65.4 and 61.8 dB at ss_hot.
