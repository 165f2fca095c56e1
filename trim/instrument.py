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

from trim.oplog import fallbacks
from trim.procedure import InstrumentError

#------------------------------------------------------------------------------
# Fake part
#------------------------------------------------------------------------------
class FakeInstrument:
    """r(G) = -G (d + s1 (c1 - 32)) - 2 (v3 + s3 (c3 - 16)), plus seeded noise.

    With an input, r also holds G (1 + gain_error) differential and
    cm_gain (common - centre) for the common mode away from centre."""

    def __init__(self, d, v3, s1=156.25e-6, s3=312.5e-6, noise=0.0, seed=1,
                 gain_error=0.0, cm_gain=0.0, centre=1.65):
        self.d, self.v3, self.s1, self.s3 = d, v3, s1, s3
        self.gain_error, self.cm_gain, self.centre = gain_error, cm_gain, centre
        self.noise = noise
        self.random = random.Random(seed)
        self.log = []

    def reading(self, gain, c1, c3, common=None, differential=0.0):
        if gain not in (2, 4, 7, 10):
            raise ValueError(f"no gain {gain}")
        if not (isinstance(c1, int) and 0 <= c1 <= 63 and isinstance(c3, int) and 0 <= c3 <= 31):
            raise ValueError(f"codes out of range: c1 {c1}, c3 {c3}")
        r = -gain * (self.d + self.s1 * (c1 - 32)) - 2 * (self.v3 + self.s3 * (c3 - 16))
        r += gain * (1 + self.gain_error) * differential
        if common is not None:
            r += self.cm_gain * (common - self.centre)
        if self.noise:
            r += self.random.gauss(0.0, self.noise)
        self.log.append((gain, c1, c3, r))
        return r


#------------------------------------------------------------------------------
# Bench around the top
#------------------------------------------------------------------------------
PORTS         = ("AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10 "
                 "T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T3_4 T3_3 T3_2 T3_1 T3_0 PD").split()
GAIN_PINS     = {2: "G2", 4: "G4", 7: "G7", 10: "G10"}
RIG           = "benches/rig.sp"
RAIL_MARGIN   = 0.3             # V, from either rail
STATE_MARGIN  = 0.3             # V, most a level-shifter output may lie from its rail
RUN_MINUTES   = 20
NODES         = "nodes.txt"     # operating point of a reading, every node

_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|is not a valid|^\s*undefined parameter|"
                    r"unable to open|too (few|many) parameters",
                    re.IGNORECASE)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
_NODE  = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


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


def interpret(text, code=0):
    """Vout - VREF from one run's log and exit code, or InstrumentError."""
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise InstrumentError(f"ngspice reported: {errors[0][:200]}")
    if code != 0:
        raise InstrumentError(f"ngspice exited with {code}")

    # An operating point that only a pseudo-transient reached can leave a
    # level shifter's latch half way, so it is refused outright.
    if fallbacks(text):
        raise InstrumentError("the operating point converged only through the transient fallback")
    wrong = read_figure(text, "latch_wrong")
    if wrong:
        raise InstrumentError(f"{wrong:g} level shifter outputs are not at the level their pins set")

    r = read_figure(text, "r_v")
    out, avdd = read_figure(text, "out_v"), read_figure(text, "avdd_v")
    if not RAIL_MARGIN <= out <= avdd - RAIL_MARGIN:
        raise InstrumentError(f"output railed: v(OUT) is {out:.3f} V on AVDD {avdd:.3f} V")
    return r


