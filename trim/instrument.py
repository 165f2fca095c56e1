#------------------------------------------------------------------------------
# instrument.py  --  offset readings from a fake part or ngspice
#------------------------------------------------------------------------------
import math
import os
import random
import re
import shutil
import subprocess
from pathlib import Path

from trim.procedure import InstrumentError

#------------------------------------------------------------------------------
# Fake part
#------------------------------------------------------------------------------
class FakeInstrument:
    """r(G) = -G (d + s1 (c1 - 32)) - 2 (v3 + s3 (c3 - 16)), plus seeded noise."""

    def __init__(self, d, v3, s1=156.25e-6, s3=312.5e-6, noise=0.0, seed=1):
        self.d, self.v3, self.s1, self.s3 = d, v3, s1, s3
        self.noise = noise
        self.random = random.Random(seed)
        self.log = []

    def reading(self, gain, c1, c3):
        if gain not in (2, 4, 7, 10):
            raise ValueError(f"no gain {gain}")
        if not (isinstance(c1, int) and 0 <= c1 <= 63 and isinstance(c3, int) and 0 <= c3 <= 31):
            raise ValueError(f"codes out of range: c1 {c1}, c3 {c3}")
        r = -gain * (self.d + self.s1 * (c1 - 32)) - 2 * (self.v3 + self.s3 * (c3 - 16))
        if self.noise:
            r += self.random.gauss(0.0, self.noise)
        self.log.append((gain, c1, c3, r))
        return r


#------------------------------------------------------------------------------
# Bench around the top
#------------------------------------------------------------------------------
PORTS         = ("AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10 "
                 "T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T3_4 T3_3 T3_2 T3_1 T3_0").split()
GAIN_PINS     = {2: "G2", 4: "G4", 7: "G7", 10: "G10"}

RUN_TIME      = 400e-6          # s, transient length
TIME_STEP     = 1e-6            # s
WINDOW        = 50e-6           # s, averaged at the end of the run
EDGE_START    = 1e-6            # s, control pins rise here
EDGE_TIME     = 1e-6            # s
RAIL_MARGIN   = 0.3             # V, from either rail
RUN_MINUTES   = 60

_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|is not a valid|^\s*undefined parameter|"
                    r"unable to open|too (few|many) parameters",
                    re.IGNORECASE)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def _pin_source(pin, high):
    level = "{dvdd}" if high else "0"
    end = EDGE_START + EDGE_TIME
    return (f"V{pin:<5s} {pin.lower()}_drive 0 PWL(0 0 {EDGE_START:g} 0 {end:g} {level})\n"
            f"R{pin:<5s} {pin.lower()}_drive {pin} 1k\n")


def read_figure(text, name):
    """The value printed as 'name = number' in an ngspice log."""
    found = [match[2] for match in map(_VALUE.match, text.splitlines()) if match and match[1].lower() == name.lower()]
    if not found:
        raise InstrumentError(f"ngspice printed no '{name} = number' (its measure failed or never ran)")
    try:
        value = float(found[-1])
    except ValueError:
        raise InstrumentError(f"ngspice printed {name} as '{found[-1]}', which is not a number") from None
    if not math.isfinite(value):
        raise InstrumentError(f"ngspice printed {name} as {found[-1]}")
    return value


def _window(text, name):
    match = re.search(rf"(?im)^\s*{name}\s*=.*\bfrom=\s*(\S+)\s+to=\s*(\S+)", text)
    try:
        return float(match[1]), float(match[2])
    except (TypeError, ValueError):
        raise InstrumentError(f"ngspice printed no averaging window for {name}") from None


def interpret(text, code=0):
    """Vout - VREF from one run's log and exit code, or InstrumentError."""
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise InstrumentError(f"ngspice reported: {errors[0][:200]}")
    if code != 0:
        raise InstrumentError(f"ngspice exited with {code}")
    r = read_figure(text, "r_v")

    # A window past the end of a short run still prints a value, 0, with its
    # 'to' before its 'from', so the window is read back and checked.
    start, end = _window(text, "r_v")
    if end - start < 0.9 * WINDOW:
        raise InstrumentError(f"r_v was averaged from {start:g} to {end:g} s, so the run ended early")
    low, high, avdd = (read_figure(text, name) for name in ("out_min_v", "out_max_v", "avdd_v"))
    if low < RAIL_MARGIN or high > avdd - RAIL_MARGIN:
        raise InstrumentError(f"output railed: v(OUT) spans {low:.3f} to {high:.3f} V on AVDD {avdd:.3f} V")
    return r


