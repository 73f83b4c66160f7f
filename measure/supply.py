"""Mean output shift under a supply square wave, over whole periods of the square wave, and the stress it adds."""

import argparse

from . import common, netlist, rawfile, stress, waveform

PERIOD = 1e-6


def whole_periods(time, start):
    count = int((time[-1] - start) // PERIOD)
    if count < 1:
        raise waveform.MeasureError(f"no whole {PERIOD * 1e6:g} us period after {start * 1e6:g} us")
    return start, start + count * PERIOD, count


def figures(plot, start):
    time = rawfile.vector(plot, "time")
    begin, end, count = whole_periods(time, start)
    clean = waveform.mean(time, rawfile.vector(plot, "vout_clean"), begin, end)
    square = waveform.mean(time, rawfile.vector(plot, "vout_square"), begin, end)
    return {"vout_clean": clean, "vout_square": square, "vout_shift": abs(square - clean), "periods": count}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, required=True, help="seconds of warm-up left out")
    args = parser.parse_args()
    folder = common.run_folder()
    plot = rawfile.read(folder / "supply.raw")
    for name, value in figures(plot, args.start).items():
        common.figure(name, value)
    margin, device, pair, peak = stress.worst(netlist.devices(folder / "run.sp"), plot)
    common.figure("stress_margin_v", margin)
    print(f"worst stress: {device} {pair} peak {peak:.4f} V")


if __name__ == "__main__":
    common.main(main)
