# PSRR at DC 47 dB at fs, 125 C, 1.62 V, code 16: the trim buffers' leakage through their filter

Seen: after the trim switches' gate buffers were fed from vdd through about 1 Mohm of
res_high_po (the off gates' level no longer following the supply above 30 kHz: review of the
plan for the output's edges, F3), the psrr deck at fs, 125 C, 1.62 V gave 47.0 dB at DC at
code 16 and 51.5 dB at code 31 (57.8 dB before, bar 46). The psrr_paths bench put all of it on
the trim gates' path.

Cause: the buffers' minimum-length devices (L = 0.15 um) leak about 0.2 uA in all at fast
nfets and 125 C, so the filtered supply sat 0.2 V under vdd (operating point: 1.417 V against
1.619 V). The off switches' gates sat with it, 0.2 V nearer their sources, and the switches
leaked; that leakage follows the supply at DC.

Fix: every buffer device at L = 1 um (ip/vintor_trimsw.sp): the filtered supply now sits 0.02 mV
(tt) to 0.19 mV (ff_hot) under vdd, and 0.14 mV at the case; PSRR at DC there is 79 dB at code
16 and 60 dB at code 31 (psrr deck, crossings scan's case).
