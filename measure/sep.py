"""`python3 -m measure sep`: the separation bench's post script (benches/sep.sp).

Stage i's inputs are its request a = q(i-1) and its acknowledge b = qb(i+1). For one firing of
stage i, from the crossings of VRING/2 (sample by sample, linear interpolation, measure/crossings):

    t_a, t_b  the last crossing of a and of b, in the token's direction, before the firing
    F         the stage's differential crossing (q - qb = 0) in the token's direction
    S = t_a - t_b              (acknowledge first: S > 0, as in the locked ring)
    D = F - max(t_a, t_b)      (from the later input)

A firing counts only if neither input, nor the differential output of the neighbour that drives it,
crosses back between its asserting crossing and F: an input withdrawn before the stage fires is no
longer a C-element's input (the neighbour let go of the state it was holding).

The bench (sep_sweep.raw, one plot a run) gives the rising token from q(i-1) = qm1 rising,
qb(i+1) = qbp1 rising and q0 - qb0 rising. The falling token is the bench's mirror image (every q/qb
pair swapped), so the same plots give it from qbm1 falling, qp1 falling and the same firing.
In each plot the stage fires rising, falling, rising (the snapshot is 510 degrees before the
measured firing); the measured firing is the third crossing of q0 - qb0. A plot with another
pattern (a lost or extra token) is not a point of the curve.

Curve, per direction, from the valid points sorted by S:
    d_s0      D at S = 0, interpolated between the two points that bracket 0 (they must exist)
    hump      a local maximum at S >= 0: D[k] >= D[k-1], D[k] > D[k+1], the curve falls by at
              least HUMP_NOISE_PS after it and lies that much lower somewhere before it; its
              nadir is the lowest point before it; hump = the peak less the nadir, each refined by
              the parabola through the point and its neighbours. The highest hump counts.
              None: hump_found = 0, hump = 0, and the nadir is the lowest point at S >= 0.
    d_inf     D at the largest S at which the chain still holds (the curve's far end); flat_found
              says whether the curve is flat there (|slope| <= FLAT_SLOPE over the last points)
    charlie   d_s0 - d_inf
The row figures charlie_ps and hump_ps are the smaller of the two directions.

Cross-check: the ring's lock transient (sep_ring.raw) gives every stage's (S, D) for every firing
after RST's release whose two input crossings both come after the release. Pairs within a
direction's curve range are compared with the curve there (linear interpolation):
xcheck_rms_ps, xcheck_mean_ps (ring less bench), xcheck_max_ps, xcheck_n.

Checks: each raw file has the plots the deck writes (one ring run; one plot per value of the sweep's
foreach lists), every vector, and reaches the tstop of the `tran` that precedes its `write`;
otherwise nothing is printed and the exit status is 1.

Prints (ps unless named): charlie_ps, hump_ps, hump_found, then per direction (suffix _rise and
_fall): charlie, hump, hump_found, hump_s, nadir_s, nadir_d, d_s0, d_inf, s_min, s_max, flat_found,
tail_slope; dfall_rise_ps (mean D_fall - D_rise on common S); the cross-check; the locked ring's
ring_s_ps, ring_d_ps, ring_freq_ghz; sweep_points, sweep_valid; and the curve itself as
sep_rise_d_ps_sNNN, sep_fall_d_ps_sNNN on a 10 ps grid. Writes $SIGNOFF_DIR/sep_curve.csv
(kind, s_ps, d_ps; kind = rise, fall, ring_rise, ring_fall).
"""

from __future__ import annotations

import argparse
import csv
import os
import sys

import numpy as np

from . import cli
from .cli import MeasureError
from .crossings import crossings
from .deck import DeckError, control_words, spice_number
from .rawfile import RawFileError, read_raw

PS = 1e-12
RING_RAW = "sep_ring.raw"
SWEEP_RAW = "sep_sweep.raw"
CURVE_CSV = "sep_curve.csv"
RING_NODES = [f"xcore.n{k}" for k in range(10)]
RING_VECTORS = ["time"] + [f"v({n})" for n in RING_NODES] + ["v(vrr)", "v(rst)"]
SWEEP_VECTORS = ["time", "v(qm1)", "v(qbm1)", "v(q0)", "v(qb0)", "v(qp1)", "v(qbp1)", "v(vr)"]
# per token direction: request node and its complement, acknowledge node and its complement, the
# direction in which they assert; q0 - qb0 always rises (the falling token is the mirror image)
DIRECTIONS = {"rise": ("qm1", "qbm1", "qbp1", "qp1", "rise"),
              "fall": ("qbm1", "qm1", "qp1", "qbp1", "fall")}
