"""noise post script: output noise integrated from 10 Hz to 100 kHz.

Reads noise.txt in SIGNOFF_DIR, written by the noise deck as `wrdata noise.txt onoise_spectrum`
(columns: frequency, output noise density in V/sqrt(Hz)), and prints `vn_uvrms = x`. Exits
non-zero when the file is missing or garbled, or when it does not cover 10 Hz to 100 kHz.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.bench import emit, run_main  # noqa: E402
from vintor.measure import integrate_noise  # noqa: E402
from vintor.parse import read_wrdata  # noqa: E402
from vintor.post import run_dir  # noqa: E402

F1 = 10.0
F2 = 100e3


def main():
    freq, (density,) = read_wrdata(run_dir() / "noise.txt", 1)
    emit("vn_uvrms", integrate_noise(freq, density**2, F1, F2) * 1e6)


if __name__ == "__main__":
    run_main(main)
