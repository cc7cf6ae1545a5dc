"""Supply paths: each block's share of the supply rejection (architecture, Output at its edges;
design review of the drawn core and the whole circuit, E3; review of the plan for the output's
edges, F3).

The bench (benches/psrr_paths.py) first runs the whole circuit as the psrr deck does: the
supply through its 10 ohm feed, the 10 pF + 100 kohm load, the trim pins from {code}. Then it
runs a copy of the top level whose supply net is cut into paths, each fed from its own ideal
source at the whole circuit's DC supply level:

- every block that the top level feeds from vdd (bias cell, start-up, trim switches' gate
  buffers) takes its own source at its instance;
- inside the amplifier, every device on vdd takes its own source (the stage-2 source xm6, the
  tail xmt and the cascode bias xmcp), and a pfet whose gate sits at pbias gets its gate
  through a bench-only controlled source, pbias + v(own source) - v(bias cell's source), so that
  its own path moves its gate with its source (its Vsg held: what is left is its drain, its
  output conductance and its capacitance to the drain), and the bias cell's path carries what
  pbias does against vdd, into every gate on pbias.

The copy is the same circuit: with every source at the same AC level the controlled sources
are zero and every node sits where the whole circuit has it. By superposition the whole
circuit's v(vout)/v(sup) is then the sum of each path's v(vout)/v(path source) times
v(vdd)/v(sup) of the whole run (the 10 ohm feed's share), and the bench prints both and fails
when they differ.

The netlists are never copied by hand: the copy is rewritten from ip/vintor_ea.sp and
ip/vintor_bgr.sp in the run folder, and the leaf cells are signoff's (SIGNOFF_NETLIST).
"""

import math
import re

from .errors import SimError

# the names that the rewrite looks for in ip/vintor_ea.sp and ip/vintor_bgr.sp
SUPPLY = "vdd"
BIAS_NET = "pbias"
EA_CELL = "vintor_ea"
TOP_CELL = "vintor_bgr"
BIAS_CELL = "vintor_bias"
EA_COPY = "vintor_ea_paths"
TOP_COPY = "vintor_bgr_paths"
REF_PORT = "vdd_ref"  # the amplifier copy's port for the bias cell's source

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)

# elements of the amplifier on vdd that move with another device's path: the capacitors that
# hold the stage-2 cascode's gate pcas to vdd go with the stage-2 source
GROUPS = {"xcq1": "xm6", "xcq2": "xm6",
          # the anti-windup clamp's injector goes with its pull-up
          "xmwi": "xmwp"}

# elements of the amplifier that take pbias for another device's gate, and so see pbias as
# that device's gate sees it: the resistor from pbias to the stage-2 cascode's gate pcas
BIAS_TAPS = {"xrq1": "xm6"}

# short names and words for the paths that the design has now; a path not listed keeps its
# instance path as its name
KNOWN = {
    "xbias": ("bias_cell", "pbias against vdd: the bias cell, into the gates of xm6, xmt, xmcp"),
    "xea.xm6": ("m6_drain", "stage-2 source xm6 and its cascode xm6c, their gates held to xm6's "
                "source: the drain (gds, Cdb, Cgd)"),
    "xea.xmt": ("tail", "tail xmt, its Vsg held"),
    "xea.xmcp": ("cascode_bias", "cascode bias xmcp, its Vsg held"),
    "xsw": ("trim_gates", "trim switches' gate buffers (off gates over wells at vout)"),
    "xea.xmwp": ("anti_windup", "d2's anti-windup clamp: its pull-up xmwp and injector xmwi"),
    "xea.xmrt": ("stage1_sense_copy", "stage 1's current sense: its copy of the tail, xmrt"),
    "xea.xmrf": ("stage1_sense_ref", "stage 1's current sense: its reference, xmrf"),
    "xea.xsbp": ("mode_inverter", "the settling mode's inverter (smb, the n4 switch's gate)"),
    "xsu": ("startup", "start-up"),
}