FIRE_PATTERN = ["rise", "fall", "rise"]   # stage i's crossings in a sweep plot; the last is measured
HUMP_NOISE_PS = 0.02      # a local maximum must be followed by a fall at least this large
FLAT_SLOPE = 0.02         # ps of D per ps of S: the curve's far end counts as flat below this
GRID_PS = 10.0            # the printed curve's grid
TSTOP_TOLERANCE = cli.TSTOP_TOLERANCE


# ------------------------------------------------------------------------------------------------
# The deck: which transient wrote which raw file, and how many plots

def deck_writes(path: str) -> dict:
    """{raw file: (tstop of the tran before each write, number of plots)} from the .control block.

    A `write` inside `foreach` loops writes once per value of each loop around it."""
    try:
        control = control_words(path)
    except DeckError as err:
        raise MeasureError(str(err)) from None
    out = {}
    tstop = None
    loops = []
    for words in control:
        head = words[0].lower()
        if head == "foreach":
            loops.append(max(len(words) - 2, 0))
        elif head in ("while", "repeat", "dowhile"):
            raise MeasureError(f"{path}: a {head} loop: the plot count cannot be read from the deck")
        elif head == "end":
            if not loops:
                raise MeasureError(f"{path}: 'end' without a loop in the control block")
            loops.pop()
        elif head == "tran":
            if len(words) < 3:
                raise MeasureError(f"{path}: tran without TSTOP: {' '.join(words)!r}")
            try:
                tstop = spice_number(words[2])
            except DeckError as err:
                raise MeasureError(f"{path}: {err}") from None
        elif head == "write" and len(words) >= 2:
            name = os.path.basename(words[1])
            if tstop is None:
                raise MeasureError(f"{path}: {name} is written before any tran")
            count = int(np.prod(loops)) if loops else 1
            if name in out:
                old_tstop, old_count = out[name]
                if abs(old_tstop - tstop) > TSTOP_TOLERANCE * tstop:
                    raise MeasureError(f"{path}: {name} is written by transients of different "
                                       "lengths")
                count += old_count
            out[name] = (tstop, count)
    return out


def load_plots(path: str, vectors, tstop: float, count: int) -> list:
    """All plots of a raw file, checked: the count, every vector, each run reaching tstop."""
    try:
        plots = read_raw(path)
    except RawFileError as err:
        raise MeasureError(f"{path}: {err}") from None
    if len(plots) != count:
        raise MeasureError(f"{path}: {len(plots)} plots, the deck writes {count}")
    out = []
    for j, plot in enumerate(plots):
        if not plot.names or plot.names[0].lower() != "time":
            raise MeasureError(f"{path}: plot {j} is not a transient")
        missing = [v for v in vectors if v not in plot.data]
        if missing:
            raise MeasureError(f"{path}: plot {j} lacks {', '.join(missing)}")
        w = {v: np.asarray(plot.data[v].real, dtype=float) for v in vectors}
        t = w["time"]
        if t.size < 2 or t[-1] < tstop * (1.0 - TSTOP_TOLERANCE):
            raise MeasureError(f"{path}: plot {j} ends at {t[-1]:.9g} s, short of tstop "
                               f"{tstop:.9g} s")
        out.append(w)
    return out


# ------------------------------------------------------------------------------------------------
# One firing

