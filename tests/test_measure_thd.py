# ============================================================================
# test_measure_thd.py  THD of a transient on a non-uniform grid
# ============================================================================

import numpy as np
import pytest

from figures import run_script
from measure.rawfile import Plot, write

FUNDAMENTAL = 10.0
AMPLITUDE   = 0.15


def measure(*args):
    return run_script("measure.thd", *args)


def tran_file(path, periods, second, third, offset=0.0, fundamental=FUNDAMENTAL):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2, 1.0, 4000)
    time = np.concatenate(([0], np.cumsum(steps)))
    time *= periods / fundamental / time[-1]
    phase = 2 * np.pi * fundamental * time
    output = AMPLITUDE * (np.sin(phase + 0.4) + second * np.sin(2 * phase + 1.0)
                          + third * np.cos(3 * phase)) + offset
    vectors = {"time": time, "v(outp)": output / 2 + 0.25, "v(outn)": 0.25 - output / 2}
    write(path, [Plot("thd", "Transient Analysis", vectors)])
    return path


# ---- Normal operation -------------------------------------------------------

def test_known_harmonics(tmp_path):
    path = tran_file(tmp_path / "tran.raw", 5, 0.01, 0.005, offset=0.02)
    status, figures = measure(path)

    assert status == 0
    assert figures["thd_pct"] == pytest.approx(100 * np.hypot(0.01, 0.005), rel=0.02)
    assert figures["fund_mvpk"] == pytest.approx(1e3 * AMPLITUDE, rel=1e-3)


def test_pure_sine(tmp_path):
    path = tran_file(tmp_path / "tran.raw", 3, 0, 0)
    status, figures = measure(path, "--periods", 3)

    assert status == 0
    assert figures["thd_pct"] < 0.01


def test_other_fundamental(tmp_path):
    path = tran_file(tmp_path / "tran.raw", 4, 0.01, 0.005, fundamental=50)
    status, figures = measure(path, "--fundamental", 50, "--periods", 4)

    assert status == 0
    assert figures["thd_pct"] == pytest.approx(100 * np.hypot(0.01, 0.005), rel=0.02)
    assert figures["fund_mvpk"] == pytest.approx(1e3 * AMPLITUDE, rel=1e-3)


# ---- Failures ---------------------------------------------------------------

def test_short_record(tmp_path):
    path = tran_file(tmp_path / "tran.raw", 1.5, 0.01, 0.005)
    assert measure(path) == (1, {})
    assert measure(path, "--periods", 1)[0] == 0


def test_garbled_file(tmp_path):
    path = tran_file(tmp_path / "tran.raw", 3, 0.01, 0.005)
    assert measure(path, "--outn", "v(missing)") == (1, {})

    path.write_bytes(path.read_bytes()[:-300])
    assert measure(path) == (1, {})
    assert measure(tmp_path / "absent.raw") == (1, {})
