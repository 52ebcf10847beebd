"""measure lock / measure mc (measure/ring.py) on synthetic runs of known phase and on a run
that ngspice writes at test time; the crossing search, the deck's tstop and the dispatch."""

from __future__ import annotations

import subprocess
import sys

import numpy as np
import pytest

import synth
from conftest import ROOT, parse_figures, printed_tolerance, run_ngspice
from measure import ring
from measure.crossings import falling_crossings, rising_crossings, window_mean
from measure.deck import DeckError, deck_tstop, spice_number, write_tstops

RING_CASES = [n for n in synth.case_names() if synth.load_case(n)["bench"] in ("lock", "mc")]
RUNS = [(n, f) for n in RING_CASES for f in synth.load_case(n).get("formats", ["binary", "ascii"])]
NS = 1e-9


def construction_phase_errors(case):
    """Phase errors of the last 20 complete cycles, straight from the case's construction."""
    c, x = synth.expected_offsets(case)
    complete = int(np.count_nonzero(c[1:] <= synth.ring_run(case)["tstop_ns"] * NS))
    last = x[complete - 20:complete]
    return np.mean(last - last.mean(axis=1, keepdims=True), axis=0)


# ------------------------------------------------------------------------------------------------
# The post scripts on every synthetic case, binary and ASCII

@pytest.mark.parametrize("name,fmt", RUNS, ids=[f"{n}-{f}" for n, f in RUNS])
def test_case(name, fmt, case_run, run_post):
    case, folder = case_run(name, fmt)
    status, out, err = run_post(case["bench"], folder)
    expect = case["expect"]
    if expect["exit"] != 0:
        assert status != 0, f"{name}: expected a failure, got\n{out}"
        assert out == "", "a failed measurement must print nothing on stdout"
        assert "FAIL" in err
        return
    assert status == 0, err
    figures = parse_figures(out)
    if "stdout" in expect:
        assert out.splitlines() == expect["stdout"]
    for key, want in expect.get("figures", {}).items():
        assert key in figures, f"{name}: {key} not printed\n{out}"
        got, decimals = figures[key]
        assert abs(got - want) <= printed_tolerance(decimals), f"{name}: {key} = {got}, want {want}"
    for key in expect.get("absent", []):
        assert key not in figures, f"{name}: {key} printed but must be left out"
    if expect.get("phase_from_construction"):
        want = construction_phase_errors(case)
        for k in range(10):
            got, decimals = figures[f"phase_err_t{k}_deg"]
            assert abs(got - want[k]) <= printed_tolerance(decimals)
        got, decimals = figures["phase_err_max_deg"]
        assert abs(got - np.max(np.abs(want))) <= printed_tolerance(decimals)


def test_lock_figures_in_order(case_run, run_post):
    _, folder = case_run("lock_equal")
    status, out, _ = run_post("lock", folder)
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == (["lock_ns", "locked", "rail_settle_ns", "freq_ghz", "vring_v"]
                     + [f"phase_err_t{k}_deg" for k in range(10)]
                     + ["phase_err_max_deg", "power_mw"])


def test_mc_figures_in_order(case_run, run_post):
    _, folder = case_run("mc_unequal")
    status, out, _ = run_post("mc", folder)
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == (["lock_ns", "locked", "freq_ghz"]
                     + [f"phase_err_t{k}_deg" for k in range(10)] + ["phase_err_max_deg"])


# ------------------------------------------------------------------------------------------------
# The analysis at full precision, and the faults each case is built to catch

def analysed(name):
    case = synth.load_case(name)
    v = synth.build(case, synth.ring_run(case))
    res = ring.analyse(v["time"], [v[f"v(ph{k})"] for k in range(10)], v["v(vring)"],
                       v["v(rst)"], v["v(vdd)"])
    return case, res


@pytest.mark.parametrize("name", ["lock_equal", "lock_stuck", "mc_unequal", "mc_ringdown",
                                  "mc_never", "mc_jitter", "mc_cycles_40", "mc_ph0_early",
                                  "mc_ph0_late"])
