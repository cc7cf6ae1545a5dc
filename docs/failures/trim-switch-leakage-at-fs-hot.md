# PSRR 41 dB at fs, 125 C, 1.62 V, code 31: the off trim switches leaked with the supply

Seen: the crossings scan's psrr bench at fs, 125 C, 1.62 V gave 70.9 dB at code 0 and 41.1 dB
at code 31 (bar 46 dB); at 1.98 V the same code gave 75 dB.

Cause: at code 31 every trim switch is off, its gate at vdd. At 1.62 V that is only 0.4 V above
its source (vout) and the pfet_01v8_lvt at L = 0.35 um (fast pfet, 125 C) leaked enough in
subthreshold that its leakage, in parallel with its segment, moved with the supply. With
standard-Vt switches (twice the width) the same case gave 69.3 dB, which located it.

Tried:
- the gate buffers' second inverter fed from vout instead of vdd (off gates at vout, so no
  switch sees vdd at all): PSRR 69.8 dB at the case, but an off switch then leaks at Vsg = 0
  and at ff_hot moved Vout at code 16 from 1.2245 V to 1.2063 V (a parallel leak across seg4):
  not kept;
- standard-Vt switches at twice the width: Ron over its segment 0.137 at sf, -40 C (limit 0.05),
  from a |Vth| near 0.9 V against a Vsg of about 1.2 V: not kept.
Fix: lvt switches at L = 0.7 um and twice the width (ip/vintor_trimsw.sp): PSRR 58.8 dB at fs,
125 C, 1.62 V, code 31, Vout at ff_hot back to 1.2245 V at code 16, and Ron at most 0.046 of its
segment at the five corners and at fs and sf. The next crossings scan then found Ron at 0.052
of its segment at ss with low R and C, 125 C, 1.62 V (slow switches against short segments),
over the project's trimsw_ron row (0.05): the widths went up by another 15% (bit 0 400 um, bit 4
28 um), which gives 0.046 there, 0.038 at ff_hot, 0.033 at tt (trimsw bench; 0.033 and 0.038
again on the circuit of commit bf25568, `signoff sim signoff/vintor.toml trimsw --corner
tt,ff_hot --samples 0`), and PSRR 57.8 dB at fs, 125 C, 1.62 V, code 31.
