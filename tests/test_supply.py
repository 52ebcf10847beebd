"""measure supply (measure/supply.py) on synthetic pairs of runs."""

from __future__ import annotations

import numpy as np
import pytest

import synth
from conftest import parse_figures, printed_tolerance
from measure.cli import MeasureError
from measure.supply import ring_frequency

SUPPLY_CASES = [n for n in synth.case_names() if synth.load_case(n)["bench"] == "supply"]
RUNS = [(n, f) for n in SUPPLY_CASES for f in ("binary", "ascii")]


@pytest.mark.parametrize("name,fmt", RUNS, ids=[f"{n}-{f}" for n, f in RUNS])
def test_case(name, fmt, case_run, run_post):
    case, folder = case_run(name, fmt)
    status, out, err = run_post("supply", folder)
    expect = case["expect"]
    if expect["exit"] != 0:
        assert status != 0 and out == "" and "FAIL" in err
        return
    assert status == 0, err
    figures = parse_figures(out)
    assert list(figures) == ["freq_lo_ghz", "freq_hi_ghz", "dfreq_pct"]
    for key, want in expect["figures"].items():
        got, decimals = figures[key]
        assert abs(got - want) <= printed_tolerance(decimals), f"{key} = {got}, want {want}"


def vectors(name, which):
    case = synth.load_case(name)
    run = {**{k: v for k, v in case.items() if k != "runs"}, **case["runs"][which]}
    v = synth.build(case, run)
    return v["time"], [v[f"v(ph{k})"] for k in range(10)], v["v(vring)"]


def test_frequency_at_full_precision():
    assert ring_frequency(*vectors("supply_ok", "lo")) == pytest.approx(2.0e9, rel=1e-12)
    assert ring_frequency(*vectors("supply_ok", "hi")) == pytest.approx(1 / 496e-12, rel=1e-12)


def test_cross_check_threshold_is_a_tenth_of_a_percent():
    # 0.3 deg a cycle: +0.083 % on PH7, accepted; 0.5 deg a cycle: +0.139 %, refused
    assert ring_frequency(*vectors("supply_drift_ok", "hi")) == pytest.approx(1 / 496e-12,
                                                                              rel=1e-12)
    with pytest.raises(MeasureError, match=r"PH7's period differs from PH0's by 0\.139 %"):
        ring_frequency(*vectors("supply_disagree", "hi"))


def test_window_is_the_last_10_ns():
    t, taps, vring = vectors("supply_ok", "lo")
    # stop the taps for the first 45 ns: the last 10 ns of a 60 ns run do not see it
    early = t < 45e-9
    stretched = [np.where(early, 0.0, v) for v in taps]
    assert ring_frequency(t, stretched, vring) == pytest.approx(2.0e9, rel=1e-12)
    with pytest.raises(MeasureError, match="shorter than the 10 ns window"):
        ring_frequency(t[t < 8e-9], [v[t < 8e-9] for v in taps], vring[t < 8e-9])
