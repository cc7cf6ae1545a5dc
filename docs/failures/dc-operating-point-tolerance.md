# Vout(T) steps from the operating point's tolerance, not from the circuit

Seen: the model bench's first run at tt put the model 0.36 mV from the circuit at worst, all of
it at -40 to 0 C, where the circuit's Vout(T) of the tc bench stepped by 0.1 to 0.3 mV between
neighbouring 5 C points (1.22620 V at -15 C, 1.22618 V at -10 C, 1.22691 V at both 0 and 5 C)
while the model's curve was smooth. The trim transfer at 27 C matched within 0.03 mV.

Cause: ngspice's default relative tolerance (reltol 1e-3, vntol 1 uV). An operating point of
this loop, whose gain is some 80 dB and whose nodes move slowly with the iteration, may stop
anywhere within that tolerance: up to 0.3 mV of Vout. The same sweep on a copy with reltol 1e-6
and vntol 1 nV was smooth (1.22586 V at -15 C, 1.22617 V at -10 C, 1.22670 V at 0 C); the box
TC of that corner did not move (19.27 ppm/C, set by the ends).

Fix: the DC fixture (vintor/bench.py, DC_TOLERANCES) and the model's block benches solve every
operating point at reltol 1e-6 and vntol 1 nV. At that tolerance the amplifier's servo at a
gain of 1000 left Newton's method no room at 15 C (the transient fallback failed); the servo now
runs at a gain of 100 and the model takes the output it reached. model_match at tt: 0.063 mV.
Read in: the model bench's `vout_t:` lines at tt, and the tc bench's sweep on a copy.