#------------------------------------------------------------------------------
# ngspice part
#------------------------------------------------------------------------------
class NgspiceInstrument:
    """Each reading is one transient run of the top in a fresh folder."""

    def __init__(self, header, netlist, folder, top="cells/kakia.sp", temperature=None):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.top = Path(top).resolve()
        self.folder = Path(folder)
        self.temperature = temperature
        self.count = 0

    def deck(self, gain, c1, c3):
        if gain not in GAIN_PINS or not 0 <= c1 <= 63 or not 0 <= c3 <= 31:
            raise ValueError(f"no such setting: gain {gain}, c1 {c1}, c3 {c3}")
        start = RUN_TIME - WINDOW
        levels = {pin: pin == GAIN_PINS[gain] for pin in GAIN_PINS.values()}
        levels |= {f"T1_{bit}": bool(c1 >> bit & 1) for bit in range(6)}
        levels |= {f"T3_{bit}": bool(c3 >> bit & 1) for bit in range(5)}

        text = f"KAKIA offset reading at gain {gain}, c1 {c1}, c3 {c3}\n"
        text += f'.include "{self.header}"\n'
        if self.temperature is not None:
            # A .temp line after the header's include wins in ngspice 45, while
            # .options temp= loses to the header's own .temp line.
            text += f".temp {self.temperature:g}\n"
        text += f'.include "{self.netlist}"\n'
        text += f'.include "{self.top}"\n'
        text += "\n* supplies\n"
        text += "VAVDD  avdd_supply 0 {vdd}\n"
        text += "RAVDD  avdd_supply AVDD 1\n"
        text += "VAVSS  AVSS 0 0\n"
        text += "VDVDD  dvdd_supply 0 {dvdd}\n"
        text += "RDVDD  dvdd_supply DVDD 10\n"
        text += "\n* 500 nA pulled out of IBIAS\n"
        text += "IBIAS  IBIAS 0 500n\n"
        text += "RIBIAS IBIAS 0 100Meg\n"
        text += "\n* bridge shorted at half supply, reference\n"
        text += "VCM    bridge 0 {vdd/2}\n"
        text += "RINP   bridge INP 1k\n"
        text += "RINN   bridge INN 1k\n"
        text += "VVREF  reference 0 {vdd/2}\n"
        text += "RREF   reference VREF 1k\n"
        text += "\n* load\n"
        text += "COUT   OUT 0 10p\n"
        text += "\n* gain and trim pins\n"
        text += "".join(_pin_source(pin, high) for pin, high in levels.items())
        text += "\nXDUT " + " ".join(PORTS) + " kakia\n"
        text += "\n.control\n"
        text += "set num_threads=1\n"
        text += "save v(OUT) v(VREF) v(AVDD)\n"
        text += f"tran {TIME_STEP:g} {RUN_TIME:g}\n"
        text += "let r = v(OUT) - v(VREF)\n"
        text += f"meas tran r_v       avg r       from={start:g} to={RUN_TIME:g}\n"
        text += f"meas tran out_min_v min v(OUT)  from={start:g} to={RUN_TIME:g}\n"
        text += f"meas tran out_max_v max v(OUT)  from={start:g} to={RUN_TIME:g}\n"
        text += f"meas tran avdd_v    avg v(AVDD) from={start:g} to={RUN_TIME:g}\n"
        text += ".endc\n.end\n"
        return text

    def reading(self, gain, c1, c3):
        # Every reading is a fresh run, so the mismatch sample must repeat from
        # the header's seed alone. Two fresh runs with one seed drew the same
        # kit-device mismatch; the same check on the whole top is still to run.
        self.count += 1
        folder = self.folder / f"reading{self.count:02d}_g{gain}_c{c1}_{c3}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(self.deck(gain, c1, c3))

        environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in environment:
            kit = Path(environment.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
            if not kit.is_file():
                raise InstrumentError(f"no SPICE_USERINIT_DIR and no {kit} to copy")
            shutil.copy(kit, folder / ".spiceinit")
            environment["PDK"] = "ihp-sg13g2"

        log = folder / "ngspice.log"
        try:
            with open(log, "w") as stream:
                done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                      stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                      timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise InstrumentError(f"ngspice ran past {RUN_MINUTES} minutes; see {log}") from None
        except OSError as error:
            raise InstrumentError(f"ngspice did not start: {error}") from None

        try:
            return interpret(log.read_text(errors="replace"), done.returncode)
        except InstrumentError as error:
            raise InstrumentError(f"{error}; see {log}") from None
