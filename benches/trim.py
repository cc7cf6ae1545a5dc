"""trim: command bench. Trims Vout to nominal at 27 C and 1.8 V, then measures it at 27 C and
1.62, 1.8 and 1.98 V at the chosen code.

Prints `vout_err_mv = x` three times (Vout - nominal in mV at 1.62, 1.8, 1.98 V), then
`code = n`. Exits non-zero when a simulation fails or an operating point is not the working one.
Run from the project root with the SIGNOFF_* environment of a command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.bench import BenchEnv, Fixture, emit, run_main  # noqa: E402
from vintor.nominal import read_vnom  # noqa: E402
from vintor.trimflow import SUPPLIES, TRIM_TEMP, trim_at_nominal  # noqa: E402


def main():
    env = BenchEnv.from_environ()
    vnom = read_vnom(env.root / "ip" / "vintor_nominal.spi")
    fixture = Fixture(env, f"trim {env.label}")
    result = trim_at_nominal(fixture, vnom)
    errors = [(fixture.working_op(vdd, result.code, TRIM_TEMP) - vnom) * 1e3
              for vdd in SUPPLIES]
    for err in errors:
        emit("vout_err_mv", err)
    print(f"code = {result.code}", flush=True)


if __name__ == "__main__":
    run_main(main)
