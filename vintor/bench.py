"""The command-bench side of signoff: environment, the Vintor test fixture, figure output.

signoff runs a command bench from the project root once per corner and mismatch sample, with
SIGNOFF_HEADER (corner models, parameters, seed, temperature, supply), SIGNOFF_NETLIST (the leaf
cells) and SIGNOFF_DIR (the run folder). The bench prints `name = number` lines on stdout and
exits non-zero when a simulation fails.
"""

import math
import os
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

from .errors import SimError
from .ngspice import Session
from .trim import code_bits

# the design's non-leaf parts, included by every deck, and the project's bench fixture
DESIGN_FILES = ("ip/vintor_ea.sp", "ip/vintor_bgr.sp")
FIXTURE_FILE = "benches/fixture.spi"
NOMINAL_CODE = 16
CLOAD = "10p"
# the same starting guess as the decks: at -40 C a and b sit at 0.84 V, and pbias one pfet
# VGS under the supply; the settling mode's line sm low, as the start-up leaves it (without it
# the amplifier bench's operating point failed by every method at ff_hot, 25 C: the mode line
# is the output of a NOR whose timer input hangs on 3.2 Mohm)
NODESET = "v(vout)=1.22 v(xdut.pbias)={vdd-1.1} v(xdut.a)=0.84 v(xdut.b)=0.84 v(xdut.sm)=0"

# the working state: Vout within the trim range and current in the diode legs
VOUT_MIN = 1.10
VOUT_MAX = 1.34
LEG_DROP_MIN = 0.2  # v(vout) - v(xdut.a) across R1
LOOP_ERR_MAX = 0.01  # |v(xdut.a) - v(xdut.b)|: offset-sized when the loop holds

# ngspice's default relative tolerance (1e-3) lets an operating point of this slow, high-gain
# loop stop up to 0.3 mV off in Vout (a Vout(T) sweep showed steps of that size at -30, -15 and
# 0 C that a tighter tolerance removes): the DC benches solve to 10 ppm and 1 nV. At 1 ppm the
# first point of the tc sweep at ss_cold (-40 C, 1.62 V) failed by every method
# (docs/failures/dc-operating-point-tolerance.md).
DC_TOLERANCES = "option reltol = 1e-5 vntol = 1e-9"

# the temperature sweep of the tc and nominal benches: -40 to 125 C, both ends, 5 C steps
SWEEP_TEMPS = tuple(range(-40, 126, 5))


@dataclass(frozen=True)
class BenchEnv:
    root: Path
    header: Path
    netlist: Path
    dir: Path
    corner: str
    process: str
    vdd: float
    temp: float
    seed: int | None  # None on the nominal run (no mismatch sample)

    @classmethod
    def from_environ(cls, environ=None):
        """Read the SIGNOFF_* variables; the project root is the current folder.

        SIGNOFF_SEED is empty on the nominal run and a sample number on a mismatch run.
        """
        env = os.environ if environ is None else environ

        def need(name):
            value = env.get(name)
            if value is None or value.strip() == "":
                raise SimError(f"environment variable {name} is not set")
            return value.strip()

        def number(name):
            raw = need(name)
            try:
                value = float(raw)
            except ValueError as exc:
                raise SimError(f"{name} = {raw!r} is not a number") from exc
            if not math.isfinite(value):
                raise SimError(f"{name} = {raw!r} is not finite")
            return value

        root = Path.cwd().resolve()
        header = Path(need("SIGNOFF_HEADER")).resolve()
        netlist = Path(need("SIGNOFF_NETLIST")).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise SimError(f"{path} not found")
        for rel in DESIGN_FILES + (FIXTURE_FILE,):
            if not (root / rel).is_file():
                raise SimError(f"{root / rel} not found (run from the project root)")
        raw_seed = env.get("SIGNOFF_SEED", "").strip()
        if raw_seed == "":
            seed = None
        elif raw_seed.isdigit():
            seed = int(raw_seed)
        else:
            raise SimError(f"SIGNOFF_SEED = {raw_seed!r} is not an integer")
        return cls(
            root=root,
            header=header,
            netlist=netlist,
            dir=Path(need("SIGNOFF_DIR")).resolve(),
            corner=need("SIGNOFF_CORNER"),
            process=need("SIGNOFF_PROCESS"),
            vdd=number("SIGNOFF_VDD"),
            temp=number("SIGNOFF_TEMP"),
            seed=seed,
        )

    @property
    def label(self):
        """'tt nominal' or 'tt sample 3'."""
        return f"{self.corner} " + ("nominal" if self.seed is None else f"sample {self.seed}")


