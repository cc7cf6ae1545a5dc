"""make mc-long: the model's long yield run (architecture, Model; design review, D3).

At each corner (tt, ss_cold, ff_hot) it draws 10,000 model samples from the block mismatch
sigmas, trims each by the project's bisection (vintor/trim.py) at 27 C and 1.8 V, and counts:

- the trimmed Vout within 6 mV of nominal at 27 C and 1.62, 1.8 and 1.98 V (the supply term is
  the amplifier's Vin against the supply, from the block data);
- the box TC from -40 to 125 C at the corner's supply, at most 60 ppm/C.

It passes when each yield is at least 99.9% at every corner. The record (runs/mc-long/, the
command, the sigmas and the runs they came from, the yields, the worst samples, and the model's
trimmed-TC spread beside the 30 samples of the tc bench at tt) is written pass or fail.

The sigmas come from `signoff sim` of the mismatch rows at each corner (30 samples each):
pnp_match (dVEB of Q2 against Q1: Is mismatch), res_match (R2/R3 and R2/R1: the unit's sigma),
amp_vin (the whole amplifier's input error in the closed loop) at -40, 27 and 125 C, the same
30 samples at each temperature: its offset at 27 C, its drift (the change from -40 to 125 C
over 165 C) and their correlation, so that each model sample's offset moves with temperature as
the circuit's does (design review of the drawn core and the whole circuit, E7); the block data
from the model bench at the corner. `--sigmas FILE` and `--blocks CORNER=FILE` take them from
files instead (tests).
"""

import argparse
import json
import math
import shlex
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .errors import SimError
from .measure import boxtc
from .model import (R1_UNITS, R2A_UNITS, R3_UNITS, Perturbation, T_REF, VintorModel,
                    load_block_data)
from .nominal import read_vnom
from .parse import parse_figures
from .trim import bisect_code
from .trimflow import SUPPLIES, TRIM_VDD

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 10000
SEED = 20261225
MC_RUNS = 30          # mismatch samples of each sigma run
OFFSET_TEMPS = (-40.0, 27.0, 125.0)   # the amplifier's offset samples, each at these three
SIGMA_KEYS = ("dveb_v", "r_unit", "vos_v", "drift_v_per_c")
VOUT_WINDOW = 6e-3    # V, the specification's trimmed-Vout limit
TC_MAX = 60.0         # ppm/C, the specification's box TC on mismatch samples
YIELD_MIN = 0.999

# the resistor row by units (ip/vintor_res.sp): R1 and R3 in series, R2a 59 in series with a
# half unit (2 in parallel) and a quarter unit (4 in parallel), each segment's parts
R2A_SERIES = 59
SEG_PARTS = ((0, 2), (1, 0), (2, 0), (4, 0), (8, 0))  # (series units, parallel units), bit 0..4
# relative variance of R2/R3 and R2/R1 at code 16 for a unit sigma of 1: R2 is 67 series units,
# a half unit of two in parallel and a quarter of four: (67 + 0.25/2 + 0.0625/4) / 67.75^2
R2_REL_VAR = (67 + 0.25 / 2 + 0.0625 / 4) / 67.75 ** 2
R2R3_VAR = R2_REL_VAR + 1 / R3_UNITS
R2R1_VAR = R2_REL_VAR + 1 / R1_UNITS


# ---- the sigmas ----------------------------------------------------------------------------------

def sample_values(folder, corner, name, count=MC_RUNS, at=""):
    """The figure `name` of each mismatch sample folder CORNER[_AT]_sample_N under folder (at:
    the run's `--at` part of the folder name, such as 'temp_-40.0')."""
    values = []
    for n in range(1, count + 1):
        run = Path(folder) / (f"{corner}_{at}_sample_{n}" if at else f"{corner}_sample_{n}")
        found = None
        for log in ("run.log", "post.log", "command.log"):
            path = run / log
            if path.is_file():
                figures = parse_figures(path.read_text())
                if name in figures:
                    found = figures[name]
        if found is None:
            raise SimError(f"{run}: no figure {name}")
        if isinstance(found, list):
            raise SimError(f"{run}: figure {name} printed more than once")
        values.append(float(found))
    return np.array(values)


