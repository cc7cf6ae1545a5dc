# The tail squeezed to 0.05 V at sf, -40 C, 1.62 V

Seen (design review of the built circuit, C1 and D4): the loop bench at sf, -40 C, 1.62 V gave
a tail Vsd of 0.050 V (0.10 V at ss_cold) and noise rose to 131 uVrms.

Cause: headroom, not the cascode bias. The operating-point read at the case gave the tail at
1.570 V on a 1.62 V supply: the input common mode (0.84 V, VEB1 at -40 C) plus the pair's Vsg
of 0.73 V, 0.05 V more than at ss_cold: the slowest lvt pfet of all the crossings.
The pair itself had 0.34 V of Vsd, so the tail-referenced cascode bias alone would not move it.

Fix: the pair's W/L from 48 to 96 a side: 8 fingers of W = 60 um at L = 5 um (ip/vintor_pair.sp),
which lowers its Vsg and doubles its gate area (offset sigma about 0.31 mV, from 0.45). Tail Vsd
0.083 V at the case and 0.139 V at ss_cold (loop bench). Tried on the way: W/L 72 (45/5): 0.071
V; W/L 192 (60/2.5): 0.110 V, but the gain at ff_hot fell to 70 dB (shorter L, lower output
resistance of the pair) and at fs, 125 C the lower tail shortens the stage-1 stack. Noise at the
case is now 126 uVrms: the tail was not its cause (see docs/crossings.md).
