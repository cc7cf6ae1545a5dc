# Trim switches at twice the planned on-resistance

Seen: the trimsw bench (each switch on, 1 mV across it alone, against a unit resistor of the
core's kind at the same corner) gave Ron of 0.075 to 0.093 of the segment each switch shorts,
worst at ff_hot, against the plan's 0.05.

Cause: the first cut sized the pfet_01v8_lvt switches from a guess of about 3 kohm for W/L = 1
/ 0.35 um at Vsg = 1.2 V; the kit's device is about twice that.

Fix: every switch 2.2 times wider (bit 0 W = 176 um, halved for each bit up; bit 4 12 um), the
same fraction for every bit. Ron is now 0.034 to 0.041 of its segment over the five corners
(project row trimsw_ron). The lower Ron moved the code of least box TC from 16 towards 17 and
raised the step to 5.6 mV; R3 went from 9 to 10 units (step 5.0 mV), R1 and R2a with it, and
three quarters of a unit in R2a put the least box TC back at code 16 (docs/nominal.md).
