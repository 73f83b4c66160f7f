"""The pump model's parameters, from one run of the drawn core with its clock generator at the corner."""

import re
from pathlib import Path

import numpy as np

from measure import rawfile, waveform

from . import pump, spice

TEMPLATE = spice.ROOT / "benches" / "model_core.sp"
RAW = "model_core.raw"
PERIOD = pump.PERIOD
FIRST_EDGE = 10e-9
HIGH = 25e-9
EDGE = 1e-9
PUMP_LEAD = 15e-9           # PUMP changes this long before the clock edge whose comparison it stands for
LEVEL_AFTER_EDGE = 32e-9    # supply and output levels step this long after the edge of a skipped cycle
OUTPUT_RAMP = 5e-9

# PATTERN
# Every level gets nine cycles: four pulses in a row (the last one steady), a skip, a lone pulse, and three
# skips, the first of which takes the lone pulse's late charge and the last of which takes the step to the
# next level. The run starts with three skips at the centre level.
PATTERN = "PPPPSPSSS"
WARM_UP = 3
BURST, LONE, REST, STEP = 3, 5, (7,), 8
VOUT_LEVELS = (2.50, 2.44, 2.56)
VDD_STEP = 0.05


def levels(vdd):
    """(supply, output) of each segment: three outputs at each of three supplies, the centre first.

    At slow_cold the charge per pulse bends sharply with VOUT at the lowest supply (1.0, 2.0 and 2.6 pC at
    2.50, 2.46 and 2.42 V and 1.03 V), so every supply gets all three outputs.
    """
    found = []
    rising = sorted(VOUT_LEVELS)
    for supply, outputs in ((vdd, VOUT_LEVELS), (vdd - VDD_STEP, rising[::-1]), (vdd + VDD_STEP, rising)):
        found += [(supply, output) for output in outputs]
    return found


def schedule(vdd):
    """Per cycle: (supply, output, pumped)."""
    segments = levels(vdd)
    cycles = [(*segments[0], False)] * WARM_UP
    for supply, output in segments:
        cycles += [(supply, output, mark == "P") for mark in PATTERN]
    # One more cycle closes the last window.
    return cycles + [(*segments[-1], False)]


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def fills(vdd):
    cycles = schedule(vdd)
    supply, clock, request, output = [(0.0, cycles[0][0])], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, cycles[0][1])]
    for index, (level, held, pumped) in enumerate(cycles):
        start = edge(index)
        clock += [(start, 0.0), (start + EDGE, level), (start + HIGH, level), (start + HIGH + EDGE, 0.0)]
        wanted = level if pumped else 0.0
        if (wanted > 0) != (request[-1][1] > 0):
            request += [(start - PUMP_LEAD, request[-1][1]), (start - PUMP_LEAD + EDGE, wanted)]
        if index + 1 < len(cycles) and cycles[index + 1][:2] != (level, held):
            change = start + LEVEL_AFTER_EDGE
            following, target = cycles[index + 1][:2]
            supply += [(change, level), (change + EDGE, following)]
            output += [(change, held), (change + OUTPUT_RAMP, target)]
    stop = edge(len(cycles)) + 5e-9
    return {"supply": spice.pwl(supply), "clock": spice.pwl(clock), "pump": spice.pwl(request),
            "output": spice.pwl(output), "vdd": f"{vdd:.6g}", "stop": f"{stop:.6g}"}


# NETLIST

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _farads(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)f?", word.lower())
    if not match:
        raise spice.SpiceError(f"{word!r} is not a capacitance")
    try:
        return float(match[1]) * SCALE.get(match[2], 1.0)
    except ValueError:
        raise spice.SpiceError(f"{word!r} is not a capacitance") from None


