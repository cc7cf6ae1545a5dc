"""startup post script: settling time and overshoot of Vout at power-up.

Reads startup.txt in SIGNOFF_DIR, written by the startup deck as `wrdata startup.txt v(vout)
v(vdd)` (columns: time vout time vdd), and the ramp time from SIGNOFF_TRAMP (or the last
`.param tramp=` of run.sp). Prints `t_settle_us = x`: the time from the end of the ramp until
Vout stays within 0.5% of its final value; and `vout_peak_mv = x`: the peak of Vout over the
whole record, ramp included, less its final value (the last sample), in mV (0 when Vout never
passes its final value). Exits non-zero when the file is missing or garbled, or when Vout does
not settle inside the record. When Vout ends outside the working range 1.10..1.34 V the
circuit did not start and has neither figure: the script says so on stderr and prints none, so
the settle and vout_peak rows fail as not measured, while the deck's own vout_v carries the
miss to the function rows (a run that errors would hide it).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.bench import VOUT_MAX, VOUT_MIN, emit, run_main  # noqa: E402
from vintor.measure import peak_over_final, settling_time  # noqa: E402
from vintor.parse import read_wrdata  # noqa: E402
from vintor.post import deck_param, run_dir  # noqa: E402

TOL_REL = 0.005


def main():
    rundir = run_dir()
    tramp = deck_param("tramp", rundir)
    t, (vout, vdd) = read_wrdata(rundir / "startup.txt", 2)
    final = vout[-1]
    if not VOUT_MIN <= final <= VOUT_MAX:
        print(f"startup_post: Vout ends at {final:.4f} V, outside {VOUT_MIN}..{VOUT_MAX} V: "
              "the circuit did not start; no t_settle_us, no vout_peak_mv", file=sys.stderr)
        return
    emit("t_settle_us", settling_time(t, vout, tramp, TOL_REL) * 1e6)
    emit("vout_peak_mv", peak_over_final(t, vout) * 1e3)


if __name__ == "__main__":
    run_main(main)
