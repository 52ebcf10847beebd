"""Lock, phase error and rail start-up of the ring: the post scripts of the lock and mc benches.

Crossings. PHk's rising crossings of VRING/2 (sample by sample, linear interpolation) after RST's
release. RST's release is its last falling crossing of VDD/2; RST must stay low after it.

Cycles. PH0's rising crossings c_0 < c_1 < ... after release delimit the cycles; cycle j is
[c_j, c_j+1), T_j = c_j+1 - c_j. Only complete cycles count.

Order. Cycle j is in order when every tap has exactly one rising crossing t_k in [c_j, c_j+1) and
t_0 < t_1 < ... < t_9 (the ten crossings once per period in cyclic order).

Phase. phi_k = 360 (t_k - t_0) / T_j, wrapped into 36k +- 180. x_k = phi_k - 36k is tap k's offset
from PH0, and u_k = x_k less the mean of x over the ten taps in the same cycle is its error. A shift
common to every tap, PH0's own error among them, drops out of u.

Phase error. Over the last 20 cycles of the run, each in order: e_k = mean of u_k over those cycles.
phase_err_tK_deg = e_K (signed); phase_err_max_deg = max |e_k|, the largest magnitude. Left out
when any of those 20 cycles is out of order. The last 20 cycles are used, never those just after
lock, because the ring still rings for a while after it enters the window.

Lock. final_k = mean of x_k over the last 10 cycles (all in order, else no lock). Cycle j is good
when it is in order, every |u_k| <= 12 deg (a third of the tap spacing) and every
|x_k - final_k| <= 2 deg. The lock cycle is the first from which every cycle to the end of the run
is good; lock_ns = c_lock - t_rst. No such cycle: locked = 0 and no lock_ns.
The window is judged on u and not on x because PH0 carries a random error of its own: on x, a ring
with PH0 at +4.9 deg and PH4 at -7.8 deg would put PH4 12.7 deg out. The settling rule compares
each tap with its own final phase and stays on x.

A ring that runs to the end. The tail after the last PH0 crossing must be no longer than two
periods; else the ring stopped (or never started): locked = 0, and the cycle figures (frequency,
phase, VRING, power) are left out since there are no last cycles to take them from.

Run length. A running ring must leave at least 40 complete cycles that start at or after
t_rst + 100 ns (the lock limit); if not, the run is too short to measure and the script fails.

Cycle figures, over the last 20 cycles [c_N-20, c_N]: freq_ghz = 20 / (c_N - c_N-20);
vring_v = time mean of VRING; power_mw = time mean of v(vdd) * (-i(vvdd)).

Rail settling (lock bench). The power-up run ramps the supplies with RST high to its end t_end.
V_final = VRING's time mean over [t_end - 100 ns, t_end]; VDD's final value likewise. From the time
VDD first reaches 90 % of its final value to VRING's last entry into V_final +- 1 % (0 when it is
inside the band all that time). Left out, with the reason on stderr, when the run holds less than
100 ns or VRING is outside the band at t_end. RST at or below VDD/2 at any time from VDD at 90 %
to t_end fails the run.

Files. The mc bench writes mc.raw. The lock bench writes lock_powerup.raw (the power-up run: time,
v(vring), v(vdd), v(rst)) and lock.raw (the lock run from the reset operating point, RST released:
time, the taps, v(vring), v(rst), v(vdd), i(vvdd)). Each raw file must reach the stop time of the
transient that the deck writes it from.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from . import cli
from .cli import MeasureError
from .crossings import falling_crossings, first_at_or_above, rising_crossings, window_mean
from .deck import DeckError, spice_number, write_tstops

N_TAPS = 10
SPACING_DEG = 360.0 / N_TAPS
LOCK_WINDOW_DEG = 12.0          # a third of the tap spacing, 3 sigma of the random limit
SETTLED_DEG = 2.0               # every tap within this of its final phase
FINAL_CYCLES = 10               # final phase: mean over the last 10 cycles
FIGURE_CYCLES = 20              # phase, frequency, VRING, power: the last 20 cycles
LOCK_LIMIT_S = 100e-9           # the specification's lock limit
MIN_CYCLES_AFTER_LIMIT = 40     # cycles the run must leave after t_rst + 100 ns
STOPPED_PERIODS = 2.0           # a tail longer than this many periods: the ring stopped
RAIL_FINAL_WINDOW_S = 100e-9    # VRING's final value: mean over the power-up's last 100 ns
RAIL_BAND = 0.01                # +-1 % of the final value
VDD_START_FRACTION = 0.9        # settling is timed from VDD at 90 % of its final value

TAP_VECTORS = [f"v(ph{k})" for k in range(N_TAPS)]
LOCK_VECTORS = ["time"] + TAP_VECTORS + ["v(vring)", "v(rst)", "v(vdd)"]
POWERUP_VECTORS = ["time", "v(vring)", "v(vdd)", "v(rst)"]
LOCK_RAW = "lock.raw"
POWERUP_RAW = "lock_powerup.raw"


@dataclass
class RingResult:
    t_release: float
    cycle_starts: np.ndarray                 # PH0 rising crossings after release
    ordered: np.ndarray                      # per complete cycle
    offset_deg: np.ndarray                   # x_k per complete cycle (NaN where out of order)
    error_deg: np.ndarray                    # u_k: x_k less the ten-tap mean of its cycle
    running: bool
    locked: bool = False
    lock_cycle: int | None = None
    lock_ns: float | None = None
    freq_ghz: float | None = None
    window: tuple | None = None              # (c_N-20, c_N) in s
    phase_err_deg: np.ndarray | None = None
    notes: list = field(default_factory=list)

    @property
    def phase_err_max_deg(self):
        return None if self.phase_err_deg is None else float(np.max(np.abs(self.phase_err_deg)))


def release_time(t, rst, vdd) -> float:
    """RST's last falling crossing of VDD/2; RST must stay low to the end of the run."""
    falls = falling_crossings(t, rst, 0.5 * vdd)
    if falls.size == 0:
        raise MeasureError("RST never falls through VDD/2: no reset release in the run")
    t_rel = float(falls[-1])
    rises = rising_crossings(t, rst, 0.5 * vdd)
    if rises.size and rises[-1] > t_rel:
        raise MeasureError("RST is high at the end of the run")
    return t_rel


