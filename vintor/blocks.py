"""The model's block benches (architecture, Model): each block of the core measured alone at one
corner over -40 to 125 C, and the whole circuit beside them, all in one ngspice session of the
model bench (benches/model.py) through SIGNOFF_HEADER and SIGNOFF_NETLIST.

- pnp: VEB of Q1 (one unit, node a) and of Q2 (eight units, node e2) against an emitter current
  forced by its own source, 1 to 16 uA, which covers I1 and I2 at every corner and temperature
  (never the circuit's own leg currents: design review, D3). Forcing the emitter current takes the
  base current in with it.
- res: the resistor row held at its working voltages; R1, R3, R2a and each trim segment from the
  current in each port's source.
- amp: the error amplifier in its real load (the whole circuit, legs, bias, start-up, switches,
  10 pF + 100 kohm), its inputs broken off nodes a and b and driven at v(a) +- vd/2 (so at VEB1 of
  the loaded leg); a servo sets vd so that vout sits at the nominal Vout. Vin(T) = vd is the
  amplifier's systematic input error at the working point (design review, D2), not Vout/A. Also
  its DC gain (an AC run at 1 mHz at each temperature), Vin at 1.62, 1.8 and 1.98 V at 27 C, and, at the corner's
  temperature, its input noise density and its open-loop gain A(f) over the same frequencies
  (the loop's bandwidth, which filters the noise band).
- sw: the trim-switch block alone, every switch on, its wells at the nominal Vout; Ron of each
  switch with 1 mV across it, its source at four levels from 0.2 V under the nominal Vout to
  0.1 V over it, to interpolate.
- circuit: the whole top level (flat copy with ammeters on the emitters): trimmed at 27 C and
  1.8 V, then Vout, I1 and I2 over the sweep at the corner's supply, and Vout at every code at
  27 C.

The block data go to a JSON file that the model reads (vintor/model.py, load_block_data).
"""

import json
import math
import sys
import time

import numpy as np

from .bench import (DC_TOLERANCES, DESIGN_FILES, FIXTURE_FILE, SWEEP_TEMPS, Fixture,
                    working_state)
from .errors import SimError
from .model import FORMAT
from .ngspice import Session
from .trimflow import SUPPLIES, TRIM_TEMP, TRIM_VDD, trim_at_nominal

# forced emitter current of the pnp bench: 1 to 16 uA in 0.25 uA steps, both Q1 and Q2
PNP_I_START = 1.0e-6
PNP_I_STOP = 16.0e-6
PNP_I_STEP = 0.25e-6
# forced currents of the diode noise runs (the core's I1 and I2 fall between them)
PNP_NOISE_I = (2e-6, 4e-6, 8e-6, 16e-6)

# working voltages of the resistor row's ports (about the core at code 31, 27 C): a and b at
# VEB1, e2 one dVEB lower, each trim segment its own drop at I2 = 3.65 uA
RES_VEB = 0.65
RES_DVEB = 0.073
RES_SEG_DROP = (0.0036, 0.0073, 0.0146, 0.0292, 0.0584)  # seg0 .. seg4

# the amplifier's servo: vd = SERVO_GAIN * (target - vout); vout then sits within a few
# microvolts of its target (vd / SERVO_GAIN, vd some 10 to 30 uV), and the output actually
# reached is kept with Vin. At 100 the servo's loop (100 times the amplifier's gain) left
# ngspice's Newton, gmin and source stepping without an operating point at 85 C at tt once the
# pair went to W = 75 um (in ngspice's hsa mode, which the model bench runs in); at 10 the
# sweep solves at every temperature
SERVO_GAIN = 10.0
GAIN_FREQ = 1e-3   # Hz, the AC run that gives the DC gain at each temperature
NOISE_F = (1.0, 1e6)  # Hz, the amplifier's input-noise sweep, 10 points a decade

# the switch bench: 1 mV across the switch, its source at four levels about the nominal Vout,
# which cover the switches' sources at every code and trim range (vout 1.10 to 1.34 V, each
# source up to 0.12 V under it)
SW_DELTA = 1e-3
SW_LEVEL_STEP = (-0.2, -0.1, 0.0, 0.1)


