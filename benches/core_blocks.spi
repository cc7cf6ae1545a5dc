* The top level wired flat as in ip/vintor_bgr.sp (same instances, same estimated wire loads)
* but for the start-up, which benches/core_startup.spi adds, for the benches that must see
* inside it: a break at the amplifier's output for double injection (vinj in series, iinj into
* vout; both 0 V / 0 A, so DC and transient are those of the top level). With
* core_startup.spi it is the whole top level (tests/test_benches.py checks that); alone it is the
* circuit without its start-up, for the hold-level bench. Zero-volt ammeters on the two emitter
* nets (vq1 into Q1 at a, vq2 into Q2 at e2) give the leg currents I1 and I2 (the model bench).
xpnp  qa qe2 vss vintor_pnp
xres  vout a b e2 s0 s1 s2 s3 s4 vss vintor_res
xea   vdd vss a b vea pbias sm stv vintor_ea
xbias vdd vss vout pbias vintor_bias
xsw   vdd vss vout s0 s1 s2 s3 s4 t4 t3 t2 t1 t0 vintor_trimsw
cwvout vout vss 150f
cwa    a    vss 30f
cwb    b    vss 30f
cwpb   pbias vss 80f
* probes (bench only)
vinj  vea vout dc 0 ac 0
iinj  0 vout dc 0 ac 0
vq1   a qa 0
vq2   e2 qe2 0