def tap_crossings(t, taps, vring, t_from: float):
    half = 0.5 * np.asarray(vring, dtype=float)
    out = []
    for v in taps:
        x = rising_crossings(t, v, half)
        out.append(x[x >= t_from])
    return out


def cycle_offsets(c: np.ndarray, xs) -> tuple:
    """Order flag and raw offsets x_k = phi_k - 36k (deg) of each complete cycle [c_j, c_j+1)."""
    n = max(c.size - 1, 0)
    ordered = np.ones(n, dtype=bool)
    times = np.empty((n, N_TAPS))
    for k, x in enumerate(xs):
        lo = np.searchsorted(x, c[:-1], side="left")
        hi = np.searchsorted(x, c[1:], side="left")
        one = (hi - lo) == 1
        ordered &= one
        first = x[np.minimum(lo, x.size - 1)] if x.size else np.full(n, np.nan)
        times[:, k] = np.where(one, first, np.nan)
    times[:, 0] = c[:-1]
    ordered &= np.all(np.diff(times, axis=1) > 0, axis=1)
    period = np.diff(c)
    phi = 360.0 * (times - c[:-1, None]) / period[:, None]
    nominal = SPACING_DEG * np.arange(N_TAPS)
    x = phi - nominal
    x = x - 360.0 * np.round(x / 360.0)          # wrap near 36k
    x[~ordered] = np.nan
    return ordered, x