def firing_point(t, a, a_c, b, b_c, half, in_dir: str, fire_time: float,
                 t_after: float = -np.inf):
    """(S, D) in s for the firing at fire_time, or None if it does not count.

    a, b: the request and acknowledge waveforms, a_c, b_c their complements (the other node of the
    same stage); in_dir: the direction in which a and b assert; half: VRING/2 (array). The input
    crossings must come after t_after, and the last crossing before the firing of each input, and
    of each neighbour's differential (a - a_c, b - b_c), must be its asserting one: a neighbour that
    fires back before stage i fires has withdrawn the input."""
    ta = crossings(t, a, half, in_dir)
    tb = crossings(t, b, half, in_dir)
    ta = ta[(ta < fire_time) & (ta > t_after)]
    tb = tb[(tb < fire_time) & (tb > t_after)]
    if not ta.size or not tb.size:
        return None
    t_a, t_b = float(ta[-1]), float(tb[-1])
    back = "fall" if in_dir == "rise" else "rise"
    for x, w, wc in ((t_a, a, a_c), (t_b, b, b_c)):
        xb = crossings(t, w, half, back)
        if np.any((xb > x) & (xb < fire_time)):
            return None
        diff = w - wc
        up = crossings(t, diff, 0.0, in_dir)
        down = crossings(t, diff, 0.0, back)
        up, down = up[up < fire_time], down[down < fire_time]
        if not up.size or (down.size and down[-1] > up[-1]):
            return None
    return t_a - t_b, fire_time - max(t_a, t_b)


def sweep_point(w: dict, direction: str):
    """(S, D) in ps of one sweep plot's measured firing, or None."""
    req, req_c, ack, ack_c, in_dir = DIRECTIONS[direction]
    t = w["time"]
    half = 0.5 * w["v(vr)"]
    diff = w["v(q0)"] - w["v(qb0)"]
    events = sorted([(x, "rise") for x in crossings(t, diff, 0.0, "rise")] +
                    [(x, "fall") for x in crossings(t, diff, 0.0, "fall")])
    if [e[1] for e in events] != FIRE_PATTERN:
        return None
    fire_time = events[-1][0]
    previous = events[-2][0]
    p = firing_point(t, w[f"v({req})"], w[f"v({req_c})"], w[f"v({ack})"], w[f"v({ack_c})"],
                     half, in_dir, fire_time, t_after=previous)
    if p is None:
        return None
    return p[0] / PS, p[1] / PS


# ------------------------------------------------------------------------------------------------
# The curve

def _parabola(x, y, j):
    """Vertex of the parabola through points j-1, j, j+1 (x, y); the point itself at an end, where
    the neighbours' spacings differ by more than 3 times, or when the vertex falls outside them."""
    if j <= 0 or j >= len(x) - 1:
        return float(x[j]), float(y[j])
    x0, x1, x2 = x[j - 1:j + 2]
    y0, y1, y2 = y[j - 1:j + 2]
    if max(x1 - x0, x2 - x1) > 3 * min(x1 - x0, x2 - x1):    # uneven: no safe parabola
        return float(x1), float(y1)
    den = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
    if a == 0:
        return float(x1), float(y1)
    xv = -b / (2 * a)
    if not (x0 <= xv <= x2):
        return float(x1), float(y1)
    c = y1 - a * x1 * x1 - b * x1
    return float(xv), float(a * xv * xv + b * xv + c)


def analyse_curve(s, d) -> dict:
    """Figures of one separation curve (S, D in ps, any order). Raises MeasureError when the curve
    does not reach S = 0 from both sides or has fewer than three points at S >= 0."""
    s = np.asarray(s, dtype=float)
    d = np.asarray(d, dtype=float)
    order = np.argsort(s)
    s, d = s[order], d[order]
    if s.size and np.any(np.diff(s) <= 0):
        keep = np.concatenate(([True], np.diff(s) > 0))
        s, d = s[keep], d[keep]
    if not (s.size and s[0] <= 0.0 <= s[-1]):
        raise MeasureError("the sweep does not bracket S = 0 "
                           f"(S from {s[0] if s.size else float('nan'):.1f} to "
                           f"{s[-1] if s.size else float('nan'):.1f} ps)")
    pos = s >= 0
    if np.count_nonzero(pos) < 3:
        raise MeasureError("fewer than three points at S >= 0")
    d_s0 = float(np.interp(0.0, s, d))
    sp, dp = s[pos], d[pos]
    # a hump: an interior local maximum that the curve falls from, after it, by HUMP_NOISE_PS; its
    # nadir is the lowest point before it. The highest such hump counts.
    hump_found, hump, hump_s = 0, 0.0, float("nan")
    j = int(np.argmin(dp))
    for k in range(1, len(sp) - 1):
        if not (dp[k] >= dp[k - 1] and dp[k] > dp[k + 1]
                and np.min(dp[k + 1:]) <= dp[k] - HUMP_NOISE_PS):
            continue
        jn = int(np.argmin(dp[:k]))
        if dp[k] - dp[jn] < HUMP_NOISE_PS:
            continue
        ns, nd = _parabola(sp, dp, jn)
        nd = min(nd, float(dp[jn]))
        hs, hd = _parabola(sp, dp, k)
        hd = max(hd, float(dp[k]))
        if hd - nd > hump:
            hump_found, hump, hump_s, j = 1, hd - nd, hs, jn
    nadir_s, nadir_d = _parabola(sp, dp, j)
    nadir_d = min(nadir_d, float(dp[j]))
    d_inf = float(dp[-1])
    tail = np.polyfit(sp[-3:], dp[-3:], 1)[0] if sp.size >= 3 else float("nan")
    return {"charlie": d_s0 - d_inf, "hump": hump, "hump_found": hump_found,
            "hump_s": hump_s, "nadir_s": nadir_s, "nadir_d": nadir_d, "d_s0": d_s0,
            "d_inf": d_inf, "s_min": float(s[0]), "s_max": float(s[-1]),
            "flat_found": int(abs(tail) <= FLAT_SLOPE), "tail_slope": float(tail),
            "s": s, "d": d}