def run(cmd):
    """Run one `signoff sim` command from the project root and print what it printed. A
    non-zero exit raises, unless every row it judged was measured and the only failures are
    rows missed against their bars: the figures are there, and a missed row is a finding of
    the run that reads them, not a failed simulation."""
    print("+ " + cmd, flush=True)
    result = subprocess.run(cmd, shell=True, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    print(result.stderr, end="", file=sys.stderr, flush=True)
    if result.returncode != 0:
        rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
        missed = [line for line in rows if ", missed" in line.split(":")[0]]
        judged = [line for line in rows if ", met" in line.split(":")[0]] + missed
        if not (missed and len(judged) == len(rows)):
            raise SimError(f"'{cmd}' exited with {result.returncode}")
        print(f"(a row missed its bar: {len(missed)} of {len(rows)}; its figures are read)",
              flush=True)


def run_tool(main, name, fail_code):
    """The command line of a make target: main()'s exit code, or fail_code with the reason on
    stderr when a simulation or a file fails."""
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"{name}: FAILED: {exc}", file=sys.stderr)
        sys.exit(fail_code)


def measure_sigmas(corner):
    """Run the three mismatch rows at the corner and return its sigmas, with their sources."""
    runs = {
        "pnp": ("signoff/vintor_pnp.toml", "pnp_match", "vintor_pnp"),
        "res": ("signoff/vintor_res.toml", "res_match", "vintor_res"),
        "amp": ("signoff/vintor.toml", "amp_vin", "vintor"),
    }
    temps = ",".join(f"{t:g}" for t in OFFSET_TEMPS)
    extra = {"amp": f" --at temp={temps}"}
    folders, source = {}, {}
    for key, (config, bench, name) in runs.items():
        cmd = f"signoff sim {config} {bench} --corner {corner} --samples {MC_RUNS}"
        run(cmd + extra.get(key, ""))
        source[key] = cmd + extra.get(key, "")
        folders[key] = ROOT / f"build/signoff/{name}.sim.{bench}/spec/{bench}"
    dveb = sample_values(folders["pnp"], corner, "dveb_mv") * 1e-3
    r2r3 = sample_values(folders["res"], corner, "r2_r3")
    r2r1 = sample_values(folders["res"], corner, "r2_r1")
    vin = {t: sample_values(folders["amp"], corner, "vin_mv", at=f"temp_{t!r}") * 1e-3
           for t in OFFSET_TEMPS}
    unit = 0.5 * (np.std(r2r3, ddof=1) / np.mean(r2r3) / math.sqrt(R2R3_VAR)
                  + np.std(r2r1, ddof=1) / np.mean(r2r1) / math.sqrt(R2R1_VAR))
    return {"dveb_v": float(np.std(dveb, ddof=1)), "r_unit": float(unit),
            **offset_sigmas(vin[-40.0], vin[27.0], vin[125.0]), "source": source}


def offset_sigmas(cold, ref, hot):
    """The amplifier's offset at 27 C and its drift ((hot - cold) / 165 C) from the same
    samples at the three temperatures: their sigmas and correlation."""
    drift = (np.asarray(hot) - np.asarray(cold)) / (OFFSET_TEMPS[-1] - OFFSET_TEMPS[0])
    ref = np.asarray(ref)
    corr = 0.0
    if np.std(drift) > 0 and np.std(ref) > 0:
        corr = float(np.corrcoef(ref, drift)[0, 1])
    return {"vos_v": float(np.std(ref, ddof=1)), "drift_v_per_c": float(np.std(drift, ddof=1)),
            "vos_drift_corr": corr}


def block_data_run(corner):
    run(f"signoff sim signoff/vintor.toml model --corner {corner}")
    return ROOT / f"build/signoff/vintor.sim.model/spec/model/{corner}/blocks.json"


def ci_tc_samples():
    """The tc bench's 30 mismatch samples at tt, as CI's tc_mismatch row runs them."""
    run(f"signoff sim signoff/vintor.toml tc --corner tt --samples {MC_RUNS}")
    return sample_values(ROOT / "build/signoff/vintor.sim.tc/spec/tc", "tt", "tc_ppm")


