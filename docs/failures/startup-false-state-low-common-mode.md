# A false DC state with the kick on: the pair cannot steer near 0 V

Seen: with a degenerated mirror in stage 1, the loop bench's operating point at tt came out at
vout = 0.03 V with the start-up's kick fully on (the bench refused it as a dead operating
point). The kick pushed 1.4 uA into node a and 23 uA into vout; the stage-2 sink took 75 uA.

Cause: with the inputs near 0 V the pair's source sits 0.9 V up and its drains are held there by
the cascodes: the pair is in triode and splits the tail evenly whatever a - b is, so the
a-kick's 84 mV did not steer it; stage 1 sat balanced with its output high and the sink on.

Fix (kept): the kick into node a is now a pfet of W 4, L 1 (42 to 120 uA at its peak on a 1 us
ramp), which lifts a far above vout while the legs are off and turns the pair's a side off;
the kick into vout a pfet of W 6, L 1 (63 to 174 uA). A second false state of the same kind,
at ff_hot (vout 0.22 V, sink 330 uA, kick on), went with the sink limiter in vintor_ea (an nfet
diode from vout into the sink's drain, off while vout is low). Off, the kicks leak 1 nA or less
(startup bench, rows startup_off, startup_off_a, startup_off_vp). The startup bench and every
small-signal bench's operating-point check run at every corner.
