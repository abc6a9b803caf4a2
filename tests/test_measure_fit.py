# ============================================================================
# test_measure_fit.py  Model parameters from responses, noise and sweeps
# ============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.fit import (SUPPLY_FLOOR, fit_noise, fit_response, load_noise, load_response,
                         output_swing, supply_rejection)
from measure.rawfile import Plot, write

FREQUENCY = np.logspace(-6, 5, 221)
NOISE_FREQUENCY = np.logspace(0, np.log10(150), 45)

GAIN   = 39.4
LOW    = 3.3e-3
HIGH   = 240.0
SECOND = 6.0e3

WHITE   = 640e-9
FLICKER = 2.2e-6


def band_pass(frequency, gain, low, high, second):
    s = 2j * np.pi * np.asarray(frequency)
    wl, wh, w2 = 2 * np.pi * low, 2 * np.pi * high, 2 * np.pi * second
    return gain * (s / wl) / (1 + s / wl) / ((1 + s / wh) * (1 + s / w2))


def noise_density(frequency, white, flicker):
    return np.sqrt(white ** 2 + flicker ** 2 / frequency)


def ac_file(path, frequency, response):
    vectors = {"frequency": frequency + 0j,
               "v(inp)":    np.full(len(frequency), 0.5, complex),
               "v(inn)":    np.full(len(frequency), -0.5, complex),
               "v(outp)":   response / 2,
               "v(outn)":   -response / 2}
    write(path, [Plot("channel", "AC Analysis", vectors)])
    return path


def noise_file(path, frequency, density):
    vectors = {"frequency": frequency + 0j,
               "inoise_spectrum": density / 2 + 0j,
               "onoise_spectrum": 40 * density + 0j}
    write(path, [Plot("noise", "Noise Spectral Density Curves", vectors)])
    return path


def parameters(result):
    return [result[name] for name in ("gain", "low", "high", "second")]


# ---- Band-pass response -----------------------------------------------------

@pytest.mark.parametrize("known", [
    (GAIN, LOW, HIGH, SECOND),
    (10.0, 8.5e-4, 1.2e3, 3.7e3),
    (39.4, 0.5, 320.0, 900.0),
])
def test_response_parameters(known):
    result = fit_response(FREQUENCY, band_pass(FREQUENCY, *known))
    assert parameters(result) == pytest.approx(list(known), rel=0.02)
    assert result["rms"] < 1e-3


@pytest.mark.parametrize("index", range(4))
def test_response_tells_a_factor_of_two(index):
    known = [GAIN, LOW, HIGH, SECOND]
    doubled = list(known)
    doubled[index] *= 2
    result = parameters(fit_response(FREQUENCY, band_pass(FREQUENCY, *doubled)))
    assert result[index] == pytest.approx(doubled[index], rel=0.02)
    assert result[index] != pytest.approx(known[index], rel=0.5)


def test_response_from_raw_file(tmp_path):
    path = ac_file(tmp_path / "ac.raw", FREQUENCY, band_pass(FREQUENCY, GAIN, LOW, HIGH, SECOND))
    result = fit_response(*load_response(path))
    assert parameters(result) == pytest.approx([GAIN, LOW, HIGH, SECOND], rel=0.02)


def test_response_with_small_ripple():
    # A second pole 25 times above the band shows only in the band's phase,
    # so 1 % ripple moves it far more than the others.
    ripple = 1 + 0.01 * np.sin(np.log(FREQUENCY))
    result = fit_response(FREQUENCY, ripple * band_pass(FREQUENCY, GAIN, LOW, HIGH, SECOND))
    assert parameters(result)[:3] == pytest.approx([GAIN, LOW, HIGH], rel=0.03)
    assert result["second"] == pytest.approx(SECOND, rel=0.5)


# ---- Noise density ----------------------------------------------------------

