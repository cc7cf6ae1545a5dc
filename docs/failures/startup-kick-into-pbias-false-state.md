# A stronger kick into pbias parks Vout at 0.8 V at 125 C

Seen: with the kick's pbias mirror at 5/2 instead of 3/2 (5.7 uA out of pbias at sf, 125 C, 1.98
V) Vout stopped at 0.82 V with the kick on for the whole run; at 6/2 also at ff_hot and at ff
with high R, 125 C (0.73 to 0.76 V; startup deck, scratch runs, schematic).

Cause: about three times the working pbias current sets the tail and the cascode-bias sink
(xmcs, from pbias) as many times higher. At 125 C the pair's inputs sit near 0.5 V and the tail
near 1.05 V; the sink pulls the cascode gate vcp down to 0.09 V, the cascodes' Vsg at that
current lifts the pair's d1-side drain to within 40 mV of the tail, that side falls into triode
and stage 1 stops steering: the sink holds Vout against the capped stage-2 source, and the kick
never lets go.

Fix: the pbias mirror at 3/2 of the kick bias, 2.1 to 3.8 uA at the five corners and 3.2 uA at
sf and fs, 125 C, 1.98 V; the first width that parks (5/2) gives 1.8 times that current. The
kick bias is set by a kit resistor, (vdd - VGS)/R, so that it does not grow with the supply as a
gate driven to vdd would.
