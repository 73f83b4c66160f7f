import numpy as np
import pytest

from measure import rawfile, regulate, startup, supply, trim, waveform

PERIOD = 50e-9


def pulse_train(time, starts, vdd):
    """PH2 sits high at rest and is low for 25 ns in each pumped cycle."""
    low = np.zeros_like(time, dtype=bool)
    for start in starts:
        low |= (time >= start) & (time < start + 25e-9)
    return np.where(low, 0.0, vdd)

# REGULATE

def regulate_plot(burst, gap_cycles, cycles, vdd=1.2, load=40e-6, supply_current=150e-6):
    time = np.arange(0, cycles * (burst + gap_cycles) * PERIOD + 200e-9, 0.5e-9)
    starts = [(cycle * (burst + gap_cycles) + pulse) * PERIOD + 5e-9 for cycle in range(cycles) for pulse in range(burst)]
    phase = (time % ((burst + gap_cycles) * PERIOD)) / ((burst + gap_cycles) * PERIOD)
    vout = 2.50 + 0.03 * (0.5 - phase)
    return {"time": time, "vout": vout, "i(vsup)": np.full_like(time, -supply_current),
            "i(vload)": np.full_like(time, load), "xdut.ph2": pulse_train(time, starts, vdd)}


def test_regulate_figures_of_a_known_limit_cycle():
    values = regulate.figures(regulate_plot(burst=1, gap_cycles=2, cycles=8), 1.2, 0.0)
    assert values["vout_mean"] == pytest.approx(2.50, abs=1e-3)
    assert values["ripple_pp"] == pytest.approx(0.03, rel=0.02)
    assert values["isupply_ua"] == pytest.approx(150, rel=1e-6)
    assert values["efficiency_pct"] == pytest.approx(100 * 2.50 * 40e-6 / (1.2 * 150e-6), rel=2e-3)
    assert values["burst_max"] == 1
    assert values["limit_cycles"] == 7


def test_regulate_counts_a_burst_of_two():
    values = regulate.figures(regulate_plot(burst=2, gap_cycles=3, cycles=6), 1.2, 0.0)
    assert values["burst_max"] == 2
    assert values["limit_cycles"] == 5


def burst_plot(lengths, gap_cycles=3, vdd=1.2):
    """Bursts of the given numbers of pulses, each followed by gap_cycles skipped cycles."""
    starts, cycle = [], 0
    for length in lengths:
        starts += [(cycle + pulse) * PERIOD + 5e-9 for pulse in range(length)]
        cycle += length + gap_cycles
    time = np.arange(0, cycle * PERIOD + 200e-9, 0.5e-9)
    return {"time": time, "vout": 2.50 + 0.01 * np.sin(time / PERIOD), "i(vsup)": np.full_like(time, -150e-6),
            "i(vload)": np.full_like(time, 40e-6), "xdut.ph2": pulse_train(time, starts, vdd)}


@pytest.mark.parametrize("lengths", [(1, 3, 1, 1, 2, 1), (1, 2, 1, 1, 3, 1)])
def test_regulate_finds_the_longest_burst_in_either_order(lengths):
    values = regulate.figures(burst_plot(lengths), 1.2, 0.0)
    assert values["burst_max"] == 3
    assert values["limit_cycles"] == 5


def test_regulate_counts_no_burst_after_the_last_whole_limit_cycle():
    # The record may cut the last burst short, so the window ends where it starts.
    values = regulate.figures(burst_plot((1, 1, 1, 1, 4), gap_cycles=2), 1.2, 0.0)
    assert values["burst_max"] == 1


def test_regulate_reads_a_missing_pulse_record_as_a_failure():
    plot = burst_plot((1, 1, 1, 1, 1))
    del plot["xdut.ph2"]
    with pytest.raises(rawfile.RawError):
        regulate.figures(plot, 1.2, 0.0)


def test_regulate_reads_a_pump_that_never_skips_over_the_whole_window():
    plot = regulate_plot(burst=60, gap_cycles=0, cycles=1)
    plot["vout"] = np.linspace(2.40, 2.30, len(plot["time"]))
    values = regulate.figures(plot, 1.2, 1e-6)
    assert values["limit_cycles"] == 0 and values["burst_max"] == 40
    assert values["vout_mean"] == pytest.approx(2.40 - 0.1 * (1e-6 + 3.2e-6) / 2 / 3.2e-6, abs=2e-3)
    assert values["window_us"] == pytest.approx(3.2 - 1.0, abs=0.01)


def test_regulate_fails_with_too_few_limit_cycles():
    with pytest.raises(waveform.MeasureError):
        regulate.figures(regulate_plot(burst=1, gap_cycles=40, cycles=3), 1.2, 0.0)

# STARTUP

def startup_plot(vdd=1.2, edges_in_cal=0):
    time = np.arange(0, 20e-6, 2e-9)
    enable = np.where(time > 1e-6, vdd, 0.0)
    cal = np.where((time > 1.1e-6) & (time < 2.4e-6), vdd, 0.0)
    vout = np.where(time > 2.4e-6, 2.5 * (1 - np.exp(-(time - 2.4e-6) / 2e-6)), 0.0)
    starts = [2.5e-6 + k * PERIOD for k in range(300)] + [1.5e-6 + k * PERIOD for k in range(edges_in_cal)]
    return {"time": time, "en": enable, "xdut.cal": cal, "vout": vout, "xdut.ph1": np.zeros_like(time),
            "xdut.ph2": pulse_train(time, starts, vdd), "vdd": np.full_like(time, vdd)}