# ---- the draws ---------------------------------------------------------------------------------

def _series(u):
    return np.mean(1 + u, axis=-1)


def _parallel(u):
    return 1 / np.mean(1 / (1 + u), axis=-1)


def draw(sigmas, n, rng):
    """One Perturbation of n samples: every resistor unit drawn alone, dVEB, the offset."""
    s = sigmas["r_unit"]
    units = lambda k: rng.normal(0.0, s, size=(n, k))  # noqa: E731
    r1 = _series(units(R1_UNITS))
    r3 = _series(units(R3_UNITS))
    # R2a = 59 units + a half (2 in parallel) + a quarter (4 in parallel), over 59.75
    r2a = (R2A_SERIES * _series(units(R2A_SERIES)) + 0.5 * _parallel(units(2))
           + 0.25 * _parallel(units(4))) / R2A_UNITS
    seg = np.stack([_series(units(k)) if k else _parallel(units(p)) for k, p in SEG_PARTS],
                   axis=-1)
    # the offset at 27 C and its drift, drawn together with their correlation
    rho = sigmas["vos_drift_corr"]
    z1, z2 = rng.normal(size=(2, n))
    vos = sigmas["vos_v"] * z1
    drift = sigmas["drift_v_per_c"] * (rho * z1 + math.sqrt(max(0.0, 1 - rho * rho)) * z2)
    return Perturbation(dveb1=rng.normal(0.0, sigmas["dveb_v"], size=n), r1=r1, r3=r3,
                        r2a=r2a, seg=seg, vos=vos, vos_drift=drift)


def subset(pert, idx):
    pick = lambda x: np.asarray(x)[idx] if np.ndim(x) else x  # noqa: E731
    return Perturbation(dveb1=pick(pert.dveb1), dveb2=pick(pert.dveb2), r1=pick(pert.r1),
                        r3=pick(pert.r3), r2a=pick(pert.r2a), seg=pick(pert.seg),
                        vos=pick(pert.vos), vos_drift=pick(pert.vos_drift))


def run_corner(model, sigmas, vnom, n, seed):
    """Draw, trim and judge n samples at one corner; returns the corner's record."""
    rng = np.random.default_rng(seed)
    pert = draw(sigmas, n, rng)
    # Vout at 27 C and 1.8 V at every code, then the project's bisection on each sample
    table = np.array([model.solve(T_REF, c, pert, vdd=TRIM_VDD).vout for c in range(32)])
    codes = np.empty(n, dtype=int)
    for k in range(n):
        codes[k] = bisect_code(lambda c, k=k: table[c, k], vnom).code
    err = np.empty((len(SUPPLIES), n))
    tc = np.empty(n)
    for code in np.unique(codes):
        idx = np.nonzero(codes == code)[0]
        sub = subset(pert, idx)
        for m, vdd in enumerate(SUPPLIES):
            err[m, idx] = model.solve(T_REF, int(code), sub, vdd=vdd).vout - vnom
        # Vout [temp, sample] at the corner's supply
        tc[idx] = boxtc(model.temps, model.vout_t(int(code), sub), vnom)
    worst_err = np.max(np.abs(err), axis=0)
    ok_vout = worst_err <= VOUT_WINDOW
    ok_tc = tc <= TC_MAX

    def describe(k):
        return {"sample": int(k), "code": int(codes[k]),
                "vout_err_mv": [float(e * 1e3) for e in err[:, k]],
                "tc_ppm": float(tc[k]), "dveb_mv": float(pert.dveb1[k] * 1e3),
                "vos_mv": float(pert.vos[k] * 1e3),
                "drift_uv_per_c": float(pert.vos_drift[k] * 1e6), "r1": float(pert.r1[k]),
                "r3": float(pert.r3[k]), "r2a": float(pert.r2a[k])}

    return {
        "samples": n, "seed": seed,
        "yield_vout": float(np.mean(ok_vout)), "yield_tc": float(np.mean(ok_tc)),
        "fails_vout": int(np.count_nonzero(~ok_vout)), "fails_tc": int(np.count_nonzero(~ok_tc)),
        "worst_vout": describe(int(np.argmax(worst_err))),
        "worst_tc": describe(int(np.argmax(tc))),
        "tc_mean": float(np.mean(tc)), "tc_sigma": float(np.std(tc, ddof=1)),
        "tc_max": float(np.max(tc)), "tc_p99_9": float(np.percentile(tc, 99.9)),
        "codes": [int(np.min(codes)), int(np.max(codes))],
    }


