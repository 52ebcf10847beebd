"""Plumbing shared by the post scripts: file defaults, loading with checks, printing, failing.

A post script prints one figure a line, `name = number`, and nothing else on stdout. Every figure
is computed before the first is printed, so a run that cannot be measured prints nothing: the
reason goes to stderr and the exit status is 1.
"""

from __future__ import annotations

import argparse
import os
import sys
import traceback

import numpy as np

from .deck import DeckError, deck_tstop, spice_number
from .rawfile import RawFileError, read_raw

__all__ = ["MeasureError", "run_file", "add_common", "tstop_of", "load_transient",
           "format_figure", "emit", "guarded"]

# A run must reach the deck's tstop to within a part in 1e6.
TSTOP_TOLERANCE = 1e-6


class MeasureError(Exception):
    """The run cannot be measured: the post script exits non-zero and prints nothing."""


def run_file(option_value, default_name: str) -> str:
    """An explicit path, else default_name in $SIGNOFF_DIR."""
    if option_value:
        return option_value
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"SIGNOFF_DIR is not set: give the path of {default_name}")
    return os.path.join(folder, default_name)


def add_common(parser: argparse.ArgumentParser):
    parser.add_argument("--deck", help="bench deck (default $SIGNOFF_DIR/run.sp), read for tstop")
    parser.add_argument("--tstop", help="transient stop time, e.g. 132n, instead of the deck's")


def tstop_of(args) -> float:
    if args.tstop:
        try:
            return spice_number(args.tstop)
        except DeckError as err:
            raise MeasureError(f"--tstop: {err}") from None
    try:
        return deck_tstop(run_file(args.deck, "run.sp"))
    except DeckError as err:
        raise MeasureError(str(err)) from None


def load_transient(path: str, vectors, tstop: float) -> dict:
    """The last transient plot of a raw file, checked: every vector present, run reaches tstop.

    Returns {name as asked: float array}. Raises MeasureError on any fault."""
    try:
        plots = read_raw(path)
    except RawFileError as err:
        raise MeasureError(f"{path}: {err}") from None
    tran = [p for p in plots if p.names and p.names[0].lower() == "time"]
    if not tran:
        raise MeasureError(f"{path}: no transient plot")
    plot = tran[-1]
    missing = [v for v in vectors if v not in plot.data]
    if missing:
        raise MeasureError(f"{path}: missing vector(s) {', '.join(missing)}")
    out = {v: np.asarray(plot.data[v].real, dtype=float) for v in vectors}
    t = out["time"]
    if t.size < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if t[-1] < tstop * (1.0 - TSTOP_TOLERANCE):
        raise MeasureError(f"{path}: run ends at {t[-1]:.9g} s, short of tstop {tstop:.9g} s")
    return out


def format_figure(name: str, value, decimals: int) -> str:
    if isinstance(value, (int, np.integer)) and decimals == 0:
        return f"{name} = {int(value)}"
    text = f"{float(value):.{decimals}f}"
    if text.startswith("-") and float(text) == 0.0:
        text = text[1:]
    return f"{name} = {text}"


def emit(figures):
    """figures: list of (name, value, decimals). Printed in order, all at once."""
    lines = [format_figure(n, v, d) for n, v, d in figures]
    sys.stdout.write("".join(line + "\n" for line in lines))
    sys.stdout.flush()


def guarded(name: str, body, argv) -> int:
    """Run body(argv) -> list of figures; print them, or on any failure print nothing and
    return 1 with the reason on stderr."""
    try:
        figures = body(argv)
    except MeasureError as err:
        sys.stderr.write(f"measure {name}: FAIL: {err}\n")
        return 1
    except Exception:  # a bug must not pass as a measurement either
        sys.stderr.write(f"measure {name}: FAIL: internal error\n")
        traceback.print_exc(file=sys.stderr)
        return 1
    emit(figures)
    return 0
