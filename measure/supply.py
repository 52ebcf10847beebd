"""`python3 -m measure supply`: ring frequency at the two ends of the VDD range.

The deck runs the same circuit at VDD = vdd_min and vdd_max (alterparam) and writes supply_lo.raw
and supply_hi.raw, each holding time, v(ph0)..v(ph9), v(vring). In each, over the last 10 ns of
the run, every tap's rising crossings of VRING/2 give its mean period,

    T_k = (t_last - t_first) / (n_k - 1),

f = 1 / T_0 (PH0), and every other tap must agree: |T_k / T_0 - 1| <= 0.1 %, else the taps do
not run at one frequency and the script fails. The crossings must span the window to within two
periods at each end (a ring that stops inside the window fails too). The deck places the window:
it must start late enough after release for the rail to have recovered.

Prints freq_lo_ghz, freq_hi_ghz, dfreq_pct = |f_hi - f_lo| / f_lo x 100.
"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from . import cli
from .cli import MeasureError
from .crossings import rising_crossings
from .ring import TAP_VECTORS

WINDOW_S = 10e-9
PERIOD_AGREEMENT = 1e-3
SPAN_PERIODS = 2.0
VECTORS = ["time"] + TAP_VECTORS + ["v(vring)"]


def ring_frequency(t, taps, vring, window: float = WINDOW_S) -> float:
    """Frequency in Hz over the last `window` seconds, cross-checked over the ten taps."""
    t = np.asarray(t, dtype=float)
    t1 = float(t[-1])
    t0 = t1 - window
    if t0 < t[0]:
        raise MeasureError(f"run is shorter than the {window * 1e9:.0f} ns window")
    half = 0.5 * np.asarray(vring, dtype=float)
    periods = []
    for k, v in enumerate(taps):
        x = rising_crossings(t, v, half)
        x = x[x >= t0]
        if x.size < 3:
            raise MeasureError(f"PH{k} has {x.size} rising crossings in the last "
                               f"{window * 1e9:.0f} ns: the ring is not running")
        period = (x[-1] - x[0]) / (x.size - 1)
        if (x[0] - t0) > SPAN_PERIODS * period or (t1 - x[-1]) > SPAN_PERIODS * period:
            raise MeasureError(f"PH{k}'s crossings do not span the window: the ring stopped")
        periods.append(period)
    periods = np.array(periods)
    spread = np.abs(periods / periods[0] - 1.0)
    if np.max(spread) > PERIOD_AGREEMENT:
        k = int(np.argmax(spread))
        raise MeasureError(f"PH{k}'s period differs from PH0's by {spread[k] * 100:.3f} % "
                           f"(limit {PERIOD_AGREEMENT * 100:.1f} %): taps disagree")
    return 1.0 / periods[0]


def _body(argv):
    p = argparse.ArgumentParser(prog="python3 -m measure supply",
                                description="supply bench: frequency at vdd_min and vdd_max")
    p.add_argument("--raw-lo", help="raw file at vdd_min (default $SIGNOFF_DIR/supply_lo.raw)")
    p.add_argument("--raw-hi", help="raw file at vdd_max (default $SIGNOFF_DIR/supply_hi.raw)")
    cli.add_common(p)
    args = p.parse_args(argv)
    tstop = cli.tstop_of(args)
    freqs = []
    for opt, default in ((args.raw_lo, "supply_lo.raw"), (args.raw_hi, "supply_hi.raw")):
        path = cli.run_file(opt, default)
        w = cli.load_transient(path, VECTORS, tstop)
        try:
            freqs.append(ring_frequency(w["time"], [w[v] for v in TAP_VECTORS], w["v(vring)"]))
        except MeasureError as err:
            raise MeasureError(f"{path}: {err}") from None
    f_lo, f_hi = freqs
    return [("freq_lo_ghz", f_lo * 1e-9, 6),
            ("freq_hi_ghz", f_hi * 1e-9, 6),
            ("dfreq_pct", abs(f_hi - f_lo) / f_lo * 100.0, 4)]


def main(argv=None) -> int:
    return cli.guarded("supply", _body, sys.argv[1:] if argv is None else argv)

