"""Mean output shift of the loop under long supply-ripple records, against a clean supply."""

import math

import numpy as np

from . import loop
from .pump import ModelError

SWING = 0.100                        # peak to peak
FREQUENCIES = (10e3, 30e3, 100e3, 300e3, 1e6, 3e6, 10e6)
LEAST_CYCLES = 4000                  # per record after the warm-up, in whole periods
WARM_UP = loop.WARM_UP
# The comparisons fall a quarter clock period after the wave's zero, so that a 10 MHz wave is not sampled on
# its edges.
WAVE_DELAY = 12.5e-9

# RANDOM RECORDS
# Levels drawn evenly across the swing, each held for a run of cycles whose length is geometric with a mean of
# four cycles. The seeds are fixed, so every run draws the same records.
RANDOM_SEEDS = (20, 21)
RANDOM_HOLD = 4
RANDOM_CYCLES = 8000


def square(nominal, frequency):
    return lambda time: nominal + SWING / 2 * (1.0 if math.sin(2 * math.pi * frequency * (time + WAVE_DELAY)) >= 0 else -1.0)


def sine(nominal, frequency):
    return lambda time: nominal + SWING / 2 * math.sin(2 * math.pi * frequency * (time + WAVE_DELAY))


def random_levels(nominal, seed, cycles):
    generator = np.random.default_rng(seed)
    levels = np.empty(cycles)
    filled = 0
    while filled < cycles:
        hold = int(generator.geometric(1 / RANDOM_HOLD))
        levels[filled:filled + hold] = nominal + SWING * (generator.random() - 0.5)
        filled += hold
    return levels


def records(nominal, period):
    """(name, supply wave, cycles after the warm-up) of every record."""
    found = []
    for frequency in FREQUENCIES:
        cycles_per_period = 1 / (frequency * period)
        periods = max(2, math.ceil(LEAST_CYCLES / cycles_per_period))
        length = round(periods * cycles_per_period)
        if abs(length - periods * cycles_per_period) > 1e-6:
            raise ModelError(f"{frequency:g} Hz does not fit a whole number of clock cycles")
        label = f"{frequency / 1e3:g} kHz" if frequency < 1e6 else f"{frequency / 1e6:g} MHz"
        found.append((f"square {label}", square(nominal, frequency), length))
        found.append((f"sine {label}", sine(nominal, frequency), length))
    for seed in RANDOM_SEEDS:
        found.append((f"random seed {seed}", random_levels(nominal, seed, WARM_UP + RANDOM_CYCLES), RANDOM_CYCLES))
    return found


def shifts(pump, threshold_v, threshold_per_vdd, iload):
    """{record name: mean VOUT under the record less the mean on a clean supply}.

    Each record runs for the loop's warm-up and then for its cycles, which span whole periods of the wave, so
    the mean over them weighs every phase of the wave alike.
    """
    clean = loop.simulate(pump, threshold_v, iload, cycles=WARM_UP + RANDOM_CYCLES, threshold_per_vdd=threshold_per_vdd)
    first, stop = loop.whole_cycles(clean.pulses, WARM_UP)
    reference = float(np.mean(clean.mean[first:stop]))
    found = {}
    for name, wave, cycles in records(pump.vdd, pump.period):
        record = loop.simulate(pump, threshold_v, iload, vdd_wave=wave, cycles=WARM_UP + cycles,
                               threshold_per_vdd=threshold_per_vdd)
        found[name] = float(np.mean(record.mean[WARM_UP:])) - reference
    return found


def worst_shift(pump, threshold_v, threshold_per_vdd, iload):
    """(largest mean shift in magnitude, in volts, name of its record)."""
    found = shifts(pump, threshold_v, threshold_per_vdd, iload)
    name = max(found, key=lambda key: abs(found[key]))
    return abs(found[name]), name
