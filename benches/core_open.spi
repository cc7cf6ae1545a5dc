* The top level wired flat as in ip/vintor_bgr.sp (same instances, same estimated wire loads),
* for the benches that must see inside it: a zero-volt ammeter on each output of the start-up
* (vka into node a, vkv into vout, vkp into pbias) and a break at the amplifier's output for
* double injection (vinj in series, iinj into vout; both 0 V / 0 A, so DC and transient are
* those of the top level). tests/test_benches.py checks that this stays equal to the top level.
xpnp  a e2 vss vintor_pnp
xres  vout a b e2 s0 s1 s2 s3 s4 vss vintor_res
xea   vdd vss a b vea pbias vintor_ea
xbias vdd vss vout pbias vintor_bias
xsu   vdd vss kv ka kp vintor_startup
xsw   vdd vss vout s0 s1 s2 s3 s4 t4 t3 t2 t1 t0 vintor_trimsw
cwvout vout vss 150f
cwa    a    vss 30f
cwb    b    vss 30f
cwpb   pbias vss 80f
* probes (bench only)
vinj  vea vout dc 0 ac 0
iinj  0 vout dc 0 ac 0
vkv   kv vout 0
vka   ka a 0
vkp   kp pbias 0
