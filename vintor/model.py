"""The Vintor model of errors and noise (architecture, Model).

It reads the block data of one corner (vintor/blocks.py) and solves the Kuijk core at each
temperature of the data:

    I1 R1 = I2 R2                                  (the amplifier drives both legs from vout)
    VEB1(I1, T) - VEB2(I2, T) = I2 R3 + Vin(T)     (it holds a - b at Vin)
    Vout = VEB1(I1, T) + I1 R1

with VEB1 (one unit) and VEB2 (eight units) fitted to the pnp bench's forced-current sweep, the
resistor parts from the resistor row's bench, R2 = R2a + the five trim segments, each in
parallel with its switch's Ron(T) when the switch is on at the code, and Vin(T) the amplifier's
input error in its real load, moved by (Vout - Vamp)/A from the output Vamp of its bench.
Block data missing a temperature end, the switch term or any part is an error, never a default.
"""

import json
import math
from dataclasses import dataclass

import numpy as np

from .errors import SimError
from .measure import boxtc, integrate_noise
from .trim import bisect_code, code_bits

K_B = 1.380649e-23
Q_E = 1.602176634e-19
KELVIN = 273.15

T_LOW = -40.0
T_HIGH = 125.0
T_REF = 27.0
AREA_RATIO = 8           # Q2 has eight units of Q1's
SEGMENTS = 5             # trim segments seg0 .. seg4, bit k shorts seg k when it is 0
# the resistor row by unit count (ip/vintor_res.sp): R2 = R2a + code/2 units
R1_UNITS = 34
R3_UNITS = 10
R2A_UNITS = 59.75
VEB_FIT_DEGREE = 3       # VEB against ln(I) at each temperature
VEB_FIT_RESIDUAL = 20e-6  # V: a worse fit is an error
SW_EXTRAPOLATE = 0.05    # V: Ron is interpolated in its source level, extrapolated this far
NOISE_BAND = (10.0, 100e3)  # Hz, the specification's noise band (the noise bench's)
OL_SLOPE_SPREAD = 0.1    # f |A(f)| on the amplifier's one-pole slope, about its median
FORMAT = "vintor-block-data 2"


def vt(temp_c):
    return K_B * (np.asarray(temp_c, dtype=float) + KELVIN) / Q_E


# ---- block data ------------------------------------------------------------------------------

def _array(data, key, shape, where):
    if key not in data:
        raise SimError(f"block data: {where}.{key} is missing")
    try:
        arr = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError) as exc:
        raise SimError(f"block data: {where}.{key} is not numeric") from exc
    if arr.shape != shape:
        raise SimError(f"block data: {where}.{key} has shape {arr.shape}, expected {shape}")
    if not np.all(np.isfinite(arr)):
        raise SimError(f"block data: {where}.{key} has a value that is not finite")
    return arr


def _section(data, key):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, dict):
        raise SimError(f"block data: section {key!r} is missing")
    return value


def _positive(arr, what):
    if np.any(arr <= 0):
        raise SimError(f"block data: {what} has a value that is not positive")
    return arr


