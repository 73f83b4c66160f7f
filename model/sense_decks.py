"""Decks of the sense half of the model, written from the templates in benches/ and run in ngspice."""

import re
import subprocess
from pathlib import Path

import numpy as np

from measure import drift, rawfile, waveform

from . import spice

ROOT = Path(__file__).resolve().parent.parent
SENSE_TEMPLATE = ROOT / "benches" / "model_sense.sp"
NOISE_TEMPLATE = ROOT / "benches" / "model_noise.sp"
PERIOD = 50e-9
CLOCK_RISE = 10e-9
REFERENCE = 0.8
LEVEL_TOLERANCE = 1e-5

ERRORS = spice.ERRORS


class SimulationError(rawfile.RawError):
    pass


# HEADERS

def mismatch_header(header, seed):
    """The corner's header with its MOS, resistor and capacitor sections swapped for their mismatch versions."""
    text, swapped = re.subn(r"(?m)^(\.lib\s+\S+\s+)((?:mos|res|cap)_[a-z]+)[ \t]*$", r"\1\2_mismatch", header)
    text, seeds = re.subn(r"(?m)^(\.option\s+.*?)\bseed=\d+", rf"\g<1>seed={seed}", text)
    if swapped < 3 or seeds != 1:
        raise SimulationError(f"the header has {swapped} MOS, resistor and capacitor sections and {seeds} seeds")
    return text


def at_condition(header, temp, vdd):
    """The header with its temperature and supply replaced."""
    try:
        return drift.at_extreme(header, temp, vdd)
    except rawfile.RawError as error:
        raise SimulationError(str(error)) from None


def header_condition(header):
    """(temperature, supply) that the header sets."""
    temp = re.search(r"(?m)^\.temp\s+(\S+)[ \t]*$", header)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)[ \t]*$", header)
    if not temp or not vdd:
        raise SimulationError("the header sets no .temp or no .param vdd")
    return float(temp[1]), float(vdd[1])


# COPIES

def code_bits(code):
    """Signed trim code to (T5, T4 .. T0); T5 set lowers the threshold."""
    if not -31 <= code <= 31 or int(code) != code:
        raise ValueError(f"trim code {code} is outside -31 to +31")
    magnitude = abs(int(code))
    return [int(code < 0)] + [magnitude >> bit & 1 for bit in range(4, -1, -1)]


class Ramp:
    """VOUT held at start until the ramp begins, then rising one step a comparison to stop."""

    def __init__(self, steps, begin=110e-9):
        if steps < 2 or begin < CLOCK_RISE + PERIOD:
            raise ValueError(f"a ramp of {steps} steps from {begin:g} s")
        self.steps, self.begin = int(steps), begin

    @property
    def end(self):
        return self.begin + self.steps * PERIOD

    def knobs(self):
        # One comparison past the top of the ramp reads its last decision.
        return {"ramp_at": self.begin, "ramp_stop": self.end, "tstop": self.end + PERIOD + 5e-9}


class Copy:
    """One sense instance with its own VOUT ramp, supply, clock source and route, reference RC and trim code.

    codes is one signed code, or one per comparison (each set in the precharge before its comparison)."""

    def __init__(self, name, supply, codes, levels, cal=False):
        if not re.fullmatch(r"[a-z][a-z0-9]*", name):
            raise ValueError(f"copy name {name!r}")
        if not levels[1] > levels[0]:
            raise ValueError(f"copy {name}: the ramp from {levels[0]} to {levels[1]} V does not rise")
        self.name, self.supply, self.levels, self.cal = name, supply, tuple(levels), cal
        self.codes = [codes] if np.isscalar(codes) else list(codes)
        for code in self.codes:
            code_bits(code)

    def _bit_source(self, bit, net):
        levels = [code_bits(code)[5 - bit] * self.supply for code in self.codes]
        if len(levels) == 1:
            return f"v{net} {net} 0 {levels[0]:.6g}"
        points = [f"0 {levels[0]:.6g}"]
        for index in range(1, len(levels)):
            change = CLOCK_RISE + index * PERIOD - 15e-9
            points += [f"{change:.6g} {levels[index - 1]:.6g}", f"{change + 100e-12:.6g} {levels[index]:.6g}"]
        return f"v{net} {net} 0 pwl({' '.join(points)})"

    def lines(self):
        n = self.name
        start, stop = self.levels
        bits = [f"t{bit}_{n}" for bit in range(5, -1, -1)]
        text = [f"* COPY {n.upper()}",
                f"vout_source_{n} vout_drive_{n} 0 pwl(0 {start:.9g} {{ramp_at}} {start:.9g} {{ramp_stop}} {stop:.9g})",
                f"rout_{n} vout_drive_{n} vout_{n} 100",
                f"vsupply_{n} supply_{n} 0 {self.supply:.6g}",
                f"rsupply_{n} supply_{n} vdd_{n} 0.5",
                f"vclock_{n} clock_{n} 0 pulse(0 {self.supply:.6g} 10n 1n 1n 24n 50n)",
                f"rclock_{n} clock_{n} cmpclk_{n} 50",
                f"vref_{n} reference_{n} 0 {REFERENCE}",
                f"rref_{n} reference_{n} vref_{n} 10k",
                f"cref_{n} vref_{n} 0 1p",
                f"vcal_{n} cal_{n} 0 {self.supply if self.cal else 0:.6g}"]
        text += [self._bit_source(bit, net) for bit, net in zip(range(5, -1, -1), bits)]
        text += [f"xsense_{n} vdd_{n} 0 vout_{n} vref_{n} cal_{n} cmpclk_{n} {' '.join(bits)} pump_{n} sense",
                 "* 20 fF of route and a kit-cell input",
                 f"cpump_{n} pump_{n} 0 23f"]
        return text

    def saves(self):
        n = self.name
        return [f"v(vout_{n})", f"v(pump_{n})", f"v(xsense_{n}.tap)", f"v(cmpclk_{n})"]


