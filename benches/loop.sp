* loop: loop gain of the whole circuit by double injection (Middlebrook) at vout, the break
* between the amplifier's output and the vout net, with {cload} of load (benches/core_blocks.spi).
* First the operating point: vout 1.10 to 1.34 V, both legs on and |a - b| under 10 mV (the
* loop in control), else no figure is printed. Prints tail_vsd_v and isink_ua (the operating
* point) and pair_vsd_v (the smaller Vsd of the pair's two sides), then pm_deg, gm_db (the gain
* margin: minus the loop gain where its phase passes -180 deg), beta_ratio
* (v(b)/v(a) for a small signal at vout at 1 mHz: negative over positive feedback), t0_db (the
* loop gain at 1 mHz) and a0_db (the amplifier's gain with its real load: t0 over beta- -
* beta+). The voltage injection alone reads about 20 dB higher: the stage-2 output resistance
* is about ten times the load's, which only the current injection sees.
* The loop gain's magnitude (dB) and phase (deg) go to loop.txt for the datasheet.
* {mode}: 0 the low-noise loop (default), 1 the settling mode, forced by a bench source that
* holds the mode line sm at {vdd} through 1 ohm against the start-up's NOR gate (design review
* of the edges and low-noise circuit, G3). bias_vds_v: the smaller Vds of the bias mirror's
* device and its cascode (vintor_bias: nm, and pbias - nm).
.include ip/vintor_ea.sp
.include benches/core_blocks.spi
.include benches/core_startup.spi
.include benches/fixture.spi
.param tramp=1e-6
.param code=16
.param cload=10p
.param mode=0
vsup sup 0 dc {vdd}
* the mode's bench source (bench only)
vmode smf 0 dc {vdd}
rmode smf sm {mode > 0.5 ? 1 : 1e15}
.csparam modev = {mode}
.csparam vhalf = {0.5*vdd}
.nodeset v(vout)=1.22 v(vea)=1.22 v(pbias)={vdd-1.1} v(a)=0.84 v(b)=0.84 v(sm)=0
.control
set num_threads=1
op
let ok = 0
let ok = (v(vout) gt 1.10) and (v(vout) lt 1.34) and (v(vout) - v(a) gt 0.2) and (v(vout) - v(b) gt 0.2) and (abs(v(a) - v(b)) lt 0.01)
let tail_vsd = v(vdd) - v(xea.tail)
let pair_vsd = min(v(xea.tail) - v(xea.p1), v(xea.tail) - v(xea.p2))
let isink = @m.xea.xm5.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let bias_vds = min(v(xbias.nm), v(pbias) - v(xbias.nm))
echo "vout_op_v = $&v(vout)"
echo "tail_vsd_v = $&tail_vsd"
echo "pair_vsd_v = $&pair_vsd"
echo "bias_vds_v = $&bias_vds"
echo "isink_ua = $&isink"
echo "sm_v = $&v(sm)"
echo "stv_v = $&v(stv)"
if ok eq 0
  echo "loop: dead operating point, no figure"
  quit 1
end
* the mode line must be where the mode asks it: a loop read in the wrong mode gives no figure
let inmode = (v(sm) gt vhalf)
if inmode ne (modev gt 0.5)
  echo "loop: the mode line sm is at $&v(sm) V, not in mode $&modev; no figure"
  quit 1
end
alter vinj acmag = 1
ac dec 20 1m 100meg
let tv = -v(vea)/v(vout)
let ba = v(a)/v(vout)
let bb = v(b)/v(vout)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1m 100meg
let ti = -i(vinj)/(i(vinj) + 1)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(tl)
let ph = 180/pi*cph(tl)
meas ac fc_hz when mag=0 fall=1
meas ac phc find ph when mag=0 fall=1
let pm = phc + 180
echo "pm_deg = $&pm"
* gain margin: the loop gain below 0 dB where its phase first falls through -180 deg (a loop
* whose phase never gets there fails this measure, and the run with it)
meas ac f180_hz when ph=-180 fall=1
meas ac mag180 find mag at=f180_hz
let gm = -mag180
echo "gm_db = $&gm"
let br = real(ac1.bb[0]/ac1.ba[0])
echo "beta_ratio = $&br"
let t0r = real(mag[0])
echo "t0_db = $&t0r"
let a0 = mag[0] - db(ac1.bb[0] - ac1.ba[0])
let a0r = real(a0)
echo "a0_db = $&a0r"
wrdata loop.txt mag ph
.endc
.end
