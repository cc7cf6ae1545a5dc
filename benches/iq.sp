* iq: supply current of the whole circuit less the load's, from a transient: power-up from a
* 1 us ramp, then the mean supply current and the mean load current (vout/100 kohm) over
* 80 to 100 us. Prints vout_v and idd_ua (supply current excluding the load); with Vout outside
* 1.10 to 1.34 V the circuit did not start and no idd_ua is printed.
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
* a circuit that did not start draws little current: no figure from it
if (vout_v gt 1.10) and (vout_v lt 1.34)
  echo "idd_ua = $&idd"
else
  echo "iq: Vout ends at $&vout_v V, the circuit did not start; no figure"
  quit 1
end
.endc
.end
