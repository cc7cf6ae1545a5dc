* The whole circuit for the small-signal benches that hold the top level as xdut (psrr, noise):
* the supply with its AC source, the top level, the starting guess, and the operating-point
* check, run before the bench's own analysis. The working state has vout within 1.10 to 1.34 V,
* both legs on (vout - a and vout - b above 0.2 V) and |a - b| under 10 mV (the loop in
* control); a run that converged anywhere else prints no figure and stops with an error. It
* prints the operating point's vout, the tail's Vsd and the stage-2 sink current.
vsup sup 0 dc {vdd} ac 1
xdut vdd vss vout t4 t3 t2 t1 t0 vintor_bgr
.nodeset v(vout)=1.22 v(xdut.pbias)={vdd-1.1} v(xdut.a)=0.84 v(xdut.b)=0.84 v(xdut.sm)=0
.control
set num_threads=1
op
let ok = 0
let ok = (v(vout) gt 1.10) and (v(vout) lt 1.34) and (v(vout) - v(xdut.a) gt 0.2) and (v(vout) - v(xdut.b) gt 0.2) and (abs(v(xdut.a) - v(xdut.b)) lt 0.01)
let tail_vsd = v(vdd) - v(xdut.xea.tail)
let isink = @m.xdut.xea.xm5.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
echo "vout_op_v = $&v(vout)"
echo "tail_vsd_v = $&tail_vsd"
echo "isink_ua = $&isink"
if ok eq 0
  echo "dead operating point, no figure"
  quit 1
end
.endc