@dataclass
class BlockData:
    """The block data of one corner, checked."""
    corner: str
    vdd: float
    temps: np.ndarray        # C, ascending, -40 and 125 among them
    code: int                # the circuit's trimmed code (the model is compared there)
    pnp_i: np.ndarray        # A, forced emitter current
    veb1: np.ndarray         # V, [temp, current], Q1
    veb2: np.ndarray         # V, [temp, current], Q2 (eight units)
    r1: np.ndarray           # ohm, [temp]
    r3: np.ndarray
    r2a: np.ndarray
    seg: np.ndarray          # ohm, [temp, bit]
    vin: np.ndarray          # V, [temp], amplifier input error with its output at vout_amp
    vout_amp: np.ndarray     # V, [temp], the output that the servo reached (about vtarget)
    gain: np.ndarray         # V/V, [temp]
    vtarget: float
    supply_vdd: np.ndarray   # V, the supplies of the 27 C Vin points
    supply_vin: np.ndarray
    sw_levels: np.ndarray    # V, the switch source levels, ascending
    ron: np.ndarray          # ohm, [temp, level, bit]
    amp_noise_temp: float
    amp_noise_f: np.ndarray
    amp_noise: np.ndarray    # V/sqrt(Hz), input referred
    amp_ol: np.ndarray       # V/V, complex, the open-loop gain A(f) on amp_noise_f
    pnp_noise_temp: float
    pnp_noise_i: np.ndarray
    pnp_noise_f: np.ndarray
    pnp_noise1: np.ndarray   # V/sqrt(Hz), [current, freq]
    pnp_noise2: np.ndarray

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise SimError("block data: not a JSON object")
        if data.get("format") != FORMAT:
            raise SimError(f"block data: format {data.get('format')!r}, expected {FORMAT!r}")
        corner = data.get("corner")
        if not isinstance(corner, str) or not corner:
            raise SimError("block data: corner is missing")
        temps = np.asarray(data.get("temps", []), dtype=float)
        if temps.ndim != 1 or temps.size < 3 or not np.all(np.isfinite(temps)):
            raise SimError("block data: temps must be three or more temperatures")
        if np.any(np.diff(temps) <= 0):
            raise SimError("block data: temps must be ascending")
        for end in (T_LOW, T_HIGH):
            if not np.any(np.isclose(temps, end)):
                raise SimError(f"block data: the temperature end {end:g} C is missing")
        if not np.any(np.isclose(temps, T_REF)):
            raise SimError(f"block data: {T_REF:g} C is missing")
        nt = temps.size
        vdd = data.get("vdd")
        code = data.get("code")
        if not isinstance(vdd, (int, float)) or not math.isfinite(vdd):
            raise SimError("block data: vdd is missing")
        if not isinstance(code, int) or not 0 <= code < 32:
            raise SimError("block data: code is missing or outside 0..31")

        pnp = _section(data, "pnp")
        pnp_i = _positive(np.asarray(pnp.get("i", []), dtype=float), "pnp.i")
        if pnp_i.ndim != 1 or pnp_i.size < VEB_FIT_DEGREE + 3 or np.any(np.diff(pnp_i) <= 0):
            raise SimError("block data: pnp.i must be an ascending current sweep")
        ni = pnp_i.size
        veb1 = _array(pnp, "veb1", (nt, ni), "pnp")
        veb2 = _array(pnp, "veb2", (nt, ni), "pnp")
        pn = _section(pnp, "noise")
        pn_i = _positive(np.asarray(pn.get("i", []), dtype=float), "pnp.noise.i")
        pn_f = _positive(np.asarray(pn.get("freq", []), dtype=float), "pnp.noise.freq")
        if pn_i.ndim != 1 or pn_i.size < 2 or pn_f.ndim != 1 or pn_f.size < 2:
            raise SimError("block data: pnp.noise needs two or more currents and frequencies")
        pn1 = _array(pn, "density1", (pn_i.size, pn_f.size), "pnp.noise")
        pn2 = _array(pn, "density2", (pn_i.size, pn_f.size), "pnp.noise")

        res = _section(data, "res")
        r1 = _positive(_array(res, "r1", (nt,), "res"), "res.r1")
        r3 = _positive(_array(res, "r3", (nt,), "res"), "res.r3")
        r2a = _positive(_array(res, "r2a", (nt,), "res"), "res.r2a")
        seg = _positive(_array(res, "seg", (nt, SEGMENTS), "res"), "res.seg")

        amp = _section(data, "amp")
        vin = _array(amp, "vin", (nt,), "amp")
        vout_amp = _array(amp, "vout", (nt,), "amp")
        gain = _positive(_array(amp, "gain", (nt,), "amp"), "amp.gain")
        vtarget = amp.get("vout_target")
        if not isinstance(vtarget, (int, float)) or not math.isfinite(vtarget):
            raise SimError("block data: amp.vout_target is missing")
        sup = _section(amp, "supply")
        sup_vdd = np.asarray(sup.get("vdd", []), dtype=float)
        if sup_vdd.ndim != 1 or sup_vdd.size < 2 or np.any(np.diff(sup_vdd) <= 0):
            raise SimError("block data: amp.supply.vdd must be two or more ascending supplies")
        sup_vin = _array(sup, "vin", (sup_vdd.size,), "amp.supply")
        an = _section(amp, "noise")
        an_f = _positive(np.asarray(an.get("freq", []), dtype=float), "amp.noise.freq")
        if an_f.ndim != 1 or an_f.size < 4:
            raise SimError("block data: amp.noise.freq is missing")
        an_d = _positive(_array(an, "density", (an_f.size,), "amp.noise"), "amp.noise.density")
        ol = _section(amp, "open_loop")
        ol_f = _positive(_array(ol, "freq", (an_f.size,), "amp.open_loop"), "amp.open_loop.freq")
        if np.max(np.abs(ol_f / an_f - 1)) > 1e-6:
            raise SimError("block data: amp.open_loop and amp.noise have different frequencies")
        amp_ol = (_array(ol, "re", (an_f.size,), "amp.open_loop")
                  + 1j * _array(ol, "im", (an_f.size,), "amp.open_loop"))

        if "sw" not in data:
            raise SimError("block data: the switch term (section 'sw') is missing")
        sw = _section(data, "sw")
        levels = np.asarray(sw.get("levels", []), dtype=float)
        if levels.ndim != 1 or levels.size < 2 or np.any(np.diff(levels) <= 0):
            raise SimError("block data: sw.levels must be two or more ascending source levels")
        ron = _positive(_array(sw, "ron", (nt, levels.size, SEGMENTS), "sw"), "sw.ron")

        def temp_of(section, where):
            value = section.get("temp")
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SimError(f"block data: {where}.temp is missing")
            return float(value)

        if not np.isclose(temp_of(ol, "amp.open_loop"), temp_of(an, "amp.noise")):
            raise SimError("block data: amp.open_loop and amp.noise are at different temperatures")
        return cls(corner=corner, vdd=float(vdd), temps=temps, code=code, pnp_i=pnp_i,
                   veb1=veb1, veb2=veb2, r1=r1, r3=r3, r2a=r2a, seg=seg, vin=vin,
                   vout_amp=vout_amp, gain=gain,
                   vtarget=float(vtarget), supply_vdd=sup_vdd, supply_vin=sup_vin,
                   sw_levels=levels, ron=ron, amp_noise_temp=temp_of(an, "amp.noise"),
                   amp_noise_f=an_f, amp_noise=an_d, amp_ol=amp_ol,
                   pnp_noise_temp=temp_of(pn, "pnp.noise"), pnp_noise_i=pn_i,
                   pnp_noise_f=pn_f, pnp_noise1=pn1, pnp_noise2=pn2)


