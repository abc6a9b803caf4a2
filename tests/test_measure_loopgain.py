# ============================================================================
# test_measure_loopgain.py  Double-injection loop gain and phase margin
# ============================================================================

import numpy as np
import pytest

from figures import run_script
from measure import MeasureError
from measure.loopgain import phase_margin, return_ratio
from measure.rawfile import Plot, write

FREQUENCY = np.logspace(-1, 6, 141)


def two_pole(dc, first, second):
    s = 1j * FREQUENCY
    return dc / ((1 + s / first) * (1 + s / second))


def injections(ratio, driving, loaded):
    """Probe readings of a unilateral break with a driving-side source
    impedance and a loaded-side impedance, as derived for the probe."""
    scale = (driving + loaded) * (1 + ratio)
    return loaded / scale, 1 / scale, driving * loaded / scale, driving / scale


def run_files(tmp_path, ratio, driving, loaded):
    v_volt, i_volt, v_curr, i_curr = injections(ratio, driving, loaded)
    paths = []
    for name, v, i in (("v", v_volt, i_volt), ("i", v_curr, i_curr)):
        path = tmp_path / f"loop_{name}.raw"
        vectors = {"frequency": FREQUENCY + 0j, "v(vload)": v, "i(iprobe)": i}
        write(path, [Plot("loop", "AC Analysis", vectors)])
        paths.append(path)
    return paths


def measure(*args):
    return run_script("measure.loopgain", *args)


def analytic_margin(dc, first, second):
    s = np.logspace(-1, 7, 200001)
    ratio = dc / ((1 + 1j * s / first) * (1 + 1j * s / second))
    crossing = np.argmin(np.abs(np.abs(ratio) - 1))
    return 180 + np.degrees(np.angle(ratio[crossing]))


# ---- Normal operation -------------------------------------------------------

def test_ratio_recovered_from_probe_readings():
    ratio = two_pole(1000, 10, 1e4)
    found = return_ratio(*injections(ratio, 1e4 + 0j, 3e4 + 0j))
    assert np.allclose(found, ratio, rtol=1e-9)


def test_margin_of_two_pole_loop(tmp_path):
    # Second pole near the crossing: about 52 degrees, neither 90 nor 0.
    ratio = two_pole(1000, 10, 1e4)
    status, figures = measure(*run_files(tmp_path, ratio, 5e3 + 0j, 2e4 + 0j),
                              "--name", "pm_deg")
    assert status == 0
    assert figures["pm_deg"] == pytest.approx(analytic_margin(1000, 10, 1e4), abs=1.0)


def test_positive_feedback_gives_small_margin():
    # The same magnitude with the sign turned over leaves no margin.
    ratio = -two_pole(1000, 10, 1e4)
    assert phase_margin(FREQUENCY, ratio) < 180 - analytic_margin(1000, 10, 1e4) + 1


def test_band_pass_loop_takes_the_worse_crossing():
    # The rising crossing near 1 Hz has about 90 degrees; the falling one
    # near 100 Hz, with a pole just above it, has less.
    s = 1j * FREQUENCY
    ratio = 100 * (s / 1) / (1 + s / 1) / ((1 + s / 100) * (1 + s / 300))
    level = np.abs(ratio)
    falling = np.flatnonzero((level[:-1] > 1) & (level[1:] <= 1))[0]
    expected = 180 - abs(np.degrees(np.angle(ratio[falling])))
    assert phase_margin(FREQUENCY, ratio) == pytest.approx(expected, abs=2.0)


def test_peak_in_db(tmp_path):
    ratio = 0.5 * two_pole(1, 100, 1e5) * (1 + 1j * FREQUENCY / 10)
    status, figures = measure(*run_files(tmp_path, ratio, 1e3 + 0j, 1e6 + 0j),
                              "--peak", "--name", "peak_db")
    assert status == 0
    assert figures["peak_db"] == pytest.approx(20 * np.log10(np.max(np.abs(ratio))), abs=0.01)


# ---- Faults -----------------------------------------------------------------

def test_loop_without_crossing_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, two_pole(0.5, 10, 1e4))


def test_garbled_file_fails(tmp_path):
    paths = run_files(tmp_path, two_pole(1000, 10, 1e4), 1e4 + 0j, 1e4 + 0j)
    paths[1].write_text("Title: loop\nPlotname: AC Analysis\nFlags: complex\n"
                        "No. Variables: 3\nNo. Points: 141\nVariables:\n\t0\tfrequency\n")
    status, figures = measure(*paths)
    assert status != 0
    assert figures == {}


def test_mismatched_sweeps_fail(tmp_path):
    paths = run_files(tmp_path, two_pole(1000, 10, 1e4), 1e4 + 0j, 1e4 + 0j)
    vectors = {"frequency": FREQUENCY[:100] + 0j,
               "v(vload)": np.ones(100, complex), "i(iprobe)": np.ones(100, complex)}
    write(paths[1], [Plot("loop", "AC Analysis", vectors)])
    status, _ = measure(*paths)
    assert status != 0
