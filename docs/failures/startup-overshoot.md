# Vout past its final value at power-up: a kick sized by the supply

Seen: on the last whole run of the first circuit the startup bench's waveforms on a 1 us ramp
peaked at 1.881 V at ff_cold (1.90 V on a mismatch sample) and 1.500 V at tt, against a final
1.2275 V (design review of the drawn core and the whole circuit, E6). With the Miller capacitor
at 60 pF that peak was gone (0 mV at the five corners, 1 us ramp), but the same kick still
pushed 83 to 189 uA into vout and 57 to 127 uA into node a, and pulled the stage-2 source up to
250 uA at ff_cold (startup deck at tt, ss_hot, ff_cold and ff_hot, scratch runs, schematic);
nothing bounded it but the supply.

Cause: every kick device was switched by the supply (a pfet from vdd gated by the inverted
sense, an nfet gated by the sense node), so its current grew with vdd and the fast corners,
about three times from ss at 1.62 V to ff at 1.98 V (review of the plan for the output's edges,
F4). Pulling pbias that hard turned the stage-2 source full on while the pair, its inputs near 0
V or held far apart by the push into a, could not steer.

Fix: no device pushes into vout any more. While the kick is on it sinks a bias current from
pbias (1.5 times a resistor-set kick bias, 2.1 to 3.8 uA), which caps the stage-2 source at 24
times it (73 to 124 uA), and pushes a mirror of the pbias diode's current into node a (4.5 to
8.2 uA); both stop when the kick lets go, below 1.05 V (vintor_startup). Row vout_peak, the peak
of Vout over the transient less its final value, at the five corners and the five crossing
corners, both ramps, codes 0, 16 and 31 (signoff/vintor.toml, signoff/vintor_cross.toml), and
vout_peak_mc on the mismatch samples of startup_mc. On a 1 us ramp the peak is 0 mV at the five
corners and on the cold mismatch samples, 8.2 mV at most at the crossings (sf, 125 C, 1.98 V,
code 0). On a 1 ms ramp it is 51.9 mV at tt, code 16 (47.6 mV with the first circuit), 42.4 mV
at the crossings and 0.33 mV at most on the cold mismatch samples (startup bench, signoff sim,
schematic): there the supply is still below Vout plus the stage-2 source's headroom when the
kick lets go, Vout follows the supply, stage 1 winds its output down to its floor, and the loop
takes about 40 us to wind back once the supply allows it. That part is the amplifier's, not the
kick's; it stays under the 60 mV bar and over the plan's 30 mV target.
