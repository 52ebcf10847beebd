#!/usr/bin/env python3
"""The datasheet's curves, from the runs that `make datasheet-plots` leaves in build/.

    python3 scripts/plot_datasheet.py --source TEXT

Writes doc/freq-code.png (the model's f against code at every corner, from scripts/model_records.tcl,
with the transistors' frequency at the trimmed code from the trim bench's runs), doc/phase-errors.png
(the ten taps' systematic error on the extracted core in the demo's lock run, with the model's
offsets at tt) and doc/lock-transient.png (the demo's taps through reset release). The figures
name the run that made them (--source).
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.rawfile import read_raw  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
COLORS = dict(zip(CORNERS, ["C0", "C1", "C4", "C3", "C2"]))


def model_curve(path):
    rows = [line.split() for line in open(path) if line.strip() and not line.startswith("#")]
    return [int(r[0]) for r in rows], [float(r[1]) for r in rows]


def trim_figures(log):
    """The figures of `signoff sim ... trim` from its log line 'trim CORNER: a=1, b=2, ...'."""
    for line in open(log):
        m = re.match(r"trim (\w+): (.*)$", line.strip())
        if m:
            return dict(kv.split("=") for kv in m.group(2).split(", "))
    raise SystemExit(f"{log}: no figures line")


def freq_code(records, png, source):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        codes, ghz = model_curve(records / "model" / f"{corner}.freq")
        ax.plot(codes, ghz, "-", color=COLORS[corner], lw=1.2, label=f"{corner}, model")
        fig_ = trim_figures(records / f"trim_{corner}.log")
        freq = float(fig_.get("freq_ghz", fig_.get("refused_freq_ghz")))
        marker = "o" if "freq_ghz" in fig_ else "x"
        ax.plot([int(fig_["code"])], [freq], marker, color=COLORS[corner], ms=7, mfc="none",
                mew=1.5)
    ax.plot([], [], "o", color="k", mfc="none", label="transistors at the trimmed code")
    ax.plot([], [], "x", color="k", label="transistors, trim refused")
    ax.axhspan(1.94, 2.06, color="0.85", zorder=0, label="2.000 GHz +-3%")
    ax.set_xlabel("trim code")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_xlim(-0.5, 31.8)
    ax.set_title(f"SHARD frequency against code ({source})", fontsize=9)
    ax.grid(True, lw=0.4, alpha=0.6)
    ax.legend(fontsize=7, loc="upper left", ncol=2)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


def phase_errors(demo_log, params, png, source):
    text = open(demo_log).read()
    lock = [float(re.search(rf"phase_err_t{k}_deg=(-?[0-9.]+)", text).group(1)) for k in range(10)]
    model = [0.0] * 10
    for line in open(params):
        parts = line.split()
        if parts and parts[0] == "offset":
            model[int(parts[1])] = float(parts[2])
    taps = np.arange(10)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.bar(taps - 0.2, lock, 0.4, label="lock bench, tt, code 16 (extracted core in the macro)")
    ax.bar(taps + 0.2, model, 0.4, label="model offsets, tt (extracted core, 0.80 V bench rail)")
    ax.axhline(1.5, color="k", lw=0.6, ls="--")
    ax.axhline(-1.5, color="k", lw=0.6, ls="--", label="phase_sys limit +-1.5 deg")
    ax.set_xticks(taps, [f"PH{k}" for k in taps])
    ax.set_ylabel("systematic phase error (deg)")
    ax.set_title(f"SHARD phase errors ({source})", fontsize=9)
    ax.grid(True, axis="y", lw=0.4, alpha=0.6)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


def lock_transient(raw, png, source):
    plot = [p for p in read_raw(raw) if p.names and p.names[0].lower() == "time"][-1]
    t = plot.data["time"].real * 1e9
    keep = (t > 1.0) & (t < 9.0)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for k in range(10):
        ax.plot(t[keep], plot.data[f"v(ph{k})"].real[keep] + 1.1 * k, lw=0.8, color=f"C{k}")
    ax.plot(t[keep], plot.data["v(rst)"].real[keep] + 11.2, "k", lw=0.8)
    ax.set_yticks([1.1 * k + 0.4 for k in range(10)] + [11.6], [f"PH{k}" for k in range(10)] + ["RST"])
    ax.set_xlabel("time (ns)")
    ax.set_title(f"SHARD reset release and lock ({source})", fontsize=9)
    ax.grid(True, axis="x", lw=0.4, alpha=0.6)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--records", default=str(ROOT / "build/records"))
    p.add_argument("--demo-log", default=str(ROOT / "build/demo.log"))
    p.add_argument("--demo-raw", default=str(ROOT / "build/signoff/shard.sim.lock/spec/lock/tt_code_16.0/lock.raw"))
    p.add_argument("--params", default=str(ROOT / "tests/cases/model_tt.params"))
    p.add_argument("--source", required=True, help="the run that made the figures")
    args = p.parse_args(argv)
    freq_code(Path(args.records), ROOT / "doc/freq-code.png", args.source)
    phase_errors(args.demo_log, args.params, ROOT / "doc/phase-errors.png", args.source)
    lock_transient(args.demo_raw, ROOT / "doc/lock-transient.png", args.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
