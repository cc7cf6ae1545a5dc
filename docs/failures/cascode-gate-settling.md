# Settling 59.9 us at tt: the stage-2 cascode's gate too slow

Seen: with pcas hung from pbias through 1 Mohm and held to vdd by 10 pF, the startup bench at tt
on a 1 us ramp settled in 59.9 us (bar 50, 37.6 us on the branch's base).

Cause: at power-up the capacitor drags pcas up with vdd while the start-up pulls pbias down,
and pcas returns through the resistor with a time constant of 10 us: until then the cascode is
off and the stage-2 source cannot drive vout.

Tried: the capacitor to pbias instead of vdd settles in 29.3 us, but the cascode's gate then
carries pbias's own error against vdd, and the psrr deck at ss_hot, code 31 fell from 45.5 to
38.2 dB at 100 kHz; half to each settles in 50.3 us.

Fix: 4.9 pF to vdd on 0.5 Mohm (2.5 us), with twice the sink current (0.23 uA at tt) to keep
I*R: settling 35.7 us at tt (startup bench). At ss_hot the settling stays over its bar as on the
branch's base (76.7 us against 65.4 us there): vout waits near the start-up's release level
before it climbs, which is the start-up's matter.
