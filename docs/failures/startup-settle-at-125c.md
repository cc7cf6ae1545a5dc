# Settling over 50 us at ss_hot after the Miller capacitor went to 60 pF

Seen: with Cc at 60 pF the startup bench's settling on a 1 us ramp was 65.4 us at ss_hot (row
settle, bar 50 us) and 51 to 60 us at four hot crossings (sf and fs at 125 C, 1.62 V; ff with
high R, ss at 1.98 V, both at 125 C), while the other corners stayed at 23 to 41 us (startup
bench, signoff sim, schematic).

Cause: the kick let go where vout passed two lvt gate drops, 0.63 to 0.65 V at 125 C, and
chattered there for about 13 us (the sink, turned on through Cc while stage 1 was starved,
pulled vout back under the level each time the kick stopped). From 0.65 V the loop had 0.57 V to
close at its crossover of 15.5 kHz at ss_hot (a time constant of about 10 us, loop bench), with
the vout-fed bias starved on the way: five time constants and more.

Fix: a second sense, one standard nfet near its zero-TC bias with a kit-resistor bleed, holds
the kick on at 125 C up to 0.91 to 1.04 V (the cold end is still set by the two lvt drops), and
the bleeds switch off with the kick, so it lets go once, cleanly. Settling on a 1 us ramp: 47.2
us at ss_hot, 43.1 us at ss_cold, 33.9 us at tt, 23.6 and 26.6 us at ff_cold and ff_hot, 45.8 us
at the worst crossing (ff with high R, 125 C, 1.98 V; startup bench, signoff sim, schematic).
The plan's 30 to 35 us is out of reach at ss_hot with this loop: from any release at or under
1.05 V the loop still closes 0.17 V or more, three time constants and more. A faster loop there
(Cc or the pair's current) is the lever, not the kick.

Later: the bleeds are no longer switched with the kick (the switched cell latched, and whole-
circuit operating points failed at ss_cold: docs/failures/startup-switched-bleed-operating-point.md);
the settling of the present circuit is in docs/failures/settle-after-pbias-capacitor.md.