def load_block_data(path):
    """Read and check a block-data file; a missing, unreadable or garbled one raises."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise SimError(f"block data {path}: {exc}") from exc
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise SimError(f"block data {path}: not JSON ({exc})") from exc
    return BlockData.from_dict(data)


# ---- the diodes --------------------------------------------------------------------------------

class DiodeFit:
    """VEB(I) at each temperature of the data: a cubic in ln(I / 1 uA), least squares."""

    def __init__(self, current, veb, name):
        x = np.log(current / 1e-6)
        self.lo, self.hi = float(current[0]), float(current[-1])
        self.coef = np.array([np.polyfit(x, row, VEB_FIT_DEGREE) for row in veb])
        fit = np.array([np.polyval(c, x) for c in self.coef])
        self.residual = float(np.max(np.abs(fit - veb)))
        if self.residual > VEB_FIT_RESIDUAL:
            raise SimError(f"VEB fit of {name}: worst residual {self.residual * 1e6:.1f} uV, "
                           f"more than {VEB_FIT_RESIDUAL * 1e6:.0f} uV")
        self.name = name

    def _check(self, current):
        current = np.asarray(current, dtype=float)
        if np.any(current < self.lo) or np.any(current > self.hi):
            raise SimError(f"{self.name}: current {np.min(current) * 1e6:.3f} .. "
                           f"{np.max(current) * 1e6:.3f} uA outside the forced sweep "
                           f"{self.lo * 1e6:.2f} .. {self.hi * 1e6:.2f} uA")
        return current

    def veb(self, j, current):
        current = self._check(current)
        return np.polyval(self.coef[j], np.log(current / 1e-6))

    def rd(self, j, current):
        """Small-signal resistance dVEB/dI."""
        current = self._check(current)
        return np.polyval(np.polyder(self.coef[j]), np.log(current / 1e-6)) / current


# ---- the model ---------------------------------------------------------------------------------

@dataclass
class Perturbation:
    """Mismatch of one model sample (all zero for the nominal model); arrays broadcast."""
    dveb1: object = 0.0      # V added to VEB1 (Is mismatch of Q1)
    dveb2: object = 0.0      # V added to VEB2
    r1: object = 1.0         # factors on R1, R3, R2a and the segments
    r3: object = 1.0
    r2a: object = 1.0
    seg: object = 1.0        # scalar or array [..., bit]
    vos: object = 0.0        # V added to the amplifier's Vin at 27 C (its offset)
    vos_drift: object = 0.0  # V/C: the offset's drift, Vos(T) = vos + vos_drift (T - 27 C)


NOMINAL = Perturbation()


@dataclass
class Solution:
    temp: float
    vout: np.ndarray
    i1: np.ndarray
    i2: np.ndarray
    vin: np.ndarray
    r2: np.ndarray
    dveb: np.ndarray


class VintorModel:
    """The core's equations on one corner's block data."""

    def __init__(self, data):
        self.data = data
        self.q1 = DiodeFit(data.pnp_i, data.veb1, "Q1 (one unit)")
        self.q2 = DiodeFit(data.pnp_i, data.veb2, "Q2 (eight units)")

    @property
    def temps(self):
        return self.data.temps

    def index(self, temp):
        hits = np.nonzero(np.isclose(self.data.temps, temp))[0]
        if hits.size != 1:
            raise SimError(f"no block data at {temp} C")
        return int(hits[0])

    def ron(self, j, bit, level):
        """Ron of switch `bit` at temperature index j, its source at `level` volts: linear
        between the bench's levels, and along the end segment a little beyond them."""
        levels = self.data.sw_levels
        lo, hi = levels[0], levels[-1]
        level = np.asarray(level, dtype=float)
        if np.any(level > hi + SW_EXTRAPOLATE) or np.any(level < lo - SW_EXTRAPOLATE):
            raise SimError(f"switch {bit}: source level outside the bench's "
                           f"{lo:.3f} .. {hi:.3f} V by more than {SW_EXTRAPOLATE} V")
        r = self.data.ron[j, :, bit]
        k = np.clip(np.searchsorted(levels, level) - 1, 0, levels.size - 2)
        w = (level - levels[k]) / (levels[k + 1] - levels[k])
        return r[k] + w * (r[k + 1] - r[k])

    def r2(self, j, code, vout, i2, pert=NOMINAL, switches=True):
        """R2 at the code: R2a plus each segment, shorted by its switch's Ron when its bit is 0.
        The switches' source levels follow from vout and I2 down the string (bit 4 first)."""
        bits = code_bits(code)[::-1]  # bit 0 first
        seg = self.data.seg[j] * np.asarray(pert.seg, dtype=float)
        total = np.zeros(np.broadcast(vout, i2).shape)
        level = np.asarray(vout, dtype=float)
        for k in range(SEGMENTS - 1, -1, -1):
            rseg = seg[..., k]
            if bits[k]:
                part = rseg + 0 * total
            elif switches:
                ron = self.ron(j, k, level)
                part = rseg * ron / (rseg + ron)
            else:
                part = 0 * total
            total = total + part
            level = level - i2 * part
        return self.data.r2a[j] * np.asarray(pert.r2a, dtype=float) + total

    def vin(self, j, vout, vdd=None):
        """The amplifier's input error at temperature index j with its output at vout; at
        27 C another supply moves it by the supply bench's Vin(vdd)."""
        d = self.data
        value = d.vin[j] + (np.asarray(vout, dtype=float) - d.vout_amp[j]) / d.gain[j]
        if vdd is not None and not np.isclose(vdd, d.vdd):
            if not np.isclose(d.temps[j], T_REF):
                raise SimError("the supply term is known at 27 C only")
            if vdd < d.supply_vdd[0] - 1e-9 or vdd > d.supply_vdd[-1] + 1e-9:
                raise SimError(f"supply {vdd} V outside the amplifier bench's")
            value = value + (np.interp(vdd, d.supply_vdd, d.supply_vin)
                             - np.interp(d.vdd, d.supply_vdd, d.supply_vin))
        return value

    def solve(self, temp, code, pert=NOMINAL, vdd=None, switches=True, iterations=40):
        """The core at one temperature of the data; arrays broadcast over the perturbation."""
        j = self.index(temp)
        d = self.data
        r1 = d.r1[j] * np.asarray(pert.r1, dtype=float)
        r3 = d.r3[j] * np.asarray(pert.r3, dtype=float)
        seg = np.asarray(pert.seg, dtype=float)
        shape = np.broadcast(r1, r3, *(np.asarray(x, dtype=float) for x in
                                       (pert.r2a, pert.vos, pert.vos_drift, pert.dveb1,
                                        pert.dveb2)),
                             seg[..., 0] if seg.ndim else seg).shape
        vt_j = float(vt(temp))
        # start: the ideal core with R2 at its segments, Vin and Ron at the nominal output
        vout = np.full(shape, d.vtarget)
        i2 = np.full(shape, vt_j * math.log(AREA_RATIO * 2.0) / d.r3[j])
        for _ in range(iterations):
            r2 = self.r2(j, code, vout, i2, pert, switches)
            vin = self.vin(j, vout, vdd) + pert.vos + pert.vos_drift * (temp - T_REF)
            # Newton on I2: g = VEB1(I2 R2/R1) - VEB2(I2) - I2 R3 - Vin
            for _ in range(6):
                i1 = i2 * r2 / r1
                g = (self.q1.veb(j, i1) + pert.dveb1 - self.q2.veb(j, i2) - pert.dveb2
                     - i2 * r3 - vin)
                dg = self.q1.rd(j, i1) * r2 / r1 - self.q2.rd(j, i2) - r3
                i2 = i2 - g / dg
            i1 = i2 * r2 / r1
            new_vout = self.q1.veb(j, i1) + pert.dveb1 + i1 * r1
            step = np.max(np.abs(new_vout - vout))
            vout = new_vout
            if step < 1e-9:
                break
        else:
            raise SimError(f"model at {temp} C did not settle ({step * 1e6:.2f} uV last step)")
        dveb = self.q1.veb(j, i1) + pert.dveb1 - self.q2.veb(j, i2) - pert.dveb2
        return Solution(temp=temp, vout=vout, i1=i1, i2=i2, vin=vin, r2=r2, dveb=dveb)

    def vout_t(self, code=None, pert=NOMINAL, **kw):
        """Vout at every temperature of the data: array [temp, ...]."""
        code = self.data.code if code is None else code
        return np.array([self.solve(t, code, pert, **kw).vout for t in self.temps])

    def trim(self, vnom, pert=NOMINAL, vdd=1.8):
        """The project's bisection on the model at 27 C (vintor/trim.py), one sample."""
        return bisect_code(lambda c: float(self.solve(T_REF, c, pert, vdd=vdd).vout), vnom)