def test_noise_parts():
    result = fit_noise(NOISE_FREQUENCY, noise_density(NOISE_FREQUENCY, WHITE, FLICKER))
    assert result["white"] == pytest.approx(WHITE, rel=0.02)
    assert result["flicker"] == pytest.approx(FLICKER, rel=0.02)


def test_noise_white_alone():
    result = fit_noise(NOISE_FREQUENCY, noise_density(NOISE_FREQUENCY, WHITE, 0))
    assert result["white"] == pytest.approx(WHITE, rel=0.02)
    assert result["flicker"] < 0.01 * WHITE


@pytest.mark.parametrize("white, flicker", [(2 * WHITE, FLICKER), (WHITE, 2 * FLICKER)])
def test_noise_tells_a_factor_of_two(white, flicker):
    result = fit_noise(NOISE_FREQUENCY, noise_density(NOISE_FREQUENCY, white, flicker))
    assert result["white"] == pytest.approx(white, rel=0.02)
    assert result["flicker"] == pytest.approx(flicker, rel=0.02)


def test_noise_from_raw_file(tmp_path):
    density = noise_density(NOISE_FREQUENCY, WHITE, FLICKER)
    path = noise_file(tmp_path / "noise.raw", NOISE_FREQUENCY, density)
    result = fit_noise(*load_noise(path))
    assert result["white"] == pytest.approx(WHITE, rel=0.02)
    assert result["flicker"] == pytest.approx(FLICKER, rel=0.02)


# ---- Supply rejection -------------------------------------------------------

def psrr_files(tmp_path, leak):
    frequency = np.logspace(1, 3, 21)
    size = len(frequency)
    signal = {"frequency": frequency + 0j,
              "v(inp)": np.full(size, 0.5, complex), "v(inn)": np.full(size, -0.5, complex),
              "v(outp)": np.full(size, 20.0, complex), "v(outn)": np.full(size, -20.0, complex),
              "v(vdd)": np.zeros(size, complex)}
    supply = {"frequency": frequency + 0j,
              "v(inp)": np.zeros(size, complex), "v(inn)": np.zeros(size, complex),
              "v(outp)": np.full(size, 0.5 + leak / 2, complex),
              "v(outn)": np.full(size, 0.5 - leak / 2, complex),
              "v(vdd)": np.ones(size, complex)}
    paths = tmp_path / "signal.raw", tmp_path / "supply.raw"
    write(paths[0], [Plot("signal", "AC Analysis", signal)])
    write(paths[1], [Plot("supply", "AC Analysis", supply)])
    return paths


def test_supply_rejection(tmp_path):
    signal, supply = psrr_files(tmp_path, 0.04)
    assert supply_rejection(signal, supply, 100) == pytest.approx(60.0, abs=0.01)


def test_matched_channel_is_capped(tmp_path):
    signal, supply = psrr_files(tmp_path, 0.0)
    expected = 20 * np.log10(40 / (SUPPLY_FLOOR * 0.5))
    assert supply_rejection(signal, supply, 100) == pytest.approx(expected, abs=0.01)


# ---- Output swing -----------------------------------------------------------

def tanh_stage(vin, limit, gain):
    return -limit * np.tanh(gain * vin / limit)


def test_swing_of_a_tanh():
    vin = np.linspace(-0.03, 0.03, 241)
    expected = 0.4 * np.sqrt(0.9)
    assert output_swing(vin, tanh_stage(vin, 0.4, 70)) == pytest.approx(expected, rel=0.01)
    assert output_swing(vin, tanh_stage(vin, 0.4, 70), -70) == pytest.approx(expected, rel=0.01)


def test_swing_on_a_coarse_grid_with_its_gain():
    vin = np.linspace(-0.03, 0.03, 31)
    swing = output_swing(vin, tanh_stage(vin, 0.4, 70), 70)
    assert swing == pytest.approx(0.4 * np.sqrt(0.9), rel=0.02)


