"""Sense block simulations at one corner that give the model's Sense parameters."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import re

import numpy as np

from measure import drift, waveform

from . import noise, sense_decks, trim
from .sense import REFERENCE, Condition, Sense, trim_shift

# SAMPLES
# Each seed draws one mismatch sample for each of its copies, since every instance draws its own devices.
MISMATCH_SEEDS = (7001, 7002)
COPIES_PER_SEED = 6
MISMATCH_STEPS = 28
MISMATCH_SPAN = 0.063          # VOUT either side of the unmatched code-0 threshold, 4.5 mV a comparison

# UNMATCHED RUNS
# Ramps are placed about VREF over the divider's ratio from an operating point, so that a divider off by a
# unit is still measured rather than missed by the ramp.
NOMINAL_STEPS = 32
ZERO_LEVELS = (-0.06, 0.06)
UP_LEVELS = (0.04, 0.22)       # code +31, for trim steps of 0.5 to 2 mV
DOWN_LEVELS = (-0.22, -0.04)   # code -31
RATIO_VOUT = 2.5
RATIO_DECK = """vout_source vout 0 {vout}
xdivider vout tap 0 sense_divider
.control
set num_threads=1
op
print v(tap)
.endc
"""
CAL_CODES = tuple(range(-12, 13))
HELD_SPAN = 0.008              # either side of the predicted threshold, 0.5 mV a comparison
SUPPLY_STEP = 0.05
WORKERS = 2                    # ngspice runs at a time, one thread each


def other_extreme(temp):
    """The far end of the temperature and supply ranges from a corner's temperature."""
    cold, hot = drift.EXTREMES["cold"], drift.EXTREMES["hot"]
    return hot if temp <= (cold[0] + hot[0]) / 2 else cold


def cal_code(decisions, codes=CAL_CODES):
    """Lowest code that pumps with both inputs on VREF, from one decision per code of a rising staircase."""
    decisions = np.asarray(decisions, bool)
    if len(decisions) != len(codes) or list(codes) != sorted(codes):
        raise waveform.MeasureError("the staircase needs one decision per code, codes rising")
    if not decisions.any() or decisions.all():
        raise waveform.MeasureError(f"the calibration decision does not turn between codes {codes[0]} and {codes[-1]}")
    first = int(np.argmax(decisions))
    if not decisions[first:].all():
        raise waveform.MeasureError("the calibration decisions do not turn once, from skip to pump, as the code rises")
    return codes[first]


