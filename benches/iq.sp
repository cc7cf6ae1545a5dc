* iq: supply current of the whole circuit less the load's, from a transient: power-up from a
* 1 us ramp, then the mean supply current and the mean load current (vout/100 kohm) over
* 80 to 100 us. Prints idd_ua (supply current excluding the load) and vout_v.
.include ip/vintor_ea.sp
.include ip/vintor_bgr.sp
.include benches/fixture.spi
.param tramp=1e-6
.param code=16
.param cload=10p
vsup sup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xdut vdd vss vout t4 t3 t2 t1 t0 vintor_bgr
.control
set num_threads=1
option method=gear
tran 0.05u 100u 0 0.2u uic
meas tran isup avg i(vsup) from=80u to=99.9u
meas tran vout_v avg v(vout) from=80u to=99.9u
let idd = (-isup - vout_v/100e3)*1e6
echo "idd_ua = $&idd"
.endc
.end
