"""The offset code found at one temperature and supply extreme, held while the threshold is read at the other."""

import argparse
import math
import os
import re
import subprocess
from pathlib import Path

from . import common, rawfile, trim, waveform

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim_drift.sp"
PRODUCT_LOGIC = ROOT / "build" / "rtl" / "trim_sar.vvp"
HOLD_SOURCE = ROOT / "tb" / "trim_hold.sv"
NOMINAL = trim.NOMINAL
PERIOD = 50e-9
EXTREMES = {"cold": (-20.0, 1.08), "hot": (85.0, 1.32)}

# RAMPS
# The coarse ramp brackets the threshold anywhere within 80 mV of nominal. The fine one rises 3.3 mV a
# comparison, as the trim bench does, over the coarse bracket and two steps either side of it. Every ramp
# starts on a comparison and on one grid of levels, so that two runs of one circuit read the same levels.
HELD_ENABLE_AT = 40e-9
FIRST_COMPARE = 110e-9
COARSE = (2.42, 2.58, 0.016)
FINE_STEP = 0.2 / 60
MARGIN = 2 * FINE_STEP

# Calibration runs raise EN at the trim bench's 200 ns, so that they repeat its sequence, and stop a little
# over a cycle after READY.
CALIBRATE_ENABLE_AT = 200e-9
CALIBRATED_BY = 1.66e-6

ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|Too (few|many) parameters|Undefined parameter")


class Ramp:
    """VOUT held at start until the first comparison after READY, then rising one step a comparison to stop."""

    def __init__(self, start, stop, step, begin=FIRST_COMPARE, enable_at=HELD_ENABLE_AT):
        if not (stop > start and step > 0):
            raise waveform.MeasureError(f"a ramp from {start:g} to {stop:g} V in steps of {step:g} V does not rise")
        if not 0 < enable_at < begin:
            raise waveform.MeasureError(f"a ramp at {begin * 1e9:g} ns does not start after enable at {enable_at * 1e9:g} ns")
        self.steps = math.ceil((stop - start) / step - 1e-9)
        self.start, self.stop, self.begin, self.enable_at = start, start + self.steps * step, begin, enable_at

    @property
    def end(self):
        return self.begin + self.steps * PERIOD

    def knobs(self):
        # One comparison past the top of the ramp reads its last decision.
        return {"enable_at": self.enable_at, "vstart": self.start, "vstop": self.stop, "ramp_at": self.begin,
                "ramp_stop": self.end, "tstop": self.end + PERIOD + 5e-9}


def fine_ramp(coarse_level):
    """The fine ramp around the midpoint that the coarse one found."""
    half = COARSE[2] / 2 + MARGIN
    start = COARSE[0] + math.floor((coarse_level - half - COARSE[0]) / FINE_STEP + 1e-9) * FINE_STEP
    return Ramp(start, coarse_level + half, FINE_STEP)


def signed(code):
    """trim[5] set lowers the threshold; as a number, a positive code raises it."""
    return -(code & 31) if code & 32 else code & 31


def code_of(plot, vdd):
    """The six trim bits at the end of the run, once READY has risen exactly once and at least a cycle before."""
    time = rawfile.vector(plot, "time")
    ready = waveform.crossings(time, rawfile.vector(plot, "ready"), vdd / 2, 1)
    if len(ready) != 1:
        raise waveform.MeasureError(f"READY rises {len(ready)} times, not once")
    if time[-1] - ready[0] < PERIOD:
        raise waveform.MeasureError("the run ends less than a cycle after READY")
    code = 0
    for bit in range(5, -1, -1):
        level = rawfile.vector(plot, f"t{bit}")[-1]
        if abs(level - vdd / 2) < vdd / 4:
            raise waveform.MeasureError(f"T{bit} ends at {level:.3g} V, neither low nor high")
        code = code << 1 | int(level > vdd / 2)
    return code


# DECKS

