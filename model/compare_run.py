"""The whole circuit in regulation at a set load, for the model's comparison."""

import re
from pathlib import Path

import numpy as np

from measure import rawfile, regulate, waveform

from . import spice

TEMPLATE = spice.ROOT / "benches" / "model_compare.sp"
RAW = "model_compare.raw"
PERIOD = 50e-9

# TIMING
# EN rises at 100 ns and READY about 27 cycles later. The load comes on after READY, and the first 0.6 us
# under load are left out. Limit cycles last three or four clock cycles at 40 uA, so the 3.3 us after that
# hold about twenty of them.
LOAD_AT = 1.6e-6
LOAD_RISE = 10e-9
WARM_UP = 0.6e-6
STOP = 5.5e-6
VSTART = 2.52


def supply_of(header):
    text = spice.header_text(header)
    found = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text)
    if len(found) != 1:
        raise spice.SpiceError(f"the header sets the supply {len(found)} times, not once")
    return float(found[0])


def fills(iload, vstart=VSTART):
    return {"iload": f"{iload:.6g}", "load_at": f"{LOAD_AT:.6g}", "load_on": f"{LOAD_AT + LOAD_RISE:.6g}",
            "vstart": f"{vstart:.6g}", "stop": f"{STOP:.6g}"}


def ready_time(plot, vdd):
    time = rawfile.vector(plot, "time")
    rises = waveform.crossings(time, rawfile.vector(plot, "ready"), vdd / 2, 1)
    if len(rises) != 1:
        raise waveform.MeasureError(f"READY rises {len(rises)} times, not once")
    if rises[0] > LOAD_AT - PERIOD:
        raise waveform.MeasureError(f"READY rises at {rises[0] * 1e6:.3g} us, too late for the load at "
                                    f"{LOAD_AT * 1e6:.3g} us")
    return float(rises[0])


def mean_vout(plot, vdd):
    """Mean VOUT over whole limit cycles after the warm-up under load."""
    ready_time(plot, vdd)
    return regulate.figures(plot, vdd, LOAD_AT + WARM_UP)["vout_mean"]


def decisions(plot, vdd, start=LOAD_AT + WARM_UP):
    """(VOUT at each comparison after start, the decision that it gave): PUMP read 10 ns after CMPCLK rises."""
    time = rawfile.vector(plot, "time")
    instants = waveform.crossings(time, rawfile.vector(plot, "xdut.cmpclk"), vdd / 2, 1)
    instants = instants[(instants >= start) & (instants + 10e-9 <= time[-1])]
    if len(instants) < 2:
        raise waveform.MeasureError("fewer than two comparisons after the warm-up")
    vout = np.interp(instants, time, rawfile.vector(plot, "vout"))
    asked = np.interp(instants + 10e-9, time, rawfile.vector(plot, "xdut.pump")) > vdd / 2
    return vout, asked


def transistor_mean(header, netlist, folder, iload, vstart=VSTART):
    """Mean VOUT of the whole circuit at iload, over whole limit cycles after its warm-up."""
    if not 0 <= iload <= 100e-6:
        raise spice.SpiceError(f"a load of {iload} A is outside the bench's range")
    if not 1.5 <= vstart <= 3.0:
        raise spice.SpiceError(f"a start at {vstart} V is not near regulation")
    vdd = supply_of(header)
    text = spice.deck(TEMPLATE, header, netlist, fills(iload, vstart))
    plot = spice.run(Path(folder) / "model_compare", text, RAW)
    return mean_vout(plot, vdd)
