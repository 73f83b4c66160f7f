"""Re-enable figures: the output's dip while EN is low and calibration repeats, and the time to recover."""

from . import common, rawfile, waveform

WINDOW = 0.5e-6
TOLERANCE = 0.02


def figures(plot, vdd):
    time = rawfile.vector(plot, "time")
    vout = rawfile.vector(plot, "vout")
    en = rawfile.vector(plot, "en")
    rises = waveform.crossings(time, en, vdd / 2, 1)
    falls = waveform.crossings(time, en, vdd / 2, -1)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise waveform.MeasureError(f"EN rises {len(rises)} and falls {len(falls)} times, not rise, fall, rise")
    before = waveform.mean(time, vout, falls[0] - WINDOW, falls[0])
    final = waveform.mean(time, vout, time[-1] - WINDOW, time[-1])
    after = time >= falls[0]
    calibrating = rawfile.vector(plot, "xdut.cal") > vdd / 2
    if not (calibrating & (time > rises[1])).any():
        raise waveform.MeasureError("CAL does not rise after the re-enable")
    return {
        "vout_before": before,
        "vout_dip": float(vout[after].min()),
        "recover_us": waveform.settle_time(time, vout, rises[1], WINDOW, final, TOLERANCE) * 1e6,
        "vout_final": final,
    }


def main():
    plot = rawfile.read(common.run_folder() / "reenable.raw")
    for name, value in figures(plot, common.supply()).items():
        common.figure(name, value)


if __name__ == "__main__":
    common.main(main)
