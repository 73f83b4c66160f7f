import importlib.util
from pathlib import Path

import numpy as np
import pytest

import rawwrite
from measure import rawfile

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
sheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sheet)

LOG = """regulate typ iload=4e-05: vout_mean=2.4993, ripple_pp=0.0331, efficiency_pct=52.1, isupply_ua=160.2, burst_max=1, limit_cycles=7, window_us=5.9
row ripple, met on the schematic: 0.0331 V (at most 0.06) at typ iload=4e-05
Not a sign-off. Schematic of phase_driver and 14 more; runs in build/datasheet/x/spec
"""


# SUMMARY LINES
def test_summary_figures_known_line():
    figures = sheet.summary_figures(LOG, "regulate")
    assert figures["efficiency_pct"] == 52.1
    assert figures["isupply_ua"] == 160.2
    assert figures["vout_mean"] == 2.4993


def test_summary_figures_failed_run_raises():
    text = "regulate typ iload=0.0: ngspice stopped: timestep too small; see run.log\n"
    with pytest.raises(sheet.DatasheetError):
        sheet.summary_figures(text, "regulate")


def test_summary_figures_none_raises():
    with pytest.raises(sheet.DatasheetError):
        sheet.summary_figures("regulate typ: vout_mean=none, ripple_pp=0.03\n", "regulate")


def test_summary_figures_garbled_word_raises():
    with pytest.raises(sheet.DatasheetError):
        sheet.summary_figures("regulate typ: vout_mean=2.5 ripple_pp=0.03\n", "regulate")


def test_summary_figures_missing_line_raises():
    with pytest.raises(sheet.DatasheetError):
        sheet.summary_figures("Not a sign-off.\n", "regulate")
    with pytest.raises(sheet.DatasheetError):
        sheet.summary_figures(LOG, "startup")


def test_need_missing_figure_raises():
    with pytest.raises(sheet.DatasheetError):
        sheet.need({"vout_mean": 2.5}, ("vout_mean", "efficiency_pct"), "run")


# SPREAD OVER CORNERS
def test_spread_picks_least_and_greatest_in_both_orders():
    assert sheet.spread({"typ": 2.0, "slow_cold": 1.0, "fast_hot": 3.0}) == (1.0, 2.0, 3.0)
    assert sheet.spread({"typ": 2.0, "slow_cold": 3.0, "fast_hot": 1.0}) == (1.0, 2.0, 3.0)


def test_spread_missing_corner_raises():
    with pytest.raises(sheet.DatasheetError):
        sheet.spread({"typ": 2.0, "fast_hot": 3.0})


# LOAD STEP
def step_record(up=5e-6, down=10e-6, end=15e-6, dip=0.030, recover=1e-6, swap=False):
    """Load of 10 uA stepping to 40 uA and back, a 10 mV sawtooth ripple of 50 ns, and a dip after the rise."""
    time = np.linspace(0, end, 30001)
    low, high = 10e-6, 40e-6
    if swap:
        low, high = high, low
    load = np.where((time >= up) & (time < down), high, low)
    ripple = 0.010 * ((time / 50e-9) % 1.0) - 0.005
    sag = np.where((time >= up) & (time < up + recover), dip * (1 - (time - up) / recover), 0.0)
    vout = 2.50 + ripple - sag
    return {"time": time, "vout": vout, "i(vload)": load}


def plot_of(tmp_path, vectors):
    path = tmp_path / "load_step.raw"
    rawwrite.write(path, vectors)
    return rawfile.read(path)


