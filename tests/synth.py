"""Synthetic ring runs of known phase, written as ngspice raw files, for the measure/ tests.

A case (tests/cases/NAME.json) describes a run, or under "runs" the runs of a bench that writes
several raw files (supply: lo and hi; lock: powerup and lock); build() turns a run into sampled
vectors and write_run() writes them as the bench would leave them: a raw file per run in ngspice's
format (binary or ASCII, written here independently of measure/rawfile.py, after the layout
ngspice-45 writes) and a deck run.sp that gives each run's tstop. A run may be "damaged" after
writing (truncated, garbled, missing a vector, ending early) or left "absent" to test the failures.

Waveforms are piecewise linear and every corner is a sample, so linear interpolation between
samples is exact and every crossing lands where the case puts it:

- PHk = VRING x s_k, s_k a 0..1 state with linear edges of edge_ps centred on the crossing times;
  VRING is constant while the ring runs, so PHk crosses VRING/2 at the centre of each rising edge.
- Cycle j starts at c_j (PH0's rising crossing), T_j = c_j+1 - c_j; tap k rises at
  c_j + (36k + x_k(j)) / 360 x T_j and falls half a period later.
- x_k(j) = offsets_deg[k] + segments + tails + wobble + drift (see offsets()).
- RST = VDD x r, r falling linearly from 1 to 0 over 50 ps centred on release_ns, so RST crosses
  VDD/2 at release_ns exactly.
- i(vvdd) = -(ivdd_ma PWL + a triangle of spike height and base centred on every PH0 crossing).

Times in the JSON are in ns, periods and edges in ps, phases in degrees, currents in mA.
"""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
N_TAPS = 10
NS = 1e-9
PS = 1e-12


def case_names():
    return sorted(p.stem for p in CASES.glob("*.json"))


def load_case(name: str) -> dict:
    """A case; one with a "base" takes the base's keys, and each of its runs the base run's keys,
    that it does not give itself."""
    case = json.loads((CASES / f"{name}.json").read_text())
    if "base" in case:
        base = load_case(case["base"])
        merged = {**base, **{k: v for k, v in case.items() if k != "base"}}
        if "runs" in base and "runs" in case:
            merged["runs"] = {key: {**run, **case["runs"].get(key, {})}
                              for key, run in base["runs"].items()}
        merged["name"] = name
        return merged
    case["name"] = name
    return case


def run_of(case: dict, key: str) -> dict:
    """One run of a case with several (supply: lo, hi; lock: powerup, lock), the case's own keys
    under the run's."""
    return {**{k: v for k, v in case.items() if k != "runs"}, **case["runs"][key]}


# ------------------------------------------------------------------------------------------------
# Ring timing

def cycle_starts(ring: dict, t_end: float) -> np.ndarray:
    """PH0 rising crossings c_j (s) from start_ns to one period beyond t_end."""
    periods = ring.get("period_ps_cycle") or [ring["period_ps"]]
    c = [ring["start_ns"] * NS]
    j = 0
    while c[-1] <= t_end + 2 * max(periods) * PS:
        c.append(c[-1] + periods[j % len(periods)] * PS)
        j += 1
    return np.array(c)


def offsets(ring: dict, ncycles: int) -> np.ndarray:
    """x_k(j) in degrees, shape (ncycles, 10), as the case builds them."""
    x = np.tile(np.array(ring.get("offsets_deg", [0.0] * N_TAPS), dtype=float), (ncycles, 1))
    j = np.arange(ncycles)
    for seg in ring.get("segments", []):
        a, b = seg["cycles"]
        x[a:b, seg["tap"]] += seg["add_deg"]
    for tail in ring.get("tails", []):
        n = j - tail["from_cycle"]
        on = n >= 0
        shape = tail["amp_deg"] * np.exp(-n[on] / tail["tau_cycles"])
        if tail.get("ring_cycles"):
            shape = shape * np.cos(2 * math.pi * n[on] / tail["ring_cycles"])
        x[on, tail["tap"]] += shape
    wob = ring.get("wobble")
    if wob:
        for k in range(1, N_TAPS):
            x[:, k] += wob["amp_deg"] * np.sin(2 * math.pi * j / wob["period_cycles"] + k)
    for tap, rate in ring.get("drift_deg_per_cycle", {}).items():
        x[:, int(tap)] += rate * j
    x[:, 0] = 0.0
    return x


