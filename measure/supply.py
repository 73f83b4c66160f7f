"""Mean output shift when a square wave is added to the supply: whole periods with and without it in one run."""

import argparse

from . import common, netlist, rawfile, stress, waveform

PERIOD = 1e-6


def window_mean(time, vout, start, periods):
    end = start + periods * PERIOD
    if periods < 1 or start < time[0] or end > time[-1]:
        raise waveform.MeasureError(f"{periods} whole {PERIOD * 1e6:g} us periods from {start * 1e6:g} us do not fit the record")
    return waveform.mean(time, vout, start, end)


def figures(plot, clean_start, square_start, periods):
    if square_start < clean_start + periods * PERIOD:
        raise waveform.MeasureError("the square-wave window overlaps the clean one")
    time = rawfile.vector(plot, "time")
    vout = rawfile.vector(plot, "vout")
    clean = window_mean(time, vout, clean_start, periods)
    square = window_mean(time, vout, square_start, periods)
    return {"vout_clean": clean, "vout_square": square, "vout_shift": abs(square - clean), "periods": periods}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clean", type=float, required=True, help="start of the clean window, s")
    parser.add_argument("--square", type=float, required=True, help="start of the window with the square wave, s")
    parser.add_argument("--periods", type=int, required=True, help="whole periods in each window")
    args = parser.parse_args()
    folder = common.run_folder()
    plot = rawfile.read(folder / "supply.raw")
    for name, value in figures(plot, args.clean, args.square, args.periods).items():
        common.figure(name, value)
    margin, device, pair, peak = stress.worst(netlist.devices(folder / "run.sp"), plot)
    common.figure("stress_margin_v", margin)
    print(f"worst stress: {device} {pair} peak {peak:.4f} V")


if __name__ == "__main__":
    common.main(main)
