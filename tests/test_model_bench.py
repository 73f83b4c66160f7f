import numpy as np
import pytest

from model import bench, sense_run
from model.pump import ModelError
from measure import waveform


# OUTPUT ERRORS

def test_errors_add_threshold_loop_offset_and_residual():
    table = bench.output_errors(2.506, [0.004, -0.007], [0.0, 0.010, -0.003])
    assert table.shape == (2, 3)
    assert table[0] == pytest.approx([0.010, 0.020, 0.007])
    assert table[1] == pytest.approx([-0.001, 0.009, -0.004])


def test_errors_keep_the_sign_of_a_low_threshold():
    table = bench.output_errors(2.40, [0.0], [0.001])
    assert table[0, 0] == pytest.approx(-0.099)


@pytest.mark.parametrize("offsets, residuals", [([], [0.0]), ([0.0], []), ([0.0], [np.nan]), ([[0.0]], [0.0])])
def test_errors_refuse_empty_or_garbled_input(offsets, residuals):
    with pytest.raises(ModelError):
        bench.output_errors(2.5, offsets, residuals)


# WORST

@pytest.mark.parametrize("values, expected", [([0.010, -0.030], -0.030), ([-0.030, 0.010], -0.030),
                                              ([0.030, -0.010], 0.030), ([-0.010, 0.030], 0.030)])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    assert bench.worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.01, np.inf], [np.nan]])
def test_worst_refuses_nothing_or_non_finite(values):
    with pytest.raises(ModelError):
        bench.worst(values)


# DIVIDER CENTRE

def test_tap_level_reads_the_operating_point():
    log = "Circuit: divider ratio\n\nv(tap) = 8.000000e-01\n"
    assert sense_run.tap_level(log) == pytest.approx(0.8)
    assert sense_run.REFERENCE * sense_run.RATIO_VOUT / sense_run.tap_level(log) == pytest.approx(2.5)


def test_a_tap_one_unit_high_moves_the_centre_down():
    log = f"v(tap) = {2.5 * 8 / 24:.6e}\n"
    assert sense_run.REFERENCE * sense_run.RATIO_VOUT / sense_run.tap_level(log) == pytest.approx(2.4, abs=1e-5)


@pytest.mark.parametrize("log", ["", "v(tap) = nan-ish\n", "v(tap) = 8e-01\nv(tap) = 8e-01\n", "v(tap) = 3.1\n",
                                 "v(tap) = -0.1\n"])
def test_tap_level_refuses_a_missing_or_garbled_log(log):
    with pytest.raises(waveform.MeasureError):
        sense_run.tap_level(log)


def test_ramps_sit_about_the_centre():
    assert sense_run.around(2.4, sense_run.ZERO_LEVELS) == (2.34, 2.46)
    assert sense_run.around(2.5, sense_run.DOWN_LEVELS) == (2.28, 2.46)
