# ============================================================================
# test_measure_psrr.py  PSRR from a signal run and a supply run
# ============================================================================

import numpy as np
import pytest

from figures import run_script
from measure.rawfile import Plot, write

FREQUENCY = np.logspace(0, 4, 29)


def measure(*args):
    return run_script("measure.psrr", *args)


def ac_file(path, vdd, inp, inn, output):
    size = len(FREQUENCY)
    vectors = {"frequency": FREQUENCY + 0j,
               "v(vdd)":    np.full(size, vdd, complex),
               "v(inp)":    np.full(size, inp, complex),
               "v(inn)":    np.full(size, inn, complex),
               "v(outp)":   output / 2,
               "v(outn)":   -output / 2}
    write(path, [Plot("psrr", "AC Analysis", vectors)])
    return path


def signal_file(path):
    return ac_file(path, 0, 0.5, -0.5, np.full(len(FREQUENCY), 50.0 + 0j))


def supply_file(path):
    # Leakage onto the inputs is kept so that it cannot be taken for a source.
    output = 0.2 * np.sqrt(FREQUENCY / 100) * np.exp(0.3j)
    return ac_file(path, 1, 1e-3, 2e-3, output)


# ---- Normal operation -------------------------------------------------------

def test_either_order(tmp_path):
    signal = signal_file(tmp_path / "signal.raw")
    supply = supply_file(tmp_path / "supply.raw")
    expected = 20 * np.log10(50 / 0.2)

    for order in ([signal, supply], [supply, signal]):
        status, figures = measure(*order)
        assert status == 0
        assert figures["psrr_db"] == pytest.approx(expected, abs=0.01)


def test_other_frequency(tmp_path):
    signal = signal_file(tmp_path / "signal.raw")
    supply = supply_file(tmp_path / "supply.raw")
    status, figures = measure(supply, signal, "--at", 400)

    assert status == 0
    assert figures["psrr_db"] == pytest.approx(20 * np.log10(50 / 0.4), abs=0.01)


# ---- Failures ---------------------------------------------------------------

def test_roles_not_found(tmp_path):
    signal = signal_file(tmp_path / "signal.raw")
    supply = supply_file(tmp_path / "supply.raw")
    neither = ac_file(tmp_path / "neither.raw", 0, 0, 0, np.ones(len(FREQUENCY), complex))

    assert measure(signal, neither) == (1, {})
    assert measure(neither, supply) == (1, {})
    assert measure(supply, supply) == (1, {})
    assert measure(signal, signal) == (1, {})


def test_garbled_file(tmp_path):
    signal = signal_file(tmp_path / "signal.raw")
    supply = supply_file(tmp_path / "supply.raw")
    supply.write_bytes(supply.read_bytes().replace(b"No. Points: 29", b"No. Points: 30"))

    assert measure(signal, supply) == (1, {})
    assert measure(signal, tmp_path / "absent.raw") == (1, {})
    assert measure(signal, supply, "--at", 1e5) == (1, {})