def tap_states(ring: dict, t_end: float):
    """Per tap: (breakpoint times, 0..1 states), and the list of PH0 crossings."""
    c = cycle_starts(ring, t_end)
    n = c.size - 1
    x = offsets(ring, n)
    half_edge = 0.5 * ring.get("edge_ps", 20) * PS
    stop = ring.get("stop_ns")
    stop = math.inf if stop is None else stop * NS
    drops = {(int(k), int(j)) for k, j in ring.get("drop", [])}
    extras = ring.get("extra", [])
    out = []
    for k in range(N_TAPS):
        pulses = []                                   # (rise centre, fall centre)
        for jj in range(n):
            if (k, jj) in drops:
                continue
            T = c[jj + 1] - c[jj]
            r = c[jj] + (36.0 * k + x[jj, k]) / 360.0 * T
            pulses.append((r, r + 0.5 * T))
        for tap, jj, phase in extras:
            if tap == k:
                T = c[jj + 1] - c[jj]
                r = c[jj] + phase / 360.0 * T
                pulses.append((r, r + ring.get("extra_width_ps", 40) * PS))
        pulses.sort()
        bt, bs = [0.0], [0.0]
        for r, f in pulses:
            if r > stop:
                continue
            for centre, lo, hi in ((r, 0.0, 1.0), (f, 1.0, 0.0)):
                if centre > stop:
                    break
                a, b = centre - half_edge, centre + half_edge
                if a <= bt[-1]:
                    raise ValueError(f"case {ring}: tap {k} edges overlap at {centre:.6e} s")
                bt += [a, b]
                bs += [lo, hi]
        out.append((np.array(bt), np.array(bs)))
    return out, c


def _pwl(points, scale_t=NS):
    pts = np.array(points, dtype=float)
    return pts[:, 0] * scale_t, pts[:, 1]


# ------------------------------------------------------------------------------------------------
# Building the vectors

def build(case: dict, run: dict | None = None) -> dict:
    """Vectors of one run: {'time': ..., 'v(ph0)': ..., ...} in ngspice's names and order."""
    run = run or case
    t_end = run["tstop_ns"] * NS
    end = run.get("end_ns")
    t_stop_data = t_end if end is None else end * NS
    ring = run.get("ring")
    taps, c = tap_states(ring, t_end) if ring else ([], np.zeros(0))

    grid = [np.linspace(0.0, t_end, int(round(run["tstop_ns"])) + 1)]
    pwls = {}
    for key in ("vdd", "vring", "ivdd_ma"):
        if key in run:
            pwls[key] = _pwl(run[key])
            grid.append(pwls[key][0])
    rel = run.get("release_ns")
    if rel is not None:
        grid.append(np.array([rel * NS - 25 * PS, rel * NS + 25 * PS]))
    for bt, _ in taps:
        grid.append(bt)
    spike = run.get("ivdd_spike")
    if spike and ring:
        half = 0.5 * spike["base_ps"] * PS
        grid += [c - half, c, c + half]
    t = np.unique(np.concatenate(grid))
    t = t[(t >= 0.0) & (t <= t_stop_data)]
    if t[-1] < t_stop_data:
        t = np.append(t, t_stop_data)

    def pwl(key, default):
        if key not in pwls:
            return np.full(t.shape, default)
        tx, vx = pwls[key]
        return np.interp(t, tx, vx)

    vdd = pwl("vdd", 1.2)
    vring = pwl("vring", 0.8)
    vec = {"time": t}
    for k in range(N_TAPS):
        s = np.interp(t, *taps[k]) if taps else np.zeros_like(t)
        vec[f"v(ph{k})"] = vring * s
    vec["v(vring)"] = vring
    if case["bench"] != "supply":
        if rel is None:
            r = np.ones_like(t)
        else:
            r = np.interp(t, [rel * NS - 25 * PS, rel * NS + 25 * PS], [1.0, 0.0])
        vec["v(rst)"] = vdd * r
        vec["v(vdd)"] = vdd
        i = pwl("ivdd_ma", 0.0) * 1e-3
        if spike and ring:
            half = 0.5 * spike["base_ps"] * PS
            tri = np.zeros_like(t)
            for cj in c:
                tri += np.clip(1.0 - np.abs(t - cj) / half, 0.0, None)
            i = i + spike["ma"] * 1e-3 * tri
        vec["i(vvdd)"] = -i
    for name in run.get("omit_vectors", []):
        vec.pop(name)
    return vec


# ------------------------------------------------------------------------------------------------
# Writing as ngspice does

def _type(name: str) -> str:
    n = name.lower()
    if n == "time":
        return "time"
    if n.startswith("i(") or n.endswith("#branch"):
        return "current"
    return "voltage"