def _deck(env, title, body):
    lines = [f"* {title}", f".include {env.header}", f".include {env.netlist}"]
    lines += [f".include {env.root / rel}" for rel in DESIGN_FILES]
    lines += body + [".end", ""]
    return "\n".join(lines)


def amp_core_lines(env):
    """The flat top level (benches/core_blocks.spi) with the amplifier's inputs moved from the
    core's nodes a and b to ina and inb. The amplifier's line must be there exactly once."""
    src = (env.root / "benches" / "core_blocks.spi").read_text().splitlines()
    old = "xea   vdd vss a b vea pbias sm stv vintor_ea"
    hits = [i for i, line in enumerate(src) if line.split() == old.split()]
    if len(hits) != 1:
        raise SimError(f"benches/core_blocks.spi: the amplifier line '{old}' is there "
                       f"{len(hits)} times, expected once")
    src[hits[0]] = "xea   vdd vss ina inb vea pbias sm stv vintor_ea"
    return src


def flat_core_body(env, code, nodeset, core=None):
    """Deck lines of the whole top level as the loop bench wires it (core_blocks.spi and
    core_startup.spi, with the emitter ammeters) in the bench fixture, at {vdd} and {code};
    core: lines that stand in for core_blocks.spi (the amplifier bench's open copy)."""
    if core is None:
        core = [f".include {env.root / 'benches' / 'core_blocks.spi'}"]
    return core + [
        f".include {env.root / 'benches' / 'core_startup.spi'}",
        f".include {env.root / FIXTURE_FILE}",
        f".param code={code} tramp=1e-6 cload=10p",
        "vsup sup 0 dc {vdd}",
        f".nodeset {nodeset}",
    ]


# the sweep of the tc bench and 27 C, the trim temperature and the budget's reference
MODEL_TEMPS = tuple(sorted(set(SWEEP_TEMPS) | {27}))

FLAT_NODESET = "v(vout)=1.22 v(pbias)={vdd-1.1} v(a)=0.84 v(b)=0.84 v(sm)=0"