def test_full_precision(name):
    case, res = analysed(name)
    expect = case["expect"]
    assert abs(res.t_release - synth.ring_run(case)["release_ns"] * NS) < 1e-18
    if "lock_cycle" in expect:
        assert res.lock_cycle == expect["lock_cycle"]
    if "lock_ns" in expect.get("figures", {}):
        assert abs(res.lock_ns - expect["figures"]["lock_ns"]) < 1e-6
    else:
        assert not res.locked and res.lock_ns is None
    assert abs(res.freq_ghz - expect["figures"]["freq_ghz"]) < 1e-9
    np.testing.assert_allclose(res.phase_err_deg, construction_phase_errors(case), atol=1e-6)
    for k in range(10):
        key = f"phase_err_t{k}_deg"
        if key in expect["figures"]:
            assert abs(res.phase_err_deg[k] - expect["figures"][key]) < 1e-6


def test_max_is_the_largest_magnitude():
    _, res = analysed("mc_unequal")
    assert abs(res.phase_err_max_deg - 2.0) < 1e-9
    # the faulty signed maximum would have passed 1.5 deg with 0.222
    assert abs(np.max(res.phase_err_deg) - 2 / 9) < 1e-9


def test_figures_from_the_last_cycles_not_after_lock():
    case, res = analysed("mc_ringdown")
    # errors averaged over the 20 cycles right after lock still carry tap 7's tail
    x = res.offset_deg[res.lock_cycle:res.lock_cycle + 20]
    after_lock = np.mean(x - x.mean(axis=1, keepdims=True), axis=0)
    assert after_lock[7] - res.phase_err_deg[7] > 0.35
    assert abs(res.phase_err_deg[7] - (-0.2)) < 1e-6


def test_only_the_12_degree_rule_stops_a_parked_tap():
    _, res = analysed("lock_stuck")
    x = res.offset_deg
    final = x[-10:].mean(axis=0)
    assert np.all(res.ordered)
    assert np.all(np.abs(x - final) <= 2.0)       # cyclic order and stability alone: "locked"
    assert np.max(np.abs(x[:, 4])) == pytest.approx(15.0, abs=1e-6)
    # with the mean removed the parked tap is still 13.5 deg out
    assert np.max(np.abs(res.error_deg[:, 4])) == pytest.approx(13.5, abs=1e-6)
    assert not res.locked


@pytest.mark.parametrize("name,sign", [("mc_ph0_early", 1), ("mc_ph0_late", -1)])
def test_window_is_judged_with_the_mean_removed(name, sign):
    _, res = analysed(name)
    steady = slice(res.lock_cycle, None)
    # counted from PH0, PH4 sits 12.7 deg out; from the ten-tap mean every tap is within 8 deg
    assert np.allclose(res.offset_deg[steady, 4], -12.7 * sign, atol=1e-6)
    assert np.max(np.abs(res.error_deg[steady])) == pytest.approx(7.8, abs=1e-6)
    assert res.error_deg[-1, 0] == pytest.approx(4.9 * sign, abs=1e-6)
    assert res.locked and res.lock_cycle == 2


def test_settling_is_judged_from_ph0_not_from_the_mean():
    # a settling rule on the mean-removed errors would differ as soon as the ten-tap mean moves:
    # in mc_ringdown, tap 3's tail moves it, and that rule would lock three cycles earlier
    _, res = analysed("mc_ringdown")
    u = res.error_deg
    final = u[-10:].mean(axis=0)
    good = np.all(np.abs(u - final) <= 2.0, axis=1) & np.all(np.abs(u) <= 12.0, axis=1)
    assert int(np.nonzero(~good)[0][-1] + 1) == 26
    assert res.lock_cycle == 29


def test_jitter_needs_each_cycles_own_period():
    _, res = analysed("mc_jitter")
    assert res.locked and res.lock_cycle == 0
    assert np.max(np.abs(res.offset_deg)) < 1e-6
    c = res.cycle_starts
    assert set(np.round(np.diff(c) / 1e-12, 6)) == {490.0, 510.0}


def test_run_without_release_fails():
    case = synth.load_case("mc_unequal")
    v = synth.build({**case, "release_ns": None})
    with pytest.raises(ring.MeasureError, match="no reset release"):
        ring.analyse(v["time"], [v[f"v(ph{k})"] for k in range(10)], v["v(vring)"],
                     v["v(rst)"], v["v(vdd)"])


def test_rst_high_at_the_end_fails():
    case = synth.load_case("mc_unequal")
    v = synth.build(case)
    rst = v["v(rst)"].copy()
    rst[v["time"] > 120 * NS] = 1.2
    with pytest.raises(ring.MeasureError, match="RST is high at the end"):
        ring.analyse(v["time"], [v[f"v(ph{k})"] for k in range(10)], v["v(vring)"], rst,
                     v["v(vdd)"])


# ------------------------------------------------------------------------------------------------
# Rail settling