# ------------------------------------------------------------------------------------------------
# The ring's pairs

def ring_pairs(w: dict) -> dict:
    """{'rise': [(S, D) ps], 'fall': [...]} of every stage's firings after RST's release."""
    t = w["time"]
    rst = w["v(rst)"]
    high = float(np.max(rst))
    if not high > 0:
        raise MeasureError(f"{RING_RAW}: RST never high")
    rel = crossings(t, rst, 0.5 * high, "fall")
    if not rel.size or np.any(rst[t > rel[-1]] > 0.5 * high):
        raise MeasureError(f"{RING_RAW}: no release of RST")
    t_rel = float(rel[-1])
    half = 0.5 * w["v(vrr)"]
    n = [w[f"v({x})"] for x in RING_NODES]
    out = {"rise": [], "fall": []}
    fires_stage2 = None
    for i in range(5):
        diff = n[i] - n[5 + i]
        a, a_c = n[(i - 1) % 5], n[5 + (i - 1) % 5]          # q(i-1), qb(i-1)
        b, b_c = n[5 + (i + 1) % 5], n[(i + 1) % 5]          # qb(i+1), q(i+1)
        for direction in ("rise", "fall"):
            fires = crossings(t, diff, 0.0, direction)
            fires = fires[fires > t_rel]
            if i == 2 and direction == "rise":
                fires_stage2 = fires
            for f in fires:
                p = firing_point(t, a, a_c, b, b_c, half, direction, float(f), t_after=t_rel)
                if p is not None:
                    out[direction].append((p[0] / PS, p[1] / PS))
    if fires_stage2 is None or fires_stage2.size < 12:
        raise MeasureError(f"{RING_RAW}: the ring does not run after release")
    period = float(np.mean(np.diff(fires_stage2[-11:])))
    if t[-1] - fires_stage2[-1] > 2 * period:
        raise MeasureError(f"{RING_RAW}: the ring stopped before the end of the run")
    out["freq_ghz"] = 1e-9 / period
    return out


# ------------------------------------------------------------------------------------------------