def _logical_lines(text):
    """The netlist's lines with '+' continuations joined onto their line."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise SimError("a continuation line opens the netlist")
            out[-1] = out[-1] + " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def subckt(text, name):
    """(ports, body lines) of subcircuit `name` in text; exactly one definition."""
    lines = _logical_lines(text)
    starts = [i for i, l in enumerate(lines)
              if l.split()[:2] and l.split()[0].lower() == ".subckt"
              and l.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise SimError(f"subcircuit {name}: {len(starts)} definitions, expected one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].strip().lower().startswith(".ends"):
            break
    else:
        raise SimError(f"subcircuit {name} has no .ends")
    ports = lines[start].split()[2:]
    return ports, lines[start + 1:end]


def element(line):
    """(name, nodes, model, params) of an element line; None for a comment, blank or dot line.

    x lines: nodes up to the model name, which is the token before the first key=value (or the
    last token); m lines: four nodes; r, c, l, v, i: two nodes; e, g: four.
    """
    text = line.split(";")[0].strip()
    if not text or text.startswith("*") or text.startswith("."):
        return None
    tokens = text.split()
    name = tokens[0]
    kind = name[0].lower()
    if kind == "x":
        keyed = [i for i, t in enumerate(tokens) if "=" in t]
        last = keyed[0] if keyed else len(tokens)
        if last < 3:
            raise SimError(f"cannot read the instance line '{line}'")
        return name, tokens[1:last - 1], tokens[last - 1], tokens[last:]
    count = {"m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "b": 2,
             "d": 2, "q": 3}.get(kind)
    if count is None or len(tokens) < count + 1:
        raise SimError(f"cannot read the element line '{line}'")
    return name, tokens[1:count + 1], " ".join(tokens[count + 1:count + 2]), \
        tokens[count + 2:]


def _moved(nodes, port):
    """The nodes with the supply net replaced by port."""
    return [port if n == SUPPLY else n for n in nodes]


def _join(name, nodes, model, params):
    return " ".join([name] + list(nodes) + ([model] if model else []) + list(params))


def split_amplifier(text):
    """The amplifier's copy with every device on vdd fed from a port of its own.

    Returns (netlist text of EA_COPY, ports of the copy, [(path device, port)]). A device takes
    the port of the device that GROUPS names, else its own. A MOS on vdd whose gate is at pbias
    gets its gate through a controlled source (gate = pbias + v(its port) - v(vdd_ref)). No
    element may be left on vdd.
    """
    ports, body = subckt(text, EA_CELL)
    if SUPPLY not in ports or BIAS_NET not in ports:
        raise SimError(f"{EA_CELL}: ports {ports} lack {SUPPLY} or {BIAS_NET}")
    out, devices = [], []
    gated = set()
    for line in body:
        parsed = element(line)
        if parsed is not None and parsed[0] in BIAS_TAPS:
            name, nodes, model, params = parsed
            if BIAS_NET not in nodes or SUPPLY in nodes:
                raise SimError(f"{EA_CELL}: {name} should hang from {BIAS_NET}: '{line}'")
            gated.add(BIAS_TAPS[name])
            gate = f"pg_{BIAS_TAPS[name]}"
            out.append(_join(name, [gate if n == BIAS_NET else n for n in nodes], model, params))
            continue
        if parsed is None or SUPPLY not in parsed[1]:
            out.append(line)
            continue
        name, nodes, model, params = parsed
        if _holds_bias(name, nodes, model):
            # a capacitor or resistor between pbias and vdd holds pbias to the bias cell's
            # supply: it moves with the bias cell's path
            out.append(_join(name, _moved(nodes, REF_PORT), model, params))
            continue
        path = GROUPS.get(name, name)
        port = f"{SUPPLY}_{path}"
        new = _moved(nodes, port)
        if MOS_MODEL.match(model) or name[0].lower() == "m":
            gate = nodes[1]
            if gate == BIAS_NET and SUPPLY in (nodes[2], nodes[3]):
                new[1] = f"pg_{name}"
                out.append(f"* bench copy: {name}'s gate at pbias + v({port}) - v({REF_PORT})")
                out.append(f"e_{name} pg_{name} {BIAS_NET} {port} {REF_PORT} 1")
        out.append(_join(name, new, model, params))
        if (path, port) not in devices:
            devices.append((path, port))
    if not devices:
        raise SimError(f"{EA_CELL}: no device on {SUPPLY}")
    followed = {line.split()[0][len("e_"):] for line in out if line.startswith("e_")}
    if not gated <= followed:
        raise SimError(f"{EA_CELL}: {sorted(gated - followed)} should be on {SUPPLY} with the "
                       f"gate at {BIAS_NET}, as the elements that hang from it assume")
    for line in out:
        parsed = element(line)
        if parsed is not None and SUPPLY in parsed[1]:
            raise SimError(f"{EA_CELL}: '{line}' is still on {SUPPLY}")
    new_ports = [p for p in ports if p != SUPPLY] + [REF_PORT] + [d[1] for d in devices]
    lines = [f".subckt {EA_COPY} " + " ".join(new_ports)] + out + [f".ends {EA_COPY}"]
    return "\n".join(lines) + "\n", new_ports, devices


def split_top(top_text, ea_text):
    """The top level's copy with its supply cut into paths.

    Returns (netlist text of both copies, ports of TOP_COPY, [(path, port, short, words)],
    the amplifier's split devices): the ports are the top level's own without vdd, then one a
    path. Each instance on vdd takes its own port; the amplifier's instance takes one for each
    of its devices on vdd, and its vdd_ref is the bias cell's port.
    """
    ea_copy, ea_ports, ea_devices = split_amplifier(ea_text)
    ea_own_ports = subckt(ea_text, EA_CELL)[0]
    ports, body = subckt(top_text, TOP_CELL)
    if SUPPLY not in ports:
        raise SimError(f"{TOP_CELL}: no port {SUPPLY}")
    parsed_body = [(line, element(line)) for line in body]
    on_supply = [p for _, p in parsed_body if p is not None and SUPPLY in p[1]]
    bias = [p for p in on_supply if p[2].lower() == BIAS_CELL]
    amps = [p for p in on_supply if p[2].lower() == EA_CELL]
    if len(bias) != 1 or len(amps) != 1:
        raise SimError(f"{TOP_CELL}: {len(bias)} instances of {BIAS_CELL} and {len(amps)} of "
                       f"{EA_CELL} on {SUPPLY}, expected one each")
    bias_port = f"{SUPPLY}_{bias[0][0]}"
    paths, out = [], []
    for line, parsed in parsed_body:
        if parsed is None or SUPPLY not in parsed[1]:
            out.append(line)
            continue
        name, nodes, model, params = parsed
        if _holds_bias(name, nodes, model):
            out.append(_join(name, _moved(nodes, bias_port), model, params))
            continue
        if model.lower() == EA_CELL:
            if len(nodes) != len(ea_own_ports):
                raise SimError(f"{TOP_CELL}: '{line}' has {len(nodes)} nodes, {EA_CELL} "
                               f"{len(ea_own_ports)} ports")
            inner = dict(zip(ea_own_ports, nodes))
            conn = []
            for p in ea_ports:
                if p == REF_PORT:
                    conn.append(bias_port)
                elif p in inner:
                    conn.append(inner[p])
                else:
                    dev = p[len(SUPPLY) + 1:]
                    top_port = f"{SUPPLY}_{name}_{dev}"
                    conn.append(top_port)
                    paths.append(_path(f"{name}.{dev}", top_port))
            out.append(_join(name, conn, EA_COPY, params))
        else:
            port = f"{SUPPLY}_{name}"
            out.append(_join(name, _moved(nodes, port), model, params))
            paths.append(_path(name, port))
    new_ports = [p for p in ports if p != SUPPLY] + [p[1] for p in paths]
    lines = [f".subckt {TOP_COPY} " + " ".join(new_ports)] + out + [f".ends {TOP_COPY}"]
    return ea_copy + "\n" + "\n".join(lines) + "\n", new_ports, paths, ea_devices


def _holds_bias(name, nodes, model):
    """A capacitor or resistor (of the kit or ideal) between vdd and pbias; a kit resistor's
    third node is its body."""
    if MOS_MODEL.match(model) or name[0].lower() not in "xcr":
        return False
    ends = nodes[:2] if "res_" in model.lower() else nodes
    return sorted(ends) == sorted([SUPPLY, BIAS_NET])


def _path(path, port):
    short, words = KNOWN.get(path, (re.sub(r"[^a-z0-9]+", "_", path.lower()), path))
    return (path, port, short, words)


def psrr_db(h):
    """PSRR in dB of a complex transfer v(vout)/v(supply)."""
    mag = abs(h)
    if not (mag > 0 and math.isfinite(mag)):
        raise SimError(f"transfer magnitude {mag!r}")
    return -20.0 * math.log10(mag)
