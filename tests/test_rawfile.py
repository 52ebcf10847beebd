"""measure/rawfile.py against files ngspice writes at test time, and against damaged files."""

from __future__ import annotations

import math

import numpy as np
import pytest

import synth
from conftest import run_ngspice
from measure.rawfile import RawFileError, canonical_name, read_raw

RC_DECK = """* tiny RC, tau = 1 ns
V1 a 0 pwl(0 0 1p 1) ac 1
R1 a b 1k
C1 b 0 1p
.tran 5p 5n 0 5p
.control
set num_threads=1
run
write rc_bin.raw v(a) v(b) i(v1)
set filetype=ascii
write rc_ascii.raw v(a) v(b) i(v1)
set filetype=binary
set appendwrite
ac dec 5 1e6 1e10
write rc_multi_bin.raw v(a) v(b)
setplot tran1
write rc_multi_bin.raw v(a) v(b) i(v1)
set filetype=ascii
write rc_multi_ascii.raw v(a) v(b) i(v1)
setplot ac1
write rc_multi_ascii.raw v(a) v(b)
.endc
.end
"""

TAU = 1e-9


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    deck = folder / "rc.sp"
    deck.write_text(RC_DECK)
    run_ngspice(deck)
    return folder


def test_ngspice_binary_and_ascii_agree(rc_files):
    (b,) = read_raw(rc_files / "rc_bin.raw")
    (a,) = read_raw(rc_files / "rc_ascii.raw")
    assert b.names == a.names == ["time", "v(a)", "v(b)", "i(v1)"]
    assert b.plotname == "Transient Analysis" and b.flags == "real"
    assert b.npoints == a.npoints == len(b.data["time"]) > 100
    for name in b.names:
        # ASCII carries 16 significant digits
        np.testing.assert_allclose(a.data[name], b.data[name], rtol=1e-14, atol=1e-30)


def test_ngspice_rc_values(rc_files):
    (p,) = read_raw(rc_files / "rc_bin.raw")
    t, va, vb, i = (p.data[n] for n in ("time", "v(a)", "v(b)", "i(v1)"))
    assert t[0] == 0.0 and abs(t[-1] - 5e-9) < 1e-21
    assert np.all(np.diff(t) > 0)
    late = t > 10e-12
    # v(b) = 1 - exp(-(t - 0.5 ps)/tau) for a 1 ps ramp, to the integrator's accuracy
    assert np.max(np.abs(vb[late] - (1 - np.exp(-(t[late] - 0.5e-12) / TAU)))) < 2e-3
    # the source current is the resistor current, negative into the + terminal
    np.testing.assert_allclose(i, -(va - vb) / 1e3, rtol=0, atol=1e-12)


def test_names_are_found_every_way(rc_files):
    (p,) = read_raw(rc_files / "rc_bin.raw")
    for alias in ("v(b)", "V(B)", "b", "B"):
        assert alias in p.data
        assert p.data[alias] is p.data["v(b)"]
    for alias in ("i(v1)", "I(V1)", "v1#branch"):
        assert p.data[alias] is p.data["i(v1)"]
    assert "v(c)" not in p.data and p.data.get("c") is None
    assert canonical_name("v(XDUT.X1.N)") == "xdut.x1.n"
    assert canonical_name("i(Vvdd)") == "vvdd#branch"


