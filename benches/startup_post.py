"""startup post script: settling, overshoot and the settling mode of Vout at power-up.

Reads startup.txt in SIGNOFF_DIR, written by the startup deck as `wrdata startup.txt v(vout)
v(vdd) v(sm)` (columns: time vout time vdd time sm), and the ramp time from SIGNOFF_TRAMP (or
the last `.param tramp=` of run.sp). Prints
- `t_settle_us`: the time from the end of the ramp until Vout stays within 0.5% of its final
  value (the last sample);
- `vout_peak_mv`: the peak of Vout over the whole record, ramp included, less its final value
  (0 when Vout never passes it);
- `mode_us`: how long the amplifier's settling mode lasted, the last interval in which the
  mode line sm stood above half the present supply, v(vdd)/2;
- `mode_end_us`: when that interval ended, from the start of the supply's ramp;
- `mode_step_mv`: the largest |Vout - final| from the end of the mode to the end of the record,
  which holds the step that the return to the low-noise loop causes.
Exits non-zero when the file is missing or garbled, when Vout does not settle inside the
record, when the mode never started, or when it has not ended inside the record. When Vout ends
outside the working range 1.10..1.34 V the circuit did not start and has none of these figures:
the script says so on stderr and prints none, so their rows fail as not measured, while the
deck's own vout_v carries the miss to the function rows (a run that errors would hide it).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.bench import VOUT_MAX, VOUT_MIN, emit, run_main  # noqa: E402
from vintor.errors import SimError  # noqa: E402
from vintor.measure import (deviation_after, last_interval_above, peak_over_final,  # noqa: E402
                            settling_time)
from vintor.parse import read_wrdata  # noqa: E402
from vintor.post import deck_param, run_dir  # noqa: E402

TOL_REL = 0.005


def main():
    rundir = run_dir()
    tramp = deck_param("tramp", rundir)
    t, (vout, vdd, sm) = read_wrdata(rundir / "startup.txt", 3, layout="pairs")
    final = vout[-1]
    if not VOUT_MIN <= final <= VOUT_MAX:
        print(f"startup_post: Vout ends at {final:.4f} V, outside {VOUT_MIN}..{VOUT_MAX} V: "
              "the circuit did not start; no figure", file=sys.stderr)
        return
    emit("t_settle_us", settling_time(t, vout, tramp, TOL_REL) * 1e6)
    emit("vout_peak_mv", peak_over_final(t, vout) * 1e3)
    start, end = last_interval_above(t, sm, 0.5 * vdd)
    if end is None:
        raise SimError(f"the settling mode, on since {start * 1e6:.2f} us, has not ended by the "
                       f"record's end at {t[-1] * 1e6:.2f} us")
    emit("mode_us", (end - start) * 1e6)
    emit("mode_end_us", end * 1e6)
    emit("mode_step_mv", deviation_after(t, vout, end) * 1e3)


if __name__ == "__main__":
    run_main(main)
