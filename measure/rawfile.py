"""Reader for ngspice raw files, binary and ASCII, real and complex, one or several plots.

The format, as ngspice-45 writes it (`write`, `-r`, `set filetype=ascii`, `set appendwrite`):

    Title: <deck title>
    Date: ...
    Command: ngspice-45, ...
    Plotname: Transient Analysis
    Flags: real                      (or complex)
    No. Variables: 4
    No. Points: 1032                 (-r pads this field with spaces; it is rewritten at the end)
    Variables:
    \t0\ttime\ttime
    \t1\tv(a)\tvoltage               (a name, then its type, then optional words: grid=3, ...)
    Binary:                          (or Values:)
    <data>

Binary data are little-endian float64, point after point, each point holding every variable in
order (a complex value is two float64: real, imaginary; a complex plot stores its scale as complex
too). ASCII data hold, per point, a line " <index>\\t<value>", then "\\t<value>" for each further
variable, then an empty line; a complex value is written "re,im". A second plot starts right after
the data with its own "Title:" line.

Everything that is not exactly that raises RawFileError: a truncated file (fewer points than "No.
Points" says, or a partial last point), a garbled or incomplete header, a variable list whose
length differs from "No. Variables", a value that does not parse, NaN or inf, a time scale that
goes backwards, or bytes after the data that do not start another plot.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

__all__ = ["RawFileError", "Plot", "VectorTable", "read_raw", "canonical_name"]


class RawFileError(Exception):
    """The file is not a complete, well-formed ngspice raw file."""


_V_NAME = re.compile(r"^v\(([^,()]+)\)$")
_I_NAME = re.compile(r"^i\(([^,()]+)\)$")


def canonical_name(name: str) -> str:
    """Key under which a vector is stored: lower case, 'v(x)' -> 'x', 'i(x)' -> 'x#branch'."""
    key = name.strip().lower()
    m = _V_NAME.match(key)
    if m:
        return m.group(1).strip()
    m = _I_NAME.match(key)
    if m:
        return m.group(1).strip() + "#branch"
    return key


class VectorTable(dict):
    """dict of name -> array keyed by canonical name, so that 'v(ph0)', 'V(PH0)' and 'ph0' (and
    'i(vvdd)' and 'vvdd#branch') find the same vector."""

    def __getitem__(self, name):
        return dict.__getitem__(self, canonical_name(name))

    def __contains__(self, name):
        return dict.__contains__(self, canonical_name(name))

    def get(self, name, default=None):
        return dict.get(self, canonical_name(name), default)


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list
    types: list
    npoints: int
    data: VectorTable = field(default_factory=VectorTable)
    header: dict = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags.split()

    def __repr__(self):
        return (f"Plot({self.plotname!r}, flags={self.flags!r}, {len(self.names)} vectors, "
                f"{self.npoints} points)")


_HEADER_KEY = re.compile(r"^([A-Za-z][A-Za-z. ]*?):\s?(.*)$")
_REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points")


def _next_line(buf: bytes, pos: int):
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"header ends without a newline at byte {pos}")
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_int(text: str, what: str) -> int:
    text = text.strip()
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{what} is not a count: {text!r}")
    return int(text)


def _read_header(buf: bytes, pos: int):
    """Parse one plot's header from pos; return (fields, names, types, data_kind, data_pos)."""
    fields = {}
    while True:
        line, pos = _next_line(buf, pos)
        if line.strip() == "":
            if not fields:
                raise RawFileError("empty line where a header starts")
            continue
        if line in ("Binary:", "Values:"):
            raise RawFileError(f"{line} before the variable list")
        m = _HEADER_KEY.match(line)
        if not m:
            raise RawFileError(f"garbled header line {line!r}")
        key, value = m.group(1).strip(), m.group(2)
        if not fields and key != "Title":
            raise RawFileError(f"a plot must start with 'Title:', found {line!r}")
        if key == "Variables":
            break
        if key in fields:
            raise RawFileError(f"header field {key!r} given twice")
        fields[key] = value.strip()
    for key in _REQUIRED:
        if key not in fields:
            raise RawFileError(f"header lacks {key!r}")
    nvars = _parse_int(fields["No. Variables"], "No. Variables")
    npoints = _parse_int(fields["No. Points"], "No. Points")
    if nvars < 1:
        raise RawFileError("No. Variables is zero")
    names, types = [], []
    while True:
        line, pos = _next_line(buf, pos)
        if line in ("Binary:", "Values:"):
            kind = line[:-1].lower()
            break
        parts = line.split()
        if len(parts) < 2:
            raise RawFileError(f"garbled variable line {line!r}")
        if not re.fullmatch(r"\d+", parts[0]) or int(parts[0]) != len(names):
            raise RawFileError(f"variable line out of sequence: {line!r}")
        if len(names) >= nvars:
            raise RawFileError(f"more variables listed than No. Variables = {nvars}")
        names.append(parts[1])
        types.append(parts[2] if len(parts) > 2 else "")
    if len(names) != nvars:
        raise RawFileError(f"{len(names)} variables listed, No. Variables says {nvars}")
    return fields, nvars, npoints, names, types, kind, pos