def parasitics(netlist):
    """Capacitance to the rails, in farads, of PH1 and PH2 together, of V1 and of VA, from the core's netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise spice.SpiceError(f"{netlist}: no such cells netlist")
    body = re.search(r"(?ims)^\.subckt\s+pump_core\b(.*?)^\.ends", netlist.read_text())
    if not body:
        raise spice.SpiceError(f"{netlist}: no pump_core")
    rails = {"vss", "vdd", "0"}
    found = {"bottom": 0.0, "v1": 0.0, "va": 0.0}
    for line in body[1].split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        nets = {words[1].lower(), words[2].lower()}
        if len(nets & rails) != 1:
            continue
        other = (nets - rails).pop()
        if other in ("ph1", "ph2"):
            found["bottom"] += _farads(words[3])
        elif other in ("v1", "va"):
            found[other] += _farads(words[3])
    return found["bottom"], found["v1"], found["va"]


# RECORD

def comparisons(plot, vdd, count):
    """Comparison instants: the rising edges of CMPCLK, one a cycle."""
    time = rawfile.vector(plot, "time")
    found = waveform.crossings(time, rawfile.vector(plot, "cmpclk"), vdd / 2, 1)
    if len(found) != count:
        raise waveform.MeasureError(f"CMPCLK rises {len(found)} times, not once in each of {count} cycles")
    steps = np.diff(found)
    if np.any(np.abs(steps - PERIOD) > 0.1 * PERIOD):
        raise waveform.MeasureError("CMPCLK does not rise once a period")
    return found


def cumulative(time, values):
    return np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))


def windows(plot, vdd):
    """Per cycle, from one comparison to the next: charge from the source into VOUT, supply charge, VOUT change."""
    cycles = schedule(vdd)
    instants = comparisons(plot, vdd, len(cycles))
    time = rawfile.vector(plot, "time")
    source = np.interp(instants, time, cumulative(time, rawfile.vector(plot, "i(delivered)")))
    supply = np.interp(instants, time, cumulative(time, rawfile.vector(plot, "i(supply)")))
    vout = np.interp(instants, time, rawfile.vector(plot, "vout"))
    return instants, np.diff(source), np.diff(supply), np.diff(vout)


def output_capacitance(source, change, segments):
    """C_out from the steps between output levels at one supply, with the pump at rest.

    The source takes C_out times VOUT's fall over the step window, besides the draw at rest.
    """
    estimates = []
    for index in range(1, len(segments)):
        if segments[index][0] != segments[index - 1][0]:
            continue
        window = WARM_UP + (index - 1) * len(PATTERN) + STEP
        rest = np.mean([source[WARM_UP + (index - 1) * len(PATTERN) + offset] for offset in REST])
        if abs(change[window]) < 0.02:
            raise waveform.MeasureError(f"VOUT moved {change[window] * 1e3:.3g} mV at a step between levels")
        estimates.append(-(source[window] - rest) / change[window])
    if not estimates:
        raise waveform.MeasureError("no step between output levels at one supply")
    capacitance = float(np.mean(estimates))
    if not capacitance > 0 or np.ptp(estimates) > 0.05 * capacitance:
        raise waveform.MeasureError(f"the output steps give {', '.join(f'{c * 1e12:.4g}' for c in estimates)} pF")
    return capacitance


def landing(plot, instants, c_out, start, rest):
    """(landed by the next comparison, mean landed over its own cycle, mean over the next) of the lone pulse."""
    time = rawfile.vector(plot, "time")
    arrived = cumulative(time, rawfile.vector(plot, "i(delivered)")) + c_out * rawfile.vector(plot, "vout")
    grid = np.linspace(instants[start], instants[start + 2], 401)
    gathered = np.interp(grid, time, arrived) - np.interp(instants[start], time, arrived)
    gathered -= rest * (grid - grid[0]) / PERIOD
    total = gathered[-1]
    if not total > 0:
        raise waveform.MeasureError("the lone pulse brings no charge")
    share = gathered / total
    if np.max(share) > 1.05 or np.min(share) < -0.05:
        raise waveform.MeasureError(f"the lone pulse's charge swings from {np.min(share):.3g} to {np.max(share):.3g} "
                                    "of what it leaves")
    share = np.clip(share, 0.0, 1.0)
    half = len(grid) // 2
    own = float(np.trapezoid(share[:half + 1], grid[:half + 1]) / (grid[half] - grid[0]))
    following = float(np.trapezoid(share[half:], grid[half:]) / (grid[-1] - grid[half]))
    return float(share[half]), own, following


def fit(plot, vdd, bottom_plate=0.0, top_v1=0.0, top_va=0.0):
    """The Pump from the run's record."""
    segments = levels(vdd)
    instants, source, supply, change = windows(plot, vdd)
    c_out = output_capacitance(source, change, segments)
    # Charge that reached VOUT in each window: from the source and into C_out.
    arrived = source + c_out * change
    points = {"vdd": [], "vout": [], "first": [], "burst": [], "rest": [], "skip": [], "over_first": [],
              "over_burst": []}
    lone = None
    for index, (level, held) in enumerate(segments):
        base = WARM_UP + index * len(PATTERN)
        rest = float(np.mean([arrived[base + offset] for offset in REST]))
        skip = float(np.mean([supply[base + offset] for offset in REST]))
        first = arrived[base + LONE] + arrived[base + LONE + 1] - 2 * rest
        burst = arrived[base + BURST] - rest
        points["vdd"].append(level)
        points["vout"].append(held)
        points["first"].append(first)
        points["burst"].append(burst)
        points["rest"].append(-rest / PERIOD)
        points["skip"].append(skip)
        points["over_first"].append(supply[base + LONE] + supply[base + LONE + 1] - skip - 3 * first)
        points["over_burst"].append(supply[base + BURST] - 3 * burst)
        if index == 0:
            lone = landing(plot, instants, c_out, base + LONE, rest)
    rest_slope, rest_offset = np.polyfit(points["vout"], points["rest"], 1)
    return pump.Pump(
        period=PERIOD, vdd=vdd, output_capacitance=c_out,
        first=pump.grid_stage(points["vdd"], points["vout"], points["first"]),
        burst=pump.grid_stage(points["vdd"], points["vout"], points["burst"]),
        landed=lone[0], landed_mean=lone[1], landed_mean_next=lone[2],
        rest_conductance=float(rest_slope), rest_current=float(rest_offset),
        skip_charge=points["skip"][0], overhead_first=points["over_first"][0], overhead_burst=points["over_burst"][0],
        bottom_plate=bottom_plate, top_plate_v1=top_v1, top_plate_va=top_va)


def measure(header, netlist, folder, vdd):
    """Run the core at the corner and fit the Pump; raises on any ngspice error or unparsed output."""
    if not 0.9 < vdd < 1.5:
        raise spice.SpiceError(f"a supply of {vdd} V is outside the core rail's range")
    folder = Path(folder)
    text = spice.deck(TEMPLATE, header, netlist, fills(vdd))
    plot = spice.run(folder / "model_core", text, RAW)
    return fit(plot, vdd, *parasitics(netlist))
