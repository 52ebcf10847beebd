#!/usr/bin/env python3
"""trim: the trim code search on short transistor runs (command bench, first form).

A 5-bit successive approximation on the ring frequency, then a nearest-code step:

    code = 0
    for bit in 16, 8, 4, 2, 1:          # MSB first
        if f(code | bit) <= 2.000 GHz:  # the rail (and f) rise with the code
            code |= bit
    # now f(code) <= 2.000 GHz < f(code + 1), or code is an end of the range
    sar_code = whichever of code, code + 1 (within 0..31) is nearer to 2.000 GHz

f(code) is one run of benches/trim_run.sp at that code: shard_top from its operating point (the
rail already settled at the code), RST released at 2 ns, the frequency of the ten taps over the
last 20 ns of a 52 ns run (measure/supply.ring_frequency: all ten taps must agree on the period).
Every code is simulated at most once. The supply power is taken from the run at sar_code.

Prints sar_code, sar_freq_ghz and power_mw. It does not print freq_ghz or model_err_pct: the
frequency at the code that the model's search finds, and the model's agreement, belong to the
model and its logic (not built yet; their rows are pending). The search runs each code from a
settled rail, so it says nothing about the wait that trim logic needs after a code step.

Run by the sign-off tool (command bench) with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR
set; exits non-zero, printing nothing on stdout, when a simulation fails or can't be measured.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import cli                                   # noqa: E402
from measure.cli import MeasureError                      # noqa: E402
from measure.ring import TAP_VECTORS                      # noqa: E402
from measure.supply import ring_frequency                 # noqa: E402

TARGET_HZ = 2.000e9
WINDOW_S = 20e-9
TSTOP_S = 52e-9
VECTORS = ["time"] + TAP_VECTORS + ["v(vring)", "v(vdd)", "i(vvdd)"]
TEMPLATE = os.path.join(ROOT, "benches", "trim_run.sp")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def spiceinit(folder: str):
    """ngspice start-up for one run: one thread, the kit's compiled device models."""
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def deck_for(code: int) -> str:
    text = open(TEMPLATE).read()
    text = re.sub(r"^\.include \.\./", f".include {ROOT}/", text, flags=re.M)
    text = re.sub(r"^\.include (\w+\.sp)", f".include {ROOT}/benches/\\1", text, flags=re.M)
    text = re.sub(r"^\.param code=\d+", f".param code={code}", text, flags=re.M)
    title, rest = text.split("\n", 1)
    head = (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")
    return f"{title}\n{head}{rest}"


def run(code: int, base: str) -> dict:
    folder = os.path.join(base, f"code{code:02d}")
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(deck_for(code))
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"code {code}: ngspice exited {done.returncode} (see {folder}/run.log)")
    w = cli.load_transient(os.path.join(folder, "trim.raw"), VECTORS, TSTOP_S)
    f_hz = ring_frequency(w["time"], [w[v] for v in TAP_VECTORS], w["v(vring)"], WINDOW_S)
    t = w["time"]
    m = t >= t[-1] - WINDOW_S
    p = w["v(vdd)"][m] * -w["i(vvdd)"][m]
    power_w = np.trapezoid(p, t[m]) / (t[m][-1] - t[m][0])
    sys.stderr.write(f"trim: code {code:2d}: {f_hz * 1e-9:.6f} GHz, {power_w * 1e3:.4f} mW\n")
    return {"f": f_hz, "p": power_w}


def search(base: str):
    seen = {}

    def f(code):
        if code not in seen:
            seen[code] = run(code, base)
        return seen[code]["f"]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if f(code | bit) <= TARGET_HZ:
            code |= bit
    candidates = [c for c in (code, code + 1) if 0 <= c <= 31]
    best = min(candidates, key=lambda c: (abs(f(c) - TARGET_HZ), c))
    return best, seen[best]


def main() -> int:
    try:
        base = os.environ["SIGNOFF_DIR"]
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
            if not os.environ.get(key):
                raise MeasureError(f"{key} is not set")
        code, res = search(base)
    except (MeasureError, OSError, KeyError) as err:
        sys.stderr.write(f"trim: FAIL: {err}\n")
        return 1
    cli.emit([("sar_code", code, 0),
              ("sar_freq_ghz", res["f"] * 1e-9, 6),
              ("power_mw", res["p"] * 1e3, 4)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
