"""tc: command bench. Trims Vout to nominal at 27 C and 1.8 V, then sweeps the temperature from
-40 to 125 C in 5 C steps at the corner's supply, at the chosen code.

Prints `tc_ppm = x` (box method against the nominal Vout), and `vout_min_v`, `vout_max_v` over
the sweep. Every point of the sweep must be the working operating point. Exits non-zero when a
simulation fails. Run from the project root with the SIGNOFF_* environment of a command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.bench import SWEEP_TEMPS, BenchEnv, Fixture, emit, run_main  # noqa: E402
from vintor.measure import boxtc  # noqa: E402
from vintor.nominal import read_vnom  # noqa: E402
from vintor.trimflow import trim_at_nominal  # noqa: E402


def main():
    env = BenchEnv.from_environ()
    vnom = read_vnom(env.root / "ip" / "vintor_nominal.spi")
    fixture = Fixture(env, f"tc {env.label}")
    result = trim_at_nominal(fixture, vnom)
    vouts = fixture.vout_over_temperature(env.vdd, result.code)
    rows = " ".join(f"{t}:{v:.5f}" for t, v in zip(SWEEP_TEMPS, vouts))
    print(f"tc: code {result.code}, vout(T) {rows}", file=sys.stderr)
    emit("tc_ppm", boxtc(SWEEP_TEMPS, vouts, vnom))
    emit("vout_min_v", min(vouts))
    emit("vout_max_v", max(vouts))


if __name__ == "__main__":
    run_main(main)
