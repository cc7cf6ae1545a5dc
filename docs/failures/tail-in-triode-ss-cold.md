# Amplifier tail in triode at ss_cold

Seen: with the input pair at L = 10 um (W 15 um a finger), the loop bench at ss_cold printed a
tail Vsd of 32 mV: the tail was in triode.

Cause: at L = 10 um and 5.5 uA a side the pair is in moderate inversion; with |Vth| about 0.68 V
at ss, -40 C its Vsg reached 0.75 V on a common mode of 0.84 V, which left 0.03 V of a 1.62 V
supply to the tail.

Fix: back to L = 5 um, W = 30 um a finger (W/L = 48, weak inversion, same 1200 um^2 a side);
the tail now has 97 mV at ss_cold, the plan's budget of about 0.1 V. Stage-1 gain comes from
the cascodes, not from the pair's L.