def vout_error_mv(model_vout, circuit_vout):
    """The row's figure: the largest |model - circuit| over the sweep, mV, positive."""
    m = np.asarray(model_vout, dtype=float)
    c = np.asarray(circuit_vout, dtype=float)
    if m.shape != c.shape or m.size == 0:
        raise SimError(f"model and circuit Vout(T) differ in length: {m.shape} and {c.shape}")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(c))):
        raise SimError("a Vout(T) value is not finite")
    return float(np.max(np.abs(m - c)) * 1e3)


# ---- the budget --------------------------------------------------------------------------------

def budget(model, vnom, code=None, offset_sigma=None):
    """The error budget at the data's corner: each term in mV at 27 C and its slope in ppm/C
    over -40 to 125 C ((term at 125 C - term at -40 C) / (vnom * 165 C)).

    Vout = VEB1 + G VT ln(8 I1/I2) + G (dVEB - VT ln(8 I1/I2)) - G Vin, G = R2/R3:
    - core: VEB1 + G VT ln(8 R2/R1), the ideal core with the model's own currents;
    - area ratio: G (dVEB - VT ln(8 I1/I2)), the pnp pair's departure from an ideal 8:1;
    - input error at 27 C: -G Vin(27 C), which the trim takes out;
    - finite gain: -G (Vin(T) - Vin(27 C)) (design review, D2);
    - resistor ratio: the Vout moved by the row's R2/R3 and R2/R1 (switches ideal) away from
      their unit counts, to first order;
    - switches: the Vout moved by the switches' Ron (model solved with and without);
    - offset: G sigma(Vos), one sigma, when the amplifier's offset sigma is given.
    """
    d = model.data
    code = d.code if code is None else code
    temps = d.temps
    sols = [model.solve(t, code) for t in temps]
    no_sw = np.array([float(model.solve(t, code, switches=False).vout) for t in temps])
    vout = np.array([float(s.vout) for s in sols])
    g = np.array([float(s.r2) for s in sols]) / d.r3
    vt_t = vt(temps)
    i_ratio = np.array([float(s.i1 / s.i2) for s in sols])
    veb1 = np.array([float(model.q1.veb(j, s.i1)) for j, s in enumerate(sols)])
    vin = np.array([float(s.vin) for s in sols])
    dveb = np.array([float(s.dveb) for s in sols])
    jref = model.index(T_REF)
    # unit counts of the row at this code
    r_unit = d.r3 / R3_UNITS
    g_units = (R2A_UNITS + code / 2.0) / R3_UNITS
    r2r1_units = (R2A_UNITS + code / 2.0) / R1_UNITS
    r2r1 = np.array([float(s.r2) for s in sols]) / d.r1
    ideal = veb1 + g * vt_t * np.log(AREA_RATIO * r2r1)
    # the resistor row's own ratios, switches ideal (their Ron is the switch term)
    r2_row = np.array([float(model.r2(j, code, s.vout, s.i2, switches=False))
                       for j, s in enumerate(sols)])
    g_row = r2_row / d.r3
    r2r1_row = r2_row / d.r1
    terms = {
        "core": ideal,
        "area_ratio": g * (dveb - vt_t * np.log(AREA_RATIO * i_ratio)),
        "input_error": -g * vin[jref],
        "finite_gain": -g * (vin - vin[jref]),
        "resistor_ratio": ((g_row - g_units) * vt_t * np.log(AREA_RATIO * r2r1_row)
                           + g_units * vt_t * np.log(r2r1_row / r2r1_units)),
        "switches": vout - no_sw,
    }
    span = temps[-1] - temps[0]
    # each term: (mV at 27 C, ppm/C over the range)
    figures = {key: (values[jref] * 1e3, (values[-1] - values[0]) / (vnom * span) * 1e6)
               for key, values in terms.items()}
    if offset_sigma is not None:
        figures["offset"] = (g[jref] * offset_sigma * 1e3, 0.0)
    rows = [(TERM_NAMES[key], mv, ppm) for key, (mv, ppm) in figures.items()]
    total = ideal + terms["area_ratio"] - g * vin
    return {"rows": rows, "figures": figures, "terms": terms, "vout": vout, "sum": total,
            "box_tc": boxtc(temps, vout, vnom), "r_unit": r_unit, "g": g}


