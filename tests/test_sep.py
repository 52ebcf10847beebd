"""`measure sep` on synthetic separation-bench runs of known curve.

Each test writes, into tmp_path, what benches/sep.sp leaves in its run folder: run.sp (its .control
block gives the transients' tstops and the number of sweep plots), sep_ring.raw (a locked five-stage
ring after RST's release) and sep_sweep.raw (one plot a sweep point). Waveforms are piecewise
linear with 20 ps edges centred on the crossing times, every corner a sample, so each crossing lands
exactly where the test puts it:

- sweep plot: stage i (q0, qb0) rises at 240 ps, falls at 530 ps and fires at F = max(t_a, t_b) + D;
  its acknowledge qbp1 rises at t_b = 700 ps, its request qm1 at t_a = 700 + S ps. The falling view
  (qbm1 and qp1 falling) is the same pair 8 ps earlier: same S, D + 8 ps.
- ring: period 500 ps, q_k rising at 100 k ps (+ 500 j), falling 250 ps later, from 200 ps after the
  release at 1 ns: every counted firing is S = 50 ps, D = 100 ps, rising and falling.

The known curve has its Charlie branch from S = -10 ps (D 160) to S = 0 (150), a nadir of 100 ps at
S = 80 ps and a hump of 1.2 ps at S = 110 ps, each between symmetric neighbours, so that the parabola
refinement returns the sample itself; it is flat (100.3 ps) from 150 ps on.
"""

from __future__ import annotations

import numpy as np
import pytest

import synth
from conftest import parse_figures, printed_tolerance
from measure import sep

PS = 1e-12
NS = 1e-9
VR = 0.8
EDGE = 20 * PS

HUMP_S = list(range(-10, 201, 10))
HUMP_D = [160, 150, 140, 130, 120, 112, 106, 102, 100.5, 100, 100.5, 100.9, 101.2, 100.9, 100.6,
          100.4, 100.3, 100.3, 100.3, 100.3, 100.3, 100.3]
RISING_D = [160, 150, 140, 130, 120, 112, 106, 102, 100.5, 100, 100.5, 101, 101.5, 102, 102.5,
            103, 103.5, 104, 104.5, 105, 105.5, 106]
FALL_SHIFT = 8.0


def pwl_state(events, t_end, init=None):
    """Sample times and 0..1 levels of a state with 20 ps edges centred on events [(t, 1 or 0)]."""
    events = sorted(events)
    level = (1 - events[0][1]) if init is None else init
    t, y = [0.0], [level]
    for tc, new in events:
        if new == level:
            continue
        t += [tc - EDGE / 2, tc + EDGE / 2]
        y += [level, new]
        level = new
    t.append(t_end)
    y.append(level)
    return np.array(t), np.array(y, dtype=float)


def on_grid(parts: dict, t_end: float) -> dict:
    """Put every waveform (t, y) on the union of all corners; a straight line between corners."""
    grid = np.unique(np.concatenate([p[0] for p in parts.values()] + [[0.0, t_end]]))
    out = {"time": grid}
    for name, (t, y) in parts.items():
        out[name] = np.interp(grid, t, y)
    return out


def sweep_plot(s_ps, d_ps, withdrawn=False, tstop=1.35 * NS):
    t_b = 700 * PS
    t_a = t_b + s_ps * PS
    fire = max(t_a, t_b) + d_ps * PS
    q0 = pwl_state([(240 * PS, 1), (530 * PS, 0), (fire, 1)], tstop, init=0)
    qm1 = pwl_state([(t_a, 1)], tstop, init=0)
    ack = [(t_b, 1)]
    if withdrawn:                        # the acknowledge goes away before the stage fires
        ack.append((0.5 * (max(t_a, t_b) + fire), 0))
    qbp1 = pwl_state(ack, tstop, init=0)
    qbm1 = pwl_state([(t_a - FALL_SHIFT * PS, 0)], tstop, init=1)
    ack_f = [(t_b - FALL_SHIFT * PS, 0)]
    if withdrawn:
        ack_f.append((0.5 * (max(t_a, t_b) + fire), 1))
    qp1 = pwl_state(ack_f, tstop, init=1)
    w = on_grid({"q0": q0, "qm1": qm1, "qbp1": qbp1, "qbm1": qbm1, "qp1": qp1}, tstop)
    vec = {"time": w["time"]}
    vec["v(qm1)"] = VR * w["qm1"]
    vec["v(qbm1)"] = VR * w["qbm1"]
    vec["v(q0)"] = VR * w["q0"]
    vec["v(qb0)"] = VR * (1 - w["q0"])
    vec["v(qp1)"] = VR * w["qp1"]
    vec["v(qbp1)"] = VR * w["qbp1"]
    vec["v(vr)"] = np.full_like(w["time"], VR)
    return vec


RING_T = 500 * PS
RELEASE = 1 * NS
RING_START = RELEASE + 200 * PS


