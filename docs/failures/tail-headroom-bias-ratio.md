# The tail's Vsd at 0.077 V at the sf cold crossing after the bias mirror was cascoded

Seen: with the bias cell's mirror cascoded (ip/vintor_bias.sp) and its ratio set so that the
tail carried its old 10.7 uA at tt, the loop bench at sf_cold_low gave the tail a Vsd of
0.077 V, under the project's row tail_vsd (at least 0.08 V; 0.083 V on the branch's base). The
noise at tt and at sf, 125 C, 1.62 V was within 0.3 uVrms of the base.

Cause: the old mirror's output sat at pbias, so its output conductance made it give more where
pbias sits high (tt, hot, high supply) than at sf, -40 C, 1.62 V, where pbias is 0.46 V. The
cascoded mirror gives one ratio everywhere, so with the currents of tt kept, the tail carried
9.5 uA at the case against 8.4 uA on the base (operating point of the loop deck), and the pair's
Vsg took 6 mV more of the tail's headroom.

Fix: the mirror at 9.4:10, which brings the case back to 0.081 V, and the stage-2 source at
640 um (from 600) to give the sink its current back (16.5 uA at ss_hot, code 16; 15.8 uA on the
base). Noise 75.6 uVrms at tt (75.3 on the base) and 101.1 uVrms at sf, 125 C, 1.62 V (100.8),
supply current 48.3 uA at tt (48.1). A lower ratio buys headroom at the case at the cost of
noise: at 9.1:10, with an earlier state of the stage-2 cascode's gate, the tail had 0.082 V but
the noise at sf, 125 C, 1.62 V was 1.2 uVrms over the base.

Why the ratio sits under 1: the stage-2 source's cascode gate (ip/vintor_ea.sp) takes 0.23 uA
more through the pbias diode (2.04 uA there at tt, 1.81 uA from xmnm; operating point, commit
f1b3f9b), and the tail must carry no more than the plain mirror gave it at the sf cold
crossing, where its Vsd is the plan's 0.08 V (loop bench: 0.081 V at 9.4:10, 0.077 V at
10.3:10). The bias cell's supply-rejection repair that cascoded the mirror:
docs/failures/bias-cell-supply-path.md.