def at_extreme(header, temp, vdd):
    """The signoff header with its temperature and supply replaced by the extreme's."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", header)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+[ \t]*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise rawfile.RawError(f"the header holds {temps} .temp and {supplies} .param vdd lines, not one of each")
    return text


def _included(path, logic):
    if not path.is_file():
        raise rawfile.RawError(f"{path}: no such file to include")
    lines = []
    for line in path.read_text().split("\n"):
        # The kit cells come with the signoff netlist.
        if re.match(r"(?i)\s*\.include\s+\S*sg13g2_stdcell\.spice", line):
            continue
        lines.append(re.sub(r'sim_args=\["[^"]*"\]', f'sim_args=["./{logic}"]', line))
    return lines


def deck(template, header, netlist, knobs, logic):
    """The template with its project includes read in, the logic model file named, and its knobs set."""
    lines = template.read_text().split("\n")[1:]
    body, knob_lines = [], 0
    for line in lines:
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include:
            body += _included((template.parent / include[1]).resolve(), logic)
        elif re.match(r"\.param enable_at=", line):
            body.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in knobs.items()))
            knob_lines += 1
        elif line.strip().lower() != ".end":
            body.append(line)
    text = "\n".join(body)
    if knob_lines != 1 or text.count(f'sim_args=["./{logic}"]') != 1:
        raise rawfile.RawError(f"{template}: needs one knob line and one d_cosim model of the logic")
    return f"* {template.stem}\n{header}.include \"{netlist}\"\n{text}\n.end\n"


def simulate(folder, text, logic_file):
    """Run one deck in its own folder and read its raw file; any ngspice error fails the measurement."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / logic_file.name
    link.unlink(missing_ok=True)
    link.symlink_to(logic_file)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    check_log(log, done.returncode, folder)
    return rawfile.read(folder / "trim_drift.raw")


def check_log(log, returncode, folder):
    found = ERRORS.search(log)
    if returncode != 0 or found:
        why = found[0].strip() if found else f"exit code {returncode}"
        raise rawfile.RawError(f"ngspice failed in {folder}: {why}")


def hold_logic(folder, code):
    """The stand-in logic model, compiled for one code."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"hold{code}.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-Ptrim_hold.CODE={code}", "-o", str(target), str(HOLD_SOURCE)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise rawfile.RawError(f"iverilog could not build the stand-in: {done.stderr.strip()}")
    return target


# MEASUREMENTS

class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def run(self, name, extreme, knobs, logic):
        temp, vdd = EXTREMES[extreme]
        text = deck(TEMPLATE, at_extreme(self.header, temp, vdd), self.netlist, knobs, logic.name)
        return simulate(self.folder / name, text, logic), vdd

    def calibrate(self, extreme, ramp=None):
        """The code that the product's logic finds, and the threshold with it where a ramp follows READY."""
        if not PRODUCT_LOGIC.is_file():
            raise rawfile.RawError(f"{PRODUCT_LOGIC} is not built (make rtl)")
        knobs = ramp.knobs() if ramp else {"enable_at": CALIBRATE_ENABLE_AT, "vstart": NOMINAL, "vstop": NOMINAL,
                                           "ramp_at": CALIBRATED_BY - 2 * PERIOD, "ramp_stop": CALIBRATED_BY - PERIOD,
                                           "tstop": CALIBRATED_BY}
        plot, vdd = self.run(f"{extreme}_calibrate", extreme, knobs, PRODUCT_LOGIC)
        return code_of(plot, vdd), trim.threshold(plot, vdd) if ramp else None

    def held(self, extreme, code, name="held"):
        """The threshold at an extreme with the code held, coarse then fine."""
        logic = hold_logic(self.folder / "logic", code)
        plot, vdd = self.run(f"{extreme}_{name}_coarse", extreme, Ramp(*COARSE).knobs(), logic)
        if code_of(plot, vdd) != code:
            raise waveform.MeasureError(f"the stand-in did not present code {code}")
        coarse = trim.threshold(plot, vdd)
        plot, vdd = self.run(f"{extreme}_{name}_fine", extreme, fine_ramp(coarse).knobs(), logic)
        return trim.threshold(plot, vdd)


def drift(bench):
    codes = {extreme: bench.calibrate(extreme)[0] for extreme in EXTREMES}
    for extreme, code in codes.items():
        common.figure(f"code_{extreme}", signed(code))
    for found, measured in (("cold", "hot"), ("hot", "cold")):
        common.figure(f"vout_error_{measured}", bench.held(measured, codes[found]) - NOMINAL)


def draw_check(bench):
    """The product's logic and the stand-in, at one extreme and one code, must give the same threshold."""
    wide = Ramp(COARSE[0], COARSE[1], FINE_STEP, CALIBRATED_BY, CALIBRATE_ENABLE_AT)
    for extreme in EXTREMES:
        code, found = bench.calibrate(extreme, wide)
        held = bench.held(extreme, code, "same")
        common.figure(f"code_{extreme}", signed(code))
        common.figure(f"vout_error_calibrated_{extreme}", found - NOMINAL)
        common.figure(f"vout_error_held_{extreme}", held - NOMINAL)
        common.figure("draw_shift_mv", (held - found) * 1e3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--draw-check", action="store_true",
                        help="compare the product's logic with the stand-in at each extreme")
    args = parser.parse_args()
    header, netlist = (Path(os.environ.get(name, "")) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header.is_file() or not netlist.is_file():
        raise rawfile.RawError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the cells")
    bench = Bench(common.run_folder(), header.read_text(), netlist.resolve())
    (draw_check if args.draw_check else drift)(bench)


if __name__ == "__main__":
    common.main(main)