def ring_events(t_end):
    """Edge times of q_k: rising at RING_START + 100 k + 500 j ps, falling 250 ps later."""
    ev = {}
    for k in range(5):
        e = []
        for j in range(-1, int(t_end / RING_T) + 2):
            r = RING_START + k * RING_T / 5 + j * RING_T
            for tc, lvl in ((r, 1), (r + RING_T / 2, 0)):
                if RING_START <= tc <= t_end - 50 * PS:
                    e.append((tc, lvl))
        ev[k] = sorted(e)
    return ev


def ring_plot(t_end):
    ev = ring_events(t_end)
    parts = {f"q{k}": pwl_state(ev[k], t_end) for k in range(5)}
    rst_t = np.array([0.0, RELEASE - 25 * PS, RELEASE + 25 * PS, t_end])
    parts["rst"] = (rst_t, np.array([1.0, 1.0, 0.0, 0.0]))
    w = on_grid(parts, t_end)
    vec = {"time": w["time"]}
    for k in range(5):
        vec[f"v(xcore.n{k})"] = VR * w[f"q{k}"]
    for k in range(5):
        vec[f"v(xcore.n{k + 5})"] = VR * (1 - w[f"q{k}"])
    vec["v(vrr)"] = np.full_like(w["time"], VR)
    vec["v(rst)"] = 1.2 * w["rst"]
    return vec


def expected_ring_pairs(t_end, lvl_fire):
    """Counted firings of one direction (1 rising, 0 falling): both input edges (72 and 108 degrees
    before the firing) are edges of the run, which starts at RING_START."""
    ev = ring_events(t_end)
    n = 0
    for k in range(5):
        for tc, lvl in ev[k]:
            if lvl == lvl_fire and tc - 0.3 * RING_T >= RING_START - 1e-15:
                n += 1
    return n


DECK = """* synthetic sep deck
.control
tran 5p {ring_tstop}
write sep_ring.raw v(xcore.n0) v(vrr) v(rst)
foreach v {values}
  tran 2p 1.35n
  write sep_sweep.raw v(qm1) v(qbm1) v(q0) v(qb0) v(qp1) v(qbp1) v(vr)
end
.endc
.end
"""


def write_run(folder, points, fmt="binary", ring_tstop=20 * NS, deck_points=None):
    """points: list of (S, D) or (S, D, withdrawn)."""
    folder.mkdir(parents=True, exist_ok=True)
    n = len(points) if deck_points is None else deck_points
    (folder / "run.sp").write_text(DECK.format(ring_tstop=f"{ring_tstop / NS:g}n",
                                               values=" ".join(str(i) for i in range(n))))
    synth.write_raw(folder / "sep_ring.raw", ring_plot(ring_tstop), fmt)
    blob = b"".join(synth.raw_bytes(sweep_plot(*p), fmt) for p in points)
    (folder / "sep_sweep.raw").write_bytes(blob)
    return folder


def figures_of(run_post, folder):
    status, out, err = run_post("sep", folder)
    assert status == 0, err
    return parse_figures(out)


def close(figs, name, value):
    got, decimals = figs[name]
    assert abs(got - value) <= printed_tolerance(decimals), (name, got, value)


# ------------------------------------------------------------------------------------------------

def test_analysis_finds_known_hump():
    c = sep.analyse_curve(HUMP_S, HUMP_D)
    assert c["hump_found"] == 1
    assert c["hump"] == pytest.approx(1.2, abs=1e-9)
    assert c["hump_s"] == pytest.approx(110, abs=1e-9)
    assert (c["nadir_s"], c["nadir_d"]) == (pytest.approx(80), pytest.approx(100))
    assert c["d_s0"] == pytest.approx(150)
    assert c["d_inf"] == pytest.approx(100.3)
    assert c["charlie"] == pytest.approx(49.7)
    assert c["flat_found"] == 1


def test_analysis_refines_between_samples():
    s = np.arange(-10.0, 301.0, 5.0)
    d = 100 + 40 * np.exp(-s / 20.0) + 0.8 * np.exp(-((s - 150) / 30.0) ** 2)
    fine = np.arange(0, 300, 0.01)
    df = 100 + 40 * np.exp(-fine / 20.0) + 0.8 * np.exp(-((fine - 150) / 30.0) ** 2)
    jn = np.argmin(np.where(fine < 150, df, np.inf))
    jh = np.argmax(np.where(fine > fine[jn], df, -np.inf))
    c = sep.analyse_curve(s, d)
    assert c["hump_found"] == 1
    assert df[jn] > df[-1]                     # the tail ends below the nadir: still a hump
    assert c["nadir_s"] == pytest.approx(fine[jn], abs=2.0)
    assert c["nadir_d"] == pytest.approx(df[jn], abs=0.01)
    assert c["hump"] == pytest.approx(df[jh] - df[jn], abs=0.01)
    assert c["hump_s"] == pytest.approx(fine[jh], abs=2.0)


def test_analysis_rise_without_maximum_is_no_hump():
    c = sep.analyse_curve(HUMP_S, RISING_D)
    assert c["hump_found"] == 0 and c["hump"] == 0
    assert c["flat_found"] == 0
    assert c["d_inf"] == pytest.approx(106)
    assert c["charlie"] == pytest.approx(44)