# ---- the record --------------------------------------------------------------------------------

def write_record(folder, record):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    lines = [
        "# mc-long: the model's long yield run",
        "",
        "Written by vintor/mclong.py (`make mc-long`); do not edit. Source: the model (vintor/"
        "model.py) on each corner's block data, drawn from the mismatch sigmas below.",
        "",
        f"Command: `{record['command']}`  ",
        f"Date (UTC): {record['date']}  ",
        f"Verdict: **{'PASS' if record['pass'] else 'FAIL'}** (each yield at least "
        f"{YIELD_MIN * 100:.1f}%)",
        "",
        "| corner | samples | sigma dVEB, mV | sigma unit R, % | sigma Vos at 27 C, mV | sigma "
        "Vos drift, uV/C (corr. with Vos) | yield Vout +-6 mV at 1.62/1.8/1.98 V | yield TC <= "
        "60 ppm/C | TC mean / sigma / max, ppm/C | worst Vout error, mV | codes |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, c in record["corners"].items():
        s = record["sigmas"][corner]
        w = c["worst_vout"]
        lines.append(
            f"| {corner} | {c['samples']} | {s['dveb_v'] * 1e3:.4f} | {s['r_unit'] * 100:.3f} | "
            f"{s['vos_v'] * 1e3:.3f} | {s['drift_v_per_c'] * 1e6:.3f} "
            f"({s['vos_drift_corr']:+.2f}) | {c['yield_vout'] * 100:.2f}% "
            f"({c['fails_vout']} fail) | "
            f"{c['yield_tc'] * 100:.2f}% ({c['fails_tc']} fail) | {c['tc_mean']:.1f} / "
            f"{c['tc_sigma']:.1f} / {c['tc_max']:.1f} | "
            f"{max(abs(e) for e in w['vout_err_mv']):.2f} (code {w['code']}) | "
            f"{c['codes'][0]}..{c['codes'][1]} |")
    ci = record.get("ci_tc")
    lines += ["", "Trimmed box TC at tt, the model's spread beside the tc bench's 30 samples "
              "(schematic, drawn leaves extracted; the same seeds as CI's tc_mismatch row):", ""]
    if ci:
        lines.append(f"- tc bench, 30 samples: mean {ci['mean']:.1f}, sigma {ci['sigma']:.1f}, "
                     f"max {ci['max']:.1f} ppm/C (`{ci['source']}`)")
    else:
        lines.append("- tc bench samples: not run (sigmas or block data given from files)")
    tt = record["corners"].get("tt")
    if tt:
        lines.append(f"- model, {tt['samples']} samples: mean {tt['tc_mean']:.1f}, sigma "
                     f"{tt['tc_sigma']:.1f}, max {tt['tc_max']:.1f} ppm/C")
    lines += ["", "Worst samples (JSON record beside this file for every field):", ""]
    for corner, c in record["corners"].items():
        for key in ("worst_vout", "worst_tc"):
            w = c[key]
            lines.append(
                f"- {corner}, {key.replace('_', ' ')}: sample {w['sample']}, code {w['code']}, "
                f"Vout error {', '.join(f'{e:+.2f}' for e in w['vout_err_mv'])} mV, TC "
                f"{w['tc_ppm']:.1f} ppm/C; dVEB {w['dveb_mv']:+.3f} mV, Vos {w['vos_mv']:+.3f} "
                f"mV drifting {w['drift_uv_per_c']:+.3f} uV/C, R1 x{w['r1']:.4f}, R3 "
                f"x{w['r3']:.4f}, R2a x{w['r2a']:.4f}")
    lines += ["", "Sources of the sigmas and block data:", ""]
    for corner in record["corners"]:
        for what, src in record["sources"][corner].items():
            lines.append(f"- {corner}, {what}: `{src}`")
    (folder / "record.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m vintor.mclong", description=__doc__.split(
        "\n")[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--record", default=str(ROOT / "runs" / "mc-long"))
    ap.add_argument("--sigmas", help="JSON file {corner: {dveb_v, r_unit, vos_v, "
                                     "drift_v_per_c, vos_drift_corr}}")
    ap.add_argument("--blocks", action="append", default=[],
                    help="CORNER=FILE: block data from a file, not from the model bench")
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if args.samples < 100:
        raise SimError("mc-long: fewer than 100 samples cannot show a yield")
    vnom = read_vnom()
    given_blocks = {}
    for item in args.blocks:
        corner, _, path = item.partition("=")
        if not path:
            raise SimError(f"--blocks {item!r}: expected CORNER=FILE")
        given_blocks[corner] = path
    given_sigmas = None
    if args.sigmas:
        try:
            given_sigmas = json.loads(Path(args.sigmas).read_text())
        except (OSError, json.JSONDecodeError) as exc:
            raise SimError(f"sigmas {args.sigmas}: {exc}") from exc
    record = {"command": " ".join(["python3 -m vintor.mclong"] + [
                  shlex.quote(a) for a in (sys.argv[1:] if argv is None else argv)]),
              "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"),
              "vnom": vnom, "corners": {}, "sigmas": {}, "sources": {}}
    for k, corner in enumerate(corners):
        if given_sigmas is not None:
            if corner not in given_sigmas:
                raise SimError(f"sigmas {args.sigmas}: no corner {corner}")
            sig = given_sigmas[corner]
            for key in SIGMA_KEYS:
                if not isinstance(sig.get(key), (int, float)) or not sig[key] >= 0:
                    raise SimError(f"sigmas {args.sigmas}: {corner}.{key} missing or negative")
            rho = sig.get("vos_drift_corr")
            if not isinstance(rho, (int, float)) or not -1 <= rho <= 1:
                raise SimError(f"sigmas {args.sigmas}: {corner}.vos_drift_corr missing or "
                               "outside -1..1")
            source = {"sigmas": args.sigmas}
        else:
            sig = measure_sigmas(corner)
            source = dict(sig["source"])
        if corner in given_blocks:
            blocks = given_blocks[corner]
            source["block data"] = blocks
        else:
            blocks = block_data_run(corner)
            source["block data"] = f"signoff sim signoff/vintor.toml model --corner {corner}"
        model = VintorModel(load_block_data(blocks))
        if model.data.corner != corner:
            raise SimError(f"block data {blocks} is of corner {model.data.corner}, not {corner}")
        result = run_corner(model, sig, vnom, args.samples, args.seed + k)
        record["corners"][corner] = result
        record["sigmas"][corner] = {k2: sig[k2] for k2 in SIGMA_KEYS + ("vos_drift_corr",)}
        record["sources"][corner] = source
        print(f"mc-long {corner}: yield Vout {result['yield_vout'] * 100:.2f}%, TC "
              f"{result['yield_tc'] * 100:.2f}%, TC max {result['tc_max']:.1f} ppm/C", flush=True)
    if given_sigmas is None and not given_blocks and "tt" in corners:
        ci = ci_tc_samples()
        record["ci_tc"] = {"mean": float(np.mean(ci)), "sigma": float(np.std(ci, ddof=1)),
                           "max": float(np.max(ci)),
                           "source": f"signoff sim signoff/vintor.toml tc --corner tt "
                                     f"--samples {MC_RUNS}"}
    record["pass"] = all(c["yield_vout"] >= YIELD_MIN and c["yield_tc"] >= YIELD_MIN
                         for c in record["corners"].values())
    write_record(args.record, record)
    print(f"mc-long: {'PASS' if record['pass'] else 'FAIL'}; record in {args.record}")
    return 0 if record["pass"] else 1


if __name__ == "__main__":
    run_tool(main, "mc-long", 2)
