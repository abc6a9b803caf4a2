# ============================================================================
# test_measure_response.py  Gain and -3 dB points of a band-pass
# ============================================================================

import numpy as np
import pytest

from figures import run_script
from measure.rawfile import Plot, write

FL   = 0.5
FH   = 250.0
GAIN = 40.0


def measure(*args):
    return run_script("measure.response", *args)


def band_pass(frequency):
    s = 1j * frequency
    return GAIN * (s / FL) / (1 + s / FL) / (1 + s / FH)


def ac_file(path, frequency, output, input_amplitude=1.0):
    vectors = {"frequency": frequency + 0j,
               "v(inp)":    np.full(len(frequency), input_amplitude / 2, complex),
               "v(inn)":    np.full(len(frequency), -input_amplitude / 2, complex),
               "v(outp)":   output / 2,
               "v(outn)":   -output / 2}
    write(path, [Plot("band-pass", "AC Analysis", vectors)])
    return path


def expected_gain_db(frequency):
    return 20 * np.log10(abs(band_pass(frequency)))


# ---- Normal operation -------------------------------------------------------

def test_band_pass(tmp_path):
    frequency = np.logspace(-2, 5, 71)
    path = ac_file(tmp_path / "ac.raw", frequency, band_pass(frequency))
    status, figures = measure(path)

    assert status == 0
    assert figures["fl_hz"] < figures["fh_hz"]
    assert figures["fl_hz"] == pytest.approx(FL, rel=0.02)
    assert figures["fh_hz"] == pytest.approx(FH, rel=0.02)
    assert figures["gain_db"] == pytest.approx(expected_gain_db(10), abs=0.05)


@pytest.mark.parametrize("options", [["--ratio"], ["--vin", 0.2]])
def test_input_amplitude(tmp_path, options):
    frequency = np.logspace(-2, 5, 71)
    path = ac_file(tmp_path / "ac.raw", frequency, 0.2 * band_pass(frequency), 0.2)
    status, figures = measure(path, *options, "--at", 100)

    assert status == 0
    assert figures["gain_db"] == pytest.approx(expected_gain_db(100), abs=0.05)
    assert figures["fl_hz"] == pytest.approx(FL, rel=0.02)


def test_named_vectors(tmp_path):
    frequency = np.logspace(-2, 5, 71)
    path = ac_file(tmp_path / "ac.raw", frequency, band_pass(frequency))
    status, figures = measure(path, "--outp", "v(outp)", "--outn", "0")

    assert status == 0
    assert figures["gain_db"] == pytest.approx(expected_gain_db(10) - 20 * np.log10(2), abs=0.05)


# ---- Failures ---------------------------------------------------------------

@pytest.mark.parametrize("response", [
    lambda frequency: np.full(len(frequency), GAIN, complex),
    lambda frequency: band_pass(frequency) * (1 + frequency / FH),
    lambda frequency: band_pass(frequency) * (1 + FL / frequency),
])
def test_no_crossing(tmp_path, response):
    frequency = np.logspace(-2, 5, 71)
    path = ac_file(tmp_path / "ac.raw", frequency, response(frequency))
    assert measure(path) == (1, {})


def test_unusable_files(tmp_path):
    frequency = np.logspace(-2, 5, 71)
    path = ac_file(tmp_path / "ac.raw", frequency, band_pass(frequency))
    assert measure(path, "--outp", "v(missing)") == (1, {})
    assert measure(path, "--at", 1e6) == (1, {})
    assert measure(tmp_path / "absent.raw") == (1, {})

    path.write_bytes(path.read_bytes()[:-200])
    assert measure(path) == (1, {})
