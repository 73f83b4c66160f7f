"""Reads the datasheet's sweep runs, measures the load step and writes the datasheet's plots and run summary."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import rawfile, waveform  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
LOADS_UA = (0, 10, 20, 40)
REGULATE_FIGURES = ("vout_mean", "ripple_pp", "efficiency_pct", "isupply_ua", "burst_max")
WARM_UP = 3.5e-6


class DatasheetError(Exception):
    pass


# SUMMARY LINES
def summary_figures(log_text, bench):
    """Figures of the one run of bench that a `signoff sim` log summarises, as {name: float}.

    A failed run, a figure printed as none, or a log without the bench's summary line raises.
    """
    lines = [line for line in log_text.splitlines() if re.match(rf"{re.escape(bench)} [^:]+: ", line)]
    if len(lines) != 1:
        raise DatasheetError(f"{len(lines)} summary lines for bench {bench}, not one")
    body = lines[0].split(": ", 1)[1]
    if "failed" in body or "no line" in body:
        raise DatasheetError(f"the {bench} run failed: {body}")
    figures = {}
    for word in re.split(r",\s*", body.strip()):
        name, equals, text = word.partition("=")
        if not equals:
            raise DatasheetError(f"unreadable word {word!r} in the {bench} summary")
        try:
            figures[name] = float(text)
        except ValueError:
            raise DatasheetError(f"figure {name} of the {bench} run is {text!r}") from None
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{where} lacks {', '.join(missing)}")
    return {name: figures[name] for name in names}


def spread(by_corner):
    """(least, typical, greatest) of {corner: value} over the three corners; every corner must be there."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise DatasheetError(f"no value at {', '.join(missing)}")
    values = [by_corner[corner] for corner in CORNERS]
    return min(values), by_corner["typ"], max(values)


# LOAD STEP
def load_step(plot, start=WARM_UP, hold=1.4e-6, margin=2e-3):
    """Response of VOUT to one rise and one fall of the load current.

    The settled band of each level is VOUT's range over the last hold seconds before the next edge (or the end),
    widened by margin. The settling time is the last time after the edge at which VOUT is outside that band.
    """
    time = rawfile.vector(plot, "time")
    vout = rawfile.vector(plot, "vout")
    load = rawfile.vector(plot, "i(vload)")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise DatasheetError(f"the record ends before {start * 1e6:g} us")
    low, high = float(np.min(load[after])), float(np.max(load[after]))
    if high - low < 0.5 * high:
        raise DatasheetError("the load current does not step")
    middle = (low + high) / 2
    rises = [t for t in waveform.crossings(time, load, middle, 1) if t > start]
    falls = [t for t in waveform.crossings(time, load, middle, -1) if t > start]
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise DatasheetError(f"expected one rise of the load and then one fall, found {len(rises)} and {len(falls)}")
    up, down, end = rises[0], falls[0], float(time[-1])
    if up - start < hold or down - up < 2 * hold or end - down < 2 * hold:
        raise DatasheetError("a level of the load lasts too short a time to settle")

    def settle(edge, stop):
        band = (time >= stop - hold) & (time <= stop)
        least, most = np.min(vout[band]) - margin, np.max(vout[band]) + margin
        span = (time > edge) & (time < stop - hold)
        outside = span & ((vout < least) | (vout > most))
        return float(time[outside][-1] - edge) if np.any(outside) else 0.0

    during = (time >= up) & (time <= down)
    later = time >= down
    return {
        "iload_low_ua": waveform.mean(time, load, start, up) * 1e6,
        "iload_high_ua": waveform.mean(time, load, down - hold, down) * 1e6,
        "edge_up_us": up * 1e6,
        "edge_down_us": down * 1e6,
        "vout_mean_low": waveform.mean(time, vout, up - hold, up),
        "vout_mean_high": waveform.mean(time, vout, down - hold, down),
        "vout_mean_after": waveform.mean(time, vout, end - hold, end),
        "vout_least_high": float(np.min(vout[during])),
        "vout_most_after": float(np.max(vout[later])),
        "settle_up_us": settle(up, down) * 1e6,
        "settle_down_us": settle(down, end) * 1e6,
    }


# CALIBRATION
def calibration(plot):
    """Times of EN's rise and of CAL's rise and fall after it, in us, read at half of EN's high level."""
    time = rawfile.vector(plot, "time")
    enable = rawfile.vector(plot, "en")
    cal = rawfile.vector(plot, "xdut.cal")
    level = float(np.max(enable)) / 2
    if level <= 0:
        raise DatasheetError("EN never rises")
    enable_rises = waveform.crossings(time, enable, level, 1)
    if len(enable_rises) != 1:
        raise DatasheetError(f"EN rises {len(enable_rises)} times, not once")
    start = enable_rises[0]
    cal_rises = [t for t in waveform.crossings(time, cal, level, 1) if t > start]
    cal_falls = [t for t in waveform.crossings(time, cal, level, -1) if t > start]
    if len(cal_rises) != 1 or len(cal_falls) != 1 or not cal_rises[0] < cal_falls[0]:
        raise DatasheetError(f"expected CAL to rise once and then fall once after EN, found {len(cal_rises)} and {len(cal_falls)}")
    return {"en_rise_us": start * 1e6, "cal_rise_us": cal_rises[0] * 1e6, "cal_fall_us": cal_falls[0] * 1e6,
            "calibration_us": (cal_falls[0] - start) * 1e6}


# RUN FOLDERS
def run_log(folder, name):
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: no log, so the run did not take place")
    return path.read_text(errors="replace")


def raw_of(folder, name, raw):
    found = sorted((Path(folder) / name).glob(f"spec/*/*/{raw}"))
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} files {raw} under {Path(folder) / name}, not one")
    return rawfile.read(found[0])


