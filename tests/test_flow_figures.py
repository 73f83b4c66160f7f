import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
METRICS = "logs/ihp-sg13g2/trim_sar/base/5_2_route.json"


def work(folder, slow=("2.3464743e-08", "5.458009e-10"), fast=("2.4196890e-08", "8.116474e-11"), errors=0):
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        if setup is not None:
            (folder / f"slack_{corner}.log").write_text(f"parasitics: extracted\ncorner {corner} setup {setup} hold {hold}\n")
    metrics = folder / METRICS
    metrics.parent.mkdir(parents=True)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 39,
                                   "detailedroute__route__drc_errors": errors}))
    return folder


def run(folder):
    result = subprocess.run([sys.executable, "flow/figures.py", str(folder)], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout,
                                                                                re.MULTILINE)}


def test_known_slack_in_nanoseconds(tmp_path):
    code, found = run(work(tmp_path))
    assert code == 0
    assert found == {"setup_slack_ns": pytest.approx(23.4647), "hold_slack_ns": pytest.approx(0.0812),
                     "route_violations": 0}


@pytest.mark.parametrize("slow, fast", [(("1e-8", "3e-10"), ("2e-8", "-1e-10")), (("2e-8", "-1e-10"), ("1e-8", "3e-10"))])
def test_the_worse_corner_stands_for_setup_and_hold_in_either_order(tmp_path, slow, fast):
    code, found = run(work(tmp_path, slow=slow, fast=fast))
    assert code == 0
    assert found["setup_slack_ns"] == pytest.approx(10.0)
    assert found["hold_slack_ns"] == pytest.approx(-0.1)


def test_route_violations_are_counted(tmp_path):
    assert run(work(tmp_path, errors=3))[1]["route_violations"] == 3


@pytest.mark.parametrize("fast", [
    (None, None),              # no log
    ("2.4e-08", "1e+30"),      # OpenSTA's infinite slack: no hold path timed
    ("INF", "8e-11"),
    ("2.4e-08", "nan"),
    ("2.4e-08 ns", "8e-11"),
])
def test_a_missing_or_untimed_corner_fails(tmp_path, fast):
    code, found = run(work(tmp_path, fast=fast))
    assert code != 0
    assert not found


def test_a_log_of_the_wrong_corner_fails(tmp_path):
    work(tmp_path)
    (tmp_path / "slack_fast.log").write_text("corner slow setup 2.3e-08 hold 5.4e-10\n")
    assert run(tmp_path)[0] != 0


@pytest.mark.parametrize("text", ["{}", "not json", '{"detailedroute__route__drc_errors": "0"}', "[]"])
def test_missing_or_garbled_route_metrics_fail(tmp_path, text):
    work(tmp_path)
    (tmp_path / METRICS).write_text(text)
    code, found = run(tmp_path)
    assert code != 0
    assert not found
