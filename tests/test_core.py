import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawwrite
from measure import core, pulse, waveform

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
VDD = 1.2
VH = 2.7
THRESHOLD = 0.6
# V1 sits at VDD and VA at VSS, so each switch's drive is VDD less its gate, and its edge is its gate crossing this
SWITCH = VDD - THRESHOLD
# Edges in ns from the PH1 rise: MP1 off, PH1 up, PH2 down, MA on, MA off, PH2 up, PH1 down, MP1 on
TIMING = (-3, 0, 3, 5, 20, 23, 27, 30)
# Each switch meter carries 1 mA for 2 ns forward and 0.5 mA for 1 ns back, times its scale
SCALES = {"mp1_current": 1, "ma_current": 2, "md_current": 3}
# Other meters: one square a pulse, in mA for ns
SQUARES = {"i(vout_source)": (2.0, 1.5), "vc2_current": (0.5, 1.0), "vc1_current": (0.3, 1.0), "pf_current": (0.2, 1.0),
           "i(vclock_meter)": (4.0, 1.0), "i(vcts_meter)": (1.0, 2.0)}


def ramp(moment, level, before, after, width=0.2 * NS):
    """Two corners of a straight edge that crosses level exactly at moment."""
    share = (level - before) / (after - before)
    return [(moment - share * width, before), (moment + (1 - share) * width, after)]


def square(begin, end, height, edge=0.02 * NS):
    """A current pulse whose integral is exactly height x (end - begin)."""
    return [(begin - edge / 2, 0), (begin + edge / 2, height), (end - edge / 2, height), (end + edge / 2, 0)]


def core_plot(pulses=6, timings=None, g1_levels=None, va_peaks=()):
    """pulses + 1 PH1 rises 50 ns apart from 10 ns on; timings and g1_levels change single pulses.

    In the pulses listed in va_peaks, VA rises to VH + 2 THRESHOLD with PH2 and stays there for 3 ns while G2 is at VH.
    """
    timings, g1_levels = timings or {}, g1_levels or {}
    names = ("ph1", "ph2", "g1", "g2", "va", "well_current") + tuple(SCALES) + tuple(SQUARES)
    corners = {name: [] for name in names}
    half = VDD / 2
    for index in range(pulses + 1):
        rise = 10 * NS + index * 50 * NS
        t1, t2, t3, t4, t5, t6, t7, t8 = (rise + moment * NS for moment in timings.get(index, TIMING))
        corners["ph1"] += ramp(t2, half, 0, VDD) + ramp(t7, half, VDD, 0)
        corners["ph2"] += ramp(t3, half, VDD, 0) + ramp(t6, half, 0, VDD)
        corners["g2"] += ramp(t4, SWITCH, VH, 0) + ramp(t5, SWITCH, 0, VH)
        level = g1_levels.get(index, 1.0) * VDD
        corners["g1"] += ramp(t1, SWITCH, 0, level) + [(t2, level), (t2 + NS, 2 * VDD)] + ramp(t8, SWITCH, 2 * VDD, 0)
        peak = VH + 2 * THRESHOLD if index in va_peaks else 0.0
        corners["va"] += [(t6, 0.0), (t6 + 0.1 * NS, peak), (t6 + 3 * NS, peak), (t6 + 3.1 * NS, 0.0)]
        for name, scale in SCALES.items():
            corners[name] += square(rise + 8 * NS, rise + 10 * NS, 1e-3 * scale) + square(rise + 12 * NS, rise + 13 * NS, -0.5e-3 * scale)
        for name, (height, width) in SQUARES.items():
            corners[name] += square(rise + 14 * NS, rise + (14 + width) * NS, height * 1e-3)
        corners["well_current"] += square(rise + 14 * NS, rise + 15 * NS, 0.2e-3) + square(rise + 16 * NS, rise + 17 * NS, -0.1e-3)
    end = 10 * NS + pulses * 50 * NS + 45 * NS
    time = np.unique(np.concatenate([np.arange(0, end, NS), [end]] + [[moment for moment, _ in wave] for wave in corners.values()]))
    plot = {name: np.interp(time, *zip(*wave)) for name, wave in corners.items()}
    plot.update({"time": time, "vdd": np.full_like(time, VDD), "v1": np.full_like(time, VDD),
                 "threshold": np.full_like(time, THRESHOLD), "i(vsup)": np.full_like(time, -150e-6)})
    return plot

# FIGURES

def test_known_pulses_give_known_figures():
    values = core.figures(core_plot(), VDD, 0.0)
    assert values["edge_order_ok"] == 1
    assert values["dead_time_min_ns"] == pytest.approx(2.0, abs=1e-6)
    assert values["g1_at_ph1_rise"] == pytest.approx(1.0, abs=1e-9)
    expected = {"q_back_mp1_pc": 0.5, "q_back_ma_pc": 1.0, "q_back_md_pc": 1.5, "q_forward_md_pc": 6.0,
                "q_delivered_pc": 3.0, "q_supply_pc": 7.5, "q_forward_ma_pc": 4.0, "q_pf_pc": 0.2, "q_clock_pc": 4.0,
                "q_cts_pc": 2.0, "q_vc2_vh_pc": 0.5, "q_vc1_v1_pc": 0.3, "q_well_pc": 0.3,
                "q_overhead_pc": 7.5 - 3 * 3.0}
    assert {name: values[name] for name in expected} == pytest.approx(expected, rel=1e-6)
    assert values["pulses"] == 6


