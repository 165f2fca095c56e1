#------------------------------------------------------------------------------
# procedure.py  --  five-reading offset trim of KAKIA
#------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from numbers import Real

#------------------------------------------------------------------------------
# Codes, steps and limits
#------------------------------------------------------------------------------
C1_MID        = 32
C1_MAX        = 63
C3_MID        = 16
C3_MAX        = 31
S1_NOMINAL    = 156.25e-6      # V a code at A1's input
S3_NOMINAL    = 312.5e-6       # V a code at A3's input
R3_OVER_R2    = 1.0
TRIM_GAIN     = 10
C1_PROBE      = 8              # codes, toward mid-range
S1_FACTOR     = 2.0            # allowed ratio to nominal, either way

# A reading beyond 1.5 V is the output at or past a rail even at AVDD 3.0 V,
# where VREF sits 1.5 V from each, so it holds no offset information.
READING_LIMIT = 1.5            # V, |Vout - VREF|

READINGS      = 5


class TrimError(Exception):
    """The procedure stopped and sets no code."""


class InstrumentError(Exception):
    """An instrument could not give the reading asked for."""


@dataclass(frozen=True)
class Reading:
    name:  str
    gain:  int
    c1:    int
    c3:    int
    r:     float               # Vout - VREF, V


@dataclass(frozen=True)
class TrimResult:
    readings:   tuple
    c1:         int
    c3:         int
    s1:         float          # measured A1 step at the input, V a code
    d:          float          # vOS2 - vOS1, V
    v3:         float          # vOS3, V
    untrimmed:  float          # input-referred at gain 10, mid codes, V
    trimmed:    float          # input-referred at gain 10, codes set, V

    @property
    def steps(self):
        """Steps at the INA input at the trim gain, V a code."""
        return {"a1_nominal":  step_at_input("A1", S1_NOMINAL, TRIM_GAIN),
                "a1_measured": step_at_input("A1", self.s1, TRIM_GAIN),
                "a3_nominal":  step_at_input("A3", S3_NOMINAL, TRIM_GAIN)}


#------------------------------------------------------------------------------
# Steps and codes
#------------------------------------------------------------------------------
def step_at_input(amplifier, step, gain):
    """Offset at the INA input moved by one code of A1 or A3, whose own step is given."""
    if amplifier == "A1":
        return step
    if amplifier == "A3":
        return (1 + R3_OVER_R2) * step / gain
    raise ValueError(f"no trim DAC on {amplifier}")


def _code(value, top):
    return min(max(math.floor(value + 0.5), 0), top)


def check_reading(value, label):
    """The reading as a float, or TrimError naming it."""
    if value is None:
        raise TrimError(f"{label}: no reading")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TrimError(f"{label}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{label}: not finite ({value})")
    if abs(value) > READING_LIMIT:
        raise TrimError(f"{label}: {value:.4g} V is beyond {READING_LIMIT} V from VREF, "
                        "so the output is railed")
    return value


#------------------------------------------------------------------------------
# Procedure
#------------------------------------------------------------------------------
def run(instrument, order=(2, 10)):
    """Trim through instrument.reading(gain, c1, c3) -> Vout - VREF with the inputs shorted."""
    if sorted(order) != [2, 10]:
        raise ValueError(f"the first two readings are at gains 2 and 10, not {order}")
    readings = []

    def read(name, gain, c1, c3):
        label = f"reading {len(readings) + 1} of {READINGS} ({name}, gain {gain}, c1 {c1}, c3 {c3})"
        try:
            value = instrument.reading(gain, c1, c3)
        except InstrumentError as error:
            raise TrimError(f"{label}: {error}") from error
        value = check_reading(value, label)
        readings.append(Reading(name, gain, c1, c3, value))
        return value

    # offsets at mid codes
    mid = {gain: read(f"r{gain}", gain, C1_MID, C3_MID) for gain in order}
    r2, r10 = mid[2], mid[10]
    d = (r2 - r10) / 8
    v3 = -(r2 + 2 * d) / 2

    # codes from nominal steps
    a1_offset = -d
    a3_offset = r10 / TRIM_GAIN - a1_offset
    c1 = _code(C1_MID + a1_offset / step_at_input("A1", S1_NOMINAL, TRIM_GAIN), C1_MAX)
    c3 = _code(C3_MID + a3_offset / step_at_input("A3", S3_NOMINAL, TRIM_GAIN), C3_MAX)

    # A1's real step
    r_a = read("r_a", TRIM_GAIN, c1, c3)
    probe = -C1_PROBE if c1 >= C1_MID else C1_PROBE
    c1 += probe
    r_b = read("r_b", TRIM_GAIN, c1, c3)
    s1 = -(r_b - r_a) / (TRIM_GAIN * probe)
    if not s1 > 0:
        raise TrimError(f"measured A1 step is {s1 * 1e6:.2f} uV a code, not positive, "
                        "so the A1 trim DAC does not move the offset the right way")
    if not S1_NOMINAL / S1_FACTOR <= s1 <= S1_NOMINAL * S1_FACTOR:
        raise TrimError(f"measured A1 step is {s1 * 1e6:.2f} uV a code, more than a factor "
                        f"{S1_FACTOR:g} from its nominal {S1_NOMINAL * 1e6:.2f} uV")

    # null the whole gain-10 reading with c1
    c1 = _code(c1 + (r_b / TRIM_GAIN) / step_at_input("A1", s1, TRIM_GAIN), C1_MAX)

    # verify
    r_v = read("r_v", TRIM_GAIN, c1, c3)
    return TrimResult(tuple(readings), c1, c3, s1, d, v3, r10 / TRIM_GAIN, r_v / TRIM_GAIN)


def describe(result):
    """Report lines: readings, codes, steps, offsets."""
    lines = [f"reading {index} {reading.name:4s} gain {reading.gain:2d}  c1 {reading.c1:2d}  "
             f"c3 {reading.c3:2d}  r {reading.r * 1e3:+10.4f} mV"
             for index, reading in enumerate(result.readings, 1)]
    lines += [f"codes set  c1 {result.c1}  c3 {result.c3}",
              f"offsets at mid codes  vOS2-vOS1 {result.d * 1e6:+.1f} uV  vOS3 {result.v3 * 1e6:+.1f} uV"]
    lines += [f"step at input {name} {value * 1e6:.2f} uV a code" for name, value in result.steps.items()]
    lines += [f"offset at input before {result.untrimmed * 1e6:+.2f} uV  after {result.trimmed * 1e6:+.2f} uV"]
    return lines
