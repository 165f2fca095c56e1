#------------------------------------------------------------------------------
# instrument.py  --  offset readings of the Verilog-A model
#------------------------------------------------------------------------------
import ctypes
import ctypes.util
import math
import os
import re
from collections import deque
from pathlib import Path

from trim.instrument import GAIN_PINS, RAIL_MARGIN
from trim.procedure import InstrumentError

ROOT       = Path(__file__).resolve().parent.parent
OSDI       = ROOT / "build" / "model" / "kakia.osdi"
LIBRARY    = "/usr/local/lib/libngspice.so"
MODEL      = "kakia"
VDD        = 3.3               # V
IBIAS      = 500e-9            # A, pulled out of IBIAS
LOG_LINES  = 200               # kept for an error report

INTEGERS   = ("gain", "c1", "c3")
PARAMETERS = INTEGERS + ("g2", "g4", "g7", "g10",
                         "w1_0", "w1_1", "w1_2", "w1_3", "w1_4", "w1_5",
                         "w3_0", "w3_1", "w3_2", "w3_3", "w3_4",
                         "vos12", "vos3", "r3r2", "gbw", "en", "fc", "iq", "rout",
                         "vpd", "iq_pd", "rpd")

_TROUBLE = re.compile(r"error|abort|fatal|out of bounds|singular|too small|no such|not found|"
                      r"cannot|can't|unknown|invalid", re.IGNORECASE)


class RailedOutput(InstrumentError):
    """The part's output sits at a rail, so the reading holds no offset."""


