* noise: output noise of the whole circuit from 10 Hz to 100 kHz (.noise, every device's noise
* as the kit models it). First the operating-point check of benches/top_opcheck.spi (no figure
* from a state other than the working one; prints tail_vsd_v and isink_ua), then the spectrum
* (noise.txt, V/sqrt(Hz)) for benches/noise_post.py, which integrates it into vn_uvrms.
.include ip/vintor_ea.sp
.include ip/vintor_bgr.sp
.include benches/fixture.spi
.include benches/top_opcheck.spi
.param tramp=1e-6
.param code=16
.param cload=10p
.control
noise v(vout) vsup dec 20 10 100k
setplot noise1
set wr_singlescale
wrdata noise.txt onoise_spectrum
.endc
.end
