import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawwrite
from measure import reenable, waveform

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
US = 1e-6


def plot(en_edges=(0.2, 5.0, 8.0), dip=1.8, recover=2.0, cal_after=True):
    """VOUT at 2.5 V, falling linearly to dip from EN's fall to 1 us after its rise, back at 2.5 V recover us later."""
    time = np.linspace(0, 14 * US, 14001)
    en = np.zeros_like(time)
    level = 0.0
    for edge in en_edges:
        level = VDD - level
        en[time >= edge * US] = level
    fall, rise = 5.0 * US, 8.0 * US
    vout = np.interp(time, [0, fall, rise + US, rise + US + recover * US, 14 * US], [2.5, 2.5, dip, 2.5, 2.5])
    cal = np.where((time > rise) & (time < rise + US) & cal_after, VDD, 0.0)
    return {"time": time, "vout": vout, "en": en, "xdut.cal": cal}


def test_known_dip_and_recovery():
    values = reenable.figures(plot(), VDD)
    assert values["vout_dip"] == pytest.approx(1.8, abs=1e-3)
    assert values["vout_before"] == pytest.approx(2.5, abs=1e-6)
    # The running mean over 0.5 us enters the 2 % band (2.45 V) a little after VOUT passes it.
    assert 2.9 < values["recover_us"] < 3.2


@pytest.mark.parametrize("recover, low, high", [(1.0, 1.9, 2.3), (4.0, 4.8, 5.2)])
def test_the_recovery_follows_the_output(recover, low, high):
    assert low < reenable.figures(plot(recover=recover), VDD)["recover_us"] < high


@pytest.mark.parametrize("edges", [(0.2,), (0.2, 5.0), (0.2, 5.0, 8.0, 9.0)])
def test_a_wrong_enable_sequence_fails(edges):
    with pytest.raises(waveform.MeasureError):
        reenable.figures(plot(en_edges=edges), VDD)


def test_no_calibration_after_the_re_enable_fails():
    with pytest.raises(waveform.MeasureError):
        reenable.figures(plot(cal_after=False), VDD)


def test_the_module_prints_and_fails(tmp_path):
    data = plot()
    vectors = {name if name == "time" else f"v({name})": wave for name, wave in data.items()}
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    rawwrite.write(tmp_path / "reenable.raw", vectors)
    result = subprocess.run([sys.executable, "-m", "measure.reenable"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(" = ") == 4
    rawwrite.write(tmp_path / "reenable.raw", vectors, cut=8)
    result = subprocess.run([sys.executable, "-m", "measure.reenable"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1 and " = " not in result.stdout