class BlockBenches:
    """The block benches of one corner, in one ngspice session in env.dir."""

    def __init__(self, env, vnom, temps=MODEL_TEMPS, log=sys.stderr):
        self.env = env
        self.vnom = vnom
        self.temps = tuple(float(t) for t in temps)
        env.dir.mkdir(parents=True, exist_ok=True)
        self.session = Session(env.dir, "ngspice.log")
        self.log = log

    def _say(self, text):
        print(text, file=self.log, flush=True)

    def _source(self, name, text):
        path = self.env.dir / f"{name}.sp"
        path.write_text(text)
        self.session.source(path)

    def _at_temp(self, temp, tight=True):
        """Reset and set the temperature; tight: the DC benches' tolerances (vintor/bench.py)."""
        self.session.command("reset")
        self.session.command(f"option temp = {temp!r}")
        if tight:
            self.session.command(DC_TOLERANCES)

    # pnp -----------------------------------------------------------------------------------
    def pnp(self):
        """VEB1 and VEB2 against the forced current at each temperature."""
        body = [
            "xdut pa pe2 0 vintor_pnp",
            "vsw sw 0 dc 1 ac 1",
            "* forced emitter currents, 1 uA for each volt of sw, into Q1 (pa) and Q2 (pe2)",
            "gq1 0 pa sw 0 1e-6",
            "gq2 0 pe2 sw 0 1e-6",
        ]
        self._source("model_pnp", _deck(self.env, "model block bench: pnp", body))
        s = self.session
        veb1, veb2, current = [], [], None
        for temp in self.temps:
            self._at_temp(temp)
            s.analysis(f"dc vsw {PNP_I_START * 1e6!r} {PNP_I_STOP * 1e6!r} "
                       f"{PNP_I_STEP * 1e6!r}")
            i = s.vector("v(sw)") * 1e-6
            if current is None:
                current = i
            elif i.shape != current.shape or np.max(np.abs(i - current)) > 1e-15:
                raise SimError("pnp bench: the current sweep changed between temperatures")
            veb1.append(s.vector("v(pa)").tolist())
            veb2.append(s.vector("v(pe2)").tolist())
        # the noise voltage of each diode at a few forced currents, at the corner's temperature
        # (the sources are noiseless, so this is the diode's own shot and flicker noise)
        noise = {"temp": self.env.temp, "i": list(PNP_NOISE_I), "freq": None,
                 "density1": [], "density2": []}
        # (a reset undoes an alter, so the temperature is set first)
        self._at_temp(self.env.temp)
        for i_force in PNP_NOISE_I:
            s.command(f"alter vsw dc = {i_force * 1e6!r}")
            for node, key in (("pa", "density1"), ("pe2", "density2")):
                s.noise(f"noise v({node}) vsw dec 10 {NOISE_F[0]!r} {NOISE_F[1]!r}")
                freq = s.vector("frequency")
                if noise["freq"] is None:
                    noise["freq"] = freq.tolist()
                elif len(freq) != len(noise["freq"]):
                    raise SimError("pnp noise: the frequency grid changed")
                noise[key].append(s.vector("onoise_spectrum").tolist())
        return {"i": current.tolist(), "veb1": veb1, "veb2": veb2, "noise": noise}

    # res -----------------------------------------------------------------------------------
    def res(self):
        """R1, R3, R2a and the five segments at each temperature."""
        v = {"vout": self.vnom}
        v["s4"] = v["vout"] - RES_SEG_DROP[4]
        v["s3"] = v["s4"] - RES_SEG_DROP[3]
        v["s2"] = v["s3"] - RES_SEG_DROP[2]
        v["s1"] = v["s2"] - RES_SEG_DROP[1]
        v["s0"] = v["s1"] - RES_SEG_DROP[0]
        v["a"] = RES_VEB
        v["b"] = RES_VEB
        v["e2"] = RES_VEB - RES_DVEB
        body = ["xdut rvout ra rb re2 rs0 rs1 rs2 rs3 rs4 0 vintor_res"]
        body += [f"vr{n} r{n} 0 dc {v[n]!r}" for n in v]
        self._source("model_res", _deck(self.env, "model block bench: res", body))
        s = self.session
        out = {"r1": [], "r3": [], "r2a": [], "seg": []}
        for temp in self.temps:
            self._at_temp(temp)
            s.analysis("op")
            # i(vrX) is the current that the port's source takes out of the row
            take = {n: s.value(f"i(vr{n})") for n in v}
            i_r1 = take["a"]
            i_r3 = take["e2"]
            i_r2a = i_r3 + take["b"]
            i_seg = [i_r2a + take["s0"]]
            for k in range(1, 5):
                i_seg.append(i_seg[-1] + take[f"s{k}"])
            r1 = (v["vout"] - v["a"]) / i_r1
            r3 = (v["b"] - v["e2"]) / i_r3
            r2a = (v["s0"] - v["b"]) / i_r2a
            upper = ["s1", "s2", "s3", "s4", "vout"]
            seg = [(v[upper[k]] - v[f"s{k}"]) / i_seg[k] for k in range(5)]
            for name, value in [("r1", r1), ("r3", r3), ("r2a", r2a)] + \
                    [(f"seg{k}", x) for k, x in enumerate(seg)]:
                if not (math.isfinite(value) and value > 0):
                    raise SimError(f"res bench at {temp} C: {name} = {value!r}")
            out["r1"].append(r1)
            out["r3"].append(r3)
            out["r2a"].append(r2a)
            out["seg"].append(seg)
        return out

    # amp -----------------------------------------------------------------------------------
    def amp(self, code):
        """Vin(T) and A(T) at the corner's supply, Vin at three supplies at 27 C, input noise."""
        body = flat_core_body(self.env, code, f"{FLAT_NODESET} v(vd)=0",
                              core=amp_core_lines(self.env)) + [
            f".param vtarget={self.vnom!r}",
            "* the inputs at the loaded leg's VEB1 +- vd/2; vnz is the noise and AC input, split",
            "* +-1/2 so that it drives them differentially (at one input alone its common-mode",
            "* half, through the amplifier's common-mode gain, halved the measured A(f) at 1 kHz)",
            "vnz  nz 0 dc 0 ac 1",
            "bina ina 0 v = v(a) + v(vd)/2 + v(nz)/2",
            "binb inb 0 v = v(a) - v(vd)/2 - v(nz)/2",
            f"bvd  vd 0 v = {SERVO_GAIN!r}*(vtarget - v(vout))",
        ]
        self._source("model_amp", _deck(self.env, "model block bench: amp", body))
        s = self.session

        def vin_at(vdd, temp, target):
            s.command(f"alterparam vdd = {vdd!r}")
            s.command(f"alterparam vtarget = {target!r}")
            # at ngspice's own tolerance: at reltol 1e-4 to 1e-6 the servo's operating point
            # failed at ss_cold, -40 C, by every method (servo gains 30 and 100); at tt its Vin
            # at the default tolerance and at 1e-6 agree within 0.05 uV over the sweep
            # (docs/failures/dc-operating-point-tolerance.md)
            self._at_temp(temp, tight=False)
            s.analysis("op")
            vout = s.value("v(vout)")
            if abs(vout - target) > 1e-4:
                raise SimError(f"amp bench at {vdd} V, {temp} C: vout {vout:.5f} V, servo "
                               f"target {target:.5f} V (the servo lost hold)")
            working_state(vout, s.value("v(a)"), s.value("v(b)"), f"amp bench at {temp} C",
                          loop=False)
            return s.value("v(ina)") - s.value("v(inb)"), vout

        def dc_gain():
            """The gain at the operating point just solved: an AC run at 1 mHz, the output over
            the differential input. (The slope of two servo points 5 mV apart read the gain
            from a Vin change of 0.2 uV, under the servo's own tolerance: at sf, 1.62 V it gave
            40,000, 7,400 and -59,000 between -40 and -25 C.)"""
            s.analysis(f"ac lin 1 {GAIN_FREQ!r} {GAIN_FREQ!r}")
            s.command("let amp_a0 = real(v(vout)/(v(ina) - v(inb)))")
            value = s.value("amp_a0")
            if not value > 0:
                raise SimError(f"amp bench: gain {value!r} at the working point")
            return value

        vin, gain, vout_seen = [], [], []
        for temp in self.temps:
            v0, o0 = vin_at(self.env.vdd, temp, self.vnom)
            vin.append(v0)
            gain.append(dc_gain())
            vout_seen.append(o0)
        supply = [vin_at(vdd, TRIM_TEMP, self.vnom)[0] for vdd in SUPPLIES]
        # input noise at the corner's own temperature and supply
        vin_at(self.env.vdd, self.env.temp, self.vnom)
        s.noise(f"noise v(vout) vnz dec 10 {NOISE_F[0]!r} {NOISE_F[1]!r}")
        freq = s.vector("frequency")
        density = s.vector("inoise_spectrum")
        # its open-loop gain A(f) in the same load and operating point, on the same grid: the
        # output over the differential input (vnz and the servo's vd, both differential, so
        # their ratio is the amplifier's own gain)
        s.analysis(f"ac dec 10 {NOISE_F[0]!r} {NOISE_F[1]!r}")
        s.command("let amp_ol = v(vout)/(v(ina) - v(inb))")
        s.command("let amp_ol_f = real(frequency)")
        s.command("let amp_ol_re = real(amp_ol)")
        s.command("let amp_ol_im = imag(amp_ol)")
        ol_freq = s.vector("amp_ol_f")
        if ol_freq.shape != freq.shape or np.max(np.abs(ol_freq / freq - 1)) > 1e-9:
            raise SimError("amp bench: the AC and noise runs have different frequency grids")
        return {
            "vout_target": self.vnom,
            "vout": vout_seen,
            "vin": vin,
            "gain": gain,
            "supply": {"temp": TRIM_TEMP, "vdd": list(SUPPLIES), "vin": supply},
            "noise": {"temp": self.env.temp, "freq": freq.tolist(),
                      "density": density.tolist()},
            "open_loop": {"temp": self.env.temp, "freq": ol_freq.tolist(),
                          "re": s.vector("amp_ol_re").tolist(),
                          "im": s.vector("amp_ol_im").tolist()},
        }

    # trim switches -------------------------------------------------------------------------
    def switches(self):
        """Ron of each switch (bit 0..4) at each temperature and source level."""
        body = [
            "vsup vdd 0 dc {vdd}",
            "xsw vdd 0 n5 n0 n1 n2 n3 n4 t4 t3 t2 t1 t0 vintor_trimsw",
            "* every trim pin low through 1 kohm: every switch on",
            "rt4 t4 0 1k", "rt3 t3 0 1k", "rt2 t2 0 1k", "rt1 t1 0 1k", "rt0 t0 0 1k",
        ]
        body += [f"vn{k} n{k} 0 dc {self.vnom!r}" for k in range(6)]
        self._source("model_sw", _deck(self.env, "model block bench: trim switches", body))
        s = self.session
        levels = [self.vnom + d for d in SW_LEVEL_STEP]
        ron = []
        for temp in self.temps:
            self._at_temp(temp)  # before the alters, which a reset would undo
            at_t = []
            for level in levels:
                per_bit = []
                for k in range(5):
                    # switch k joins n(k+1) to n(k) (n5 is vout, the wells): its source at the
                    # level, nodes above it there too, it and those below 1 mV lower. The wells
                    # sit at the nominal vout or at the level when that is higher; bit 4's
                    # source is vout itself, so there the wells follow the level.
                    well = level if k == 4 else max(level, self.vnom)
                    for n in range(5):
                        value = level - SW_DELTA if n <= k else level
                        s.command(f"alter vn{n} dc = {value!r}")
                    s.command(f"alter vn5 dc = {well!r}")
                    s.analysis("op")
                    current = sum(s.value(f"i(vn{n})") for n in range(k + 1))
                    r = SW_DELTA / current
                    if not (math.isfinite(r) and r > 0):
                        raise SimError(f"switch bench at {temp} C: bit {k} Ron = {r!r}")
                    per_bit.append(r)
                at_t.append(per_bit)
            ron.append(at_t)
        return {"levels": levels, "ron": ron}

    # the whole circuit ---------------------------------------------------------------------
    def circuit(self):
        """The whole circuit: trim at 27 C and 1.8 V, Vout, I1, I2 over T, Vout at each code."""
        text = _deck(self.env, "model bench: the whole circuit",
                     flat_core_body(self.env, 16, FLAT_NODESET))
        fixture = Fixture(self.env, "model: whole circuit", session=self.session, deck=text,
                          name="model_circuit", prefix="")
        result = trim_at_nominal(fixture, self.vnom)
        code = result.code
        s = self.session
        vout, i1, i2 = [], [], []
        for temp in self.temps:
            vout.append(fixture.working_op(self.env.vdd, code, temp))
            i1.append(s.value("i(vq1)"))
            i2.append(s.value("i(vq2)"))
        transfer = [fixture.working_op(TRIM_VDD, c, TRIM_TEMP) for c in range(32)]
        return {"code": code, "vout": vout, "i1": i1, "i2": i2,
                "trim_transfer": {"temp": TRIM_TEMP, "vdd": TRIM_VDD, "vout": transfer}}

    def run(self):
        """Every block bench and the whole circuit; returns the block data (a dict)."""
        clock = time.monotonic()
        parts = {}
        for name, step in (("circuit", self.circuit), ("pnp", self.pnp), ("res", self.res),
                           ("sw", self.switches)):
            parts[name] = step()
            self._say(f"blocks: {name} at {time.monotonic() - clock:.0f} s")
        parts["amp"] = self.amp(parts["circuit"]["code"])
        self._say(f"blocks: done in {time.monotonic() - clock:.0f} s")
        circuit = parts["circuit"]
        data = {
            "format": FORMAT,
            "corner": self.env.corner,
            "process": self.env.process,
            "vdd": self.env.vdd,
            "temps": list(self.temps),
            "code": circuit["code"],
            "pnp": parts["pnp"],
            "res": parts["res"],
            "amp": parts["amp"],
            "sw": parts["sw"],
        }
        return data, circuit


def write_json(path, data):
    path.write_text(json.dumps(data, indent=1) + "\n")