#------------------------------------------------------------------------------
# ngspice part
#------------------------------------------------------------------------------
class NgspiceInstrument:
    """Each reading is one DC operating point of the top in a fresh folder."""

    def __init__(self, header, netlist, folder, top="cells/kakia.sp", temperature=None):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.top = Path(top).resolve()
        self.rig = Path(RIG).resolve()
        self.folder = Path(folder)
        self.temperature = temperature
        self.count = 0
        self.previous = {}

    def deck(self, gain, c1, c3, common=None, differential=0.0):
        """Inputs at common (V, default half supply) +- differential/2, VREF at half supply."""
        if gain not in GAIN_PINS or not 0 <= c1 <= 63 or not 0 <= c3 <= 31:
            raise ValueError(f"no such setting: gain {gain}, c1 {c1}, c3 {c3}")
        levels = {pin: pin == GAIN_PINS[gain] for pin in GAIN_PINS.values()}
        levels |= {f"T1_{bit}": bool(c1 >> bit & 1) for bit in range(6)}
        levels |= {f"T3_{bit}": bool(c3 >> bit & 1) for bit in range(5)}
        centre = "{vdd/2}" if common is None else f"{common:g}"

        text = f"KAKIA offset reading at gain {gain}, c1 {c1}, c3 {c3}\n"
        text += f'.include "{self.header}"\n'
        if self.temperature is not None:
            # A .temp line after the header's include wins in ngspice 45, while
            # .options temp= loses to the header's own .temp line.
            text += f".temp {self.temperature:g}\n"
        text += f'.include "{self.netlist}"\n'
        text += f'.include "{self.top}"\n'
        text += f'.include "{self.rig}"\n'
        text += "VAVSS  AVSS 0 0\n"
        text += "\n* bridge and reference\n"
        text += f"VCM    bridge 0 {centre}\n"
        text += f"VDP    bridge_p bridge {differential / 2:g}\n"
        text += f"VDN    bridge_n bridge {-differential / 2:g}\n"
        text += "RINP   bridge_p INP 1k\n"
        text += "RINN   bridge_n INN 1k\n"
        text += "VVREF  reference 0 {vdd/2}\n"
        text += "RREF   reference VREF 1k\n"
        text += "\n* gain and trim pins, held\n"
        text += "".join(f"X{pin:<5s} {pin} dpin start={int(high)} end={int(high)}\n" for pin, high in levels.items())
        text += "XPD    PD dpin start=0 end=0\n"
        text += "\nXDUT " + " ".join(PORTS) + " kakia\n"
        text += "COUT   OUT 0 10p\n"
        if self.previous:
            text += "\n* start from the last reading, pins at their new levels\n"
            text += "".join(f".nodeset v({node})={value:.10g}\n"
                            for node, value in starting_point(self.previous, levels).items())
        text += "\n.control\n"
        text += "set num_threads=1\n"
        text += "op\n"
        text += "let avdd_v = v(AVDD)\n"
        text += "let out_v = v(OUT)\n"
        text += "let r_v = v(OUT) - v(VREF)\n"
        text += "let latch_wrong = 0\n"
        for pin, high in levels.items():
            node = "xdut.xcore." + (pin.replace("_", "H") if "_" in pin else pin + "H")
            test = f"v({node}) lt avdd_v - {STATE_MARGIN}" if high else f"v({node}) gt {STATE_MARGIN}"
            text += f"let latch_wrong = latch_wrong + ({test})\n"
        for name in ("avdd_v", "out_v", "r_v", "latch_wrong"):
            text += f'echo "{name} = $&{name}"\n'
        text += f"print all > {NODES}\n"
        text += ".endc\n.end\n"
        return text

    def reading(self, gain, c1, c3, common=None, differential=0.0):
        # Every reading is a fresh run, so the mismatch sample must repeat from
        # the header's seed alone. It does: readings 3 and 5 of a trim, taken in
        # separate runs at one setting from different starting points, differ by
        # 0.07 uV at the output (trim, tt sample 1, extracted core).
        self.count += 1
        folder = self.folder / f"reading{self.count:02d}_g{gain}_c{c1}_{c3}"
        text, code = self.run(folder, self.deck(gain, c1, c3, common, differential))

        # A cold start that only the transient fallback solved is solved once
        # more by Newton from the fallback's node voltages, latches set from
        # the pins; the reading then stands on a true DC operating point.
        if fallbacks(text) and node_voltages(folder / NODES):
            self.previous = node_voltages(folder / NODES)
            folder = folder / "again"
            text, code = self.run(folder, self.deck(gain, c1, c3, common, differential))

        try:
            value = interpret(text, code)
        except InstrumentError as error:
            raise InstrumentError(f"{error}; see {folder / 'ngspice.log'}") from None
        self.previous = node_voltages(folder / NODES)
        return value

    def run(self, folder, deck):
        """(log text, exit code) of ngspice on deck in folder."""
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)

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
        return log.read_text(errors="replace"), done.returncode


#------------------------------------------------------------------------------
# Starting point
#------------------------------------------------------------------------------
# On the extracted core an operating point from nothing took 3100 iterations
# of gmin stepping. Newton converges in a few from the last reading's node
# voltages, but only once the level shifters and the DAC drains are moved to
# the states of the new pins: from a latch in its old state it falls back to
# gmin stepping again. The answer is the same operating point either way.
READING_VECTORS = ("avdd_v", "out_v", "r_v", "latch_wrong")


def node_voltages(path):
    """Node voltages printed by a reading, or {} without them."""
    if not Path(path).is_file():
        return {}
    voltages = {}
    for match in map(_NODE.match, Path(path).read_text(errors="replace").splitlines()):
        if match and match[1] not in READING_VECTORS:
            voltages[match[1]] = float(match[2])
    return voltages


def starting_point(previous, levels, core="xdut.xcore"):
    """Nodeset from the last reading's voltages, with the pins' latches, their
    level-shifter inverters and the DAC drains set as levels (pin: high) ask."""
    start = dict(previous)
    rail, control = previous.get("avdd", 0.0), previous.get("dvdd", 0.0)
    for pin, high in levels.items():
        name = pin.lower()
        outputs = name.replace("_", "h"), name.replace("_", "l")
        if "_" not in name:
            outputs = name + "h", name + "l"
        settings = {name: control * high, f"x{name}.drv": control * high,
                    f"{core}.{outputs[0]}": rail * high, f"{core}.{outputs[1]}": rail * (not high),
                    f"{core}.xl{name}.inb": control * (not high)}
        start |= {node: value for node, value in settings.items() if node in previous}

    # A1's DAC has its outputs crossed at the top level (TRB port on TR1A).
    for dac, code_pin, high_net, low_net, bits in (("xd1", "T1", "tr1a", "tr1b", 6),
                                                    ("xd3", "T3", "tr3b", "tr3a", 5)):
        for bit in range(bits):
            node = f"{core}.{dac}.d{bit}"
            net = f"{core}.{high_net if levels[f'{code_pin}_{bit}'] else low_net}"
            if node in previous and net in previous:
                start[node] = previous[net]
    return start
