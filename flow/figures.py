"""Worst slack over the two corners, and the detailed router's violation count, as name = number."""

import json
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
setup, hold = [], []
for corner in ("slow", "fast"):
    text = (work / f"slack_{corner}.log").read_text()
    found = re.search(r"corner \w+ setup (\S+) hold (\S+)", text)
    if not found:
        sys.exit(f"no slack line in slack_{corner}.log")
    setup.append(float(found[1]) * 1e9)  # OpenSTA gives seconds here
    hold.append(float(found[2]) * 1e9)

metrics = work / "logs/ihp-sg13g2/trim_sar/base/5_2_route.json"
if not metrics.is_file():
    sys.exit(f"no {metrics}")
routed = json.loads(metrics.read_text())
count = routed.get("detailedroute__route__drc_errors")
if count is None:
    sys.exit("the route metrics hold no drc_errors count")
print(f"setup_slack_ns = {min(setup):.4f}")
print(f"hold_slack_ns = {min(hold):.4f}")
print(f"route_violations = {int(count)}")