# DECKS

def _read_in(template):
    body = []
    for line in template.read_text().split("\n")[1:]:
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include:
            path = (template.parent / include[1]).resolve()
            if not path.is_file():
                raise SimulationError(f"{path}: no such file to include")
            body += path.read_text().split("\n")
        elif line.strip().lower() != ".end":
            body.append(line)
    return body


def sense_deck(header, netlist, copies, ramp):
    """The sense template with the ramp's times set and the copies written in."""
    knobs = ".param " + " ".join(f"{name}={value:.9g}" for name, value in ramp.knobs().items())
    body, knob_lines, copy_lines = [], 0, 0
    for line in _read_in(SENSE_TEMPLATE):
        if line.startswith(".param ramp_at="):
            body.append(knobs)
            knob_lines += 1
        elif line.strip() == "* COPIES":
            body.append(line)
            for copy in copies:
                body += copy.lines()
            copy_lines += 1
        else:
            body.append(line)
    if knob_lines != 1 or copy_lines != 1 or not copies:
        raise SimulationError(f"{SENSE_TEMPLATE}: needs one knob line, one COPIES mark and a copy")
    names = [copy.name for copy in copies]
    if len(set(names)) != len(names):
        raise SimulationError(f"copy names repeat: {names}")
    saves = [name for copy in copies for name in copy.saves()]
    text = "\n".join(body).replace("write model_sense.raw", "write model_sense.raw " + " ".join(saves))
    return f"* {SENSE_TEMPLATE.stem}\n{header}.include \"{netlist}\"\n.save {' '.join(saves)}\n{text}\n.end\n"


def run(folder, text, raw=None):
    """Run one deck in its own folder; any ngspice error fails. Returns the log, and the raw file's plot if named."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    check_log(log, done.returncode, folder)
    return log, (rawfile.read(folder / raw) if raw else None)


def check_log(log, returncode, folder):
    try:
        spice.check_log(log, returncode, folder)
    except spice.SpiceError as error:
        raise SimulationError(str(error)) from None


# READING

def decisions(plot, name, supply):
    """(VOUT at each comparison, pump decision of that comparison) for one copy, from the second comparison on.

    The first comparison starts from the operating point's latch state, so its decision is left out."""
    time = rawfile.vector(plot, "time")
    compares = waveform.crossings(time, rawfile.vector(plot, f"cmpclk_{name}"), supply / 2, 1)
    if len(compares) < 4:
        raise waveform.MeasureError(f"copy {name}: fewer than four comparisons")
    # Each decision is read just before the next comparison starts, once the latch has settled.
    reads = compares[2:] - 1e-9
    pump = np.interp(reads, time, rawfile.vector(plot, f"pump_{name}"))
    if np.any(np.abs(pump - supply / 2) < supply / 4):
        raise waveform.MeasureError(f"copy {name}: PUMP is neither low nor high at a read")
    levels = np.interp(compares[1:-1], time, rawfile.vector(plot, f"vout_{name}"))
    return levels, pump > supply / 2


def ramp_threshold(levels, pumps, name="copy"):
    """VOUT midway between the last comparison that pumps and the first that skips; the turn must be single."""
    levels, pumps = np.asarray(levels, float), np.asarray(pumps, bool)
    # Kickback through the divider's capacitors moves VOUT by microvolts where the ramp is flat.
    if len(levels) != len(pumps) or len(levels) < 2 or np.any(np.diff(levels) < -LEVEL_TOLERANCE):
        raise waveform.MeasureError(f"{name}: levels must rise and match the decisions")
    turns = np.nonzero(pumps[:-1] & ~pumps[1:])[0]
    if len(turns) != 1 or np.any(~pumps[:turns[0] + 1]) or np.any(pumps[turns[0] + 1:]):
        raise waveform.MeasureError(f"{name}: the decisions on the ramp do not turn once from pump to skip")
    return (levels[turns[0]] + levels[turns[0] + 1]) / 2


def tap_ratio(plot, name):
    """TAP over VOUT at the operating point that starts the run."""
    vout = rawfile.vector(plot, f"vout_{name}")[0]
    if vout <= 0:
        raise waveform.MeasureError("VOUT starts at or below zero")
    return rawfile.vector(plot, f"xsense_{name}.tap")[0] / vout
