"""Worst slack over the two corners, and the detailed router's violation count, as name = number."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# OpenSTA gives seconds here, and 1e30 where no path is timed, so anything beyond a microsecond is no slack.
LONGEST_S = 1e-6


def slack(text, corner):
    found = re.findall(rf"^corner {corner} setup (\S+) hold (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} slack lines for corner {corner}, not one")
    values = []
    for kind, word in zip(("setup", "hold"), found[0]):
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{kind} slack at {corner} is {word!r}") from None
        if not math.isfinite(value) or abs(value) > LONGEST_S:
            raise ValueError(f"{kind} slack at {corner} is {word}, so no path was timed")
        values.append(value * 1e9)
    return values


def violations(path):
    if not path.is_file():
        raise ValueError(f"no {path}")
    try:
        count = json.loads(path.read_text()).get("detailedroute__route__drc_errors")
    except (json.JSONDecodeError, AttributeError):
        raise ValueError(f"{path} is not a metrics record") from None
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"the route metrics give drc_errors as {count!r}")
    return count


def main(work):
    setup, hold = [], []
    for corner in CORNERS:
        log = work / f"slack_{corner}.log"
        if not log.is_file():
            raise ValueError(f"no {log.name}")
        corner_setup, corner_hold = slack(log.read_text(), corner)
        setup.append(corner_setup)
        hold.append(corner_hold)
    count = violations(work / "logs/ihp-sg13g2/trim_sar/base/5_2_route.json")

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {count}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path, help="the flow's work folder")
    try:
        main(parser.parse_args().work)
    except ValueError as error:
        sys.exit(f"flow figures failed: {error}")
