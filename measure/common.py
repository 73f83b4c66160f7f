"""What every post-simulation script of the benches shares: the run folder, the raw file and the printing."""

import argparse
import os
import sys
from pathlib import Path

from . import netlist, rawfile, waveform

FAILURES = (rawfile.RawError, netlist.NetlistError, waveform.MeasureError)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise rawfile.RawError("SIGNOFF_DIR does not name the run folder")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise rawfile.RawError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def after_warm_up(raw, figures):
    """The body of a post script whose figures take the supply and a --start time: prints figures(plot, vdd, start)."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, required=True, help="seconds of warm-up left out")
    args = parser.parse_args()
    plot = rawfile.read(run_folder() / raw)
    for name, value in figures(plot, supply(), args.start).items():
        figure(name, value)


def main(body):
    """Run body(); any failure to measure prints why and exits 1, so that no figure stands."""
    try:
        body()
    except FAILURES as error:
        print(f"measure failed: {error}", file=sys.stderr)
        print(f"measure failed: {error}")
        sys.exit(1)
