"""Start-up figures: final output, settling time, pump edges during calibration, least stress margin."""

import numpy as np

from . import common, netlist, rawfile, stress, waveform

WINDOW = 1e-6
TOLERANCE = 0.02


def figures(plot, devices, vdd):
    time = rawfile.vector(plot, "time")
    vout = rawfile.vector(plot, "vout")
    half = vdd / 2
    enable = waveform.crossings(time, rawfile.vector(plot, "en"), half, 1)
    if len(enable) != 1:
        raise waveform.MeasureError(f"EN rises {len(enable)} times, not once")
    final = waveform.mean(time, vout, time[-1] - WINDOW, time[-1])
    before = waveform.mean(time, vout, time[-1] - 2 * WINDOW, time[-1] - WINDOW)
    if abs(final - before) > TOLERANCE * abs(final):
        # Still moving at the end of the record: the settling time is at least the record's length.
        settle = time[-1] - enable[0]
    else:
        settle = waveform.settle_time(time, vout, enable[0], WINDOW, final, TOLERANCE)

    calibrating = rawfile.vector(plot, "xdut.cal") > half
    edges = 0
    for node in ("xdut.ph1", "xdut.ph2"):
        wave = rawfile.vector(plot, node)
        for direction in (1, -1):
            for moment in waveform.crossings(time, wave, half, direction):
                edges += bool(calibrating[min(np.searchsorted(time, moment), len(time) - 1)])
    if not np.any(calibrating):
        raise waveform.MeasureError("CAL never rose, so the calibration window is empty")
    margin, device, pair, peak = stress.worst(devices, plot)
    return {"vout_final": final, "t_settle_us": settle * 1e6, "pump_edges_cal": edges, "stress_margin_v": margin}, (device, pair, peak)


def main():
    folder = common.run_folder()
    plot = rawfile.read(folder / "startup.raw")
    values, (device, pair, peak) = figures(plot, netlist.devices(folder / "run.sp"), common.supply())
    for name, value in values.items():
        common.figure(name, value)
    print(f"worst stress: {device} {pair} peak {peak:.4f} V")


if __name__ == "__main__":
    common.main(main)
