# Start-up switches of lvt pfets leak 0.35 uA at ff_hot once released

Seen: the start-up cell alone, released, with vout at 1.117 V, drew 362 nA at ff_hot (0.1 nA at
tt; scratch run, schematic), against a budget for the released start-up of well under 1 uA.

Cause: the switches that turn the kick bias and the second sense's bleed on were lvt pfets (W 2,
L 0.5), chosen so that they stay on with their source below vdd; off at 125 C with fast
transistors they leaked 242 nA and 109 nA into the resistors under them.

Fix: both switches are standard-Vt pfets at the vdd end of their resistors, where their gate
swings the full supply: 12 nA at ff_hot, 0.1 nA at tt, all of it the weak bleeds gated by vout.