#------------------------------------------------------------------------------
# Shared ngspice
#------------------------------------------------------------------------------
class _VectorInfo(ctypes.Structure):
    _fields_ = [("name",     ctypes.c_char_p),
                ("type",     ctypes.c_int),
                ("flags",    ctypes.c_short),
                ("real",     ctypes.POINTER(ctypes.c_double)),
                ("complex",  ctypes.c_void_p),
                ("length",   ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                          ctypes.c_void_p)


class Ngspice:
    """libngspice in this process, loaded once: the library holds one
    simulator a process, so every instrument of a process shares it."""

    _shared = None

    @classmethod
    def shared(cls):
        if cls._shared is None:
            cls._shared = cls()
        return cls._shared

    def __init__(self):
        path = os.environ.get("NGSPICE_LIBRARY") or (LIBRARY if Path(LIBRARY).is_file()
                                                    else ctypes.util.find_library("ngspice"))
        if not path:
            raise InstrumentError("no libngspice (set NGSPICE_LIBRARY)")
        try:
            self.library = ctypes.CDLL(path)
        except OSError as error:
            raise InstrumentError(f"libngspice did not load: {error}") from None
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lines = []
        self.history = deque(maxlen=LOG_LINES)
        self.exited = None

        # the callbacks must outlive every call into the library
        self._print = _PRINT(self._on_print)
        self._exit = _EXIT(self._on_exit)
        if self.library.ngSpice_Init(self._print, self._print, self._exit, None, None, None, None):
            raise InstrumentError("ngSpice_Init failed")
        self.command("set num_threads=1")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace").removeprefix("stdout ").removeprefix("stderr ")
        self.lines.append(line)
        self.history.append(line)
        return 0

    def _on_exit(self, status, unload, quitting, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Lines that ngspice printed for the command; InstrumentError on trouble."""
        if self.exited is not None:
            raise InstrumentError(f"ngspice has exited with {self.exited}")
        self.lines = []
        if self.library.ngSpice_Command(text.encode()):
            raise InstrumentError(f"ngspice refused '{text}'")
        if self.exited is not None:
            raise InstrumentError(f"ngspice exited with {self.exited} on '{text}'")
        trouble = [line for line in self.lines if _TROUBLE.search(line)]
        if trouble:
            raise InstrumentError(f"ngspice on '{text}': {trouble[0][:200]}")
        return self.lines

    def plot(self):
        return (self.library.ngSpice_CurPlot() or b"").decode()

    def value(self, vector):
        """The single real value of vector in the current plot."""
        pointer = self.library.ngGet_Vec_Info(vector.encode())
        if not pointer:
            raise InstrumentError(f"ngspice has no vector {vector}")
        info = pointer.contents
        if info.length != 1 or not info.real:
            raise InstrumentError(f"ngspice vector {vector} holds {info.length} real values, not 1")
        value = info.real[0]
        if not math.isfinite(value):
            raise InstrumentError(f"ngspice vector {vector} is {value}")
        return value


#------------------------------------------------------------------------------
# Model part
#------------------------------------------------------------------------------
def _format(name, value):
    if name in INTEGERS:
        if isinstance(value, bool) or int(value) != value:
            raise ValueError(f"{name} must be an integer, not {value!r}")
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return f"{value:.17g}"


class ModelInstrument:
    """Each reading is one operating point of the model in a persistent
    ngspice: parameters, pins and inputs change by altermod and alter."""

    _open = None

    def __init__(self, params, workdir, osdi=OSDI, vdd=VDD):
        if ModelInstrument._open is not None:
            raise InstrumentError("libngspice holds one model instrument a process; close the other first")
        osdi = Path(osdi).resolve()
        if not osdi.is_file():
            raise InstrumentError(f"no compiled model {osdi} (make model)")
        self.vdd = vdd
        self.count = 0
        self.folder = Path(workdir).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "model.sp"
        deck.write_text(self.deck(params))

        self.spice = Ngspice.shared()
        self.spice.command("destroy all")
        self.spice.command(f"osdi {osdi}")
        self.spice.command(f"source {deck}")
        ModelInstrument._open = self

    def deck(self, params):
        card = " ".join(f"{name}={_format(name, value)}" for name, value in self._checked(params).items())
        half = self.vdd / 2
        return (f"KAKIA model offset reading\n"
                f".model {MODEL} kakia_model {card}\n"
                f"VAVDD  AVDD      0         {self.vdd:.17g}\n"
                f"VAVSS  AVSS      0         0\n"
                f"\n* bridge and reference\n"
                f"VCM    bridge    0         {half:.17g}\n"
                f"VDP    bridge_p  bridge    0\n"
                f"VDN    bridge_n  bridge    0\n"
                f"RINP   bridge_p  INP       1k\n"
                f"RINN   bridge_n  INN       1k\n"
                f"VVREF  reference 0         {half:.17g}\n"
                f"RREF   reference VREF      1k\n"
                f"IBIAS  IBIAS     0         {IBIAS:g}\n"
                f"\n* awake\nVPD    PD        0         0\nNDUT   AVDD AVSS INP INN VREF OUT IBIAS PD {MODEL}\n"
                f"COUT   OUT       0         10p\n"
                f".end\n")

    @staticmethod
    def _checked(params):
        unknown = sorted(set(params) - set(PARAMETERS))
        if unknown:
            raise ValueError(f"not parameters of kakia_model: {', '.join(unknown)}")
        return dict(params)

    def set_params(self, params):
        # altermod takes one parameter a command in libngspice; the rest are dropped
        for name, value in self._checked(params).items():
            self.spice.command(f"altermod {MODEL} {name}={_format(name, value)}")

    def reading(self, gain, c1, c3, common=None, differential=0.0):
        """Vout - VREF with the inputs at common (V, default half supply) +- differential/2."""
        if gain not in GAIN_PINS:
            raise ValueError(f"no gain {gain}")
        if not (isinstance(c1, int) and 0 <= c1 <= 63 and isinstance(c3, int) and 0 <= c3 <= 31):
            raise ValueError(f"codes out of range: c1 {c1}, c3 {c3}")
        if self.spice is None:
            raise InstrumentError("the instrument is closed")
        self.count += 1
        centre = self.vdd / 2 if common is None else float(common)

        try:
            self.set_params({"gain": gain, "c1": c1, "c3": c3})
            self.spice.command(f"alter VCM dc={centre:.17g}")
            self.spice.command(f"alter VDP dc={differential / 2:.17g}")
            self.spice.command(f"alter VDN dc={-differential / 2:.17g}")

            # a fresh plot each time, so a failed op can never leave the last answer
            self.spice.command("destroy all")
            self.spice.command("op")
            if not self.spice.plot().startswith("op"):
                raise InstrumentError(f"op made no plot (current plot '{self.spice.plot()}')")
            out, reference = self.spice.value("v(out)"), self.spice.value("v(vref)")
        except InstrumentError as error:
            self._dump()
            raise InstrumentError(f"{error}; see {self.folder / 'ngspice.log'}") from None

        # The model has no rails, so an output closer to one than the
        # transistors can swing is refused here.
        if not RAIL_MARGIN <= out <= self.vdd - RAIL_MARGIN:
            raise RailedOutput(f"output railed: v(OUT) is {out:.3f} V on AVDD {self.vdd:.3f} V")
        return out - reference

    def _dump(self):
        (self.folder / "ngspice.log").write_text("".join(line + "\n" for line in self.spice.history))

    def close(self):
        if self.spice is not None and self.spice.exited is None:
            self.spice.command("destroy all")
            self.spice.command("remcirc")
        self.spice = None
        if ModelInstrument._open is self:
            ModelInstrument._open = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