def wall_times(folder):
    """{run: (corner, seconds, exit status, command)} from runs.csv, the last record of each run."""
    path = Path(folder) / "runs.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no record of the runs")
    times = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            try:
                times[row["run"]] = (row["corner"], int(row["wall_s"]), int(row["exit"]), row["command"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable row {row}") from None
    return times


# PLOTS
def _figure(rows=1, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
    return plt, figure, [axis for (axis,) in axes]


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def _thin(time, *traces, points=4000):
    """Keeps each interval's least and greatest sample, so that a plot of a long record still shows the ripple."""
    if len(time) <= 2 * points:
        return (time, *traces)
    edges = np.linspace(time[0], time[-1], points + 1)
    slot = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, points - 1)
    keep = set()
    for trace in traces:
        order = np.lexsort((trace, slot))
        firsts = np.searchsorted(slot[order], np.arange(points))
        lasts = np.searchsorted(slot[order], np.arange(points), side="right") - 1
        valid = lasts >= firsts
        keep.update(order[firsts[valid]])
        keep.update(order[lasts[valid]])
    index = np.array(sorted(keep))
    return (time[index], *(trace[index] for trace in traces))


def plot_load_sweep(table, path):
    plt, figure, (efficiency, current) = _figure(2, 4.6)
    for corner in CORNERS:
        loads = [load for load in LOADS_UA if (corner, load) in table]
        if not loads:
            continue
        current.plot(loads, [table[corner, load]["isupply_ua"] for load in loads], "o-", label=corner)
        loaded = [load for load in loads if load > 0]
        efficiency.plot(loaded, [table[corner, load]["efficiency_pct"] for load in loaded], "o-", label=corner)
    efficiency.axhline(45, color="gray", linestyle="--", linewidth=0.8, label="limit at 40 uA")
    efficiency.set_ylabel("efficiency (%)")
    current.set_ylabel("VDD current (uA)")
    current.set_xlabel("load current (uA)")
    for axis in (efficiency, current):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    _save(plt, figure, path)


def plot_ripple(plot, path, start=WARM_UP):
    time = rawfile.vector(plot, "time")
    vout = rawfile.vector(plot, "vout")
    keep = time >= start
    plt, figure, (axis,) = _figure()
    axis.plot(time[keep] * 1e6, vout[keep], linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(True, alpha=0.3)
    _save(plt, figure, path)


def plot_startup(plot, path):
    time = rawfile.vector(plot, "time")
    traces = [("VOUT", rawfile.vector(plot, "vout")), ("EN", rawfile.vector(plot, "en")),
              ("CAL", rawfile.vector(plot, "xdut.cal"))]
    plt, figure, (axis,) = _figure()
    thinned = _thin(time, *(trace for _, trace in traces))
    for (label, _), trace in zip(traces, thinned[1:]):
        axis.plot(thinned[0] * 1e6, trace, linewidth=0.8, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    _save(plt, figure, path)


def plot_load_step(plot, path, start=WARM_UP):
    time = rawfile.vector(plot, "time")
    keep = time >= start
    plt, figure, (load, output) = _figure(2, 4.2)
    load.plot(time[keep] * 1e6, rawfile.vector(plot, "i(vload)")[keep] * 1e6, linewidth=0.8)
    load.set_ylabel("load (uA)")
    output.plot(time[keep] * 1e6, rawfile.vector(plot, "vout")[keep], linewidth=0.8)
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("time (us)")
    for axis in (load, output):
        axis.grid(True, alpha=0.3)
    _save(plt, figure, path)


# MAIN
def main(folder="build/datasheet", pictures="doc/datasheet"):
    folder, pictures = Path(folder), Path(pictures)
    pictures.mkdir(parents=True, exist_ok=True)
    times = wall_times(folder)
    failures, lines = [], ["| Run | Corner | Wall time (min) | Result |", "|---|---|---|---|"]

    def record(name, result):
        corner, seconds, _, _ = times.get(name, ("", None, 0, ""))
        minutes = "" if seconds is None else f"{seconds / 60:.1f}"
        lines.append(f"| {name} | {corner} | {minutes} | {result} |")

    def attempt(name, work):
        try:
            result = work()
        except (DatasheetError, rawfile.RawError, waveform.MeasureError) as error:
            failures.append(name)
            record(name, f"failed: {error}")
            return None
        record(name, ", ".join(f"{key} = {value:.5g}" for key, value in (result or {}).items()) or "written")
        return result

    # REGULATE SWEEP
    table = {}
    for load in LOADS_UA:
        for corner in CORNERS:
            name = f"regulate_{corner}_{load}u" if load else f"regulate_{corner}_0"
            found = attempt(name, lambda: need(summary_figures(run_log(folder, name), "regulate"), REGULATE_FIGURES, name))
            if found:
                table[corner, load] = found
    if table:
        plot_load_sweep(table, pictures / "load_sweep.png")

    # WAVEFORMS
    attempt("regulate_typ_40u plot", lambda: plot_ripple(raw_of(folder, "regulate_typ_40u", "regulate.raw"), pictures / "ripple_40u.png"))
    def drawn_and_measured(run, bench, draw, measure):
        plot = raw_of(folder, run, f"{bench}.raw")
        draw(plot, pictures / f"{bench}.png")
        return measure(plot)

    for run, bench, draw, measure in (("startup_typ", "startup", plot_startup, calibration),
                                      ("load_step_typ", "load_step", plot_load_step, load_step)):
        attempt(run, lambda: summary_figures(run_log(folder, run), bench))
        attempt(f"{run} measured", lambda: drawn_and_measured(run, bench, draw, measure))

    # SUMMARY
    (folder / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        print(f"datasheet: {len(failures)} failed: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
