#!/usr/bin/env python3
"""Plot the separation curve for the datasheet: doc/sep-curve.png from a sep_curve.csv.

    python3 scripts/plot_sep.py [CSV] [PNG] [--source TEXT]

CSV defaults to build/signoff/shard.sim.sep/spec/sep/tt/sep_curve.csv (what `signoff sim
signoff/shard.toml sep --corner tt` leaves), PNG to doc/sep-curve.png. The CSV is measure/sep.py's:
kind (rise, fall, ring_rise, ring_fall), s_ps, d_ps. The bench's curves are lines, each ending (x) at
the largest separation at which the chain still holds its state; the ring's pairs from the lock
transient are points (most fall on the locked point).
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CSV = ROOT / "build/signoff/shard.sim.sep/spec/sep/tt/sep_curve.csv"
DEFAULT_PNG = ROOT / "doc/sep-curve.png"


def read_curve(path):
    data = {}
    with open(path, newline="") as fh:
        rows = csv.DictReader(fh)
        if rows.fieldnames != ["kind", "s_ps", "d_ps"]:
            raise SystemExit(f"{path}: not a sep_curve.csv (columns {rows.fieldnames})")
        for row in rows:
            data.setdefault(row["kind"], []).append((float(row["s_ps"]), float(row["d_ps"])))
    for kind in ("rise", "fall"):
        if not data.get(kind):
            raise SystemExit(f"{path}: no '{kind}' curve")
    return data


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("csv", nargs="?", default=str(DEFAULT_CSV))
    p.add_argument("png", nargs="?", default=str(DEFAULT_PNG))
    p.add_argument("--source", default="schematic, tt, signoff sim sep",
                   help="which run made the curve (printed in the title)")
    args = p.parse_args(argv)
    data = read_curve(args.csv)

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    styles = {"rise": ("C0", "rising token"), "fall": ("C3", "falling token")}
    for kind, (color, label) in styles.items():
        pts = sorted(data[kind])
        ax.plot([s for s, _ in pts], [d for _, d in pts], "-", color=color, lw=1.5,
                label=f"bench, {label}")
        # the curve ends where the chain stops holding (stage i+1 lets go of its state)
        ax.plot([pts[-1][0]], [pts[-1][1]], "x", color=color, ms=7, mew=1.5)
        ring = data.get(f"ring_{kind}", [])
        lo, hi = pts[0][0], pts[-1][0]
        ring = [(s, d) for s, d in ring if lo - 20 <= s <= hi + 20]
        if ring:
            ax.plot([s for s, _ in ring], [d for _, d in ring], "o", ms=3.5, mfc="none",
                    color=color, label=f"ring lock transient, {label}")
    ax.plot([], [], "x", color="k", ms=7, mew=1.5, label="last separation the chain holds")
    ax.set_xlabel("separation S = t(request) - t(acknowledge) (ps)")
    ax.set_ylabel("stage delay D from the later input (ps)")
    ax.set_title(f"SHARD stage separation curve ({args.source})", fontsize=9)
    ax.grid(True, lw=0.4, alpha=0.6)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