TERM_NAMES = {
    "core": "core (VEB1 + G VT ln(8 R2/R1))",
    "area_ratio": "area ratio",
    "input_error": "input error at 27 C (trimmed)",
    "finite_gain": "finite gain",
    "resistor_ratio": "resistor ratio",
    "switches": "switches (Ron)",
    "offset": "offset (one sigma)",
}


# ---- the noise ---------------------------------------------------------------------------------

def _loglog(x, xs, ys):
    """Interpolate ys (positive, [len(xs), ...]) at x on log-log axes."""
    lx = np.log(np.asarray(xs, dtype=float))
    if x < xs[0] or x > xs[-1]:
        raise SimError(f"{x:.3g} outside the noise bench's currents {xs[0]:.3g} .. {xs[-1]:.3g}")
    k = int(np.clip(np.searchsorted(lx, math.log(x)) - 1, 0, len(xs) - 2))
    w = (math.log(x) - lx[k]) / (lx[k + 1] - lx[k])
    return np.exp((1 - w) * np.log(ys[k]) + w * np.log(ys[k + 1]))


def amp_noise_fit(freq, density, f_max=10e3):
    """White level (V/sqrt(Hz)) and flicker corner (Hz) of the amplifier's input noise:
    density^2 = Sw (1 + fc / f), least squares on the points up to f_max."""
    f = np.asarray(freq)
    s = np.asarray(density) ** 2
    sel = f <= f_max
    if np.count_nonzero(sel) < 4:
        raise SimError("amplifier noise: fewer than four points to fit")
    a = np.vstack([np.ones(np.count_nonzero(sel)), 1.0 / f[sel]]).T
    (sw, sf), *_ = np.linalg.lstsq(a / s[sel, None], np.ones(np.count_nonzero(sel)), rcond=None)
    if not (sw > 0 and sf >= 0):
        raise SimError(f"amplifier noise fit failed (white {sw!r}, flicker {sf!r})")
    return math.sqrt(sw), sf / sw