def _flags(text: str) -> bool:
    words = text.lower().split()
    if not words or any(w not in ("real", "complex", "padded") for w in words):
        raise RawFileError(f"unknown Flags {text!r}")
    if ("real" in words) == ("complex" in words):
        raise RawFileError(f"Flags must say real or complex: {text!r}")
    return "complex" in words


def _read_binary(buf, pos, nvars, npoints, cplx):
    width = 16 if cplx else 8
    nbytes = npoints * nvars * width
    avail = len(buf) - pos
    if avail < nbytes:
        whole = avail // (nvars * width)
        part = " and a partial point" if avail % (nvars * width) else ""
        raise RawFileError(f"truncated: No. Points = {npoints}, file holds {whole} points{part}")
    arr = np.frombuffer(buf, dtype="<f8", count=nbytes // 8, offset=pos)
    if cplx:
        arr = arr[0::2] + 1j * arr[1::2]
    return arr.reshape(npoints, nvars), pos + nbytes


def _read_ascii(buf, pos, nvars, npoints, cplx):
    # The values run up to the next line that starts a header (a letter in column 0) or the end.
    m = re.compile(rb"^[A-Za-z]", re.M).search(buf, pos)
    end = m.start() if m else len(buf)
    block = buf[pos:end]
    if npoints and not block.endswith(b"\n"):
        raise RawFileError("truncated: the last ASCII value line is cut off")
    tokens = block.split()
    per_point = nvars + 1
    if len(tokens) < npoints * per_point:
        whole = len(tokens) // per_point
        part = " and a partial point" if len(tokens) % per_point else ""
        raise RawFileError(f"truncated: No. Points = {npoints}, file holds {whole} points{part}")
    if len(tokens) > npoints * per_point:
        raise RawFileError(f"more ASCII values than No. Points = {npoints} x {nvars} variables")
    if npoints == 0:
        return np.zeros((0, nvars), dtype=complex if cplx else float), end
    table = np.array(tokens).reshape(npoints, per_point)      # byte strings, parsed in C below
    if not all(re.fullmatch(rb"\d+", x) for x in (table[0, 0], table[-1, 0])):
        raise RawFileError("garbled point index")
    try:
        index = table[:, 0].astype(np.int64)
    except ValueError as err:
        raise RawFileError(f"garbled point index: {err}") from None
    if not np.array_equal(index, np.arange(npoints)):
        bad = int(np.argmax(index != np.arange(npoints)))
        raise RawFileError(f"point index out of sequence at point {bad}")
    cells = table[:, 1:]
    try:
        if cplx:
            re_, comma, im_ = np.char.partition(cells, b",").transpose(2, 0, 1)
            if not np.all(comma == b","):
                raise ValueError("a complex value is not written 're,im'")
            values = re_.astype(np.float64) + 1j * im_.astype(np.float64)
        else:
            if np.any(np.char.count(cells, b",")):
                raise ValueError("a complex value in a real plot")
            values = cells.astype(np.float64)
    except ValueError as err:
        raise RawFileError(f"garbled ASCII value: {err}") from None
    return values.reshape(npoints, nvars), end


def read_raw(path) -> list:
    """Read every plot of an ngspice raw file. Raises RawFileError on anything malformed."""
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except OSError as err:
        raise RawFileError(f"cannot read {path}: {err}") from None
    if not buf:
        raise RawFileError(f"{path} is empty")
    plots = []
    pos = 0
    while pos < len(buf):
        if not plots and not buf.startswith(b"Title:"):
            raise RawFileError(f"{path} does not start with 'Title:'")
        if plots and buf[pos:].strip() == b"":
            break
        if plots and not buf.startswith(b"Title:", pos):
            raise RawFileError(f"bytes after plot {len(plots)} do not start another plot")
        fields, nvars, npoints, names, types, kind, pos = _read_header(buf, pos)
        cplx = _flags(fields["Flags"])
        if kind == "binary":
            table, pos = _read_binary(buf, pos, nvars, npoints, cplx)
        else:
            table, pos = _read_ascii(buf, pos, nvars, npoints, cplx)
        if not np.all(np.isfinite(table)):
            r, c = np.argwhere(~np.isfinite(table))[0]
            raise RawFileError(f"non-finite value in {names[c]} at point {r}")
        data = VectorTable()
        for j, name in enumerate(names):
            key = canonical_name(name)
            if dict.__contains__(data, key):
                raise RawFileError(f"vector {name!r} appears twice")
            dict.__setitem__(data, key, np.ascontiguousarray(table[:, j]))
        if names[0].lower() == "time" or types[0].lower() == "time":
            t = data[names[0]].real
            if np.any(np.diff(t) < 0):
                bad = int(np.argmax(np.diff(t) < 0)) + 1
                raise RawFileError(f"time goes backwards at point {bad} "
                                   f"({t[bad]:.6e} s after {t[bad - 1]:.6e} s)")
        plots.append(Plot(title=fields.get("Title", ""), plotname=fields["Plotname"],
                          flags=fields["Flags"], names=names, types=types, npoints=npoints,
                          data=data, header=fields))
    return plots