def tap_level(log):
    """v(tap) from the divider's operating point in an ngspice log."""
    found = re.findall(r"(?m)^v\(tap\)\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise waveform.MeasureError(f"the divider's log prints v(tap) {len(found)} times, not once")
    try:
        level = float(found[0])
    except ValueError:
        raise waveform.MeasureError(f"v(tap) = {found[0]!r} is not a number") from None
    if not 0 < level < RATIO_VOUT:
        raise waveform.MeasureError(f"v(tap) = {level:g} V lies outside 0 to {RATIO_VOUT:g} V")
    return level


def divider_centre(header, netlist, folder, temp, vdd):
    """VOUT at which TAP equals VREF, from the unmatched divider's operating point."""
    text = (f"* divider ratio\n{sense_decks.at_condition(header, temp, vdd)}.include \"{netlist}\"\n"
            f"{RATIO_DECK.format(vout=RATIO_VOUT)}.end\n")
    log, _ = sense_decks.run(Path(folder), text)
    return REFERENCE * RATIO_VOUT / tap_level(log)


def around(centre, offsets):
    return tuple(round(centre + offset, 6) for offset in offsets)


def nominal(header, netlist, folder, temp, vdd):
    """The unmatched block at one condition: code-0 threshold and ratio, trim steps, and the code found."""
    centre = divider_centre(header, netlist, Path(folder) / "ratio", temp, vdd)
    zero = around(centre, ZERO_LEVELS)
    copies = [sense_decks.Copy("zero", vdd, 0, zero), sense_decks.Copy("up", vdd, 31, around(centre, UP_LEVELS)),
              sense_decks.Copy("down", vdd, -31, around(centre, DOWN_LEVELS)),
              sense_decks.Copy("cal", vdd, CAL_CODES[:1] + CAL_CODES, zero, cal=True)]
    text = sense_decks.sense_deck(sense_decks.at_condition(header, temp, vdd), netlist, copies,
                                  sense_decks.Ramp(NOMINAL_STEPS))
    _, plot = sense_decks.run(folder, text, "model_sense.raw")
    levels = {copy.name: sense_decks.ramp_threshold(*sense_decks.decisions(plot, copy.name, vdd), copy.name)
              for copy in copies[:3]}
    ratio = sense_decks.tap_ratio(plot, "zero")
    lsb_up = (levels["up"] - levels["zero"]) * ratio / 31
    lsb_down = (levels["zero"] - levels["down"]) * ratio / 31
    if not (lsb_up > 0 and lsb_down > 0):
        raise waveform.MeasureError(f"trim steps {lsb_up:g} and {lsb_down:g} V do not move the threshold the planned way")
    _, pumps = sense_decks.decisions(plot, "cal", vdd)
    flip = cal_code(pumps[:len(CAL_CODES)])
    code = int(trim.search(lambda codes, vote: codes >= flip, 1)[0])
    # The calibration offset lies between the shifts of the two codes around the turn.
    cal_offset = -float(trim_shift(flip, lsb_up, lsb_down) + trim_shift(flip - 1, lsb_up, lsb_down)) / 2
    return Condition(temp=temp, vdd=vdd, ratio=ratio, offset_v=ratio * levels["zero"] - REFERENCE,
                     cal_offset_v=cal_offset, lsb_up_v=lsb_up, lsb_down_v=lsb_down, code=code)


def held(header, netlist, folder, condition):
    """Measured threshold of the unmatched block with its code, at the supply and 50 mV either side."""
    centre = float(condition.threshold(condition.offset_v, 0.0, condition.code))
    span = (centre - HELD_SPAN, centre + HELD_SPAN)
    supplies = {"middle": condition.vdd, "high": condition.vdd + SUPPLY_STEP, "low": condition.vdd - SUPPLY_STEP}
    copies = [sense_decks.Copy(name, supply, condition.code, span) for name, supply in supplies.items()]
    text = sense_decks.sense_deck(sense_decks.at_condition(header, condition.temp, condition.vdd), netlist, copies,
                                  sense_decks.Ramp(NOMINAL_STEPS))
    _, plot = sense_decks.run(folder, text, "model_sense.raw")
    levels = {copy.name: sense_decks.ramp_threshold(*sense_decks.decisions(plot, copy.name, copy.supply), copy.name)
              for copy in copies}
    return levels["middle"], (levels["high"] - levels["low"]) / (2 * SUPPLY_STEP)


def mismatch(header, netlist, folder, condition, seed):
    """(offsets, ratios) of one seed's copies at code 0, input-referred."""
    centre = float(condition.threshold(condition.offset_v, 0.0, 0))
    span = (centre - MISMATCH_SPAN, centre + MISMATCH_SPAN)
    copies = [sense_decks.Copy(f"m{index}", condition.vdd, 0, span) for index in range(COPIES_PER_SEED)]
    corner = sense_decks.at_condition(sense_decks.mismatch_header(header, seed), condition.temp, condition.vdd)
    text = sense_decks.sense_deck(corner, netlist, copies, sense_decks.Ramp(MISMATCH_STEPS))
    _, plot = sense_decks.run(folder, text, "model_sense.raw")
    offsets, ratios = [], []
    for copy in copies:
        level = sense_decks.ramp_threshold(*sense_decks.decisions(plot, copy.name, condition.vdd),
                                           f"seed {seed}, copy {copy.name}")
        ratio = sense_decks.tap_ratio(plot, copy.name)
        offsets.append(ratio * level - REFERENCE)
        ratios.append(ratio)
    return offsets, ratios


def measure(header: str, netlist: Path, folder: Path, vdd: float) -> Sense:
    """Every sense simulation at the header's corner; raises on any ngspice error or unread output."""
    folder = Path(folder)
    temp, header_vdd = sense_decks.header_condition(header)
    if abs(header_vdd - vdd) > 1e-9:
        raise sense_decks.SimulationError(f"the header's supply {header_vdd:g} V is not the corner's {vdd:g} V")
    other_temp, other_vdd = other_extreme(temp)
    with ThreadPoolExecutor(WORKERS) as pool:
        here = pool.submit(nominal, header, netlist, folder / "nominal_here", temp, vdd)
        there = pool.submit(nominal, header, netlist, folder / "nominal_there", other_temp, other_vdd)
        here, there = here.result(), there.result()

        threshold = pool.submit(held, header, netlist, folder / "held", here)
        noises = pool.submit(noise.measure, header, netlist, folder / "noise")
        runs = {(name, seed): pool.submit(mismatch, header, netlist, folder / f"mismatch_{name}_{seed}", condition, seed)
                for name, condition in (("here", here), ("there", there)) for seed in MISMATCH_SEEDS}
        threshold_v, per_vdd = threshold.result()
        comparator_noise, tap_noise = noises.result()
        samples = {key: run.result() for key, run in runs.items()}

    def with_samples(condition, name):
        offsets = [value for seed in MISMATCH_SEEDS for value in samples[name, seed][0]]
        ratios = [value for seed in MISMATCH_SEEDS for value in samples[name, seed][1]]
        return replace(condition, sample_offsets_v=tuple(offsets), sample_ratios=tuple(ratios))

    return Sense(found=with_samples(here, "here"), other=with_samples(there, "there"), threshold_v=threshold_v,
                 threshold_per_vdd=per_vdd, noise_comparator_v=comparator_noise, noise_tap_v=tap_noise,
                 sample_seeds=tuple(seed for seed in MISMATCH_SEEDS for _ in range(COPIES_PER_SEED)),
                 noise_band_hz=noise.COMPARATOR_BAND)
