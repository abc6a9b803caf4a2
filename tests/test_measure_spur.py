# ============================================================================
# test_measure_spur.py  Ripple spur and harmonics of a long transient
# ============================================================================

import numpy as np
import pytest

from figures import run_script
from measure import MeasureError
from measure.rawfile import Plot, write
from measure.spur import amplitude, largest, measure

SIGNAL    = 10.0
TONE      = 1e3
EDGE      = 1e-6
STEP      = 5e-6
GAIN      = 39.4
INPUT     = 1e-3
RIPPLE    = 1e-4
START     = 0.1
SPAN      = 0.1
HARMONICS = [TONE * order for order in range(2, 21)]


def square_peak(order, peak=RIPPLE):
    """Harmonic of the square below: odd orders only, each edge 1 us long."""
    if order % 2 == 0:
        return 0.0
    return 4 * peak / (order * np.pi) * np.sinc(order * TONE * EDGE)


def square(time, peak):
    """pulse(-peak peak 0 1u 1u 499u 1m), as a source of the deck drives it."""
    phase = np.mod(time, 1 / TONE)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - 0.5 / TONE) / EDGE, 0, 1)
    return peak * (2 * (rise - fall) - 1)


def grid(stop, seed=3):
    """Uneven steps as ngspice takes them: random below the maximum step,
    every pulse corner a breakpoint with a short step after it, some
    breakpoints written twice."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.3, 1.0, int(2 * stop / STEP)) * STEP)
    corners = (np.arange(0, stop, 1 / TONE)[:, None]
               + [0, EDGE, 0.5 / TONE, 0.5 / TONE + EDGE]).ravel()
    time = np.concatenate(([0.0, stop], time, corners, corners + EDGE / 50, corners[::7]))
    return np.sort(time[time <= stop])


def record(stop=START + SPAN, ripple=RIPPLE, extra=None):
    time = grid(stop)
    signal = INPUT * np.sin(2 * np.pi * SIGNAL * time + 0.3)
    output = GAIN * signal + square(time, ripple) + 0.02
    if extra:
        frequency, peak = extra
        output = output + peak * np.cos(2 * np.pi * frequency * time)
    return time, signal + 1e-4, output


def raw_file(path, stop=START + SPAN):
    time, signal, output = record(stop)
    write(path, [Plot("longrun", "Transient Analysis",
                      {"time": time, "vin": signal, "vout": output})])
    return path


def spur(*args):
    return run_script("measure.spur", *args, "--start", START, "--span", SPAN)


# ---- Normal operation -------------------------------------------------------

def test_known_amplitudes(tmp_path):
    status, figures = spur(raw_file(tmp_path / "longrun.raw"))

    assert status == 0
    assert figures["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert figures["input_mvpk"] == pytest.approx(1e3 * INPUT, rel=0.01)
    assert figures["spur_out_uvpk"] == pytest.approx(1e6 * square_peak(1), rel=0.01)
    assert figures["spur_uvpk"] == pytest.approx(1e6 * square_peak(1) / GAIN, rel=0.01)
    assert figures["spur_dbc"] == pytest.approx(
        20 * np.log10(square_peak(1) / GAIN / INPUT), abs=0.1)
    assert figures["harmonic_hz"] == 3000
    assert figures["harmonic_uvpk"] == pytest.approx(1e6 * square_peak(3) / GAIN, rel=0.01)


def test_given_gain(tmp_path):
    path = raw_file(tmp_path / "longrun.raw")
    status, figures = spur(path, "--gain-db", 20 * np.log10(GAIN / 2))

    assert status == 0
    assert figures["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert figures["spur_uvpk"] == pytest.approx(2e6 * square_peak(1) / GAIN, rel=0.01)
    assert figures["harmonic_uvpk"] == pytest.approx(2e6 * square_peak(3) / GAIN, rel=0.01)


def test_each_tone_alone():
    time, signal, output = record()

    assert amplitude(time, signal, SIGNAL, START, SPAN) == pytest.approx(INPUT, rel=0.01)
    assert amplitude(time, output, SIGNAL, START, SPAN) == pytest.approx(GAIN * INPUT, rel=0.01)
    for order in (1, 3, 5, 9, 19):
        assert amplitude(time, output, order * TONE, START, SPAN) == pytest.approx(
            square_peak(order), rel=0.01)
    for order in (2, 4, 10):
        assert amplitude(time, output, order * TONE, START, SPAN) < 1e-3 * square_peak(1)


def test_coarse_steps():
    # a triangle is exactly linear between its corners, so a few uneven
    # samples a period must still give its harmonics, 8 A / (pi n)^2
    rng = np.random.default_rng(5)
    corners = np.arange(0, 2 * SPAN * TONE + 1) / (2 * TONE)
    time = np.sort(np.concatenate((corners, rng.uniform(0, SPAN, 300))))
    phase = np.mod(time * TONE, 1)
    triangle = RIPPLE * (1 - 4 * np.abs(phase - 0.5))
    for order in (1, 3, 5):
        assert amplitude(time, triangle, order * TONE, 0, SPAN) == pytest.approx(
            8 * RIPPLE / (np.pi * order) ** 2, rel=0.01)


def test_factor_of_two():
    time, _, output = record(ripple=2 * RIPPLE)
    found = amplitude(time, output, TONE, START, SPAN)

    assert found == pytest.approx(2 * square_peak(1), rel=0.01)
    assert found != pytest.approx(square_peak(1), rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_harmonic_either_order(order):
    time, _, output = record()
    assert largest(time, output, HARMONICS[::order], START, SPAN) == (
        3000, pytest.approx(square_peak(3), rel=0.01))

    # an even harmonic above the third, which the square itself lacks
    time, _, output = record(extra=(4000, 0.6 * RIPPLE))
    assert largest(time, output, HARMONICS[::order], START, SPAN) == (
        4000, pytest.approx(0.6 * RIPPLE, rel=0.01))


# ---- Failures ---------------------------------------------------------------

def test_short_record(tmp_path):
    time, _, output = record(stop=START + 0.8 * SPAN)
    with pytest.raises(MeasureError, match="does not cover"):
        amplitude(time, output, TONE, START, SPAN)

    path = raw_file(tmp_path / "short.raw", stop=START + 0.8 * SPAN)
    assert spur(path) == (1, {})


def test_window_not_whole_periods():
    time, _, output = record()
    with pytest.raises(MeasureError, match="whole number"):
        amplitude(time, output, SIGNAL, START, 0.75 * SPAN)


def test_garbled_file(tmp_path):
    path = raw_file(tmp_path / "longrun.raw")
    with pytest.raises(MeasureError, match="no vector"):
        measure(path, "v(missing)", "vin", SIGNAL, TONE, HARMONICS, START, SPAN)
    assert spur(path, "--output", "v(missing)") == (1, {})

    path.write_bytes(path.read_bytes()[:-300])
    with pytest.raises(MeasureError):
        measure(path, "vout", "vin", SIGNAL, TONE, HARMONICS, START, SPAN)
    assert spur(path) == (1, {})
    assert spur(tmp_path / "absent.raw") == (1, {})
