# The kit's L = 20 um bins misbehave at the ss corner

Seen: a pfet_01v8 of L = 20 um stopped ngspice at ss ('Fatal: Pclm is not positive'), and an
nfet_01v8 of W 0.42, L 20 um (the start-up's pbias kick, gate at 0.3 V) carried 219 uA in an
operating point at ss_hot, which parked the whole circuit in a false state with vout at 1.55 V.

Cause: parameters of the longest bins of the kit's models at the ss corner.

Fix: no device of the IP is longer than 8 um; the bleed and the kicks use L = 8 um or less.
