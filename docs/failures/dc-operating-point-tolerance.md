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

Fix: the DC fixture (vintor/bench.py, DC_TOLERANCES) and the model's block benches for the
pnp, the resistor row and the switches solve every operating point at reltol 1e-5 and vntol
1 nV. At reltol 1e-6 the first point of the tc sweep at ss_cold (-40 C, 1.62 V) failed by every
method (Newton, gmin and source stepping, the transient fallback); at 1e-5 the sweeps of tt,
ss_cold and ff_hot are smooth, and tc_corner at ss_cold reads 21.34 ppm/C where the default
tolerance gave 21.63. The amplifier's servo bench stays at ngspice's own tolerance: at tighter
ones its operating point failed at ss_cold, -40 C, by every method, at servo gains of 30 and
100 and reltol 1e-4 to 1e-6 (and at 1000 at tt, 15 C, reltol 1e-6); its figure, the input that
holds the output, is a microvolt-sized node that vntol already holds: at tt its Vin at the
default tolerance and at 1 ppm agree within 0.05 uV at every temperature. The servo runs at a
gain of 100, and the model takes the output it reached.
Read in: the model bench's `vout_t:` lines at tt, and the tc bench's sweep on a copy.
