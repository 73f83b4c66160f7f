import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawwrite
from measure import capacity, waveform

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
PERIOD = 50 * NS


def pulses(height=1e-3, width=5 * NS, cycles=30, tail=20 * NS):
    """One current pulse a period, 5 ns wide: the mean over whole periods is height x 5 / 50."""
    corners = []
    for index in range(cycles):
        begin = index * PERIOD + 10 * NS
        corners += [(begin, 0.0), (begin + 0.01 * NS, height), (begin + width, height), (begin + width + 0.01 * NS, 0.0)]
    end = cycles * PERIOD + tail
    time = np.unique(np.concatenate([np.arange(0, end, 0.5 * NS), [end], [moment for moment, _ in corners]]))
    return time, np.interp(time, *zip(*corners))


def run(tmp_path, vectors, start="500e-9", cut=0, raw="capacity.raw"):
    rawwrite.write(tmp_path / raw, vectors, cut=cut)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, "-m", "measure.capacity", "--start", start], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# FIGURE

def test_known_pulses_give_their_mean():
    time, current = pulses()
    assert capacity.capacity(time, current, 500 * NS, PERIOD) == pytest.approx(100e-6, rel=1e-3)


def test_a_part_period_at_the_end_is_left_out():
    # The tail holds the start of one more pulse, which a mean to the end would count.
    time, current = pulses(tail=12 * NS)
    assert capacity.capacity(time, current, 500 * NS, PERIOD) == pytest.approx(100e-6, rel=1e-3)


def test_current_drawn_from_the_source_stays_negative():
    time, current = pulses(height=-1e-3)
    assert capacity.capacity(time, current, 500 * NS, PERIOD) == pytest.approx(-100e-6, rel=1e-3)


def test_a_record_shorter_than_a_period_fails():
    time, current = pulses(cycles=10)
    with pytest.raises(waveform.MeasureError):
        capacity.capacity(time, current, 500 * NS, PERIOD)


# MODULE

def test_the_module_prints_the_capacity_in_microamperes(tmp_path):
    time, current = pulses()
    result = run(tmp_path, {"time": time, "i(delivered)": current})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "capacity_ua = 100"


def test_the_module_prints_a_wrong_sign_as_negative(tmp_path):
    time, current = pulses(height=-0.5e-3)
    result = run(tmp_path, {"time": time, "i(delivered)": current})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "capacity_ua = -50"


@pytest.mark.parametrize("vectors, cut, raw", [("other", 0, "capacity.raw"), ("right", 16, "capacity.raw"),
                                               ("right", 0, "elsewhere.raw"), ("nan", 0, "capacity.raw")])
def test_the_module_fails_with_no_figure(tmp_path, vectors, cut, raw):
    time, current = pulses()
    if vectors == "nan":
        current[100] = np.nan
    name = "v(vout)" if vectors == "other" else "i(delivered)"
    result = run(tmp_path, {"time": time, name: current}, cut=cut, raw=raw)
    assert result.returncode == 1
    assert " = " not in result.stdout
