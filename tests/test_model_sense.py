import os
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile, waveform
from model import noise, sense_decks, sense_run, trim
from model.sense import REFERENCE, Condition, Sense

HEADER = """* typ
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_bcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=trap reltol=1e-3
.temp -20
.param vdd=1.08
"""

# HEADERS

def test_mismatch_header_swaps_mos_res_and_cap_only_and_sets_the_seed():
    text = sense_decks.mismatch_header(HEADER, 7001)
    assert text.count("mos_ss_mismatch") == 2 and "res_wcs_mismatch" in text and "cap_bcs_mismatch" in text
    assert "hbt_wcs\n" in text and "dio_ss\n" in text
    assert ".option seed=7001 method=trap" in text and "seed=1 " not in text


def test_mismatch_header_without_sections_or_seed_fails():
    with pytest.raises(sense_decks.SimulationError):
        sense_decks.mismatch_header(HEADER.replace("seed=1 ", ""), 5)
    with pytest.raises(sense_decks.SimulationError):
        sense_decks.mismatch_header(HEADER.replace("res_wcs", "").replace("cap_bcs", ""), 5)


def test_condition_of_a_header_and_its_replacement():
    assert sense_decks.header_condition(HEADER) == (-20.0, 1.08)
    moved = sense_decks.at_condition(HEADER, 85, 1.32)
    assert sense_decks.header_condition(moved) == (85.0, 1.32)
    with pytest.raises(sense_decks.SimulationError):
        sense_decks.header_condition(HEADER.replace(".temp -20\n", ""))
    with pytest.raises(sense_decks.SimulationError):
        sense_decks.at_condition(HEADER + ".temp 27\n", 85, 1.32)


def test_other_extreme_is_the_far_end():
    assert sense_run.other_extreme(-20) == (85.0, 1.32)
    assert sense_run.other_extreme(27) == (85.0, 1.32)
    assert sense_run.other_extreme(85) == (-20.0, 1.08)

# DECKS

def test_code_bits_sign_and_magnitude():
    assert sense_decks.code_bits(5) == [0, 0, 0, 1, 0, 1]
    assert sense_decks.code_bits(-31) == [1, 1, 1, 1, 1, 1]
    assert sense_decks.code_bits(-16) == [1, 1, 0, 0, 0, 0]
    for code in (32, -32, 1.5):
        with pytest.raises(ValueError):
            sense_decks.code_bits(code)


def test_sense_deck_writes_each_copy_and_the_ramp():
    copies = [sense_decks.Copy("zero", 1.2, 0, (2.44, 2.56)), sense_decks.Copy("cal", 1.2, [-1, 0, 1], (2.44, 2.56), cal=True)]
    text = sense_decks.sense_deck(HEADER, Path("/cells.spice"), copies, sense_decks.Ramp(32))
    assert text.startswith("* model_sense\n* typ\n") and '.include "/cells.spice"' in text
    assert "xsense_zero vdd_zero 0 vout_zero vref_zero cal_zero cmpclk_zero" in text
    assert "vcal_cal cal_cal 0 1.2" in text and "vcal_zero cal_zero 0 0" in text
    assert ".param ramp_at=1.1e-07 ramp_stop=1.71e-06" in text
    assert "v(pump_cal)" in text.split("write model_sense.raw")[1]
    # The sign bit falls from the first code to the second in the precharge before the second comparison.
    assert "vt5_cal t5_cal 0 pwl(0 1.2 4.5e-08 1.2 4.51e-08 0" in text


def test_sense_deck_with_repeated_names_or_no_copy_fails():
    copy = sense_decks.Copy("zero", 1.2, 0, (2.44, 2.56))
    with pytest.raises(sense_decks.SimulationError):
        sense_decks.sense_deck(HEADER, Path("/cells.spice"), [copy, copy], sense_decks.Ramp(32))
    with pytest.raises(sense_decks.SimulationError):
        sense_decks.sense_deck(HEADER, Path("/cells.spice"), [], sense_decks.Ramp(32))
    with pytest.raises(ValueError):
        sense_decks.Copy("zero", 1.2, 0, (2.56, 2.44))


def test_check_log_fails_on_errors_and_exit_codes(tmp_path):
    sense_decks.check_log("No. of Data Rows : 12\n", 0, tmp_path)
    for log, code in (("Error: unknown subckt: xsense\n", 0), ("doAnalyses: TRAN:  Timestep too small\n", 0),
                      ("noise simulation(s) aborted\n", 0), ("Note: Transient op started\n", 0), ("", 1)):
        with pytest.raises(sense_decks.SimulationError):
            sense_decks.check_log(log, code, tmp_path)

def fake_ngspice(folder, monkeypatch, script):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")