@pytest.mark.parametrize("timing", [(-3, 0, -1, 5, 20, 23, 27, 30),    # PH2 falls before PH1 rises
                                    (-3, 0, 2, 5, 20, 23, 27, 26)])    # G1 on before PH1 falls
def test_a_swapped_edge_fails_the_order(timing):
    assert core.figures(core_plot(timings={3: timing}), VDD, 0.0)["edge_order_ok"] == 0


def test_ma_still_on_at_the_ph2_rise_fails_the_order():
    assert core.figures(core_plot(va_peaks=(2,)), VDD, 0.0)["edge_order_ok"] == 0
    assert core.figures(core_plot(va_peaks=(5,)), VDD, 0.0, stop=210 * NS)["edge_order_ok"] == 1


@pytest.mark.parametrize("threshold", [0.0, 3.0])
def test_a_threshold_out_of_range_fails(threshold):
    plot = core_plot()
    plot["threshold"][:] = threshold
    with pytest.raises(waveform.MeasureError):
        core.figures(plot, VDD, 0.0)


@pytest.mark.parametrize("timing", [(-3, 0, 1, 5, 20, 23, 27, 30), (-1, 0, 3, 5, 20, 23, 27, 30)])
def test_the_least_dead_time_is_found_in_either_order(timing):
    values = core.figures(core_plot(timings={0: timing}), VDD, 0.0)
    assert values["dead_time_min_ns"] == pytest.approx(1.0, abs=1e-6)
    assert values["edge_order_ok"] == 1


@pytest.mark.parametrize("levels", [{1: 0.8, 4: 0.9}, {1: 0.9, 4: 0.8}])
def test_the_lowest_g1_at_the_ph1_rise_is_found_in_either_order(levels):
    assert core.figures(core_plot(g1_levels=levels), VDD, 0.0)["g1_at_ph1_rise"] == pytest.approx(0.8, abs=1e-9)


def test_only_whole_pulses_after_start_count():
    plot = core_plot(timings={0: (-3, 0, -1, 5, 20, 23, 27, 30)}, g1_levels={0: 0.7})
    values = core.figures(plot, VDD, 30 * NS)
    assert (values["edge_order_ok"], values["pulses"]) == (1, 5)
    assert values["g1_at_ph1_rise"] == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(waveform.MeasureError):
        core.figures(plot, VDD, 200 * NS)


def test_capacity_is_the_mean_output_current_after_the_settling_time():
    plot = core_plot(pulses=16)
    assert core.capacity(plot, VDD, 0.1e-6) == pytest.approx(60.0, rel=1e-6)
    plot["i(vout_source)"] *= -1
    assert core.capacity(plot, VDD, 0.1e-6) == pytest.approx(-60.0, rel=1e-6)
    with pytest.raises(waveform.MeasureError):
        core.capacity(plot, VDD, 0.4e-6)


def test_charge_splits_a_step_that_changes_sign():
    time, current = [0, 1, 2], [1, -1, -1]
    parts = {part: pulse.charge(time, current, 0.25, 2, part) for part in pulse.PARTS}
    assert parts == pytest.approx({"net": -1.1875, "forward": 0.0625, "back": 1.25, "magnitude": 1.3125})

# THE MODULE

def run(tmp_path, plot, start="0", cut=0, every="0.1e-6"):
    vectors = {name if name == "time" or name.startswith("i(") else f"v({name})": wave for name, wave in plot.items()}
    rawwrite.write(tmp_path / "core.raw", vectors, cut=cut)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.core", "--start", start, "--every-cycle", every], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_the_module_prints_every_figure(tmp_path):
    result = run(tmp_path, core_plot(pulses=20), start="0", every="0.25e-6")
    assert result.returncode == 0, result.stderr
    assert "q_back_md_pc = 1.5\n" in result.stdout and "pulses = 4\n" in result.stdout
    assert "capacity_ua = 60\n" in result.stdout
    assert result.stdout.count(" = ") == 19


def without_well(plot):
    return {name: wave for name, wave in plot.items() if name != "well_current"}


def without_threshold(plot):
    return {name: wave for name, wave in plot.items() if name != "threshold"}


def with_nan(plot):
    plot["g2"][40] = np.nan
    return plot


@pytest.mark.parametrize("change, start, cut", [(without_well, "0", 0), (without_threshold, "0", 0), (None, "0", 8), (None, "200e-9", 0),
                                                (with_nan, "0", 0)])
def test_the_module_fails_with_no_figure(tmp_path, change, start, cut):
    plot = core_plot()
    result = run(tmp_path, change(plot) if change else plot, start, cut)
    assert result.returncode == 1
    assert " = " not in result.stdout
