# The start-up let go 30 to 50 mV late through its logic

Seen: with the two senses combined by a gate of standard-Vt devices, the kick let go at up to
1.078 V (ss with low R and C, -40 C, 1.62 V), over the plan's 1.05 V, though each sense node
passed half the supply at 1.035 V or less (the cell alone, vout ramped, scratch runs).

Cause: standard pfets (|Vt| near 1 V here) switch a gate well under half the supply, so each
sense node had to fall to about 0.65 V before the kick let go; the second sense's node falls
slowly (its bleed is a resistor), which took another 30 to 50 mV of vout.

Fix: each sense node drives an inverter with an lvt pfet, which switches near half the supply,
and the two feed a NAND: the kick lets go within a few mV of the later sense (1.046 V at the
highest crossing, hold bench).