def analyse(t, taps, vring, rst, vdd) -> RingResult:
    t = np.asarray(t, dtype=float)
    t_rel = release_time(t, rst, vdd)
    xs = tap_crossings(t, taps, vring, t_rel)
    c = xs[0]
    t_end = float(t[-1])

    running = c.size >= 2
    if running:
        recent = np.diff(c)[-FIGURE_CYCLES:]
        running = (t_end - c[-1]) <= STOPPED_PERIODS * float(np.median(recent))
    ordered, x = cycle_offsets(c, xs)
    u = x - np.mean(x, axis=1, keepdims=True)
    res = RingResult(t_release=t_rel, cycle_starts=c, ordered=ordered, offset_deg=x,
                     error_deg=u, running=running)
    if not running:
        res.notes.append("the ring is not running at the end of the run: not locked, "
                         "no cycle figures")
        return res

    after = int(np.count_nonzero(c[:-1] >= t_rel + LOCK_LIMIT_S))
    if after < MIN_CYCLES_AFTER_LIMIT:
        raise MeasureError(f"run too short: {after} complete cycles after release + 100 ns, "
                           f"{MIN_CYCLES_AFTER_LIMIT} needed")

    n = ordered.size
    c_first, c_last = c[n - FIGURE_CYCLES], c[n]
    res.window = (float(c_first), float(c_last))
    res.freq_ghz = FIGURE_CYCLES / (c_last - c_first) * 1e-9

    last = slice(n - FIGURE_CYCLES, n)
    if np.all(ordered[last]):
        res.phase_err_deg = np.mean(u[last], axis=0)
    else:
        res.notes.append("a cycle among the last 20 is out of order: phase errors left out")

    tail = slice(n - FINAL_CYCLES, n)
    if np.all(ordered[tail]):
        final = np.mean(x[tail], axis=0)
        with np.errstate(invalid="ignore"):
            good = (ordered
                    & np.all(np.abs(u) <= LOCK_WINDOW_DEG, axis=1)
                    & np.all(np.abs(x - final) <= SETTLED_DEG, axis=1))
        if good[-1]:
            bad = np.nonzero(~good)[0]
            j0 = int(bad[-1] + 1) if bad.size else 0
            res.locked, res.lock_cycle = True, j0
            res.lock_ns = (c[j0] - t_rel) * 1e9
    return res


def rail_settle_ns(t, vdd, vring, t_end: float):
    """(settle time in ns, None) or (None, reason); t_end is the end of the hold (RST high)."""
    t = np.asarray(t, dtype=float)
    t0 = t_end - RAIL_FINAL_WINDOW_S
    if t0 < t[0]:
        return None, "the power-up holds less than 100 ns: no final value for VRING"
    v_final = window_mean(t, vring, t0, t_end)
    vdd_final = window_mean(t, vdd, t0, t_end)
    t_start = first_at_or_above(t, vdd, VDD_START_FRACTION * vdd_final)
    if t_start is None or t_start > t_end:
        return None, "VDD does not reach 90 % of its final value in the power-up"
    # d > 0 outside the band; settled from the last time d comes down through 0.
    inside = (t > t_start) & (t < t_end)
    tt = np.concatenate(([t_start], t[inside], [t_end]))
    vv = np.concatenate(([np.interp(t_start, t, vring)], np.asarray(vring)[inside],
                         [np.interp(t_end, t, vring)]))
    d = np.abs(vv - v_final) - RAIL_BAND * abs(v_final)
    if d[-1] > 0:
        return None, "VRING is outside +-1 % of its final value at the end of the power-up"
    out = np.nonzero(d > 0)[0]
    if out.size == 0:
        return 0.0, None
    i = int(out[-1])
    # |v - vf| is not linear where v crosses vf; split at the band edge on the side v exits.
    edge = v_final + np.sign(vv[i] - v_final) * RAIL_BAND * abs(v_final)
    a, b = vv[i] - edge, vv[i + 1] - edge
    t_in = tt[i] + (tt[i + 1] - tt[i]) * a / (a - b)
    return (t_in - t_start) * 1e9, None


