"""Threshold crossings and window means of sampled waveforms.

A waveform is the straight line between its samples, as ngspice's own interpolation and its
`meas` see it. The threshold may be a constant or a waveform on the same time points (half of
VRING, sample by sample); the difference d = v - threshold is then also a straight line between
samples, and a crossing is where that line passes zero:

    rising  between samples i and i+1 when d[i] < 0 <= d[i+1]
    falling between samples i and i+1 when d[i] > 0 >= d[i+1]
    t_x = t[i] + (t[i+1] - t[i]) * d[i] / (d[i] - d[i+1])

A sample that lands exactly on the threshold is counted once, on the side it was reached from.
"""

from __future__ import annotations

import numpy as np

__all__ = ["crossings", "rising_crossings", "falling_crossings", "window_mean", "first_at_or_above"]


def _difference(t, v, threshold):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    thr = np.asarray(threshold, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("t and v must be 1-D arrays of the same length")
    if thr.ndim not in (0, 1) or (thr.ndim == 1 and thr.shape != t.shape):
        raise ValueError("threshold must be a number or an array on the same time points")
    return t, v - thr


def crossings(t, v, threshold, direction: str) -> np.ndarray:
    """Times at which v crosses threshold in the given direction ('rise' or 'fall')."""
    t, d = _difference(t, v, threshold)
    if t.size < 2:
        return np.zeros(0)
    a, b = d[:-1], d[1:]
    if direction == "rise":
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    elif direction == "fall":
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    else:
        raise ValueError("direction is 'rise' or 'fall'")
    da, db = d[idx], d[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * da / (da - db)


def rising_crossings(t, v, threshold) -> np.ndarray:
    return crossings(t, v, threshold, "rise")


def falling_crossings(t, v, threshold) -> np.ndarray:
    return crossings(t, v, threshold, "fall")


def window_mean(t, y, t0: float, t1: float) -> float:
    """Time average of the piecewise-linear y over [t0, t1] (trapezoids, ends interpolated)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0:.6e}, {t1:.6e}] s is not inside the run "
                         f"[{t[0]:.6e}, {t[-1]:.6e}] s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    area = np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt))
    return float(area / (t1 - t0))


def first_at_or_above(t, v, level: float):
    """First time v reaches level (interpolated); t[0] if it starts there; None if never."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if v[0] >= level:
        return float(t[0])
    x = rising_crossings(t, v, level)
    return float(x[0]) if x.size else None