def gain_bandwidth(freq, a_ol, f_max=NOISE_BAND[1]):
    """The amplifier's gain-bandwidth fu (Hz): f |A(f)| on its one-pole slope, where the
    Miller capacitor sets A = fu / (j f), fu = gm1 / (2 pi Cc). Read as the median over the
    measured points with 10 <= |A| <= A0/10 up to f_max; fewer than three such points, or a
    spread of more than OL_SLOPE_SPREAD about the median, is an error (no one-pole slope)."""
    f = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(a_ol, dtype=complex))
    sel = (mag >= 10) & (mag <= mag[0] / 10) & (f <= f_max)
    if np.count_nonzero(sel) < 3:
        raise SimError("open-loop gain: fewer than three points on its one-pole slope in the "
                       "noise band")
    gbw = f[sel] * mag[sel]
    fu = float(np.median(gbw))
    spread = float(np.max(np.abs(gbw / fu - 1)))
    if spread > OL_SLOPE_SPREAD:
        raise SimError(f"open-loop gain: f |A| spreads by {spread:.0%} on its slope (at most "
                       f"{OL_SLOPE_SPREAD:.0%}): not a one-pole amplifier in the band")
    return fu


def open_loop_with_cc(freq, a_ol, fu, cc_scale):
    """A(f) with the Miller capacitor scaled by cc_scale: 1/A' = 1/A + j f (cc_scale - 1)/fu
    (the Miller integrator's gm1 / (j 2 pi f Cc) term grows with Cc; the rest is kept)."""
    f = np.asarray(freq, dtype=float)
    return 1.0 / (1.0 / np.asarray(a_ol, dtype=complex) + 1j * f * (cc_scale - 1.0) / fu)