class Device:
    def __init__(self, name, model, terminals):
        self.name, self.model, self.terminals = name, model, terminals


def test_startup_figures_of_a_known_exponential():
    devices = [Device("xdut.xm1", "sg13_hv_pmos", {"d": "vout", "g": "0", "s": "vdd", "b": "vdd"})]
    values, worst = startup.figures(startup_plot(), devices, 1.2)
    tau, window = 2e-6, 1e-6
    expected = 2.4e-6 - 1e-6 + tau * np.log(tau * (np.exp(window / tau) - 1) / window / 0.02)
    assert values["t_settle_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert values["vout_final"] == pytest.approx(2.5, abs=1e-3)
    assert values["pump_edges_cal"] == 0
    assert values["stress_margin_v"] == pytest.approx(3.3 - 2.5, abs=1e-3)
    assert worst[0] == "xdut.xm1"


def test_startup_still_rising_at_the_end_reports_the_whole_record():
    devices = [Device("xdut.xm1", "sg13_hv_pmos", {"d": "vout", "g": "0", "s": "vdd", "b": "vdd"})]
    plot = startup_plot()
    time = plot["time"]
    plot["vout"] = np.where(time > 2.4e-6, 2.5 * (1 - np.exp(-(time - 2.4e-6) / 20e-6)), 0.0)
    values, _ = startup.figures(plot, devices, 1.2)
    assert values["t_settle_us"] == pytest.approx((time[-1] - 1e-6) * 1e6, rel=1e-3)


def test_startup_counts_each_edge_while_calibrating():
    devices = [Device("xdut.xm1", "sg13_hv_pmos", {"d": "vout", "g": "0", "s": "vdd", "b": "vdd"})]
    values, _ = startup.figures(startup_plot(edges_in_cal=3), devices, 1.2)
    assert values["pump_edges_cal"] == 6


def test_startup_fails_without_cal():
    plot = startup_plot()
    plot["xdut.cal"] = np.zeros_like(plot["time"])
    with pytest.raises(waveform.MeasureError):
        startup.figures(plot, [Device("m", "sg13_lv_nmos", dict.fromkeys("dgsb", "0"))], 1.2)

# SUPPLY

def test_supply_shift_over_whole_periods_in_either_order():
    time = np.arange(0, 8.3e-6, 1e-9)
    flat = np.full_like(time, 2.500)
    square = 2.508 + 0.02 * np.sign(np.sin(2 * np.pi * 1e6 * time))
    later = time >= 4e-6
    forward = supply.figures({"time": time, "vout": np.where(later, square, flat)}, 1e-6, 4e-6, 3)
    backward = supply.figures({"time": time, "vout": np.where(later, flat, square)}, 1e-6, 4e-6, 3)
    assert forward["vout_shift"] == pytest.approx(0.008, abs=2e-4)
    assert backward["vout_shift"] == pytest.approx(0.008, abs=2e-4)
    assert forward["vout_square"] > forward["vout_clean"] and backward["vout_square"] < backward["vout_clean"]
    assert forward["periods"] == 3


def test_supply_fails_without_room_for_its_windows():
    time = np.arange(0, 5.5e-6, 1e-9)
    plot = {"time": time, "vout": np.full_like(time, 2.5)}
    with pytest.raises(waveform.MeasureError):
        supply.figures(plot, 1e-6, 4e-6, 3)
    with pytest.raises(waveform.MeasureError):
        supply.figures(plot, 1e-6, 2e-6, 2)
    with pytest.raises(rawfile.RawError):
        supply.figures({"time": time}, 1e-6, 2e-6, 1)

# TRIM

def trim_plot(level, vdd=1.2, flip_again=False):
    time = np.arange(0, 5e-6, 0.5e-9)
    ready = np.where(time > 1.5e-6, vdd, 0.0)
    cmpclk = np.where((time % PERIOD) > 40e-9, vdd, 0.0)
    vout = np.where(time > 1.5e-6, 2.40 + (time - 1.5e-6) * 0.2 / 3e-6, 2.40)
    compare = np.floor(time / PERIOD) * PERIOD + 40e-9
    held = np.interp(np.where(time % PERIOD > 40e-9, compare, compare - PERIOD), time, vout)
    pump = np.where(held < level, vdd, 0.0)
    if flip_again:
        pump[time > 4.5e-6] = vdd
    return {"time": time, "ready": ready, "cmpclk": cmpclk, "vout": vout, "pump": pump}


def test_trim_threshold_found_within_one_step():
    for level in (2.47, 2.53):
        assert trim.threshold(trim_plot(level), 1.2) == pytest.approx(level, abs=0.004)


def test_trim_fails_on_a_decision_that_turns_back():
    with pytest.raises(waveform.MeasureError):
        trim.threshold(trim_plot(2.50, flip_again=True), 1.2)
