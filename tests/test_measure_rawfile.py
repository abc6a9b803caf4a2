# ============================================================================
# test_measure_rawfile.py  Raw-file reader on ngspice output
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import Plot, RawError, load, read, write

DECK = Path(__file__).parent / "cases" / "rc.sp"
RC   = 1e3 * 100e-9


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    """The two raw files of the RC deck, written by ngspice for this run."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {"ascii": folder / "rc_ascii.raw", "binary": folder / "rc_binary.raw"}


def garble(tmp_path, source, old, new, cut=0):
    data = source.read_bytes().replace(old, new, 1)
    path = tmp_path / source.name
    path.write_bytes(data[:len(data) - cut])
    return path


# ---- Files made by ngspice --------------------------------------------------

@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_plots_and_names(raw, kind):
    path = raw[kind]
    plots = read(path)
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0].names == ["frequency", "v(a)", "v(b)"]
    assert plots[1].names == ["time", "v(a)", "v(b)"]
    assert len(plots[0].vector("frequency")) == 9
    assert len(plots[1].vector("time")) == 63


@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_ac_matches_rc(raw, kind):
    path = raw[kind]
    plot = load(path, "frequency")
    frequency = plot.vector("frequency").real
    expected = 1 / (1 + 2j * np.pi * frequency * RC)
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e5)
    assert np.allclose(plot.vector("v(b)") / plot.vector("v(a)"), expected, rtol=1e-9)


@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_transient_source(raw, kind):
    path = raw[kind]
    plot = load(path, "time")
    time = plot.vector("time")
    assert time[-1] == pytest.approx(1e-3)
    assert np.allclose(plot.vector("v(a)"), np.sin(2 * np.pi * 1e3 * time), atol=1e-9)


def test_ascii_and_binary_agree(raw):
    for text, binary in zip(read(raw["ascii"]), read(raw["binary"])):
        assert text.names == binary.names
        for name in text.names:
            assert np.allclose(text.vector(name), binary.vector(name), rtol=1e-13, atol=0)


# ---- Garbled files ----------------------------------------------------------

def test_truncated_binary(tmp_path, raw):
    path = garble(tmp_path, raw["binary"], b"", b"", cut=100)
    with pytest.raises(RawError, match="truncated"):
        read(path)


def test_truncated_ascii(tmp_path, raw):
    with pytest.raises(RawError):
        read(garble(tmp_path, raw["ascii"], b"", b"", cut=100))


@pytest.mark.parametrize("kind", ["ascii", "binary"])
@pytest.mark.parametrize("points", [b"8", b"10"])
def test_wrong_point_count(tmp_path, raw, kind, points):
    path = garble(tmp_path, raw[kind], b"No. Points: 9", b"No. Points: " + points)
    with pytest.raises(RawError):
        read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"Flags: complex", b"Flags: complex unpadded", "unknown flags"),
    (b"Flags: complex", b"Flags: double", "unknown flags"),
    (b"No. Variables: 3", b"No. Variables 3", "unparsable header"),
    (b"No. Variables: 3", b"No. Variables: three", "unparsable variable"),
    (b"No. Variables: 3", b"No. Variables: 4", "variables listed"),
    (b"Plotname: AC Analysis\n", b"", "lacks"),
])
def test_bad_header(tmp_path, raw, old, new, message):
    with pytest.raises(RawError, match=message):
        read(garble(tmp_path, raw["ascii"], old, new))


def test_missing_vector(raw):
    with pytest.raises(RawError, match="no vector v\\(c\\)"):
        load(raw["ascii"], "frequency").vector("V(c)")


def test_missing_plot(tmp_path, raw):
    path = tmp_path / "ac.raw"
    write(path, [load(raw["ascii"], "frequency")])
    with pytest.raises(RawError, match="found 0"):
        load(path, "time")


# ---- Writer -----------------------------------------------------------------

def test_round_trip(tmp_path):
    frequency = np.logspace(0, 3, 7)
    vectors = {"frequency": frequency + 0j,
               "V(OUTP)":   1 / (1 + 1j * frequency),
               "v(outn)":   0 * frequency + 0j}
    path = tmp_path / "round.raw"
    transient = {"time": frequency, "v(x)": -frequency}
    write(path, [Plot("round trip", "AC Analysis", vectors),
                 Plot("round trip", "Transient Analysis", transient)])

    ac, tran = read(path)
    assert ac.names == ["frequency", "v(outp)", "v(outn)"]
    assert np.allclose(ac.vector("v(outp)"), vectors["V(OUTP)"], rtol=1e-14)
    assert np.array_equal(ac.difference("v(outp)", "0"), ac.vector("v(outp)"))
    assert np.allclose(tran.vector("v(x)"), -frequency, rtol=1e-14)