def noise_split(model, code=None, cc_scale=1.0):
    """The model's output noise at the amplifier noise bench's temperature, split by source:
    pnp flicker and shot (each diode's density from its bench at the model's own current, the
    shot part 2 q I rd^2), resistor thermal 4 k T R, amplifier flicker (its fit) and the rest
    of the amplifier's measured input noise (white). Each source reaches vout through the
    core's low-frequency equations (the loop holding a = b), times the loop's closed-loop
    response T/(1 + T), T(f) = A(f) beta, with beta = beta- - beta+ from the same equations
    and A(f) the amplifier's open-loop gain measured in its load: the loop's bandwidth filters
    the band. cc_scale multiplies the Miller capacitor (open_loop_with_cc): the bandwidth
    lever, all else kept.
    Returns {name: uVrms over the noise band} and the total."""
    d = model.data
    temp = d.amp_noise_temp
    if not np.isclose(temp, d.pnp_noise_temp):
        raise SimError("the pnp and amplifier noise runs are at different temperatures")
    code = d.code if code is None else code
    j = model.index(temp)
    sol = model.solve(temp, code)
    i1, i2, r2 = float(sol.i1), float(sol.i2), float(sol.r2)
    r1, r3 = d.r1[j], d.r3[j]
    rd1, rd2 = float(model.q1.rd(j, i1)), float(model.q2.rd(j, i2))
    # unknowns [i1, i2, vout]; each source is a series voltage in its branch
    m = np.array([[rd1 + r1, 0.0, -1.0],
                  [0.0, rd2 + r3 + r2, -1.0],
                  [rd1, -(rd2 + r3), 0.0]])
    rhs = {  # right-hand side for a unit source
        "q1": [-1.0, 0.0, -1.0], "r1": [-1.0, 0.0, 0.0],
        "q2": [0.0, -1.0, 1.0], "r2": [0.0, -1.0, 0.0], "r3": [0.0, -1.0, 1.0],
        "amp": [0.0, 0.0, 1.0],
    }
    gain = {k: abs(np.linalg.solve(m, np.array(v))[2]) for k, v in rhs.items()}
    f = d.amp_noise_f
    kt4 = 4 * K_B * (temp + KELVIN)
    q1_total = _loglog(i1, d.pnp_noise_i, d.pnp_noise1) ** 2
    q2_total = _loglog(i2, d.pnp_noise_i, d.pnp_noise2) ** 2
    if not np.allclose(d.pnp_noise_f, f):
        raise SimError("the pnp and amplifier noise runs have different frequency grids")
    shot1 = 2 * Q_E * i1 * rd1 ** 2
    shot2 = 2 * Q_E * i2 * rd2 ** 2
    white, corner = amp_noise_fit(f, d.amp_noise)
    flicker = white ** 2 * corner / f
    fu = gain_bandwidth(f, d.amp_ol)
    beta = 1.0 / gain["amp"]
    t = open_loop_with_cc(f, d.amp_ol, fu, cc_scale) * beta
    loop = np.abs(t / (1 + t)) ** 2
    psd = {
        "pnp shot": gain["q1"] ** 2 * shot1 + gain["q2"] ** 2 * shot2 + 0 * f,
        "pnp flicker": (gain["q1"] ** 2 * np.clip(q1_total - shot1, 0, None)
                        + gain["q2"] ** 2 * np.clip(q2_total - shot2, 0, None)),
        "resistor thermal": kt4 * (gain["r1"] ** 2 * r1 + gain["r2"] ** 2 * r2
                                   + gain["r3"] ** 2 * r3) + 0 * f,
        "amplifier white": gain["amp"] ** 2 * np.clip(d.amp_noise ** 2 - flicker, 0, None),
        "amplifier flicker": gain["amp"] ** 2 * flicker,
    }
    psd = {k: v * loop for k, v in psd.items()}
    out = {k: integrate_noise(f, v, *NOISE_BAND) * 1e6 for k, v in psd.items()}
    out["total"] = integrate_noise(f, sum(psd.values()), *NOISE_BAND) * 1e6
    return {"uvrms": out, "temp": temp, "i1": i1, "i2": i2, "amp_white": white,
            "amp_corner": corner, "gain_amp": gain["amp"], "a0": float(abs(d.amp_ol[0])), "fu": fu / cc_scale,
            "f_loop": fu / cc_scale * beta, "freq": f, "psd": psd}
