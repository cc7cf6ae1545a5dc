"""The probes of the benches' flat copy of the top level (benches/core_blocks.spi and
benches/core_startup.spi) are 0 V and 0 A, so that its DC and transient are those of the top
level."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ammeters and the injection source: element -> (node it breaks out, node of the top level)
BREAKS = {"vinj": ("vea", "vout"), "vkv": ("kv", "vout"), "vka": ("ka", "a"),
          "vkp": ("kp", "pbias")}


def elements():
    out = {}
    text = "\n".join((ROOT / "benches" / name).read_text()
                      for name in ("core_blocks.spi", "core_startup.spi"))
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line and not line.startswith(("*", ".")):
            tokens = line.split()
            out[tokens[0]] = tokens
    return out


def source_values(tokens):
    return [float(t) for t in tokens[3:] if t not in ("dc", "ac")]


def test_core_probes_are_zero():
    lines = elements()
    for name, (broken, net) in BREAKS.items():
        tokens = lines[name]
        assert {tokens[1], tokens[2]} == {broken, net}, tokens
        values = source_values(tokens)
        assert values and all(v == 0 for v in values), tokens
    values = source_values(lines["iinj"])
    assert values and all(v == 0 for v in values)
