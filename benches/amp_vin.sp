* amp_vin: the whole amplifier's input error in the closed loop, v(a) - v(b) at the working
* operating point (27 C, 1.8 V, code 16 unless a row sets them). The amplifier's inputs draw no
* current, so this is its own input error with its real load: the systematic part on the
* nominal run, plus its offset on a mismatch sample (the whole amplifier: pair, mirror,
* cascodes, stage 2). The pnp and resistor mismatch of a sample moves Vout by a few mV, which
* moves this by a few mV over the gain (under a microvolt). The model's long yield run
* (`make mc-long`) takes the amplifier's offset sigma from its samples. Prints vin_mv and
* vout_v; a dead operating point prints no figure.
.include ip/vintor_ea.sp
.include benches/core_blocks.spi
.include benches/core_startup.spi
.include benches/fixture.spi
.param tramp=1e-6
.param code=16
.param cload=10p
vsup sup 0 dc {vdd}
.nodeset v(vout)=1.22 v(vea)=1.22 v(pbias)={vdd-1.1} v(a)=0.84 v(b)=0.84 v(sm)=0
.control
set num_threads=1
op
let ok = (v(vout) gt 1.10) and (v(vout) lt 1.34) and (v(vout) - v(a) gt 0.2) and (abs(v(a) - v(b)) lt 0.01)
if ok eq 0
  echo "amp_vin: dead operating point, no figure"
  quit 1
end
let vin = (v(a) - v(b))*1e3
echo "vin_mv = $&vin"
echo "vout_v = $&v(vout)"
.endc
.end
