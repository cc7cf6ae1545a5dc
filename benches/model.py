"""model: command bench. The model's block benches and the whole circuit at one corner (one
ngspice session, vintor/blocks.py), then the model (vintor/model.py) on the block data alone.

Writes the block data to blocks.json in SIGNOFF_DIR. Prints `vout_err_mv`, the largest
|model - circuit| of Vout over -40 to 125 C at the circuit's trimmed code and the corner's
supply (row model_match), and `trim_err_mv`, the largest |model - circuit| over the 32 codes at
27 C and 1.8 V, then the budget's terms (`<term>_mv` at 27 C, `<term>_ppm` over the range),
the model's box TC and its output noise vn_uvrms (no rows). On stderr, one line a temperature
and a code (`vout_t: temp=T circuit_v=X model_v=Y`, `trim_transfer: code=N circuit_v=X
model_v=Y`) and the leg currents of the model beside the circuit's (`legs: ...`). Exits
non-zero when a simulation fails. Run from the project root with the SIGNOFF_* environment of a
command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.bench import BenchEnv, emit, run_main  # noqa: E402
from vintor.blocks import BlockBenches, write_json  # noqa: E402
from vintor.model import (BlockData, VintorModel, budget, noise_split,  # noqa: E402
                          vout_error_mv)
from vintor.nominal import read_vnom  # noqa: E402
from vintor.trimflow import TRIM_TEMP, TRIM_VDD  # noqa: E402


def main():
    env = BenchEnv.from_environ()
    vnom = read_vnom(env.root / "ip" / "vintor_nominal.spi")
    data, circuit = BlockBenches(env, vnom).run()
    write_json(env.dir / "blocks.json", data)
    write_json(env.dir / "circuit.json", circuit)
    model = VintorModel(BlockData.from_dict(data))
    code = circuit["code"]
    sols = [model.solve(t, code) for t in model.temps]
    for t, sol, vc, i1, i2 in zip(model.temps, sols, circuit["vout"], circuit["i1"],
                                  circuit["i2"]):
        print(f"vout_t: temp={t:g} circuit_v={vc:.6f} model_v={float(sol.vout):.6f}",
              file=sys.stderr)
        print(f"legs: temp={t:g} i1_circuit_ua={i1 * 1e6:.4f} i1_model_ua="
              f"{float(sol.i1) * 1e6:.4f} i2_circuit_ua={i2 * 1e6:.4f} i2_model_ua="
              f"{float(sol.i2) * 1e6:.4f}", file=sys.stderr)
    model_vout = [float(s.vout) for s in sols]
    transfer = circuit["trim_transfer"]["vout"]
    model_transfer = []
    for c, vc in enumerate(transfer):
        vm = float(model.solve(TRIM_TEMP, c, vdd=TRIM_VDD).vout)
        model_transfer.append(vm)
        print(f"trim_transfer: code={c} circuit_v={vc:.6f} model_v={vm:.6f}", file=sys.stderr)
    print(f"model: code {code}, VEB fit residual Q1 {model.q1.residual * 1e6:.2f} uV, "
          f"Q2 {model.q2.residual * 1e6:.2f} uV", file=sys.stderr)
    emit("vout_err_mv", vout_error_mv(model_vout, circuit["vout"]))
    emit("trim_err_mv", vout_error_mv(model_transfer, transfer))
    # the budget's terms at 27 C and over the range, and the model's noise (no rows: `make
    # budget` prints them in full)
    result = budget(model, vnom)
    for key, (mv, ppm) in result["figures"].items():
        emit(f"{key}_mv", mv)
        emit(f"{key}_ppm", ppm)
    emit("tc_model_ppm", result["box_tc"])
    emit("vn_uvrms", noise_split(model)["uvrms"]["total"])


if __name__ == "__main__":
    run_main(main)
