"""Noise estimate of the sense block from .noise: the divider at TAP and the comparator's input stage.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate from small-signal noise at a biased state."""

import re

from . import sense_decks

# BANDS
# The divider's noise is taken over all of its band, since the comparator samples TAP far faster than the
# divider's RC corner. The comparator integrates for about 2 ns after the clock edge, so its white noise is
# taken up to 1 / (2 x 2 ns); noise below 1 MHz moves slower than one search and counts as offset instead.
DIVIDER_BAND = (1.0, 1e9)
INTEGRATION_TIME = 2e-9
COMPARATOR_BAND = (1e6, 1 / (2 * INTEGRATION_TIME))
POINTS_PER_DECADE = 20

NOISE_LINE = re.compile(r"(?m)^noise v\((?P<output>[^)]*)\) (?P<source>\S+) dec \d+ \S+ \S+[ \t]*$")
FIGURE = re.compile(r"(?m)^(divider_noise|comparator_noise|comparator_output_noise) = (\S+)[ \t]*$")


def deck(header, netlist):
    """The noise template with the bands set, the cells and the corner's header."""
    body = "\n".join(sense_decks._read_in(sense_decks.NOISE_TEMPLATE))
    bands = {"tap": DIVIDER_BAND, "op, on": COMPARATOR_BAND}
    lines = NOISE_LINE.findall(body)
    if sorted(output for output, _ in lines) != sorted(bands):
        raise sense_decks.SimulationError(f"{sense_decks.NOISE_TEMPLATE}: expected noise lines at TAP and at OP, ON")

    def banded(match):
        low, high = bands[match["output"]]
        return f"noise v({match['output']}) {match['source']} dec {POINTS_PER_DECADE} {low:.6g} {high:.6g}"
    body = NOISE_LINE.sub(banded, body)
    return f"* {sense_decks.NOISE_TEMPLATE.stem}\n{header}.include \"{netlist}\"\n{body}\n.end\n"


def parse(log):
    """(comparator input-referred rms, TAP rms) in volts; every figure must be there once, finite and positive."""
    found = {}
    for name, text in FIGURE.findall(log):
        if name in found:
            raise sense_decks.SimulationError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise sense_decks.SimulationError(f"{name} = {text!r} is not a number") from None
        if not 0 < value < 1:
            raise sense_decks.SimulationError(f"{name} = {value:g} V is not a noise voltage")
        found[name] = value
    missing = {"divider_noise", "comparator_noise", "comparator_output_noise"} - set(found)
    if missing:
        raise sense_decks.SimulationError(f"no {', '.join(sorted(missing))} in the noise run's output")
    return found["comparator_noise"], found["divider_noise"]


def measure(header, netlist, folder):
    log, _ = sense_decks.run(folder, deck(header, netlist))
    return parse(log)
