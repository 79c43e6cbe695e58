#!/usr/bin/env python3
"""The integrate-line window of the flow's constraints against the window that the capture bench measures."""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

from spice_deck import BenchError, parse_figures  # noqa: E402

SDC = os.path.join(ROOT, "flow", "constraints.sdc")
SDC_WINDOW = re.compile(r"^\s*set\s+(integrate_(?:early|late)_ns)\s+(\S+)\s*$")


def sdc_window(text):
    """The earliest and latest change of an integrate line after clk8 that the constraints allow (ns)."""
    values = {}
    for line in text.splitlines():
        match = SDC_WINDOW.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} is set twice in the constraints")
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value!r} is not a number") from None
    for name in ("integrate_early_ns", "integrate_late_ns"):
        if name not in values:
            raise BenchError(f"the constraints set no {name}")
    if not values["integrate_early_ns"] < values["integrate_late_ns"]:
        raise BenchError("the constraints' integrate window closes before it opens")
    return values["integrate_early_ns"], values["integrate_late_ns"]


def excess(figures, early, late):
    """How far the measured capture window reaches beyond the constraints' window on each side (ns).

    Both are positive when the constraints are the tighter, so that a line that the flow times as
    met is captured on its designed LO edge.
    """
    for name in ("window_early_ns", "window_late_ns"):
        value = figures.get(name)
        if value is None:
            raise BenchError(f"the capture run printed no {name}")
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return {
        "window_early_excess_ns": early - figures["window_early_ns"],
        "window_late_excess_ns": figures["window_late_ns"] - late,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--sdc", default=SDC)
    args = parser.parse_args(argv)
    try:
        with open(os.path.join(args.dir, "run.log")) as handle:
            figures = parse_figures(handle.read())
        with open(args.sdc) as handle:
            early, late = sdc_window(handle.read())
        results = excess(figures, early, late)
    except (BenchError, OSError) as error:
        print(f"capture_window: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
