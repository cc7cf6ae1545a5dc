# A false DC state with the kick on: the pair cannot steer near 0 V

Seen: with a degenerated mirror in stage 1, the loop bench's operating point at tt came out at
vout = 0.03 V with the start-up's kick fully on (the bench refused it as a dead operating
point). The kick pushed 1.4 uA into node a and 23 uA into vout; the stage-2 sink took 75 uA.

Cause: with the inputs near 0 V the pair's source sits 0.9 V up and its drains are held there by
the cascodes: the pair is in triode and splits the tail evenly whatever a - b is, so the
a-kick's 84 mV did not steer it; stage 1 sat balanced with its output high and the sink on.

Fix (kept): the kick into node a is now tens of uA (pfet W 4, L 1), which lifts a far above
vout while the legs are off and turns the pair's a side off; the kick into vout is a few
hundred uA (pfet W 6, L 1). Off, both leak nA or less (startup bench: ikick_ua). The
startup bench and every small-signal bench's operating-point check run at every corner.
