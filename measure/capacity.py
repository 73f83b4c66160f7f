"""Capacity of the pump core: mean current into the held output over whole clock periods after a warm-up."""

import argparse

import numpy as np

from . import common, rawfile, waveform

RAW = "capacity.raw"
METER = "i(delivered)"   # current from VOUT into the 2.50 V source, positive when the core delivers
MICRO = 1e6


def capacity(time, current, start, period):
    """Mean current in A over the whole periods that fit between start and the end of the record."""
    if not period > 0:
        raise waveform.MeasureError(f"the period is {period:g} s")
    time = np.asarray(time, float)
    if len(time) < 2:
        raise waveform.MeasureError("the record has fewer than two points")
    periods = int(np.floor((time[-1] - start) / period + 1e-9))
    if periods < 1:
        raise waveform.MeasureError(f"no whole period of {period:g} s between {start:g} s and the end at {time[-1]:g} s")
    return waveform.mean(time, current, start, start + periods * period)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, required=True, help="seconds of warm-up left out")
    parser.add_argument("--period", type=float, default=50e-9, help="clock period in seconds")
    args = parser.parse_args()
    plot = rawfile.read(common.run_folder() / RAW)
    current = capacity(rawfile.vector(plot, "time"), rawfile.vector(plot, METER), args.start, args.period)
    # Signed on purpose: a core that draws from the source prints a negative capacity and fails its row.
    common.figure("capacity_ua", current * MICRO)


if __name__ == "__main__":
    common.main(main)
