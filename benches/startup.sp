* startup: the whole circuit powers up from a {tramp} supply ramp through 10 ohm into
* 10 pF + 100 kohm, from all nodes at 0 V, at trim code {code} (the pins follow the supply's
* ramp, benches/fixture.spi). Prints vout_v (Vout at the end of the run), v_release_v (Vout
* when the kick lets go: the start-up's kick-on node k falls, for the last time, through half
* the present supply, v(vdd)/2 as it ramps, not half the final one), ikick_ua (once started:
* |I| into vout + |I| into a + |I| into pbias from the start-up, averaged over the last 20 us),
* its parts ikick_a_ua (into a) and ikick_vp_ua (into vout and pbias) and, through
* benches/startup_post.py, t_settle_us and vout_peak_mv (the peak of Vout over the whole run
* less its final value).
.include ip/vintor_ea.sp
.include benches/core_blocks.spi
.include benches/core_startup.spi
.include benches/fixture.spi
.param tramp=1e-6
.param code=16
.param cload=10p
vsup sup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* half the present supply, for the release measure (bench only)
evh vh 0 vdd 0 0.5
.csparam tend = {tramp + 150e-6}
.csparam tavg = {tramp + 130e-6}
.control
set num_threads=1
option method=gear
tran 0.05u $&tend 0 0.2u uic
let tlast = tend - 0.1e-6
meas tran vout_v find v(vout) at=$&tlast
meas tran ikv avg i(vkv) from=$&tavg to=$&tlast
meas tran ika avg i(vka) from=$&tavg to=$&tlast
meas tran ikp avg i(vkp) from=$&tavg to=$&tlast
let ikick = (abs(ikv) + abs(ika) + abs(ikp))*1e6
echo "ikick_ua = $&ikick"
let ikick_a = abs(ika)*1e6
let ikick_vp = (abs(ikv) + abs(ikp))*1e6
echo "ikick_a_ua = $&ikick_a"
echo "ikick_vp_ua = $&ikick_vp"
meas tran v_release_v find v(vout) when v(xsu.k)=v(vh) fall=last
wrdata startup.txt v(vout) v(vdd) v(sm)
.endc
.end
