"""SHARD measurements: post scripts for the benches, product code.

    python3 -m measure NAME [options]     runs measure.NAME.main(argv)

Subcommands are the modules of this package that define main(argv): lock and mc (measure/ring.py),
supply. Libraries: rawfile (ngspice raw reader), crossings, deck (tstop), cli (shared plumbing).
Each post script prints `name = number` lines on stdout and nothing else; a run it cannot measure
prints nothing and exits 1 with the reason on stderr.
"""

from .rawfile import Plot, RawFileError, read_raw

__all__ = ["Plot", "RawFileError", "read_raw"]
