"""benches/core_caps.tcl (the drawn core's wire capacitance) on small netlists in tests/cases."""

from __future__ import annotations

import os
import shutil
import subprocess

import pytest

from conftest import ROOT, parse_figures, printed_tolerance

SCRIPT = ROOT / "benches" / "core_caps.tcl"
CASES = ROOT / "tests" / "cases"


def run(*args, env=None):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    done = subprocess.run([tclsh, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, timeout=60)
    return done.returncode, done.stdout, done.stderr


def expected(order):
    # node k: (10 + k) fF counted up, (19 - k) fF counted down, and 2 fF between n0 and n5 (up)
    # or n9 and n4 (down); the largest node is n9 going up and n0 going down
    nodes = [10.0 + k if order == "up" else 19.0 - k for k in range(10)]
    for k in ((0, 5) if order == "up" else (9, 4)):
        nodes[k] += 2.0
    mean = sum(nodes) / 10
    figures = {f"cap_n{k}_ff": c for k, c in enumerate(nodes)}
    figures |= {f"cap_ph{k}_ff": 3.0 + 0.1 * k for k in range(10)}
    figures |= {"node_cap_mean_ff": mean, "node_cap_spread_pct": (max(nodes) - min(nodes)) / mean * 100}
    return figures


@pytest.mark.parametrize("order", ["up", "down"])
def test_known_capacitances(order):
    status, out, err = run(CASES / f"core_caps_{order}.sp")
    assert status == 0, err
    figures = parse_figures(out)
    want = expected(order)
    assert list(figures) == list(want)
    for key, value in want.items():
        got, decimals = figures[key]
        assert abs(got - value) <= printed_tolerance(decimals), f"{key} = {got}, want {value}"
    # 53.69 % either way round: the spread does not depend on which node is the largest
    assert figures["node_cap_spread_pct"][0] == pytest.approx(8 / 14.9 * 100, abs=1e-4)


def test_netlist_from_the_environment():
    status, out, err = run(env={"SIGNOFF_NETLIST": str(CASES / "core_caps_up.sp")})
    assert status == 0, err
    assert parse_figures(out)["cap_n9_ff"][0] == pytest.approx(19.0)


@pytest.mark.parametrize("case, reason", [
    ("core_caps_garbled.sp", "unreadable value"),
    ("core_caps_missing_node.sp", "no capacitance on ph7"),
    ("core_caps_no_core.sp", "no subcircuit shard_core"),
])
def test_bad_netlists_fail(case, reason):
    status, out, err = run(CASES / case)
    assert status != 0 and out == "" and reason in err


def test_missing_netlist_fails(tmp_path):
    status, out, err = run(tmp_path / "none.spice")
    assert status != 0 and out == "" and "cannot read" in err
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    status, out, err = run(empty)
    assert status != 0 and out == ""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    done = subprocess.run([shutil.which("tclsh"), str(SCRIPT)], capture_output=True, text=True, env=env,
                          timeout=60)
    assert done.returncode != 0 and done.stdout == ""
