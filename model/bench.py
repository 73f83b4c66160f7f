"""The model's command bench: block runs at the corner, the model's projections, and the transistor comparison."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import common
from . import compare_run, core_run, loop, sense_run, spice, supply, trim
from .pump import ModelError

LOAD = 40e-6
LOADS = (0.0, LOAD)
NOMINAL = 2.50
START_ABOVE = 0.015            # the comparison starts this far above the sense block's threshold


def output_errors(threshold_v, loop_offsets, residuals, nominal=NOMINAL):
    """Mean output less the nominal, one row a load and one column a sample: threshold, loop offset, residual."""
    residuals = np.asarray(residuals, float)
    offsets = np.asarray(loop_offsets, float)
    if residuals.ndim != 1 or residuals.size == 0 or offsets.ndim != 1 or offsets.size == 0:
        raise ModelError("the errors need one residual a sample and one loop offset a load")
    table = threshold_v - nominal + offsets[:, None] + residuals[None, :]
    if not np.all(np.isfinite(table)):
        raise ModelError("an output error is not finite")
    return table


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.ravel(np.asarray(values, float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def run(header, netlist, folder, vdd):
    """Every figure of the bench, in volts unless the name says otherwise, and the worst supply record."""
    sense = sense_run.measure(header, netlist, folder / "sense", vdd)
    pump = core_run.measure(header, netlist, folder / "core", vdd)
    transistors = compare_run.transistor_mean(header, netlist, folder / "compare", LOAD,
                                              vstart=sense.threshold_v + START_ABOVE)

    means = [loop.mean_output(pump, sense.threshold_v, load) for load in LOADS]
    errors = output_errors(sense.threshold_v, [mean - sense.threshold_v for mean in means], trim.errors(sense))
    shift, record = supply.worst_shift(pump, sense.threshold_v, sense.threshold_per_vdd, LOAD)

    figures = {
        "agreement_mv": abs(means[1] - transistors) * 1e3,
        "vout_model": means[1],
        "vout_transistors": transistors,
        "vout_model_no_load": means[0],
        "threshold": sense.threshold_v,
        "trim_error_worst_mv": abs(worst(errors)) * 1e3,
        "trim_error_signed_mv": worst(errors) * 1e3,
        "supply_shift_worst_mv": shift * 1e3,
        "noise_estimate_mv": sense.noise_rms_v * 1e3,
        "charge_per_pulse_pc": pump.charge(vdd, NOMINAL, after_skip=True) * 1e12,
        "output_capacitance_pf": pump.output_capacitance * 1e12,
    }
    return figures, record


def main():
    header, netlist = (Path(os.environ.get(name, "")) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header.is_file() or not netlist.is_file():
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the cells")
    figures, record = run(header.read_text(), netlist.resolve(), common.run_folder(), common.supply())
    print(f"worst supply record: {record}")
    for name, value in figures.items():
        common.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except spice.FAILURES + (ValueError,) as error:
        print(f"model failed: {error}")
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