def check_held(t, rst, vdd):
    """The power-up run must hold RST above VDD/2 from VDD at 90 % (or its last 100 ns, if that
    starts earlier) to its end."""
    t = np.asarray(t, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    start = max(t[-1] - RAIL_FINAL_WINDOW_S, t[0])
    if start < t[-1]:
        t90 = first_at_or_above(t, vdd, VDD_START_FRACTION * window_mean(t, vdd, start, t[-1]))
        if t90 is not None:
            start = min(start, t90)
    held = t >= start
    if np.any(np.asarray(rst)[held] <= 0.5 * vdd[held]):
        raise MeasureError(f"{POWERUP_RAW}: RST is not held high through the power-up")


# ---------------------------------------------------------------------------------------------
# Post scripts

def _figures_common(res: RingResult):
    figs = []
    if res.locked:
        figs.append(("lock_ns", res.lock_ns, 3))
    figs.append(("locked", 1 if res.locked else 0, 0))
    return figs


def _phase_figures(res: RingResult):
    if res.phase_err_deg is None:
        return []
    figs = [(f"phase_err_t{k}_deg", float(e), 4) for k, e in enumerate(res.phase_err_deg)]
    figs.append(("phase_err_max_deg", res.phase_err_max_deg, 4))
    return figs


def _notes(res: RingResult, name: str):
    for note in res.notes:
        sys.stderr.write(f"measure {name}: {note}\n")


def _lock_tstops(args):
    """(tstop of the lock run, tstop of the power-up run) from the options or the deck."""
    try:
        lock = spice_number(args.tstop) if args.tstop else None
        powerup = spice_number(args.powerup_tstop) if args.powerup_tstop else None
        if lock is None or powerup is None:
            deck = cli.run_file(args.deck, "run.sp")
            writes = write_tstops(deck)
            for name in (LOCK_RAW, POWERUP_RAW):
                if name not in writes:
                    raise MeasureError(f"{deck}: the deck does not write {name}")
            lock = writes[LOCK_RAW] if lock is None else lock
            powerup = writes[POWERUP_RAW] if powerup is None else powerup
    except DeckError as err:
        raise MeasureError(str(err)) from None
    return lock, powerup


def _lock_body(argv):
    p = argparse.ArgumentParser(prog="python3 -m measure lock",
                                description="lock bench: lock, rail settling, phase, power")
    p.add_argument("--raw", help=f"lock run (default $SIGNOFF_DIR/{LOCK_RAW})")
    p.add_argument("--powerup-raw", help=f"power-up run (default $SIGNOFF_DIR/{POWERUP_RAW})")
    p.add_argument("--supply-current", default="i(vvdd)",
                   help="current vector of the VDD source (default i(vvdd))")
    p.add_argument("--deck", help="bench deck (default $SIGNOFF_DIR/run.sp), read for the stop "
                                  "time of each run")
    p.add_argument("--tstop", help="the lock run's stop time, e.g. 170n, instead of the deck's")
    p.add_argument("--powerup-tstop", help="the power-up run's stop time instead of the deck's")
    args = p.parse_args(argv)
    tstop, tstop_powerup = _lock_tstops(args)

    up = cli.load_transient(cli.run_file(args.powerup_raw, POWERUP_RAW), POWERUP_VECTORS,
                            tstop_powerup)
    vectors = LOCK_VECTORS + [args.supply_current]
    w = cli.load_transient(cli.run_file(args.raw, LOCK_RAW), vectors, tstop)

    check_held(up["time"], up["v(rst)"], up["v(vdd)"])
    settle, why = rail_settle_ns(up["time"], up["v(vdd)"], up["v(vring)"], float(up["time"][-1]))
    t = w["time"]
    res = analyse(t, [w[v] for v in TAP_VECTORS], w["v(vring)"], w["v(rst)"], w["v(vdd)"])
    if why:
        res.notes.append(f"rail_settle_ns left out: {why}")
    _notes(res, "lock")

    figs = _figures_common(res)
    if settle is not None:
        figs.append(("rail_settle_ns", settle, 3))
    if res.window is not None:
        t0, t1 = res.window
        figs.append(("freq_ghz", res.freq_ghz, 6))
        figs.append(("vring_v", window_mean(t, w["v(vring)"], t0, t1), 6))
        figs += _phase_figures(res)
        power = w["v(vdd)"] * -w[args.supply_current]
        figs.append(("power_mw", window_mean(t, power, t0, t1) * 1e3, 4))
    return figs


def _mc_body(argv):
    p = argparse.ArgumentParser(prog="python3 -m measure mc",
                                description="mismatch bench: lock and phase error")
    p.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/mc.raw)")
    cli.add_common(p)
    args = p.parse_args(argv)
    tstop = cli.tstop_of(args)
    w = cli.load_transient(cli.run_file(args.raw, "mc.raw"), LOCK_VECTORS, tstop)
    res = analyse(w["time"], [w[v] for v in TAP_VECTORS], w["v(vring)"], w["v(rst)"],
                  w["v(vdd)"])
    _notes(res, "mc")
    figs = _figures_common(res)
    if res.window is not None:
        figs.append(("freq_ghz", res.freq_ghz, 6))
        figs += _phase_figures(res)
    return figs


def main_lock(argv=None) -> int:
    return cli.guarded("lock", _lock_body, sys.argv[1:] if argv is None else argv)


def main_mc(argv=None) -> int:
    return cli.guarded("mc", _mc_body, sys.argv[1:] if argv is None else argv)