def fixture_deck(env, title, nodeset=NODESET):
    """The Vintor DC fixture: the project's bench fixture (benches/fixture.spi: supply feed
    through 10 ohm, 100 kohm + {cload} load, trim pins through 1 kohm from {code} at {vdd})
    around the top level, supplied by vsup at {vdd}."""
    lines = [
        f"* {title}",
        f".include {env.header}",
        f".include {env.netlist}",
    ]
    lines += [f".include {env.root / rel}" for rel in DESIGN_FILES + (FIXTURE_FILE,)]
    lines += [
        f".param code={NOMINAL_CODE} tramp=1e-6 cload={CLOAD}",
        "vsup sup 0 dc {vdd}",
        "xdut vdd vss vout t4 t3 t2 t1 t0 vintor_bgr",
        f".nodeset {nodeset}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def working_state(vout, a, b, where, loop=True):
    """Raise unless (vout, a, b) is the working state: vout in the trim range, current in the
    legs, and (loop) a and b together as when the loop holds."""
    if not (VOUT_MIN <= vout <= VOUT_MAX and a < vout - LEG_DROP_MIN
            and (not loop or abs(a - b) <= LOOP_ERR_MAX)):
        raise SimError(
            f"{where}: not the working state: vout = {vout:.4f} V, a = {a:.4f} V, "
            f"b = {b:.4f} V (need vout in {VOUT_MIN}..{VOUT_MAX} V, a < vout - {LEG_DROP_MIN} V"
            + (f" and |a - b| <= {LOOP_ERR_MAX} V)" if loop else ")"))


class Fixture:
    """A session on the fixture. Every operating point is solved from a reset circuit (the
    mismatch sample is kept across alterparam and reset), so that no result depends on the
    analyses run before it: the supply and the code are set by alterparam, the temperature by
    `option temp` after the reset."""

    def __init__(self, env, title, log="ngspice.log", session=None, deck=None, name="fixture",
                 prefix="xdut."):
        """deck: the deck's text (default: fixture_deck, the top level as xdut); prefix: the
        path of the core's nodes a and b in it ("" for a flat copy); session: an open Session
        to source it into (default: a new one in env.dir)."""
        self.env = env
        self.prefix = prefix
        env.dir.mkdir(parents=True, exist_ok=True)
        path = env.dir / f"{name}.sp"
        path.write_text(fixture_deck(env, title) if deck is None else deck)
        self.session = Session(env.dir, log) if session is None else session
        self.session.source(path)

    def op(self, vdd, code, temp):
        """Operating point at supply vdd (V), trim code, temperature (C); returns (vout, a, b)."""
        code_bits(code)
        s = self.session
        s.command(f"alterparam vdd = {float(vdd)!r}")
        s.command(f"alterparam code = {code}")
        s.command("reset")
        s.command(f"option temp = {float(temp)!r}")
        s.command(DC_TOLERANCES)
        s.analysis("op")
        values = (s.value("v(vout)"), s.value(f"v({self.prefix}a)"),
                  s.value(f"v({self.prefix}b)"))
        vsup = s.value("v(sup)")
        if abs(vsup - vdd) > 1e-9 * max(1.0, abs(vdd)):
            raise SimError(f"supply at {vsup!r} V, asked for {vdd!r} V")
        return values

    def working_op(self, vdd, code, temp):
        """Vout at an operating point that must be the working one.

        Raises on the zero state (vout near 0), on dead legs (a near vout) and on an open loop
        (a far from b).
        """
        vout, a, b = self.op(vdd, code, temp)
        working_state(vout, a, b, f"code {code} at {vdd} V, {temp} C")
        return vout

    def vout_over_temperature(self, vdd, code, temps=SWEEP_TEMPS):
        """Vout at each temperature of the sweep, each a working operating point."""
        return [self.working_op(vdd, code, temp) for temp in temps]


def emit(name, value):
    """Print one figure line for signoff."""
    if not math.isfinite(value):
        raise SimError(f"figure {name} = {value!r}")
    print(f"{name} = {value:.6g}", flush=True)


def run_main(main):
    """Run a bench's main(); on any failure print the reason on stderr and exit 1."""
    try:
        main()
    except Exception as exc:  # every failure voids the run
        traceback.print_exc(file=sys.stderr)
        print(f"FAILED: {exc}", file=sys.stderr, flush=True)
        sys.exit(1)
    sys.exit(0)