def raw_bytes(vec: dict, fmt: str, title: str = "* synthetic ring run",
              plotname: str = "Transient Analysis", npoints_header=None) -> bytes:
    names = list(vec)
    cols = np.column_stack([np.asarray(vec[n], dtype=float) for n in names])
    npts = cols.shape[0]
    head = [f"Title: {title}",
            "Date: Thu Jan  1 00:00:00  2026",
            "Command: ngspice-45, Build Tue Jan  1 00:00:00 UTC 1980",
            f"Plotname: {plotname}",
            "Flags: real",
            f"No. Variables: {len(names)}",
            f"No. Points: {npts if npoints_header is None else npoints_header}",
            "Variables:"]
    head += [f"\t{i}\t{n}\t{_type(n)}" for i, n in enumerate(names)]
    if fmt == "binary":
        head.append("Binary:")
        return ("\n".join(head) + "\n").encode() + cols.astype("<f8").tobytes()
    if fmt != "ascii":
        raise ValueError(fmt)
    head.append("Values:")
    lines = ["\n".join(head)]
    for p in range(npts):
        row = cols[p]
        block = [f" {p}\t{row[0]:.15e}"] + [f"\t{v:.15e}" for v in row[1:]]
        lines.append("\n".join(block) + "\n")
    return ("\n".join(lines) + "\n").encode()


def write_raw(path, vec: dict, fmt: str = "binary", **kw) -> Path:
    path = Path(path)
    path.write_bytes(raw_bytes(vec, fmt, **kw))
    return path


RAW_NAMES = {"lock": {"powerup": "lock_powerup.raw", "lock": "lock.raw"},
             "mc": {None: "mc.raw"},
             "supply": {"lo": "supply_lo.raw", "hi": "supply_hi.raw"}}
# the power-up run of the lock bench writes no taps and no supply current
POWERUP_VECTORS = ["time", "v(vring)", "v(vdd)", "v(rst)"]


def _damage(path: Path, vec: dict, fmt: str, damage: dict):
    data = path.read_bytes()
    if "truncate_fraction" in damage:
        cut = int(len(data) * damage["truncate_fraction"])
        if fmt == "binary":
            head = data.find(b"Binary:\n") + 8
            width = 8 * len(vec)
            if (cut - head) % width == 0:        # make it a partial point
                cut += 3
        else:
            while data[cut - 1:cut] in (b"\n", b"\t", b" "):   # cut inside a number
                cut -= 1
            cut -= 2
        path.write_bytes(data[:cut])
    if "keep_points" in damage:                  # whole points lost, header count kept
        n = damage["keep_points"]
        npts = len(vec["time"])
        short = {k: np.asarray(v)[:n] for k, v in vec.items()}
        path.write_bytes(raw_bytes(short, fmt, npoints_header=npts))
    if "replace" in damage:
        old, new = (s.encode() for s in damage["replace"])
        if old not in data:
            raise ValueError(f"damage: {old!r} not in {path}")
        path.write_bytes(data.replace(old, new, 1))
    if "nan_in" in damage:                       # a NaN in one vector halfway
        name = damage["nan_in"]
        bad = {k: np.array(v, dtype=float) for k, v in vec.items()}
        bad[name][len(bad[name]) // 2] = float("nan")
        path.write_bytes(raw_bytes(bad, fmt))


def write_run(case: dict, folder, fmt: str = "binary") -> dict:
    """Write the case's raw file(s) and run.sp into folder; return their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for key, fname in RAW_NAMES[case["bench"]].items():
        run = case if key is None else run_of(case, key)
        if run.get("absent"):
            continue
        vec = build(case, run)
        if key == "powerup":
            vec = {k: v for k, v in vec.items() if k in POWERUP_VECTORS}
        paths[key or "raw"] = write_raw(folder / fname, vec, fmt)
        if run.get("damage"):
            _damage(paths[key or "raw"], vec, fmt, run["damage"])
    deck = folder / "run.sp"
    deck.write_text("\n".join(case["deck"]) + "\n")
    paths["deck"] = deck
    return paths


def ring_run(case: dict) -> dict:
    """The run that holds the ring: the lock run of a lock case, the case itself for mc."""
    return run_of(case, "lock") if case["bench"] == "lock" else case


def expected_offsets(case: dict, run: dict | None = None):
    """(cycle starts, x_k(j)) exactly as built, for checks computed from the construction."""
    run = run or ring_run(case)
    c = cycle_starts(run["ring"], run["tstop_ns"] * NS)
    return c, offsets(run["ring"], c.size - 1)
