#------------------------------------------------------------------------------
# wake.py  --  wake-up time at the code ends, largest-offset sample
#------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from trim import oplog
from trim.instrument import NgspiceInstrument, read_figure
from trim.procedure import C1_MID, C3_MID, TRIM_GAIN, InstrumentError

SAMPLES     = 10               # mismatch draws searched for the largest offset
CODES       = ((0, 0), (63, 31))
SLEEP       = (5e-6, 505e-6)   # s, PD high from, PD low at
SPAN        = 1000e-6          # s after the wake-up; OUT's final value is read at its end
BAND        = 1e-3             # V, OUT within this of its final value

# Largest time steps tried in turn. The run can stop with a timestep too
# small near the wake-up, at one step and not at the next, so a run that
# stops so is repeated with a finer one, and the bench says which held.
MAX_STEPS   = (0.2e-6, 0.1e-6, 0.05e-6)
CONDITIONS  = ("CORNER", "VDD", "TEMP", "SEED")

# The sign-off command's mismatch header differs from the nominal one only in
# these library sections and in the seed.
_MISMATCH = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", re.MULTILINE)
_SEED     = re.compile(r"(\.option[^\n]*\bseed=)(\d+)")


class WakeError(Exception):
    """The wake-up could not be measured."""


#------------------------------------------------------------------------------
# Samples
#------------------------------------------------------------------------------
def sample_header(text, seed):
    """The nominal header text turned into mismatch sample seed's."""
    sections = len(_MISMATCH.findall(text))
    if sections != 5 or not _SEED.search(text):
        raise WakeError(f"the header has {sections} of the 5 model sections or no seed, so no sample can be made")
    text = _MISMATCH.sub(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    return _SEED.sub(lambda match: f"{match[1]}{seed}", text)


def largest_offset(header, netlist, folder, stepped=None):
    """(seed, reading) of the draw whose gain-10 reading at mid codes lies
    furthest from VREF; stepped, a dict, takes the readings' counts of
    operating points that Newton alone did not reach."""
    text = Path(header).read_text()
    found = []
    for seed in range(1, SAMPLES + 1):
        path = Path(folder) / f"sample{seed:02d}.header.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sample_header(text, seed))
        instrument = NgspiceInstrument(path, netlist, Path(folder) / f"sample{seed:02d}")
        try:
            found.append((seed, instrument.reading(TRIM_GAIN, C1_MID, C3_MID)))
        finally:
            if stepped is not None:
                stepped.update(oplog.merge(stepped, instrument.stepped))
    return max(found, key=lambda each: abs(each[1]))


#------------------------------------------------------------------------------
# Wake-up
#------------------------------------------------------------------------------
def deck(instrument, c1, c3, step):
    """A transient: awake, powered down for 500 us, woken; gain 10, codes c1
    and c3. 500 us lets the released OUT settle to VREF (10 MOhm, 10 pF)."""
    levels = {"G2": 0, "G4": 0, "G7": 0, "G10": 1}
    levels |= {f"T1_{bit}": c1 >> bit & 1 for bit in range(6)}
    levels |= {f"T3_{bit}": c3 >> bit & 1 for bit in range(5)}
    start, stop = SLEEP
    end = stop + SPAN
    text = f"KAKIA wake-up at gain 10, c1 {c1}, c3 {c3}\n"
    text += f'.include "{instrument.header}"\n.include "{instrument.netlist}"\n'
    text += f'.include "{instrument.top}"\n.include "{instrument.rig}"\n'
    text += "VCM    bridge 0 {vdd/2}\nRINP   bridge INP 1k\nRINN   bridge INN 1k\nRREF   bridge VREF 1k\n"
    text += "".join(f"X{pin:<5s} {pin} dpin start={level} end={level}\n" for pin, level in levels.items())
    text += (f"VPD    DPD 0 pwl(0 0 {start:g} 0 {start + 1e-6:g} {{dvdd}} {stop:g} {{dvdd}} {stop + 1e-6:g} 0)\n"
             "RPD    DPD PD 1k\n")
    text += (f".param gain=10 code1={c1} code3={c3} common={{vdd/2}} reference={{vdd/2}} swing=0 "
             f"temperature={instrument.simulated_temperature():g}\n")
    text += f'.include "{instrument.start}"\n'
    text += "XDUT " + " ".join(("AVDD 0 DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10 T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 "
                               "T3_4 T3_3 T3_2 T3_1 T3_0 PD").split()) + " kakia\n"
    text += "COUT   OUT 0 10p\n"
    # The default trtol of 7, and steps of up to 1 us, stopped the run with a
    # timestep too small where IBIAS's switches change over.
    text += ".option trtol=1\n"
    text += ".control\nset num_threads=1\n"
    text += "save v(OUT) v(VREF) v(xdut.xcore.vbd1) v(xdut.xcore.vbd3) v(xdut.xcore.xw1.wake) v(xdut.xcore.vbp)\n"
    text += f"tran {step / 2:g} {end:g} 0 {step:g}\n"
    text += "let r = v(OUT) - v(VREF)\n"
    text += f"meas tran final find r at={end:g} > /dev/null\n"
    # the wake-up runs from PD's falling edge (half way) to the last instant
    # at which OUT lies more than BAND from its final value
    text += f"let away = abs(r - final) gt {BAND:g}\n"
    text += f"let wake_us = (vecmax(away*time) - {stop + 0.5e-6:g})*1e6\n"
    text += "wrdata wake.txt r v(xdut.xcore.vbd1) v(xdut.xcore.vbd3) v(xdut.xcore.xw1.wake) v(xdut.xcore.vbp)\n"
    text += 'echo "wake_us = $&wake_us"\necho "final_v = $&final"\n.endc\n.end\n'
    return text


def wake(instrument, c1, c3):
    """(wake-up time in us, final OUT - VREF in V, largest step in us) at codes c1 and c3."""
    for step in MAX_STEPS:
        folder = instrument.folder / f"wake_c{c1}_{c3}_step{step * 1e9:.0f}n"
        text, code = instrument.run(folder, deck(instrument, c1, c3, step))
        try:
            interpret_run(text, code)
            return read_figure(text, "wake_us"), read_figure(text, "final_v"), step * 1e6
        except InstrumentError as error:
            failure = f"{error}; see {folder / 'ngspice.log'}"
            if "timestep too small" not in str(error).lower():
                break
    raise WakeError(f"wake-up at c1 {c1}, c3 {c3}: {failure}")


def interpret_run(text, code):
    """InstrumentError for a run that failed; a transient carries no latch figures."""
    errors = [line for line in text.splitlines() if re.search(r"^\s*error\b|aborted|timestep too small", line, re.I)]
    if errors:
        raise InstrumentError(f"ngspice reported: {errors[0].strip()[:200]}")
    if code != 0:
        raise InstrumentError(f"ngspice exited with {code}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"wake bench stopped: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    print("# " + "  ".join(f"{name.lower()} {os.environ.get('SIGNOFF_' + name, '-')}" for name in CONDITIONS))
    stepped = {}
    try:
        seed, reading = largest_offset(header, netlist, folder / "offsets", stepped)
        print(f"# largest offset: sample {seed}, {reading / TRIM_GAIN * 1e6:+.1f} uV at the input at mid codes")
        instrument = NgspiceInstrument(folder / "offsets" / f"sample{seed:02d}.header.spice", netlist, folder)
        worst = 0.0
        for c1, c3 in CODES:
            time, final, step = wake(instrument, c1, c3)
            print(f"# c1 {c1} c3 {c3}: OUT within {BAND * 1e3:g} mV of {final * 1e3:+.2f} mV after {time:.1f} us "
                  f"(steps of up to {step:g} us)")
            worst = max(worst, time)
        stepped = oplog.merge(stepped, instrument.stepped)
    except (WakeError, InstrumentError) as error:
        print(f"wake bench stopped: {error}", file=sys.stderr)
        return 1
    print(f"wake_sample = {seed}")
    print(f"wake_us = {worst:.2f}")
    print("\n".join(oplog.lines(stepped)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
