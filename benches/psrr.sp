* psrr: PSRR at DC (AC at 1 Hz) of the whole circuit at trim code {code}, the supply fed through
* its 10 ohm. First the operating-point check of benches/top_opcheck.spi (no figure from a
* state other than the working one; prints tail_vsd_v and isink_ua), then psrr_db. Then the
* curve from 1 Hz to 100 MHz into psrr.txt (dB), for the datasheet (vintor/datasheet.py), and
* from the same sweep psrr_100k_db and psrr_1m_db, the PSRR at 100 kHz and 1 MHz (rows
* psrr_100k and psrr_1m: architecture, Output at its edges). Each path's share of these:
* the psrr_paths bench (benches/psrr_paths.py).
.include ip/vintor_ea.sp
.include ip/vintor_bgr.sp
.include benches/fixture.spi
.include benches/top_opcheck.spi
.param tramp=1e-6
.param code=16
.param cload=10p
.control
ac lin 1 1 1
let psrr = -db(v(vout)/v(sup))
let psrr_r = real(psrr)
echo "psrr_db = $&psrr_r"
ac dec 10 1 100meg
let psrr_f = -db(v(vout)/v(sup))
wrdata psrr.txt psrr_f
* the sweep's own points at 100 kHz and 1 MHz (decade points of the grid)
meas ac psrr_100k_db find psrr_f at=100k
meas ac psrr_1m_db find psrr_f at=1meg
.endc
.end