def rail(t_ns, vring_pts, vdd_pts=((0, 0.0), (200, 1.2))):
    t = np.array(t_ns) * NS
    vring = np.interp(t, *np.array(vring_pts).T * [[NS], [1]])
    vdd = np.interp(t, *np.array(vdd_pts).T * [[NS], [1]])
    return t, vdd, vring


def test_rail_settle_from_above_and_below():
    t = np.linspace(0, 500, 5001)
    # overshoot to 0.84, down to 0.80 at 250 ns: enters the band (0.808) at 230 ns; VDD 90 % at 180
    tt, vdd, vr = rail(t, [(0, 0), (150, 0.84), (250, 0.80)])
    assert ring.rail_settle_ns(tt, vdd, vr, 400 * NS) == (pytest.approx(50.0, abs=1e-9), None)
    # slow rise from below: 0.792 reached at 0.99 x 300 ns = 297 ns
    tt, vdd, vr = rail(t, [(0, 0), (300, 0.80)])
    assert ring.rail_settle_ns(tt, vdd, vr, 450 * NS)[0] == pytest.approx(117.0, abs=1e-9)


def test_rail_settled_before_vdd_reaches_90_percent_reads_zero():
    t = np.linspace(0, 500, 5001)
    tt, vdd, vr = rail(t, [(0, 0), (100, 0.80)])
    assert ring.rail_settle_ns(tt, vdd, vr, 400 * NS) == (0.0, None)


def test_rail_not_settled_at_release_is_left_out():
    t = np.linspace(0, 500, 5001)
    tt, vdd, vr = rail(t, [(0, 0), (300, 0.70), (399, 0.70), (400, 0.80)])
    settle, why = ring.rail_settle_ns(tt, vdd, vr, 400 * NS)
    assert settle is None and "outside" in why
    settle, why = ring.rail_settle_ns(tt, vdd, vr, 50 * NS)
    assert settle is None and "100 ns" in why


# ------------------------------------------------------------------------------------------------
# Crossings

def test_crossings_exact_on_ramps_with_a_moving_threshold():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    thr = np.array([0.5, 0.5, 0.25, 0.25, 0.25])
    assert rising_crossings(t, v, 0.5).tolist() == [0.5]
    assert falling_crossings(t, v, 0.5).tolist() == [2.5]
    assert falling_crossings(t, v, thr).tolist() == [2.75]
    # d = v - thr = [-0.5, 0.5, ...]: crosses half-way
    assert rising_crossings(t, v, thr).tolist() == [0.5]


def test_sample_on_the_threshold_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5])
    assert rising_crossings(t, v, 0.5).tolist() == [1.0, 5.0]
    assert falling_crossings(t, v, 0.5).tolist() == [3.0]


def test_window_mean_is_a_time_average():
    t = np.array([0.0, 1.0, 1.1, 2.0, 10.0])
    y = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    # dense samples must not weigh more than sparse ones
    assert window_mean(t, y, 0.0, 2.0) == pytest.approx((1.0 + 0.1 * 2.0 + 0.9 * 3.0) / 2.0)
    assert window_mean(t, y, 0.5, 1.05) == pytest.approx((0.5 * 1.0 + 0.05 * 1.5) / 0.55)
    with pytest.raises(ValueError):
        window_mean(t, y, -1.0, 2.0)


# ------------------------------------------------------------------------------------------------
# tstop from the deck

