"""nominal: command bench that finds the design's nominal Vout, the typical Vout at 27 C and
1.8 V at the trim code of least box TC (architecture, Budgets; design review, R8).

At each code from 10 to 22 it sweeps -40 to 125 C in 5 C steps at 1.8 V and takes the box TC
(normalised to that code's own 27 C Vout); prints `least_tc_code`, `least_tc_ppm` and
`vout_27c_v`, the value that ip/vintor_nominal.spi must hold. Run at the typical corner with no
mismatch (`make nominal`). Exits non-zero when a simulation fails or when the least-TC code
sits at either end of the codes swept.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.bench import SWEEP_TEMPS, BenchEnv, Fixture, emit, run_main  # noqa: E402
from vintor.errors import SimError  # noqa: E402
from vintor.measure import boxtc  # noqa: E402

CODES = tuple(range(10, 23))
VDD = 1.8
T_NOMINAL = 27.0


def main():
    env = BenchEnv.from_environ()
    fixture = Fixture(env, f"nominal {env.label}")
    table = {}
    for code in CODES:
        v27 = fixture.working_op(VDD, code, T_NOMINAL)
        vouts = fixture.vout_over_temperature(VDD, code)
        table[code] = (boxtc(SWEEP_TEMPS, vouts, v27), v27)
        print(f"nominal: code {code}: box TC {table[code][0]:.2f} ppm/C, "
              f"Vout(27 C) {v27:.5f} V", file=sys.stderr)
    best = min(table, key=lambda c: table[c][0])
    if best in (CODES[0], CODES[-1]):
        raise SimError(f"least box TC at code {best}, an end of the codes swept")
    emit("least_tc_code", best)
    emit("least_tc_ppm", table[best][0])
    emit("vout_27c_v", table[best][1])


if __name__ == "__main__":
    run_main(main)