def test_load_step_known_answer(tmp_path):
    figures = sheet.load_step(plot_of(tmp_path, step_record()))
    assert figures["edge_up_us"] == pytest.approx(5.0, abs=0.01)
    assert figures["edge_down_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["iload_low_ua"] == pytest.approx(10.0, rel=0.01)
    assert figures["iload_high_ua"] == pytest.approx(40.0, rel=0.01)
    assert figures["vout_least_high"] == pytest.approx(2.50 - 0.005 - 0.030, abs=0.001)
    # The sag last pushes a ripple trough out of the band (2 mV below it) at 2 mV deep, within one ripple period.
    assert figures["settle_up_us"] == pytest.approx(1 - 2 / 30, abs=0.05)
    assert figures["settle_down_us"] == 0.0
    assert figures["vout_mean_high"] == pytest.approx(2.50, abs=0.001)


def test_load_step_settling_scales_with_recovery(tmp_path):
    short = sheet.load_step(plot_of(tmp_path, step_record(recover=0.5e-6)))
    long = sheet.load_step(plot_of(tmp_path, step_record(recover=1.0e-6)))
    assert long["settle_up_us"] == pytest.approx(2 * short["settle_up_us"], rel=0.1)
    assert short["settle_up_us"] == pytest.approx(0.5 * (1 - 2 / 30), abs=0.05)


def test_load_step_swapped_edges_raise(tmp_path):
    with pytest.raises(sheet.DatasheetError):
        sheet.load_step(plot_of(tmp_path, step_record(swap=True)))


def test_load_step_without_step_raises(tmp_path):
    vectors = step_record()
    vectors["i(vload)"] = np.full_like(vectors["time"], 40e-6)
    with pytest.raises(sheet.DatasheetError):
        sheet.load_step(plot_of(tmp_path, vectors))


def test_load_step_missing_vector_raises(tmp_path):
    vectors = step_record()
    del vectors["i(vload)"]
    with pytest.raises(rawfile.RawError):
        sheet.load_step(plot_of(tmp_path, vectors))


def test_load_step_cut_record_raises(tmp_path):
    path = tmp_path / "cut.raw"
    rawwrite.write(path, step_record(), cut=100)
    with pytest.raises(rawfile.RawError):
        sheet.load_step(rawfile.read(path))


# CALIBRATION
def calibration_record(cal_rise=0.35e-6, cal_fall=1.62e-6):
    time = np.linspace(0, 4e-6, 4001)
    enable = np.clip((time - 0.2e-6) / 1e-9, 0, 1) * 1.2
    cal = np.where((time >= cal_rise) & (time < cal_fall), 1.2, 0.0)
    return {"time": time, "en": enable, "xdut.cal": cal}


def test_calibration_known_answer(tmp_path):
    figures = sheet.calibration(plot_of(tmp_path, calibration_record()))
    assert figures["en_rise_us"] == pytest.approx(0.2005, abs=0.002)
    assert figures["cal_rise_us"] == pytest.approx(0.35, abs=0.002)
    assert figures["cal_fall_us"] == pytest.approx(1.62, abs=0.002)
    assert figures["calibration_us"] == pytest.approx(1.42, abs=0.003)


def test_calibration_cal_never_falling_raises(tmp_path):
    with pytest.raises(sheet.DatasheetError):
        sheet.calibration(plot_of(tmp_path, calibration_record(cal_fall=5e-6)))


def test_calibration_inverted_cal_raises(tmp_path):
    vectors = calibration_record()
    vectors["xdut.cal"] = 1.2 - vectors["xdut.cal"]
    with pytest.raises(sheet.DatasheetError):
        sheet.calibration(plot_of(tmp_path, vectors))


def test_calibration_missing_cal_raises(tmp_path):
    vectors = calibration_record()
    del vectors["xdut.cal"]
    with pytest.raises(rawfile.RawError):
        sheet.calibration(plot_of(tmp_path, vectors))


# RUN RECORDS
def test_wall_times_read_and_garbled(tmp_path):
    (tmp_path / "runs.csv").write_text("run,corner,wall_s,exit,command\nregulate_typ_0,typ,1200,0,signoff sim x\n")
    assert sheet.wall_times(tmp_path)["regulate_typ_0"] == ("typ", 1200, 0, "signoff sim x")
    (tmp_path / "runs.csv").write_text("run,corner,wall_s,exit,command\nregulate_typ_0,typ,soon,0,x\n")
    with pytest.raises(sheet.DatasheetError):
        sheet.wall_times(tmp_path)


def test_missing_run_log_raises(tmp_path):
    with pytest.raises(sheet.DatasheetError):
        sheet.run_log(tmp_path, "regulate_typ_0")