@pytest.mark.parametrize("text,value", [
    ("132n", 132e-9), ("0.132u", 132e-9), ("1.32e-7", 132e-9), ("132ns", 132e-9),
    ("132N", 132e-9), ("2.5p", 2.5e-12), ("1f", 1e-15), ("3m", 3e-3), ("2meg", 2e6),
    (".5n", 0.5e-9), ("10", 10.0), ("1e-9s", 1e-9),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("bad", ["", "n132", "1..2n", "{x}", "e9", "1.2.3"])
def test_spice_number_rejects(bad):
    with pytest.raises(DeckError):
        spice_number(bad)


@pytest.mark.parametrize("deck,tstop", [
    (".tran 1p 132n\n.end\n", 132e-9),
    ("* t\n.tran 1p 130n uic ; comment\n.control\nrun\n.endc\n", 130e-9),
    ("* t\n.param tl=0.25u\n.tran 1p {tl}\n", 250e-9),
    ("* t\n.control\nop\ntran 1e-12 0.132u 0 5p\n.endc\n", 132e-9),
    ("* t\n.tran 1p\n+ 40n\n", 40e-9),
    ("* t\n* .tran 1p 999n\n.TRAN 1P 2.06U\n", 2.06e-6),
    ("* t\n.tran 1p 10n\n.control\ntran 1p 60n\nwrite x.raw\n.endc\n", 60e-9),
    ("* t\n.param trel=2u\n.param tend={trel + 130n}\n.tran 1p {tend}\n", 2.13e-6),
    ("* t\n.param trel=2u\n.tran 1p { (trel+130n) * 1 }\n", 2.13e-6),
    ("* t\n.param TREL = 2n\n.tran 1p 'trel+130n'\n", 132e-9),
])
def test_deck_tstop(tmp_path, deck, tstop):
    path = tmp_path / "run.sp"
    path.write_text(deck)
    assert deck_tstop(path) == pytest.approx(tstop, rel=1e-15)


@pytest.mark.parametrize("deck,msg", [
    ("* no transient\n.op\n.end\n", "no transient"),
    ("* t\n.tran 1p {2*tl}\n", "'tl' in '{2\\*tl}' is not a numeric .param"),
    ("* t\n.param tl=1n\n.tran 1p {max(tl,2n)}\n", "give --tstop"),
    ("* t\n.tran 1p {2**40}\n", "cannot evaluate"),
    ("* t\n.tran 1p 10n\n.control\nrun\ntran 1p 60n\n.endc\n", "different lengths"),
    ("* t\n.tran 1p\n", "without TSTOP"),
])
def test_deck_tstop_refused(tmp_path, deck, msg):
    path = tmp_path / "run.sp"
    path.write_text(deck)
    with pytest.raises(DeckError, match=msg):
        deck_tstop(path)


@pytest.mark.parametrize("deck,writes", [
    ("* t\n.control\ntran 1n 2u\nwrite a.raw v(x)\ntran 10p 170n\nwrite b.raw v(x)\n.endc\n",
     {"a.raw": 2e-6, "b.raw": 170e-9}),
    ("* t\n.param trel=2n tpost=160n\n.tran 10p {trel + tpost}\n.control\ntran 1n 2u\n"
     "write up.raw v(x)\nreset\nrun\nif 1\n  reset\n  run\nend\nwrite lock.raw v(x)\n.endc\n",
     {"up.raw": 2e-6, "lock.raw": 162e-9}),
    ("* t\n.tran 1p 10n\n.control\nrun\nwrite ./out/x.raw v(a)\nwrite x2.raw\n.endc\n",
     {"x.raw": 10e-9, "x2.raw": 10e-9}),
])
def test_write_tstops(tmp_path, deck, writes):
    path = tmp_path / "run.sp"
    path.write_text(deck)
    assert write_tstops(path) == pytest.approx(writes, rel=1e-15)


@pytest.mark.parametrize("deck,msg", [
    ("* t\n.control\nwrite a.raw\ntran 1n 2u\n.endc\n", "before any transient"),
    ("* t\n.control\nop\nrun\nwrite a.raw\n.endc\n", "no .tran card"),
    ("* t\n.control\ntran 1n 2u\nwrite a.raw\ntran 1n 3u\nwrite a.raw\n.endc\n",
     "different lengths"),
    ("* t\n.control\ntran 1n {x}\nwrite a.raw\n.endc\n", "give --tstop"),
])
def test_write_tstops_refused(tmp_path, deck, msg):
    path = tmp_path / "run.sp"
    path.write_text(deck)
    with pytest.raises(DeckError, match=msg):
        write_tstops(path)


def test_lock_deck_must_write_both_runs(case_run, run_post):
    case, folder = case_run("lock_equal")
    deck = [line for line in case["deck"] if not line.startswith("write lock_powerup.raw")]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    status, out, err = run_post("lock", folder)
    assert status == 1 and out == "" and "does not write lock_powerup.raw" in err


def test_lock_paths_and_stop_times_as_options(case_run, monkeypatch, capsys):
    _, folder = case_run("lock_equal")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    from measure import lock
    files = ["--raw", str(folder / "lock.raw"), "--powerup-raw", str(folder / "lock_powerup.raw")]
    assert lock.main(files + ["--deck", str(folder / "run.sp")]) == 0
    assert parse_figures(capsys.readouterr().out)["rail_settle_ns"][0] == pytest.approx(50.0)
    assert lock.main(files + ["--tstop", "132n", "--powerup-tstop", "0.4u"]) == 0
    assert parse_figures(capsys.readouterr().out)["lock_ns"][0] == pytest.approx(15.3)
    assert lock.main(files + ["--tstop", "132n", "--powerup-tstop", "0.5u"]) == 1
    cap = capsys.readouterr()
    assert cap.out == "" and "lock_powerup.raw: run ends at 4e-07 s, short of tstop" in cap.err


def test_missing_deck_fails_and_prints_nothing(case_run, run_post):
    _, folder = case_run("mc_unequal")
    (folder / "run.sp").unlink()
    status, out, err = run_post("mc", folder)
    assert status == 1 and out == "" and "cannot read deck" in err


def test_tstop_option_overrides_the_deck(case_run, run_post):
    _, folder = case_run("mc_unequal")
    (folder / "run.sp").unlink()
    status, out, _ = run_post("mc", folder, "--tstop", "132n")
    assert status == 0 and parse_figures(out)["locked"][0] == 1
    status, out, err = run_post("mc", folder, "--tstop", "140n")
    assert status == 1 and out == "" and "short of tstop" in err


def test_explicit_paths_without_signoff_dir(case_run, monkeypatch, capsys):
    _, folder = case_run("mc_unequal")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    from measure import mc
    assert mc.main([]) == 1
    assert capsys.readouterr().out == ""
    assert mc.main(["--raw", str(folder / "mc.raw"), "--deck", str(folder / "run.sp")]) == 0
    assert parse_figures(capsys.readouterr().out)["phase_err_max_deg"][0] == pytest.approx(2.0)


# ------------------------------------------------------------------------------------------------
# A run that ngspice writes: ten pulse sources with known delays, through the real raw format

def pulse_deck(release_ns, tstop_ns, late_ps6=2.0):
    """The mc bench's form: one run from the operating point, RST released at release_ns."""
    start = release_ns + 0.3
    taps = []
    for k in range(10):
        td = start * 1e3 + 50.0 * k - 10.0 + (late_ps6 if k == 6 else 0.0)   # ps; crossing at td+10
        taps.append(f"Vph{k} ph{k} 0 pulse(0 0.8 {td:.3f}p 20p 20p 230p 500p)")
    supplies = ["Vvdd vdd 0 1.2", "Vvring vring 0 0.8",
                f"Vrst rst 0 pwl(0 1.2 {release_ns * 1e3 - 25:.3f}p 1.2 "
                f"{release_ns * 1e3 + 25:.3f}p 0)"]
    vecs = " ".join(f"v(ph{k})" for k in range(10))
    return "\n".join(["* ten pulse sources standing in for the taps"] + taps + supplies + [
        f".tran 50p {tstop_ns}n",   # TSTEP is also the largest step; the ramps set breakpoints
        ".control", "set num_threads=1", "run",
        f"write mc.raw {vecs} v(vring) v(rst) v(vdd)",
        ".endc", ".end"]) + "\n"


def lock_pulse_deck(late_ps6=2.0):
    """The lock bench's form: a power-up with RST high (VDD to 1.2 V in 200 ns, VRING over to
    0.84 V at 150 ns and back to 0.80 V at 250 ns), then, by alterparam, a run from the operating
    point with RST released at 2 ns and the taps from 2.3 ns."""
    taps = []
    for k in range(10):
        late = late_ps6 if k == 6 else 0.0
        taps.append(f"Vph{k} ph{k} 0 pulse(0 0.8 {{trel + 0.3n + {50 * k - 10 + late:.3f}p}} "
                    "20p 20p 230p 500p)")
    return "\n".join([
        "* ten pulse sources standing in for the taps, after a power-up",
        ".param powerup=1",
        ".param trel={2n + powerup}",
        ".param tramp={1p + powerup*200n}"] + taps + [
        "Vvdd vdd 0 pwl(0 {1.2*(1-powerup)} {tramp} 1.2)",
        "Rload vdd 0 400",
        "Vvring vring 0 pwl(0 {0.8*(1-powerup)} {0.75*tramp} {0.8+0.04*powerup} {1.25*tramp} 0.8)",
        "Vrst rst 0 pwl(0 {1.2*(1-powerup)} {tramp} 1.2 {trel-25p} 1.2 {trel+25p} 0)",
        ".tran 50p 132n",
        ".control", "set num_threads=1",
        "tran 1n 400n",
        "write lock_powerup.raw v(vring) v(vdd) v(rst)",
        "alterparam powerup=0",
        "reset",
        "run",
        "write lock.raw " + " ".join(f"v(ph{k})" for k in range(10))
        + " v(vring) v(rst) v(vdd) i(vvdd)",
        ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_ngspice_written_mc_run(tmp_path, fmt, run_post):
    deck = pulse_deck(2.0, 132)
    if fmt == "ascii":
        deck = deck.replace("set num_threads=1", "set num_threads=1\nset filetype=ascii")
    (tmp_path / "run.sp").write_text(deck)
    run_ngspice(tmp_path / "run.sp")
    status, out, err = run_post("mc", tmp_path)
    assert status == 0, err
    f = parse_figures(out)
    # PH6 2 ps late = 1.44 deg; less the mean 0.144: +1.296 on PH6, -0.144 on the others
    assert f["locked"][0] == 1
    assert f["lock_ns"][0] == pytest.approx(0.3, abs=printed_tolerance(3))
    assert f["freq_ghz"][0] == pytest.approx(2.0, abs=printed_tolerance(6))
    for k in range(10):
        want = 1.296 if k == 6 else -0.144
        assert f[f"phase_err_t{k}_deg"][0] == pytest.approx(want, abs=printed_tolerance(4))
    assert f["phase_err_max_deg"][0] == pytest.approx(1.296, abs=printed_tolerance(4))


def test_ngspice_written_lock_run(tmp_path, run_post):
    (tmp_path / "run.sp").write_text(lock_pulse_deck())
    run_ngspice(tmp_path / "run.sp")
    status, out, err = run_post("lock", tmp_path)
    assert status == 0, err
    f = parse_figures(out)
    assert f["locked"][0] == 1
    assert f["lock_ns"][0] == pytest.approx(0.3, abs=printed_tolerance(3))
    assert f["rail_settle_ns"][0] == pytest.approx(50.0, abs=printed_tolerance(3))
    assert f["vring_v"][0] == pytest.approx(0.8, abs=printed_tolerance(6))
    assert f["power_mw"][0] == pytest.approx(1.2 ** 2 / 400 * 1e3, abs=printed_tolerance(4))
    assert f["phase_err_max_deg"][0] == pytest.approx(1.296, abs=printed_tolerance(4))


# ------------------------------------------------------------------------------------------------
# Dispatch: python3 -m measure NAME

def run_module(*args):
    return subprocess.run([sys.executable, "-m", "measure", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_dispatch_end_to_end(case_run):
    _, folder = case_run("mc_ringdown")
    proc = subprocess.run([sys.executable, "-m", "measure", "mc"], cwd=ROOT, capture_output=True,
                          text=True, env={**__import__("os").environ, "SIGNOFF_DIR": str(folder)})
    assert proc.returncode == 0, proc.stderr
    assert parse_figures(proc.stdout)["lock_ns"][0] == pytest.approx(14.8)


@pytest.mark.parametrize("args,status,msg", [
    ((), 2, "usage"),
    (("nosuch",), 2, "no subcommand 'nosuch'"),
    (("rawfile",), 2, "library, not a subcommand"),
    (("../x",), 2, "no subcommand"),
])
def test_dispatch_refuses(args, status, msg):
    proc = run_module(*args)
    assert proc.returncode == status and proc.stdout == "" and msg in proc.stderr


def test_dispatch_finds_a_new_module_by_name(tmp_path, monkeypatch, capsys):
    import measure
    import measure.__main__ as dispatch
    (tmp_path / "probe.py").write_text(
        "def main(argv):\n    print('probe_figure = ' + str(len(argv)))\n    return 0\n")
    monkeypatch.setattr(measure, "__path__", list(measure.__path__) + [str(tmp_path)])
    assert dispatch.main(["probe", "a", "b"]) == 0
    assert capsys.readouterr().out == "probe_figure = 2\n"
    sys.modules.pop("measure.probe", None)


def test_supply_current_vector_is_an_option(case_run, run_post):
    case, folder = case_run("lock_equal")
    vec = synth.build(case, synth.run_of(case, "lock"))
    vec = {("vsup#branch" if k == "i(vvdd)" else k): v for k, v in vec.items()}
    synth.write_raw(folder / "lock.raw", vec, "binary")
    status, out, err = run_post("lock", folder)
    assert status == 1 and out == "" and "missing vector(s) i(vvdd)" in err
    status, out, err = run_post("lock", folder, "--supply-current", "i(vsup)")
    assert status == 0, err
    assert parse_figures(out)["power_mw"][0] == pytest.approx(3.72, abs=printed_tolerance(4))
