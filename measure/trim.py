"""Output-referred regulation threshold after calibration, from a slow ramp of VOUT across it."""

import numpy as np

from . import common, rawfile, waveform

NOMINAL = 2.50


def threshold(plot, vdd):
    time = rawfile.vector(plot, "time")
    half = vdd / 2
    ready = waveform.crossings(time, rawfile.vector(plot, "ready"), half, 1)
    if len(ready) != 1:
        raise waveform.MeasureError(f"READY rises {len(ready)} times, not once")
    compares = waveform.crossings(time, rawfile.vector(plot, "cmpclk"), half, 1)
    compares = compares[compares > ready[0]]
    if len(compares) < 3:
        raise waveform.MeasureError("fewer than three comparisons after READY")
    # Each decision is read just before the next comparison starts, once the latch has settled.
    reads = compares[1:] - 1e-9
    decisions = np.interp(reads, time, rawfile.vector(plot, "pump")) > half
    levels = np.interp(compares[:-1], time, rawfile.vector(plot, "vout"))
    turns = np.nonzero(decisions[:-1] & ~decisions[1:])[0]
    if len(turns) == 0:
        raise waveform.MeasureError("the decision never turned from pump to skip on the ramp")
    if np.any(~decisions[:turns[0]]) or np.any(decisions[turns[0] + 1:]):
        raise waveform.MeasureError("the decisions on the ramp are not monotonic")
    return (levels[turns[0]] + levels[turns[0] + 1]) / 2


def main():
    plot = rawfile.read(common.run_folder() / "trim.raw")
    level = threshold(plot, common.supply())
    common.figure("vout_threshold", level)
    common.figure("vout_error", level - NOMINAL)


if __name__ == "__main__":
    common.main(main)
