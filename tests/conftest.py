"""Shared fixtures: the project root on sys.path, a runner for the post scripts, figure parsing."""

from __future__ import annotations

import importlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import synth  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?)$")


def parse_figures(stdout: str) -> dict:
    """stdout of a post script as {name: (value, decimals)}; every line must be a figure."""
    out = {}
    for line in stdout.splitlines():
        m = FIGURE.match(line)
        assert m, f"stdout line is not 'name = number': {line!r}"
        name, text = m.groups()
        assert name not in out, f"figure {name} printed twice"
        decimals = len(text.split(".")[1]) if "." in text else 0
        out[name] = (float(text), decimals)
    return out


def printed_tolerance(decimals: int) -> float:
    """Half the last printed digit: as tight as the printed figure allows."""
    return 0.5 * 10.0 ** (-decimals) + 1e-12


@pytest.fixture
def run_post(monkeypatch, capsys):
    """`python3 -m measure NAME`, in-process, SIGNOFF_DIR=folder: (status, stdout, stderr)."""

    def run(name: str, folder, *args):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        capsys.readouterr()
        module = importlib.import_module(f"measure.{name}")
        status = module.main(list(args))
        cap = capsys.readouterr()
        return status, cap.out, cap.err

    return run


@pytest.fixture
def case_run(tmp_path):
    """Write a case's files in a fresh folder: returns (case, folder)."""

    def make(name: str, fmt: str = "binary"):
        case = synth.load_case(name)
        folder = tmp_path / f"{name}_{fmt}"
        synth.write_run(case, folder, fmt)
        return case, folder

    return make


def ngspice_or_fail():
    """ngspice must be on PATH: a test that needs it fails (never skips) without it."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the real-format tests cannot run"
    return exe


def run_ngspice(deck: Path):
    exe = ngspice_or_fail()
    proc = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, capture_output=True,
                          text=True)
    assert proc.returncode == 0, f"ngspice failed:\n{proc.stdout}\n{proc.stderr}"
    return proc