@pytest.mark.parametrize("fname", ["rc_multi_bin.raw", "rc_multi_ascii.raw"])
def test_ngspice_two_plots_real_and_complex(rc_files, fname):
    plots = read_raw(rc_files / fname)
    assert len(plots) == 2
    ac = next(p for p in plots if p.plotname == "AC Analysis")
    tran = next(p for p in plots if p.plotname == "Transient Analysis")
    assert ac.is_complex and not tran.is_complex
    assert ac.names == ["frequency", "v(a)", "v(b)"]
    assert tran.names == ["time", "v(a)", "v(b)", "i(v1)"]
    f = ac.data["frequency"].real
    assert ac.npoints == len(f) == 21
    np.testing.assert_allclose(f[[0, -1]], [1e6, 1e10], rtol=1e-12)
    expect = 1.0 / (1.0 + 2j * math.pi * f * TAU)
    np.testing.assert_allclose(ac.data["v(b)"], expect, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(tran.data["v(b)"],
                               read_raw(rc_files / "rc_bin.raw")[0].data["v(b)"], rtol=1e-14)


def test_ngspice_file_cut_short_is_refused(rc_files, tmp_path):
    data = (rc_files / "rc_bin.raw").read_bytes()
    for cut in (len(data) - 1, len(data) - 32, len(data) // 2 + 5):
        bad = tmp_path / f"cut{cut}.raw"
        bad.write_bytes(data[:cut])
        with pytest.raises(RawFileError, match="truncated"):
            read_raw(bad)
    text = (rc_files / "rc_ascii.raw").read_bytes()
    bad = tmp_path / "cut.raw"
    bad.write_bytes(text[: len(text) * 2 // 3])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(bad)


# ------------------------------------------------------------------------------------------------
# The synthetic writer against the reader, and damaged files

def small_vec(n=50):
    t = np.linspace(0, 1e-9, n)
    return {"time": t, "v(a)": np.sin(t * 1e10), "v(b)": np.cos(t * 1e10), "i(vvdd)": -t * 1e6}


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_synthetic_round_trip(tmp_path, fmt):
    vec = small_vec()
    path = synth.write_raw(tmp_path / "x.raw", vec, fmt)
    (p,) = read_raw(path)
    assert p.names == list(vec) and p.npoints == 50
    assert p.types == ["time", "voltage", "voltage", "current"]
    for name, v in vec.items():
        np.testing.assert_allclose(p.data[name], v, rtol=1e-15, atol=0)
    assert p.data["vvdd#branch"] is p.data["i(vvdd)"]


def damaged(tmp_path, fmt, edit, vec=None):
    data = synth.raw_bytes(vec or small_vec(), fmt)
    path = tmp_path / f"bad_{fmt}.raw"
    path.write_bytes(edit(data))
    return path


BOTH = pytest.mark.parametrize("fmt", ["binary", "ascii"])


@BOTH
def test_fewer_points_than_header(tmp_path, fmt):
    vec = small_vec()
    data = synth.raw_bytes({k: v[:40] for k, v in vec.items()}, fmt, npoints_header=50)
    path = tmp_path / "short.raw"
    path.write_bytes(data)
    with pytest.raises(RawFileError, match="truncated: No. Points = 50, file holds 40 points$"):
        read_raw(path)


def test_partial_last_point_binary(tmp_path):
    path = damaged(tmp_path, "binary", lambda d: d[:-12])
    with pytest.raises(RawFileError, match="49 points and a partial point"):
        read_raw(path)


def test_partial_last_point_ascii(tmp_path):
    # whole lines lost from the last point
    def cut(d):
        lines = d.split(b"\n")
        return b"\n".join(lines[:-4]) + b"\n"
    with pytest.raises(RawFileError, match="partial point"):
        read_raw(damaged(tmp_path, "ascii", cut))


def test_ascii_cut_inside_a_number(tmp_path):
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(damaged(tmp_path, "ascii", lambda d: d.rstrip()[:-7]))


@BOTH
@pytest.mark.parametrize("old,new,msg", [
    (b"No. Points: 50", b"No. Points: 5O", "not a count"),
    (b"No. Variables: 4", b"No. Variables: 5", "4 variables listed, No. Variables says 5"),
    (b"No. Variables: 4", b"No. Variables: 3", "more variables listed"),
    (b"\t2\tv(b)\tvoltage", b"\t3\tv(b)\tvoltage", "out of sequence"),
    (b"\t2\tv(b)\tvoltage", b"\t2", "garbled variable line"),
    (b"Flags: real", b"Flags: rael", "unknown Flags"),
    (b"Plotname: Transient Analysis\n", b"", "lacks 'Plotname'"),
    (b"No. Points: 50\n", b"No. Points 50\n", "garbled header line"),
    (b"Title:", b"Tilte:", "does not start with 'Title:'"),
])
def test_garbled_header(tmp_path, fmt, old, new, msg):
    def edit(d):
        assert old in d
        return d.replace(old, new, 1)
    with pytest.raises(RawFileError, match=msg):
        read_raw(damaged(tmp_path, fmt, edit))


def test_garbled_binary_marker(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, "binary", lambda d: d.replace(b"Binary:", b"Bimary:")))


def test_garbled_ascii_value_and_index(tmp_path):
    with pytest.raises(RawFileError, match="garbled ASCII value"):
        read_raw(damaged(tmp_path, "ascii", lambda d: d.replace(b"\t0.000000000000000e+00",
                                                                 b"\t0.0000000000O0000e+00", 1)))
    with pytest.raises(RawFileError, match="point index out of sequence at point 7"):
        read_raw(damaged(tmp_path, "ascii", lambda d: d.replace(b"\n 7\t", b"\n 8\t", 1)))


@BOTH
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
def test_non_finite_values(tmp_path, fmt, bad):
    vec = small_vec()
    vec["v(b)"][17] = bad
    path = tmp_path / "nan.raw"
    synth.write_raw(path, vec, fmt)
    with pytest.raises(RawFileError, match=r"non-finite value in v\(b\) at point 17"):
        read_raw(path)


@BOTH
def test_time_going_backwards(tmp_path, fmt):
    vec = small_vec()
    vec["time"][30] = vec["time"][28]
    path = synth.write_raw(tmp_path / "back.raw", vec, fmt)
    with pytest.raises(RawFileError, match="time goes backwards at point 30"):
        read_raw(path)


@BOTH
def test_bytes_after_the_data(tmp_path, fmt):
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, fmt, lambda d: d + b"\x01\x02junk"))


def test_two_synthetic_plots_in_one_file(tmp_path):
    a, b = small_vec(30), small_vec(20)
    path = tmp_path / "two.raw"
    path.write_bytes(synth.raw_bytes(a, "binary") + synth.raw_bytes(b, "ascii", plotname="Second"))
    p1, p2 = read_raw(path)
    assert (p1.npoints, p2.npoints, p2.plotname) == (30, 20, "Second")
    np.testing.assert_allclose(p2.data["v(a)"], b["v(a)"], rtol=1e-15)


def test_not_a_raw_file(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)
    deck = tmp_path / "deck.raw"
    deck.write_text(RC_DECK)
    with pytest.raises(RawFileError):
        read_raw(deck)
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
