"""Device terminal stress against the ratings of the SG13G2 process specification."""

import numpy as np

from . import rawfile

# Gate to source, drain and bulk, and drain to source, of thin and thick oxide; the source and drain junctions.
RATINGS = {"lv": 1.65, "hv": 3.3}
JUNCTION = 12.0
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))
JUNCTIONS = (("s", "b"), ("d", "b"))


def worst(devices, plot):
    """(margin in V, device name, pair, peak) of the least margin over every device and terminal pair."""
    if not devices:
        raise rawfile.RawError("no device to check")

    def wave(net):
        return np.zeros_like(plot["time"]) if net == "0" else rawfile.vector(plot, net)

    least = None
    for device in devices:
        oxide = "hv" if "_hv_" in device.model else "lv"
        for pairs, rating in ((PAIRS, RATINGS[oxide]), (JUNCTIONS, JUNCTION)):
            for first, second in pairs:
                peak = float(np.max(np.abs(wave(device.terminals[first]) - wave(device.terminals[second]))))
                margin = rating - peak
                if least is None or margin < least[0]:
                    least = (margin, device.name, first + second, peak)
    return least
