"""Writes the model's test inputs blocks_tt.json and circuit_tt.json beside this file from a
model bench run folder (its blocks.json and circuit.json), every number rounded to 10 digits,
with a `made_by` line that names the run. Usage:

    python3 tests/cases/model/copy_run.py RUN_FOLDER "the run, in words"
"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def rounded(x):
    if isinstance(x, float):
        return float(f"{x:.10g}")
    if isinstance(x, list):
        return [rounded(v) for v in x]
    if isinstance(x, dict):
        return {k: rounded(v) for k, v in x.items()}
    return x


def main(folder, run):
    for name, out in (("blocks.json", "blocks_tt.json"), ("circuit.json", "circuit_tt.json")):
        data = json.loads((Path(folder) / name).read_text())
        made = {"made_by": f"benches/model.py in {run}, its {name} with values rounded to 10 "
                           f"digits, copied by tests/cases/model/copy_run.py; a test input"}
        (HERE / out).write_text(json.dumps({**made, **rounded(data)}, separators=(",", ":")) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
