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

from trim import oplog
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
START         = "benches/nodeset.inc"
RAIL_MARGIN   = 0.3             # V, from either rail
STATE_MARGIN  = 0.3             # V, most a level-shifter output may lie from its rail
AGREEMENT     = 1e-6            # V at OUT, most a reading's two solutions may differ
RUN_MINUTES   = 20

# Power-up transient: AVDD ramp, step, run length, and the window over which
# OUT - VREF must have stopped moving. The supply current settles in tens of
# us, but each DAC's diode node comes down from AVDD on its 28 nA reference:
# at tt OUT - VREF was still 21 uV away at 1 ms and settled at 1.5 ms.
RAMP          = 10e-6           # s
STEP          = 1e-6            # s
POWER_UP      = 4e-3            # s
SETTLE_WINDOW = 1e-3            # s
SETTLED       = 1e-6            # V

_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|is not a valid|^\s*undefined parameter|"
                    r"unable to open|too (few|many) parameters",
                    re.IGNORECASE)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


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
def shifter(pin):
    """The AVDD-level output of a pin's level shifter, which is high with the pin."""
    return "xdut.xcore." + (pin.replace("_", "H") if "_" in pin else pin + "H")


class NgspiceInstrument:
    """Each reading is a DC operating point of the top in a fresh folder."""

    def __init__(self, header, netlist, folder, top="cells/kakia.sp", temperature=None):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.top = Path(top).resolve()
        self.rig = Path(RIG).resolve()
        self.start = Path(START).resolve()
        self.folder = Path(folder)
        self.temperature = temperature
        self.count = 0
        self.notes = []
        self.stepped = {}

    def deck(self, gain, c1, c3, common=None, differential=0.0, start=True, power_up=False):
        """Inputs at common (V, default half supply) +- differential/2, VREF at half supply.

        The operating point is solved three times, from the rough starting
        point of nodeset.inc (or from zero), then twice by Newton, each from the
        solution before; with power_up, the reading is the end of a transient
        from AVDD at 0 V."""
        if gain not in GAIN_PINS or not 0 <= c1 <= 63 or not 0 <= c3 <= 31:
            raise ValueError(f"no such setting: gain {gain}, c1 {c1}, c3 {c3}")
        levels = {pin: pin == GAIN_PINS[gain] for pin in GAIN_PINS.values()}
        levels |= {f"T1_{bit}": bool(c1 >> bit & 1) for bit in range(6)}
        levels |= {f"T3_{bit}": bool(c3 >> bit & 1) for bit in range(5)}
        centre = "{vdd/2}" if common is None else f"{common:g}"
        supply = "RAMP" if power_up else "AVDD"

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
        text += f"\nXDUT {supply} " + " ".join(PORTS[1:]) + " kakia\n"
        text += "COUT   OUT 0 10p\n"
        if power_up:
            text += "\n* the macro's supply ramped from 0 V, pins held\n"
            text += f"VRAMP  RAMP 0 pwl(0 0 {RAMP:g} {{vdd}})\n"
        elif start:
            text += "\n* rough starting point\n"
            text += (f".param gain={gain} code1={c1} code3={c3} common={centre} reference={{vdd/2}} "
                     f"swing={gain * differential:g} temperature={self.simulated_temperature():g}\n")
            text += f'.include "{self.start}"\n'
        if not power_up:
            # A dc sweep hands B sources the value of its point before as
            # time: at the third solution rig.sp's bias source, which stops at
            # 1 s, would carry half its current.
            text += ".param bias_stop=1e6\n"
            # VSOLVE drives a node of its own: the dc sweep over its three
            # values solves the operating point three times, the later two by
            # Newton from the solution before, in a few iterations each.
            text += "VSOLVE solve 0 0\n"

        text += "\n.control\n"
        text += "set num_threads=1\n"
        if power_up:
            shifters = " ".join(f"v({shifter(pin)})" for pin in levels)
            text += f"save v(OUT) v(VREF) v(RAMP) {shifters}\n"
            text += f"tran {STEP:g} {POWER_UP:g}\n"
            text += 'echo "# only the transient fallback reached this operating point: reading from a power-up transient"\n'
            text += "let last = length(time) - 1\n"
            text += "let r = v(OUT) - v(VREF)\n"
            text += f"meas tran r_early find r at={POWER_UP - SETTLE_WINDOW:g}\n"
            text += "let settle_v = r[last] - r_early\n"
        else:
            # The header's reltol of 1e-4 let Newton stop up to 4 uV short at
            # OUT (slow_cold, fast_hot), which the second solution then moved.
            # At 1e-6 the second solution still moved up to 1.4 uV in 14 of
            # 720 readings (the tolerance at OUT is 1.5 uV), and the third
            # agreed with it; 1e-7 stopped Newton altogether at slow_cold.
            text += "option reltol=1e-6 vntol=1e-9\n"
            text += "dc vsolve 0 2 1\n"
            text += "let last = 2\n"
        text += f"let avdd_v = v({supply})[last]\n"
        text += "let out_v = v(OUT)[last]\n"
        text += "let r_v = v(OUT)[last] - v(VREF)[last]\n"
        if not power_up:
            # taken here, as echo prints six digits
            text += "let moved_v = v(OUT)[2] - v(OUT)[1]\n"
        text += "let latch_wrong = 0\n"
        for pin, high in levels.items():
            level = f"v({shifter(pin)})[last]"
            test = f"{level} lt avdd_v - {STATE_MARGIN}" if high else f"{level} gt {STATE_MARGIN}"
            text += f"let latch_wrong = latch_wrong + ({test})\n"
        names = ["avdd_v", "out_v", "r_v", "latch_wrong"] + (["settle_v"] if power_up else ["moved_v"])
        text += "".join(f'echo "{name} = $&{name}"\n' for name in names)
        text += ".endc\n.end\n"
        return text

    def simulated_temperature(self):
        """The temperature of the readings (C): its own, else the header's .temp, else 27."""
        if self.temperature is not None:
            return self.temperature
        text = self.header.read_text(errors="replace") if self.header.is_file() else ""
        found = re.search(r"^\s*\.temp\s+([-+]?[0-9.]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        return float(found[1]) if found else 27.0

    def reading(self, gain, c1, c3, common=None, differential=0.0):
        self.count += 1
        folder = self.folder / f"reading{self.count:02d}_g{gain}_c{c1}_{c3}"
        setting = (gain, c1, c3, common, differential)

        # Newton can stop short of the true point, and solved again from its
        # own solution such a point moves. Started from the last reading's
        # voltages, the last reading of sample 10 at tt lay 87 uV at OUT from a
        # cold start. A reading is therefore kept only when its last two
        # solutions agree, else it is solved from zero.
        moved = []
        for place, start in ((folder, True), (folder / "cold", False)):
            text, code = self.run(place, self.deck(*setting, start=start))
            if fallbacks(text):
                return self.power_up(folder / "power_up", setting)
            value = self.interpreted(place, text, code)
            moved.append(read_figure(text, "moved_v"))
            if abs(moved[-1]) <= AGREEMENT:
                return value
        raise InstrumentError(f"the operating point does not repeat: solved again from its own solution it moved "
                              f"{moved[0] * 1e6:+.2f} uV at OUT from the rough start and {moved[1] * 1e6:+.2f} uV "
                              f"from zero, more than {AGREEMENT * 1e6:g} uV; see {folder / 'cold' / 'ngspice.log'}")

    def power_up(self, folder, setting):
        """The reading at the end of a transient from AVDD at 0 V, pins held.

        At ss, 3.0 V, -40 C with bcs passives the operating point of one
        mismatch draw was reached only by ngspice's transient fallback, which
        can leave a latch half way, while a power-up transient settled in about
        67 us. The end of that transient is the reading, once OUT - VREF has
        stopped moving and every latch sits at its pin's level."""
        text, code = self.run(folder, self.deck(*setting, power_up=True))
        value = self.interpreted(folder, text, code)
        settle = read_figure(text, "settle_v")
        if abs(settle) > SETTLED:
            raise InstrumentError(f"the power-up transient had not settled: OUT - VREF moved {settle * 1e6:+.2f} uV "
                                  f"over its last {SETTLE_WINDOW * 1e6:g} us; see {folder / 'ngspice.log'}")
        gain, c1, c3, _, _ = setting
        self.notes.append(f"reading {self.count} (gain {gain}, c1 {c1}, c3 {c3}): the operating point converged only "
                          f"through the transient fallback, so the reading is the end of a {POWER_UP * 1e3:g} ms "
                          f"power-up transient ({folder / 'ngspice.log'})")
        return value

    def interpreted(self, folder, text, code):
        """interpret(), with the log named in its error."""
        try:
            return interpret(text, code)
        except InstrumentError as error:
            raise InstrumentError(f"{error}; see {folder / 'ngspice.log'}") from None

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
        text = log.read_text(errors="replace")
        self.stepped = oplog.add(self.stepped, text)
        return text, done.returncode
