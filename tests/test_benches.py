"""The flat copy of the top level that the startup and loop benches use (benches/core_blocks.spi
with benches/core_startup.spi) holds the same block instances and wire loads as
ip/vintor_bgr.sp, apart from its probes."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROBES = {"vinj", "iinj", "vkv", "vka", "vkp", "vq1", "vq2"}
# the open copy breaks the loop at the amplifier's output (vea) and puts an ammeter on each
# output of the start-up (kv, ka, kp) and on the two emitters (qa, qe2); mapping them back
# gives the top level's nets
RENAME = {"vea": "vout", "kv": "vout", "ka": "a", "kp": "pbias", "qa": "a", "qe2": "e2"}


def elements(path, inside_subckt):
    lines, inside = [], not inside_subckt
    for raw in path.read_text().splitlines():
        line = raw.split("*")[0].strip() if not raw.lstrip().startswith("*") else ""
        if not line:
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside and not low.startswith("."):
            lines.append(line.split())
    return lines


def canonical(tokens, ports):
    name, rest = tokens[0], tokens[1:]
    return " ".join([name] + [ports.get(t, RENAME.get(t, t)) for t in rest])


def test_open_copy_matches_top_level():
    top = elements(ROOT / "ip/vintor_bgr.sp", inside_subckt=True)
    ports = {"trim4": "t4", "trim3": "t3", "trim2": "t2", "trim1": "t1", "trim0": "t0"}
    top_set = sorted(canonical(t, ports) for t in top)
    open_lines = [t for name in ("core_blocks.spi", "core_startup.spi")
                  for t in elements(ROOT / "benches" / name, inside_subckt=False)
                  if t[0] not in PROBES]
    open_set = sorted(canonical(t, {}) for t in open_lines)
    assert top_set == open_set
