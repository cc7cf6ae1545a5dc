"""make budget CORNER=tt: the model's error budget and noise split at one corner.

Runs, through signoff, the model bench (block data and the whole circuit), the noise deck
(the .noise total of the same corner) and the amplifier's offset samples (amp_vin, 30 samples),
then prints from the model (vintor/model.py):

- each error term in mV at 27 C and its slope in ppm/C over -40 to 125 C, and the model's box
  TC beside the circuit's;
- the output noise from 10 Hz to 100 kHz split as pnp flicker and shot, resistor thermal,
  amplifier white and flicker, beside the noise deck's .noise total;
- the bandwidth lever: the same split with the Miller capacitor at k times the circuit's own
  (architecture, Low noise), so that the split shows a lever before the circuit takes it.

`--config FILE` names the configuration whose corner it is (default signoff/vintor.toml; a
crossing corner is in a configuration of its own). `--blocks FILE --noise-log FILE
--offset-dir DIR` read earlier runs instead of running them.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from .errors import SimError
from .measure import boxtc
from .mclong import MC_RUNS, run, run_tool, sample_values
from .model import VintorModel, budget, load_block_data, noise_split
from .nominal import read_vnom
from .parse import parse_figures

ROOT = Path(__file__).resolve().parents[1]
# the bandwidth lever's steps: the Miller capacitor as a multiple of the circuit's own
CC_LEVER = (0.5, 1, 2, 4, 8)


def noise_total(path):
    try:
        figures = parse_figures(Path(path).read_text(), ["vn_uvrms"])
    except OSError as exc:
        raise SimError(f"noise log {path}: {exc}") from exc
    return float(figures["vn_uvrms"])


def report(model, vnom, circuit_vout, noise_uvrms, offset_sigma, corner):
    d = model.data
    result = budget(model, vnom, offset_sigma=offset_sigma)
    lines = [f"Budget at {corner} (model on the block data of the model bench; code {d.code}, "
             f"{d.vdd} V)", "",
             f"{'term':40s} {'mV at 27 C':>12s} {'ppm/C':>10s}"]
    for name, mv, ppm in result["rows"]:
        lines.append(f"{name:40s} {mv:12.3f} {ppm:10.2f}")
    lines.append(f"{'sum of the terms = model Vout at 27 C, V':40s} "
                 f"{result['sum'][model.index(27)]:12.5f}")
    lines.append("")
    lines.append(f"box TC, model: {result['box_tc']:.2f} ppm/C"
                 + (f"; circuit (the model bench's whole-circuit sweep): "
                    f"{boxtc(d.temps, circuit_vout, vnom):.2f} ppm/C"
                    if circuit_vout is not None else ""))
    r_unit = result["r_unit"]
    j = model.index(27)
    tc1 = np.polyfit(d.temps - 27.0, r_unit / r_unit[j], 2)
    lines.append(f"unit resistor (R3 over its 10 units): {r_unit[j] / 1e3:.4f} kohm at 27 C, "
                 f"TC {tc1[1] * 1e6:.0f} ppm/C and {tc1[0] * 1e6:.2f} ppm/C^2 about 27 C")
    lines.append("(ppm/C of a term: its value at 125 C less that at -40 C, over Vnom and 165 C;"
                 " the offset term is one sigma of G Vos and is trimmed out with the rest at"
                 " 27 C)")
    n = noise_split(model)
    lines += ["", f"Output noise, 10 Hz to 100 kHz, at {n['temp']:g} C (model: each source "
              f"through the core's low-frequency equations and the loop's closed-loop "
              f"response)", ""]
    for name, value in n["uvrms"].items():
        if name != "total":
            lines.append(f"{name:40s} {value:8.1f} uVrms")
    lines.append(f"{'total (in quadrature)':40s} {n['uvrms']['total']:8.1f} uVrms")
    if noise_uvrms is not None:
        lines.append(f"{'.noise total, noise deck, same corner':40s} {noise_uvrms:8.1f} uVrms")
    lines.append(f"(legs I1 {n['i1'] * 1e6:.3f} uA, I2 {n['i2'] * 1e6:.3f} uA; amplifier input "
                 f"noise white {n['amp_white'] * 1e9:.1f} nV/rtHz, flicker corner "
                 f"{n['amp_corner']:.0f} Hz, its gain to vout {n['gain_amp']:.2f}; its open-loop "
                 f"gain {20 * np.log10(n['a0']):.1f} dB, gain-bandwidth {n['fu'] / 1e3:.0f} kHz; "
                 f"the loop's bandwidth beta fu {n['f_loop'] / 1e3:.1f} kHz)")
    lines += ["", "The bandwidth lever (model): the Miller capacitor k times the circuit's own, "
              "all else kept; the loop's bandwidth falls as 1/k and filters the band", ""]
    names = [k for k in n["uvrms"] if k != "total"]
    lines.append(f"{'Cc x k':8s} {'loop, kHz':>10s} " + " ".join(f"{k:>18s}" for k in names)
                 + f" {'total':>8s}")
    for k in CC_LEVER:
        lv = noise_split(model, cc_scale=k)
        lines.append(f"{k:<8g} {lv['f_loop'] / 1e3:10.1f} "
                     + " ".join(f"{lv['uvrms'][name]:18.1f}" for name in names)
                     + f" {lv['uvrms']['total']:8.1f}")
    return "\n".join(lines), result, n


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m vintor.budget")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--config", default="signoff/vintor.toml",
                    help="the configuration whose corner it is (its model, noise and amp_vin "
                         "benches)")
    ap.add_argument("--blocks")
    ap.add_argument("--circuit")
    ap.add_argument("--noise-log")
    ap.add_argument("--offset-dir")
    ap.add_argument("--out", help="also write the budget to this Markdown file")
    args = ap.parse_args(argv)
    corner = args.corner
    config = args.config
    name = Path(config).stem
    vnom = read_vnom()
    sources = []

    def rel(path):
        path = Path(path).resolve()
        return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path

    if args.blocks is None:
        cmd = f"signoff sim {config} model --corner {corner}"
        run(cmd)
        folder = ROOT / f"build/signoff/{name}.sim.model/spec/model/{corner}"
        args.blocks = folder / "blocks.json"
        args.circuit = folder / "circuit.json"
        sources.append(f"block data and the circuit's Vout(T): `{cmd}`")
    else:
        sources.append(f"block data: {rel(args.blocks)}"
                       + (f", the circuit's Vout(T): {rel(args.circuit)}" if args.circuit else ""))
    if args.noise_log is None:
        cmd = f"signoff sim {config} noise --corner {corner}"
        run(cmd)
        args.noise_log = ROOT / f"build/signoff/{name}.sim.noise/spec/noise/{corner}/post.log"
        sources.append(f".noise total: `{cmd}`")
    else:
        sources.append(f".noise total: {rel(args.noise_log)}")
    if args.offset_dir is None:
        cmd = f"signoff sim {config} amp_vin --corner {corner} --samples {MC_RUNS}"
        run(cmd)
        args.offset_dir = ROOT / f"build/signoff/{name}.sim.amp_vin/spec/amp_vin"
        sources.append(f"amplifier offset sigma: `{cmd}`")
    else:
        sources.append(f"amplifier offset sigma: the {MC_RUNS} samples under "
                       f"{rel(args.offset_dir)}")
    model = VintorModel(load_block_data(args.blocks))
    circuit_vout = None
    if args.circuit:
        try:
            circuit_vout = json.loads(Path(args.circuit).read_text())["vout"]
        except (OSError, KeyError, json.JSONDecodeError) as exc:
            raise SimError(f"circuit record {args.circuit}: {exc}") from exc
    vin = sample_values(args.offset_dir, corner, "vin_mv") * 1e-3
    text, _, _ = report(model, vnom, circuit_vout, noise_total(args.noise_log),
                        float(np.std(vin, ddof=1)), corner)
    print(text)
    if args.out:
        Path(args.out).write_text(
            f"# Error budget and noise split at {corner}\n\n"
            f"Written by vintor/budget.py (`make budget CORNER={corner}`, here "
            f"`python3 -m vintor.budget {' '.join(argv if argv is not None else sys.argv[1:])}`);"
            f" do not edit. Source: the model (vintor/model.py) on the model bench's block data "
            f"(drawn leaves extracted, other blocks schematic), beside the circuit's own figures. "
            f"Inputs:\n\n" + "".join(f"- {s}\n" for s in sources)
            + f"\n```\n{text}\n```\n")
    return 0


if __name__ == "__main__":
    run_tool(main, "budget", 1)
