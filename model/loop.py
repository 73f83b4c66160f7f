"""The pulse-skipping loop, one clock cycle at a time."""

import dataclasses
import math

import numpy as np

from .pump import ModelError

CYCLES = 3000
WARM_UP = 500
LEAST_LIMIT_CYCLES = 3
SUPPLY_SAMPLES = 8


@dataclasses.dataclass(frozen=True)
class Record:
    vout: np.ndarray       # VOUT at each comparison
    mean: np.ndarray       # mean VOUT over each cycle, from its comparison to the next
    pulses: np.ndarray     # a pulse in each cycle
    vdd: np.ndarray        # supply over each cycle, averaged
    threshold: np.ndarray  # output-referred threshold at each comparison


def supply_levels(vdd_wave, nominal, cycles, period):
    """(supply at each comparison, supply averaged over each cycle).

    vdd_wave is None (a clean supply), a function of time in seconds with the first comparison at 0, or one
    level a cycle.
    """
    if vdd_wave is None:
        steady = np.full(cycles, float(nominal))
        return steady, steady
    if callable(vdd_wave):
        starts = np.arange(cycles) * period
        offsets = (np.arange(SUPPLY_SAMPLES) + 0.5) / SUPPLY_SAMPLES * period
        at = np.array([vdd_wave(moment) for moment in starts], float)
        inside = np.array([[vdd_wave(moment) for moment in row] for row in starts[:, None] + offsets], float)
        return at, inside.mean(axis=1)
    levels = np.asarray(vdd_wave, float)
    if levels.ndim != 1 or len(levels) < cycles:
        raise ModelError(f"the supply record holds {levels.size} levels for {cycles} cycles")
    return levels[:cycles], levels[:cycles]


def simulate(pump, threshold_v, iload, vdd_wave=None, cycles=CYCLES, vout_start=None, threshold_per_vdd=0.0):
    """Run the loop for a number of cycles from VOUT at vout_start (the threshold if None).

    Each comparison asks for a pulse while VOUT is below the threshold. The pulse that it gates lands a share
    of its charge before the next comparison and the rest in the cycle after, so the loop acts one cycle late.
    """
    if not (cycles >= 2 and iload >= 0 and math.isfinite(threshold_v) and math.isfinite(threshold_per_vdd)):
        raise ModelError("the loop needs two cycles or more, a load of 0 A or more and a finite threshold")
    period, capacitance = pump.period, pump.output_capacitance
    at, inside = supply_levels(vdd_wave, pump.vdd, cycles, period)
    if not (np.all(np.isfinite(at)) and np.all(np.isfinite(inside))):
        raise ModelError("the supply record is not finite")
    threshold = threshold_v + threshold_per_vdd * (at - pump.vdd)
    landed, own, following = pump.landed, pump.landed_mean, pump.landed_mean_next
    vout = np.empty(cycles)
    mean = np.empty(cycles)
    pulses = np.zeros(cycles, bool)
    level = threshold_v if vout_start is None else float(vout_start)
    previous_charge, previous_pulse = 0.0, False
    for cycle in range(cycles):
        vout[cycle] = level
        pulse = level < threshold[cycle]
        charge = pump.charge(inside[cycle], level, after_skip=not previous_pulse) if pulse else 0.0
        drawn = pump.load(level, iload) * period
        mean[cycle] = level + (own * charge + (following - landed) * previous_charge - drawn / 2) / capacitance
        level += (landed * charge + (1 - landed) * previous_charge - drawn) / capacitance
        pulses[cycle] = pulse
        previous_charge, previous_pulse = charge, pulse
    return Record(vout, mean, pulses, inside, threshold)


def whole_cycles(pulses, start):
    """(first, stop) cycle indices spanning whole limit cycles: from the first burst that starts at or after
    start to the last burst start. A loop that pulses in every cycle from start on spans the rest of the record."""
    pulses = np.asarray(pulses, bool)
    if start >= len(pulses) - 1:
        raise ModelError(f"the warm-up of {start} cycles leaves nothing of {len(pulses)}")
    if np.all(pulses[start:]):
        return start, len(pulses)
    begins = [index for index in range(max(start, 1), len(pulses)) if pulses[index] and not pulses[index - 1]]
    if len(begins) < LEAST_LIMIT_CYCLES + 1:
        raise ModelError(f"{max(len(begins) - 1, 0)} whole limit cycles after cycle {start}, fewer than "
                         f"{LEAST_LIMIT_CYCLES}")
    return begins[0], begins[-1]


def mean_output(pump, threshold_v, iload, cycles=CYCLES, warm_up=WARM_UP):
    """Mean VOUT in steady state, over whole limit cycles after the warm-up."""
    record = simulate(pump, threshold_v, iload, cycles=cycles)
    first, stop = whole_cycles(record.pulses, warm_up)
    return float(np.mean(record.mean[first:stop]))


def ripple(record, start=WARM_UP):
    """Span of VOUT at the comparisons after the warm-up, and the longest burst."""
    vout, pulses = record.vout[start:], record.pulses[start:]
    longest = run = 0
    for pulse in pulses:
        run = run + 1 if pulse else 0
        longest = max(longest, run)
    return float(np.ptp(vout)), longest