def _body(argv):
    p = argparse.ArgumentParser(prog="python3 -m measure sep",
                                description="separation bench: Charlie effect, hump, cross-check")
    p.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    p.add_argument("--deck", help="bench deck (default run.sp in the run folder)")
    args = p.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --dir given")
    deck = args.deck or os.path.join(folder, "run.sp")
    writes = deck_writes(deck)
    for name in (RING_RAW, SWEEP_RAW):
        if name not in writes:
            raise MeasureError(f"{deck}: the deck does not write {name}")
    ring_w = load_plots(os.path.join(folder, RING_RAW), RING_VECTORS, *writes[RING_RAW])
    if len(ring_w) != 1:
        raise MeasureError(f"{RING_RAW}: {len(ring_w)} plots, one ring run expected")
    sweep_w = load_plots(os.path.join(folder, SWEEP_RAW), SWEEP_VECTORS, *writes[SWEEP_RAW])

    curves, points = {}, {}
    for direction in DIRECTIONS:
        pts = [sweep_point(w, direction) for w in sweep_w]
        pts = [x for x in pts if x is not None]
        points[direction] = pts
        if not pts:
            raise MeasureError(f"no valid {direction} point in {SWEEP_RAW}")
        curves[direction] = analyse_curve([x[0] for x in pts], [x[1] for x in pts])
    n_valid = len(points["rise"])

    ring = ring_pairs(ring_w[0])
    resid = []
    for direction, c in curves.items():
        for s_r, d_r in ring[direction]:
            if c["s_min"] <= s_r <= c["s_max"]:
                resid.append(d_r - float(np.interp(s_r, c["s"], c["d"])))
    if not resid:
        raise MeasureError("no ring pair falls within the bench curve's range")
    resid = np.array(resid)
    locked = np.array(ring["rise"][-20:])

    # falling less rising on the common S range
    r, f = curves["rise"], curves["fall"]
    lo, hi = max(r["s_min"], f["s_min"]), min(r["s_max"], f["s_max"])
    grid = np.linspace(lo, hi, 50)
    dfall = float(np.mean(np.interp(grid, f["s"], f["d"]) - np.interp(grid, r["s"], r["d"])))

    figures = [("charlie_ps", min(r["charlie"], f["charlie"]), 3),
               ("hump_ps", min(r["hump"], f["hump"]), 3),
               ("hump_found", int(r["hump_found"] and f["hump_found"]), 0)]
    for direction, c in curves.items():
        sfx = "_" + direction
        figures += [(f"charlie{sfx}_ps", c["charlie"], 3),
                    (f"hump{sfx}_ps", c["hump"], 3),
                    (f"hump_found{sfx}", c["hump_found"], 0)]
        if c["hump_found"]:
            figures.append((f"hump_s{sfx}_ps", c["hump_s"], 1))
        figures += [(f"nadir_s{sfx}_ps", c["nadir_s"], 1),
                    (f"nadir_d{sfx}_ps", c["nadir_d"], 3),
                    (f"d_s0{sfx}_ps", c["d_s0"], 3),
                    (f"d_inf{sfx}_ps", c["d_inf"], 3),
                    (f"s_min{sfx}_ps", c["s_min"], 1),
                    (f"s_max{sfx}_ps", c["s_max"], 1),
                    (f"flat_found{sfx}", c["flat_found"], 0),
                    (f"tail_slope{sfx}", c["tail_slope"], 4)]
    figures += [("dfall_rise_ps", dfall, 3),
                ("xcheck_rms_ps", float(np.sqrt(np.mean(resid ** 2))), 3),
                ("xcheck_mean_ps", float(np.mean(resid)), 3),
                ("xcheck_max_ps", float(np.max(np.abs(resid))), 3),
                ("xcheck_n", int(resid.size), 0),
                ("ring_s_ps", float(np.median(locked[:, 0])), 3),
                ("ring_d_ps", float(np.median(locked[:, 1])), 3),
                ("ring_freq_ghz", ring["freq_ghz"], 4),
                ("sweep_points", len(sweep_w), 0),
                ("sweep_valid", n_valid, 0)]
    for direction, c in curves.items():
        for g in np.arange(0.0, c["s_max"] + 1e-9, GRID_PS):
            figures.append((f"sep_{direction}_d_ps_s{int(round(g)):03d}",
                            float(np.interp(g, c["s"], c["d"])), 3))

    path = os.path.join(folder, CURVE_CSV)
    try:
        with open(path, "w", newline="") as fh:
            wr = csv.writer(fh)
            wr.writerow(["kind", "s_ps", "d_ps"])
            for direction, c in curves.items():
                for s_, d_ in zip(c["s"], c["d"]):
                    wr.writerow([direction, f"{s_:.4f}", f"{d_:.4f}"])
            for direction in ("rise", "fall"):
                for s_, d_ in ring[direction]:
                    wr.writerow([f"ring_{direction}", f"{s_:.4f}", f"{d_:.4f}"])
    except OSError as err:
        raise MeasureError(f"cannot write {path}: {err}") from None
    return figures


def main(argv=None) -> int:
    return cli.guarded("sep", _body, sys.argv[1:] if argv is None else argv)
