"""One ngspice session in this process, through libngspice and ctypes.

The kit's library is read once per session; analyses then run one after another on the same
circuit, and a mismatch sample stays the same across `alter`, `alterparam` and `reset`. ngspice
writes its output through a callback: every line goes to a log file, and error lines make the
command raise.
"""

import ctypes as C
import math
import os
import re
from pathlib import Path

import numpy as np

from .errors import SimError

LIBRARY = os.environ.get("VINTOR_LIBNGSPICE", "/usr/local/lib/libngspice.so")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

_SendChar = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_SendStat = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_ControlledExit = C.CFUNCTYPE(C.c_int, C.c_int, C.c_bool, C.c_bool, C.c_int, C.c_void_p)


class _VectorInfo(C.Structure):
    _fields_ = [
        ("v_name", C.c_char_p),
        ("v_type", C.c_int),
        ("v_flags", C.c_short),
        ("v_realdata", C.POINTER(C.c_double)),
        ("v_compdata", C.c_void_p),
        ("v_length", C.c_int),
    ]


# stderr lines that void a command. Notes and warnings on the way to a solution (gmin or
# source stepping failed, a singular matrix on one iteration) are not failures by themselves:
# when every method fails ngspice prints an error or an abort line as well.
_FAIL = re.compile(
    r"\berror\b|aborted|timestep too small|no such vector|not available"
    r"|could not|can't find|cannot|unknown",
    re.IGNORECASE,
)

_session = None


class Session:
    """The libngspice session of this process (there can be only one).

    workdir: folder to run in; the kit's settings (hsa mode, no model check, one thread) are
    written to its .spiceinit (appended when one is there) and ngspice is started with it as the
    current folder; the settings are checked after start-up.
    log: file that receives all of ngspice's output.
    """

    def __init__(self, workdir, log="ngspice.log"):
        global _session
        if _session is not None:
            raise SimError("only one ngspice session per process")
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        init = self.workdir / ".spiceinit"
        if init.exists():
            # keep what is there; the kit's settings go last so that they hold
            init.write_text(init.read_text().rstrip("\n") + "\n" + SPICEINIT)
        else:
            init.write_text(SPICEINIT)
        os.chdir(self.workdir)
        self._log = open(self.workdir / log, "w")
        self._lines = []
        self._exited = None
        try:
            self._lib = C.CDLL(LIBRARY)
        except OSError as exc:
            raise SimError(f"cannot load {LIBRARY}: {exc}") from exc
        lib = self._lib
        lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit,
                                     C.c_void_p, C.c_void_p, C.c_void_p, C.c_void_p]
        lib.ngSpice_Command.argtypes = [C.c_char_p]
        lib.ngSpice_Command.restype = C.c_int
        lib.ngGet_Vec_Info.argtypes = [C.c_char_p]
        lib.ngGet_Vec_Info.restype = C.POINTER(_VectorInfo)
        lib.ngSpice_CurPlot.restype = C.c_char_p
        # keep the callbacks referenced for the life of the library
        self._callbacks = (_SendChar(self._on_char), _SendStat(self._on_stat),
                           _ControlledExit(self._on_exit))
        if lib.ngSpice_Init(*self._callbacks, None, None, None, None) != 0:
            raise SimError("ngSpice_Init failed")
        _session = self
        out = self.command("echo vintor_ngbehavior=$ngbehavior vintor_threads=$num_threads")
        if "vintor_ngbehavior=hsa vintor_threads=1" not in "\n".join(out):
            raise SimError(f"{self.workdir}/.spiceinit was not applied: {out}")

    # callbacks -------------------------------------------------------------------------------
    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace").rstrip("\r\n")
        self._lines.append(line)
        self._log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = status
        self._log.write(f"ngspice asked to exit, status {status}\n")
        return 0

    # commands --------------------------------------------------------------------------------
    def command(self, cmd):
        """Run one ngspice command; return its output lines. Raise SimError on an error line."""
        if self._exited is not None:
            raise SimError(f"ngspice has exited (status {self._exited})")
        self._log.write(f"> {cmd}\n")
        start = len(self._lines)
        self._lib.ngSpice_Command(cmd.encode())
        self._log.flush()
        out = self._lines[start:]
        if self._exited is not None:
            raise SimError(f"ngspice exited (status {self._exited}) on: {cmd}")
        bad = [l for l in out if l.startswith("stderr") and _FAIL.search(l)]
        if bad:
            raise SimError(f"ngspice failed on '{cmd}': " + " | ".join(bad[:5]))
        return out

    def source(self, path):
        """Read a deck (the circuit, no .control section)."""
        path = Path(path)
        if not path.is_file():
            raise SimError(f"deck {path} not found")
        self.command(f"source {path}")
        if self._cur_plot() is None:
            raise SimError(f"deck {path} gave no circuit")

    def _cur_plot(self):
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else None

    def analysis(self, cmd):
        """Run an analysis (op, dc, ac, noise, tran); raise unless it made a new plot.

        An operating point that ngspice reached only by its transient fallback (optran: a short
        transient from power-up, 10 us by default) is not a converged DC solution of this slow
        circuit, so that raises too.
        """
        before = self._cur_plot()
        out = self.command(cmd)
        after = self._cur_plot()
        if after is None or after == before or after == "const":
            raise SimError(f"'{cmd}' made no new plot (simulation failed)")
        if any("Transient op started" in line for line in out):
            raise SimError(f"'{cmd}': Newton iteration, gmin and source stepping failed; "
                           "ngspice fell back to a transient operating point")
        return after

    def noise(self, cmd):
        """Run a .noise analysis; leave its spectrum plot (the first of the two that it makes,
        before the integrated one) as the current plot."""
        after = self.analysis(cmd)
        m = re.fullmatch(r"noise(\d+)", after)
        if not m:
            raise SimError(f"'{cmd}' made plot {after!r}, not a noise plot")
        spectrum = f"noise{int(m.group(1)) - 1}"
        self.command(f"setplot {spectrum}")
        if self._cur_plot() != spectrum:
            raise SimError(f"cannot reach the noise spectrum plot {spectrum}")
        return spectrum

    def vector(self, name):
        """Real data of a vector of the current plot as a numpy array; all finite."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimError(f"no vector {name!r} in plot {self._cur_plot()}")
        v = info.contents
        if v.v_length <= 0:
            raise SimError(f"vector {name!r} is empty")
        if not v.v_realdata:
            raise SimError(f"vector {name!r} is not real")
        data = np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SimError(f"vector {name!r} has non-finite values")
        return data

    def value(self, name):
        """The single value of an operating-point vector."""
        data = self.vector(name)
        if data.size != 1:
            raise SimError(f"vector {name!r} has {data.size} points, expected 1")
        value = float(data[0])
        if not math.isfinite(value):
            raise SimError(f"vector {name!r} = {value!r}")
        return value

    def close(self):
        self._log.close()
