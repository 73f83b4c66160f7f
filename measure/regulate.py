"""Regulation figures over whole limit cycles: mean, ripple, efficiency, supply current, burst length."""

import numpy as np

from . import common, rawfile, waveform

PERIOD = 50e-9
LEAST_CYCLES = 3


def figures(plot, vdd, start):
    time = rawfile.vector(plot, "time")
    vout = rawfile.vector(plot, "vout")
    supply_current = -rawfile.vector(plot, "i(vsup)")
    load_current = rawfile.vector(plot, "i(vload)")
    pulses = waveform.crossings(time, rawfile.vector(plot, "xdut.ph2"), vdd / 2, -1)
    groups = [group for group in waveform.bursts(pulses, PERIOD) if group[-1] >= start]
    continuous = len(groups) == 1 and groups[0][0] <= start + 5 * PERIOD and groups[0][-1] >= time[-1] - 5 * PERIOD
    if continuous:
        # A pump that never skips has no limit cycle, so its figures are taken over the whole window.
        groups = [[pulse for pulse in groups[0] if pulse >= start]]
        first, last = start, time[-1]
    else:
        groups = [group for group in groups if group[0] >= start]
        if len(groups) < LEAST_CYCLES + 1:
            raise waveform.MeasureError(f"{max(len(groups) - 1, 0)} whole limit cycles after {start * 1e6:g} us, fewer than {LEAST_CYCLES}")
        first, last = groups[0][0], groups[-1][0]
    output_power = waveform.mean(time, vout * load_current, first, last)
    input_power = vdd * waveform.mean(time, supply_current, first, last)
    if input_power <= 0:
        raise waveform.MeasureError("the supply delivers no power")
    return {
        "vout_mean": waveform.mean(time, vout, first, last),
        "ripple_pp": waveform.peak_to_peak(time, vout, first, last),
        "efficiency_pct": 100 * output_power / input_power,
        "isupply_ua": waveform.mean(time, supply_current, first, last) * 1e6,
        "burst_max": len(groups[0]) if continuous else max(len(group) for group in groups[:-1]),
        "limit_cycles": 0 if continuous else len(groups) - 1,
        "window_us": (last - first) * 1e6,
    }


if __name__ == "__main__":
    common.main(lambda: common.after_warm_up("regulate.raw", figures))