def test_swing_takes_the_smaller_side():
    vin = np.linspace(-0.03, 0.03, 241)
    vout = np.where(vin > 0, tanh_stage(vin, 0.2, 70), tanh_stage(vin, 0.4, 70))
    assert output_swing(vin, vout, 70) == pytest.approx(0.2 * np.sqrt(0.9), rel=0.01)


def test_swing_beyond_the_sweep():
    vin = np.linspace(-0.003, 0.003, 31)
    with pytest.raises(MeasureError, match="does not fall"):
        output_swing(vin, tanh_stage(vin, 0.4, 70))


@pytest.mark.parametrize("vin", [np.linspace(0.001, 0.03, 30), np.linspace(0.03, -0.03, 31)])
def test_swing_needs_a_sweep_through_zero(vin):
    with pytest.raises(MeasureError):
        output_swing(vin, tanh_stage(vin, 0.4, 70))


# ---- Bad inputs -------------------------------------------------------------

def test_response_with_nan():
    response = band_pass(FREQUENCY, GAIN, LOW, HIGH, SECOND)
    response[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit_response(FREQUENCY, response)


def test_empty_inputs():
    with pytest.raises(MeasureError):
        fit_response([], [])
    with pytest.raises(MeasureError):
        fit_noise([], [])
    with pytest.raises(MeasureError):
        output_swing([], [])


def test_frequency_not_increasing():
    frequency = FREQUENCY.copy()
    frequency[[50, 51]] = frequency[[51, 50]]
    with pytest.raises(MeasureError, match="increasing"):
        fit_response(frequency, band_pass(FREQUENCY, GAIN, LOW, HIGH, SECOND))
    with pytest.raises(MeasureError, match="increasing"):
        fit_noise(NOISE_FREQUENCY[::-1], noise_density(NOISE_FREQUENCY, WHITE, FLICKER))


def test_shapes_differ():
    with pytest.raises(MeasureError, match="shape"):
        fit_response(FREQUENCY, band_pass(FREQUENCY[:-1], GAIN, LOW, HIGH, SECOND))


def test_noise_not_positive():
    density = noise_density(NOISE_FREQUENCY, WHITE, FLICKER)
    density[3] = 0
    with pytest.raises(MeasureError, match="positive"):
        fit_noise(NOISE_FREQUENCY, density)


def test_response_the_model_cannot_follow():
    # two complex poles with a Q of 2: a peak that real poles cannot give
    s = 1j * FREQUENCY / HIGH
    response = band_pass(FREQUENCY, GAIN, LOW, 1e9, 1e9) / (1 + s / 2 + s ** 2)
    with pytest.raises(MeasureError, match="RMS"):
        fit_response(FREQUENCY, response)


def test_noise_the_model_cannot_follow():
    density = noise_density(NOISE_FREQUENCY, WHITE, FLICKER) * (NOISE_FREQUENCY / 10) ** 0.5
    with pytest.raises(MeasureError, match="RMS"):
        fit_noise(NOISE_FREQUENCY, density)


def test_garbled_raw_files(tmp_path):
    path = ac_file(tmp_path / "ac.raw", FREQUENCY, band_pass(FREQUENCY, GAIN, LOW, HIGH, SECOND))
    path.write_bytes(path.read_bytes()[:-300])
    with pytest.raises(MeasureError):
        load_response(path)

    density = noise_density(NOISE_FREQUENCY, WHITE, FLICKER)
    path = noise_file(tmp_path / "noise.raw", NOISE_FREQUENCY, density)
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 3", b"No. Variables: 4"))
    with pytest.raises(MeasureError):
        load_noise(path)

    with pytest.raises(MeasureError):
        load_response(tmp_path / "absent.raw")


def test_response_file_without_input(tmp_path):
    path = ac_file(tmp_path / "ac.raw", FREQUENCY, band_pass(FREQUENCY, GAIN, LOW, HIGH, SECOND))
    path.write_bytes(path.read_bytes().replace(b"v(inn)", b"v(ixx)"))
    with pytest.raises(MeasureError):
        load_response(path)
