"""Counts that an Icarus bench prints for each view of trim_sar (RTL, gates), and the worse of the views."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")
RULES = {"sum": sum, "least": min}


class LogicError(Exception):
    pass


def read(path, names):
    """The named counts in one view's log, each printed exactly once as a whole number."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2].strip()
        if name in found:
            raise LogicError(f"{path} prints {name} twice")
        if not re.fullmatch(r"\d+", text):
            raise LogicError(f"{path} gives {name} as {text!r}, not a count")
        found[name] = int(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{path} prints no {', '.join(missing)}")
    return found


def combine(views, rules):
    """Each view's counts under VIEW_NAME, then each count over the views by its rule (sum or least)."""
    if not views:
        raise LogicError("no view to combine")
    figures = {}
    for view, counts in views.items():
        for name in rules:
            figures[f"{view}_{name}"] = counts[name]
    for name, rule in rules.items():
        figures[name] = RULES[rule](counts[name] for counts in views.values())
    return figures


def parse_views(texts):
    views = {}
    for text in texts:
        view, _, path = text.partition("=")
        if not view.isidentifier() or not path:
            raise LogicError(f"a view is given as NAME=LOG, not {text!r}")
        if view in views:
            raise LogicError(f"view {view} is given twice")
        views[view] = path
    return views


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("views", nargs="+", help="NAME=LOG for each view")
    parser.add_argument("--sum", action="append", default=[], help="a count added over the views")
    parser.add_argument("--least", action="append", default=[], help="a count whose least view stands")
    args = parser.parse_args()
    rules = {name: "sum" for name in args.sum}
    rules.update({name: "least" for name in args.least})
    if not rules or len(rules) != len(args.sum) + len(args.least):
        parser.error("give each count once, with --sum or --least")

    try:
        paths = parse_views(args.views)
        counts = {view: read(path, list(rules)) for view, path in paths.items()}
        figures = combine(counts, rules)
    except LogicError as error:
        print(f"logic figures failed: {error}", file=sys.stderr)
        sys.exit(1)

    # FAIL lines and the like go to stderr, so that stdout holds only figures.
    for view, path in paths.items():
        for line in Path(path).read_text(errors="replace").splitlines():
            if line.strip() and not FIGURE.match(line.strip()):
                print(f"{view}: {line}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