def test_analysis_ignores_noise_sized_wiggle():
    d = list(RISING_D)
    d[14] = d[13] - 0.01            # a 0.01 ps dip after a rise: below HUMP_NOISE_PS
    c = sep.analyse_curve(HUMP_S, d)
    assert c["hump_found"] == 0


def test_analysis_needs_zero_separation():
    with pytest.raises(sep.MeasureError):
        sep.analyse_curve(HUMP_S[2:], HUMP_D[2:])


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_main_end_to_end(run_post, tmp_path, fmt):
    points = list(zip(HUMP_S, HUMP_D))
    points.insert(5, (35, 95, True))          # an acknowledge withdrawn before the firing
    folder = write_run(tmp_path / fmt, points, fmt)
    f = figures_of(run_post, folder)
    close(f, "charlie_ps", 49.7)
    close(f, "hump_ps", 1.2)
    assert f["hump_found"][0] == 1
    for sfx, shift in (("rise", 0.0), ("fall", FALL_SHIFT)):
        close(f, f"nadir_s_{sfx}_ps", 80)
        close(f, f"nadir_d_{sfx}_ps", 100 + shift)
        close(f, f"d_s0_{sfx}_ps", 150 + shift)
        close(f, f"d_inf_{sfx}_ps", 100.3 + shift)
        close(f, f"hump_{sfx}_ps", 1.2)
        close(f, f"hump_s_{sfx}_ps", 110)
        close(f, f"s_min_{sfx}_ps", -10)
        close(f, f"s_max_{sfx}_ps", 200)
        close(f, f"sep_{sfx}_d_ps_s110", 101.2 + shift)
    close(f, "dfall_rise_ps", FALL_SHIFT)
    assert f["sweep_points"][0] == len(points)
    assert f["sweep_valid"][0] == len(points) - 1
    # ring: every pair is (50, 100); the bench curve at 50 ps is 106 (rising), 114 (falling)
    nr, nf = expected_ring_pairs(20 * NS, 1), expected_ring_pairs(20 * NS, 0)
    assert f["xcheck_n"][0] == nr + nf
    close(f, "xcheck_mean_ps", (-6.0 * nr - 14.0 * nf) / (nr + nf))
    close(f, "xcheck_rms_ps", float(np.sqrt((36.0 * nr + 196.0 * nf) / (nr + nf))))
    close(f, "xcheck_max_ps", 14.0)
    close(f, "ring_s_ps", 50)
    close(f, "ring_d_ps", 100)
    close(f, "ring_freq_ghz", 2.0)
    rows = (folder / "sep_curve.csv").read_text().splitlines()
    assert rows[0] == "kind,s_ps,d_ps"
    kinds = [r.split(",")[0] for r in rows[1:]]
    assert kinds.count("rise") == kinds.count("fall") == len(HUMP_S)
    assert (kinds.count("ring_rise"), kinds.count("ring_fall")) == (nr, nf)


def test_main_reports_no_hump(run_post, tmp_path):
    folder = write_run(tmp_path / "nohump", list(zip(HUMP_S, RISING_D)))
    f = figures_of(run_post, folder)
    close(f, "hump_ps", 0)
    assert f["hump_found"][0] == 0
    assert "hump_s_rise_ps" not in f
    close(f, "charlie_ps", 44)
    assert f["flat_found_rise"][0] == 0


def _fails(run_post, folder):
    status, out, err = run_post("sep", folder)
    assert status == 1 and out == "", (status, out)
    return err


def test_fails_on_truncated_sweep(run_post, tmp_path):
    folder = write_run(tmp_path / "trunc", list(zip(HUMP_S, HUMP_D)))
    raw = folder / "sep_sweep.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert "truncated" in _fails(run_post, folder)


def test_fails_on_missing_plot(run_post, tmp_path):
    folder = write_run(tmp_path / "short", list(zip(HUMP_S, HUMP_D)), deck_points=len(HUMP_S) + 1)
    assert "plots" in _fails(run_post, folder)


def test_fails_on_short_ring_run(run_post, tmp_path):
    folder = write_run(tmp_path / "ring", list(zip(HUMP_S, HUMP_D)))
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("tran 5p 20n", "tran 5p 30n"))
    assert "short of tstop" in _fails(run_post, folder)


def test_fails_without_zero_separation(run_post, tmp_path):
    folder = write_run(tmp_path / "nozero", list(zip(HUMP_S[2:], HUMP_D[2:])))
    assert "S = 0" in _fails(run_post, folder)


def test_fails_on_missing_vector(run_post, tmp_path):
    folder = write_run(tmp_path / "vec", list(zip(HUMP_S, HUMP_D)))
    vec = ring_plot(20 * NS)
    del vec["v(rst)"]
    synth.write_raw(folder / "sep_ring.raw", vec)
    assert "lacks" in _fails(run_post, folder)