def test_run_without_a_raw_file_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'ngspice-45 done'\n")
    log, _ = sense_decks.run(tmp_path / "quiet", "* deck\n.end\n")
    assert "done" in log
    with pytest.raises(rawfile.RawError):
        sense_decks.run(tmp_path / "run", "* deck\n.end\n", "model_sense.raw")


def test_run_with_a_cut_raw_file_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'Title: x\\nNo. Variables: 2\\nNo. Points: 10\\n"
                                        "Variables:\\n 0 time time\\n 1 v(a) voltage\\nBinary:\\n' > model_sense.raw\n")
    with pytest.raises(rawfile.RawError):
        sense_decks.run(tmp_path / "cut", "* deck\n.end\n", "model_sense.raw")


def test_run_with_an_ngspice_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt: sense'\n")
    with pytest.raises(sense_decks.SimulationError):
        sense_decks.run(tmp_path / "run", "* deck\n.end\n")

# READING

def plot_of(levels, pumps, supply=1.2, name="zero", tap_ratio=0.32):
    """A sampled run: a comparison every 50 ns from 10 ns, PUMP settling 5 ns after each, VOUT stepping to the
    next level 15 ns before each comparison."""
    count = len(levels)
    time = np.arange(0, (count + 1) * 50e-9, 0.5e-9)
    clock = np.where(((time - 10e-9) % 50e-9 < 25e-9) & (time >= 10e-9), supply, 0.0)
    index = np.clip(((time - 10e-9 - 5e-9) // 50e-9).astype(int), -1, count - 1)
    pump = np.where(index >= 0, np.asarray(pumps, float)[np.maximum(index, 0)] * supply, supply)
    compare = np.clip(((time + 15e-9) // 50e-9).astype(int), 0, count - 1)
    vout = np.asarray(levels, float)[compare]
    return {"time": time, f"cmpclk_{name}": clock, f"pump_{name}": pump, f"vout_{name}": vout,
            f"xsense_{name}.tap": tap_ratio * vout}


def test_decisions_and_threshold_known_answer():
    levels = 2.40 + 0.01 * np.arange(21)
    pumps = levels < 2.505
    found_levels, found = sense_decks.decisions(plot_of(levels, pumps), "zero", 1.2)
    np.testing.assert_array_equal(found, pumps[1:len(found) + 1])
    np.testing.assert_allclose(found_levels, levels[1:len(found) + 1])
    assert sense_decks.ramp_threshold(found_levels, found) == pytest.approx(2.505)
    assert sense_decks.tap_ratio(plot_of(levels, pumps), "zero") == pytest.approx(0.32)


def test_threshold_with_the_edge_swapped_or_no_turn_fails():
    levels = 2.40 + 0.01 * np.arange(21)
    for pumps in (levels > 2.505, np.ones(21, bool), np.zeros(21, bool), (levels < 2.505) | (levels > 2.55)):
        with pytest.raises(waveform.MeasureError):
            sense_decks.ramp_threshold(levels, pumps)
    with pytest.raises(waveform.MeasureError):
        sense_decks.ramp_threshold(levels[::-1], levels[::-1] < 2.505)
    # A flat start that dips by microvolts is still a rising ramp; a dip of a millivolt is not.
    flat = np.concatenate(([2.40, 2.40 - 2e-6], levels[1:]))
    assert sense_decks.ramp_threshold(flat, flat < 2.505) == pytest.approx(2.505)
    with pytest.raises(waveform.MeasureError):
        dipped = np.concatenate(([2.40, 2.40 - 1e-3], levels[1:]))
        sense_decks.ramp_threshold(dipped, dipped < 2.505)


def test_missing_or_garbled_vectors_fail():
    levels = 2.40 + 0.01 * np.arange(21)
    plot = plot_of(levels, levels < 2.505)
    del plot["pump_zero"]
    with pytest.raises(rawfile.RawError):
        sense_decks.decisions(plot, "zero", 1.2)
    plot = plot_of(levels, levels < 2.505)
    plot["pump_zero"] = np.full_like(plot["pump_zero"], 0.6)
    with pytest.raises(waveform.MeasureError):
        sense_decks.decisions(plot, "zero", 1.2)


def test_cal_code_and_the_code_trim_sar_keeps():
    for flip, kept in ((-3, -3), (0, 0), (1, 0), (4, 3)):
        decisions = [code >= flip for code in sense_run.CAL_CODES]
        assert sense_run.cal_code(decisions) == flip
        assert trim.search(lambda codes, vote: codes >= flip, 1)[0] == kept


def test_cal_decisions_that_do_not_turn_once_fail():
    codes = sense_run.CAL_CODES
    for decisions in ([code < 2 for code in codes], [True] * len(codes), [False] * len(codes),
                      [code in (0, 5) for code in codes], [True] * (len(codes) - 1)):
        with pytest.raises(waveform.MeasureError):
            sense_run.cal_code(decisions)

# NOISE

NOISE_LOG = """Circuit: * model_noise
divider_noise = 3.00046E-05
comparator_noise = 0.000226059
comparator_output_noise = 0.000259915
ngspice-45 done
"""


def test_noise_parse_known_answer():
    assert noise.parse(NOISE_LOG) == (pytest.approx(226.059e-6), pytest.approx(30.0046e-6))


def test_noise_parse_missing_garbled_or_repeated_fails():
    for log in (NOISE_LOG.replace("divider_noise = 3.00046E-05\n", ""),
                NOISE_LOG.replace("0.000226059", "nan"),
                NOISE_LOG.replace("0.000226059", "abc"),
                NOISE_LOG.replace("0.000226059", "-0.000226059"),
                NOISE_LOG.replace("0.000226059", ""),
                NOISE_LOG + "comparator_noise = 0.0002\n", ""):
        with pytest.raises(sense_decks.SimulationError):
            noise.parse(log)


def test_noise_run_that_prints_no_figures_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'divider_noise = 3.0e-05'\n")
    with pytest.raises(sense_decks.SimulationError):
        noise.measure(HEADER, Path("/cells.spice"), tmp_path / "noise")


def test_noise_deck_sets_both_bands():
    text = noise.deck(HEADER, Path("/cells.spice"))
    assert "noise v(tap) vout_source dec 20 1 1e+09" in text
    assert "noise v(op, on) vinp dec 20 1e+06 2.5e+08" in text

# SENSE

def sense(found_offsets=(1e-3, 2e-3, 3e-3, 6e-3), other_offsets=(2e-3, 4e-3, 6e-3, 12e-3),
          ratios=(0.318, 0.320, 0.322, 0.320)):
    def condition(offsets, temp):
        return Condition(temp=temp, vdd=1.2, ratio=0.32, offset_v=2e-3, cal_offset_v=1e-3, lsb_up_v=1e-3,
                         lsb_down_v=0.8e-3, code=-1, sample_offsets_v=offsets, sample_ratios=ratios)
    return Sense(found=condition(found_offsets, 27.0), other=condition(other_offsets, 85.0), threshold_v=2.5,
                 threshold_per_vdd=0.01, noise_comparator_v=300e-6, noise_tap_v=400e-6, sample_seeds=(1, 1, 2, 2))


def test_threshold_equation_known_answers():
    condition = sense().found
    assert condition.threshold(0.0, 0.0, 0) == pytest.approx(REFERENCE / 0.32)
    assert condition.threshold(0.0, 0.0, 10) == pytest.approx((REFERENCE + 10e-3) / 0.32)
    assert condition.threshold(0.0, 0.0, -10) == pytest.approx((REFERENCE - 8e-3) / 0.32)
    assert condition.threshold(1e-3, 0.01, 0) == pytest.approx((REFERENCE + 1e-3) / (0.32 * 1.01))
    assert condition.cal_shift_v == pytest.approx(-1e-3)


def test_sense_spreads_and_output_referred_figures():
    block = sense()
    assert block.offset_sigma_v == pytest.approx(np.std([1e-3, 2e-3, 3e-3, 6e-3], ddof=1) / 0.32)
    assert block.divider_sigma == pytest.approx(np.std([0.318, 0.320, 0.322, 0.320], ddof=1) / 0.32)
    assert block.lsb_v == (pytest.approx(1e-3 / 0.32), pytest.approx(0.8e-3 / 0.32))
    assert block.noise_rms_v == pytest.approx(500e-6 / 0.32)
    assert block.drift_gain == pytest.approx(2.0) and block.drift_sigma_v == pytest.approx(0.0, abs=1e-12)
    np.testing.assert_allclose(block.offset_samples_v, (np.array([1e-3, 2e-3, 3e-3, 6e-3]) - 2e-3) / 0.32)
    assert block.model_threshold_v == pytest.approx((REFERENCE + 2e-3 - 0.8e-3) / 0.32)


def test_sense_with_unequal_or_too_few_samples_fails():
    with pytest.raises(ValueError):
        sense(other_offsets=(1e-3, 2e-3, 3e-3))
    with pytest.raises(ValueError):
        sense(found_offsets=(1e-3, 2e-3), other_offsets=(1e-3, 2e-3), ratios=(0.32, 0.32))


def test_measure_rejects_a_supply_that_is_not_the_headers(tmp_path):
    with pytest.raises(sense_decks.SimulationError):
        sense_run.measure(HEADER, Path("/cells.spice"), tmp_path, 1.2)
