* psrr: PSRR at DC (AC at 1 Hz) of the whole circuit at trim code {code}, the supply fed through
* its 10 ohm. First the operating point: vout 1.10 to 1.34 V, both legs on and |a - b| under
* 10 mV (the loop in control), else no figure.
* Prints tail_vsd_v and isink_ua (the operating point), then psrr_db.
.include ip/vintor_ea.sp
.include ip/vintor_bgr.sp
.include benches/fixture.spi
.param tramp=1e-6
.param code=16
.param cload=10p
vsup sup 0 dc {vdd} ac 1
xdut vdd vss vout t4 t3 t2 t1 t0 vintor_bgr
.nodeset v(vout)=1.22 v(xdut.pbias)={vdd-1.1} v(xdut.a)=0.84 v(xdut.b)=0.84
.control
set num_threads=1
op
let ok = 0
let ok = (v(vout) gt 1.10) and (v(vout) lt 1.34) and (v(vout) - v(xdut.a) gt 0.2) and (v(vout) - v(xdut.b) gt 0.2) and (abs(v(xdut.a) - v(xdut.b)) lt 0.01)
let tail_vsd = v(vdd) - v(xdut.xea.tail)
let isink = @m.xdut.xea.xm5.msky130_fd_pr__nfet_01v8[id]*1e6
echo "vout_op_v = $&v(vout)"
echo "tail_vsd_v = $&tail_vsd"
echo "isink_ua = $&isink"
if ok eq 0
  echo "psrr: dead operating point, no figure"
  quit 1
end
ac lin 1 1 1
let psrr = -db(v(vout)/v(sup))
let psrr_r = real(psrr)
echo "psrr_db = $&psrr_r"
.endc
.end
