# The push into node a stopped at 0.55 V: vout parked at 0.71 V at ss_cold

Seen: a start-up whose push into node a stopped at one standard nfet gate drop (0.55 V at
ss_cold) parked vout at 0.71 V from 3 to 20 us at ss_cold and settled in 62.9 us (bar 50 us;
startup deck, scratch run, schematic).

Cause: at -40 C the core has its own sign only well above 0.65 V: with vout forced, a - b is
0.56 mV at 0.65 V (under the amplifier's offset), 4.6 mV at 0.70 V and 30 mV only from 0.80 V
(ss_cold, the core with vout forced, scratch run). When vout jumped to 0.7 V, Cc had carried d2
up with it and turned the sink on; with a - b at a few mV stage 1 took 17 us to bring d2 back.

Fix: the push into a is a bounded mirror of the pbias diode's current (4.5 to 8.2 uA, not 57 to
127 uA) and lasts until the kick lets go, which at -40 C is at 0.93 to 1.05 V (hold bench, the
corners and crossings), above the level where the core has its sign. Settling at ss_cold 43.1 us
(startup bench). At 125 C, where the core has 28 mV from 0.40 V, stopping the push with the lvt
sense (0.52 to 0.75 V) was tried: the settling grew by 2.8 us, to 50.0 us at ss_hot and 48.6 us
at ff with high R (startup deck, scratch runs), so the push follows the whole kick.
