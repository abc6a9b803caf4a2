# ============================================================================
# fit.py  Parameters of the behavioural model from block runs
# ============================================================================

import numpy as np
from scipy.optimize import least_squares, nnls

from measure import MeasureError, check_sweep, db_at
from measure.rawfile import load
from measure.response import band_edges

# The response is fitted over the band and its skirts down to WINDOW_DB
# under the peak, which the model's poles can follow. Further out the
# channel can have a shelf and a peak near 3 kHz (at ss, design notes 8.2)
# that two real poles cannot give, and they would pull the fit away from
# the band.
WINDOW_DB = 6.0

# Phase error counts PHASE_WEIGHT times a log magnitude error of the same
# size (1 rad against 0.3 Np, 2.6 dB). At ss the phase near the upper edge
# strays from a single pole's by several degrees while the magnitude
# follows one, and the model is there to carry the gain and -3 dB points.
PHASE_WEIGHT = 0.3

# Poles are held within this factor beyond the ends of the sweep, so that a
# pole the response does not show ends there instead of running off.
POLE_MARGIN = 10.0

# Largest RMS error a fit may leave, in the log of the response (weighted
# as above, 0.1 is about 0.9 dB) and of the noise density (0.15 is about
# 1.3 dB). Before CY1 and CY2 went to 16 units the 20 dB range at ss,
# then within 1 dB of its -3 dB level from 0.7 to 3 kHz, left 0.09, and
# the noise at ff, falling about as 1/f below 3 Hz, 0.13. Since then the
# worst are 0.06 (20 dB range, tt) and 0.05 (noise, ff).
RESPONSE_BOUND = 0.1
NOISE_BOUND    = 0.15

# The second pole is started at these multiples of the upper -3 dB point,
# and the best of the fits is kept.
SECOND_POLE_STARTS = (2.0, 5.0, 20.0, 100.0)

# A perfectly matched channel turns the supply into common mode alone and
# leaves only rounding between its outputs. A differential output under
# SUPPLY_FLOOR of the single-ended one is taken as that floor, so the PSRR
# is capped rather than infinite.
SUPPLY_FLOOR = 1e-9

# The swing ends where the small-signal gain has fallen to this share of
# its value at zero input.
SWING_GAIN_SHARE = 0.1


# ---- Inputs -----------------------------------------------------------------

def check_arrays(frequency, values, minimum):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise MeasureError("frequency and values differ in shape")
    if len(frequency) < minimum:
        raise MeasureError(f"{len(frequency)} points, at least {minimum} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError("frequency or values are not finite")
    check_sweep(frequency)
    return frequency, values


def load_plot(path):
    try:
        return load(path, "frequency")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def load_response(path):
    """Frequency and (V(outp) - V(outn))/(V(inp) - V(inn)) of an AC run."""
    plot = load_plot(path)
    source = plot.difference("v(inp)", "v(inn)")
    if np.any(source == 0):
        raise MeasureError(f"{path}: differential input is zero")
    return plot.vector("frequency").real, plot.difference("v(outp)", "v(outn)") / source


def load_noise(path, scale=2.0):
    """Frequency and input-referred density of a .noise run, in V/sqrt(Hz).

    ngspice refers the noise to one source, so a differential drive of two
    mirrored halves needs scale = 2 to refer it to the differential input."""
    plot = load_plot(path)
    return plot.vector("frequency").real, scale * plot.vector("inoise_spectrum").real


# ---- Band-pass response -----------------------------------------------------

def band_pass(frequency, gain, low, high, second):
    s = 1j * np.asarray(frequency)
    return gain * (s / low) / (1 + s / low) / ((1 + s / high) * (1 + s / second))


def fit_response(frequency, response):
    """Gain (V/V) and the lower, upper and second poles (Hz) of a band-pass.

    Least squares on the complex log of the response, whose real part is the
    log magnitude and whose imaginary part the phase, started from the -3 dB
    points. The poles are returned with high below second."""
    frequency, response = check_arrays(frequency, response, 8)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("response is zero at some frequency")
    low, high = band_edges(frequency, magnitude)

    # Window: the run of points about the peak within WINDOW_DB of it
    level = 20 * np.log10(magnitude)
    peak = int(np.argmax(level))
    outside = np.flatnonzero(level < level[peak] - WINDOW_DB)
    first = outside[outside < peak].max(initial=-1) + 1
    last = outside[outside > peak].min(initial=len(level))
    if last - first < 8:
        raise MeasureError(f"fewer than 8 points within {WINDOW_DB:g} dB of the peak")
    span = np.log([frequency[0] / POLE_MARGIN, frequency[-1] * POLE_MARGIN])
    top = np.log(magnitude[peak])
    bounds = ([top - 1, span[0], span[0], span[0]], [top + 1, span[1], span[1], span[1]])
    frequency, response = frequency[first:last], response[first:last]

    def residual(x):
        error = np.log(band_pass(frequency, *np.exp(x)) / response)
        return np.concatenate([error.real, PHASE_WEIGHT * error.imag])

    best = None
    for share in SECOND_POLE_STARTS:
        start = np.clip(np.log([magnitude[peak], low, high, share * high]),
                        bounds[0], bounds[1])
        result = least_squares(residual, start, bounds=bounds, method="trf",
                               xtol=1e-12, ftol=1e-12, max_nfev=4000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasureError("response fit did not converge")

    rms = np.sqrt(2 * np.mean(residual(best.x) ** 2))
    if rms > RESPONSE_BOUND:
        raise MeasureError(f"response fit leaves an RMS log error of {rms:.3g} "
                           f"(bound {RESPONSE_BOUND:g})")
    gain, low, high, second = np.exp(best.x)
    high, second = sorted([high, second])
    return {"gain": gain, "low": low, "high": high, "second": second, "rms": rms}


# ---- Noise density ----------------------------------------------------------

def noise_density(frequency, white, flicker):
    return np.sqrt(white ** 2 + flicker ** 2 / np.asarray(frequency))


def fit_noise(frequency, density):
    """White density and flicker density at 1 Hz, both in V/sqrt(Hz).

    The squared density is linear in the two squared parts. Each point is
    weighted by its own level, so the fit is on the relative error, and
    neither part may be negative."""
    frequency, density = check_arrays(frequency, density, 4)
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise MeasureError("noise density is not real and positive")

    power = density ** 2
    matrix = np.column_stack([1 / power, 1 / (frequency * power)])
    parts, _ = nnls(matrix, np.ones(len(frequency)))
    if not np.any(parts > 0):
        raise MeasureError("noise fit did not converge")
    white, flicker = np.sqrt(parts)

    error = np.log(noise_density(frequency, white, flicker) / density)
    rms = np.sqrt(np.mean(error ** 2))
    if rms > NOISE_BOUND:
        raise MeasureError(f"noise fit leaves an RMS log error of {rms:.3g} "
                           f"(bound {NOISE_BOUND:g})")
    return {"white": white, "flicker": flicker, "rms": rms}


# ---- Supply rejection -------------------------------------------------------

def supply_rejection(signal_path, supply_path, at):
    """Input-referred PSRR in dB at one frequency, from a run with the
    differential input driven and a run with the supply driven."""
    signal = load_plot(signal_path)
    supply = load_plot(supply_path)
    source = signal.difference("v(inp)", "v(inn)")
    rail = supply.vector("v(vdd)")
    if np.any(source == 0) or np.any(rail == 0):
        raise MeasureError("an AC source of the PSRR runs is zero")

    gain = np.abs(signal.difference("v(outp)", "v(outn)") / source)
    single = np.abs(supply.vector("v(outp)") / rail)
    leak = np.maximum(np.abs(supply.difference("v(outp)", "v(outn)") / rail),
                      SUPPLY_FLOOR * single)
    return db_at(signal.vector("frequency").real, gain, at) - \
        db_at(supply.vector("frequency").real, leak, at)


# ---- Output swing -----------------------------------------------------------

def output_swing(differential_input, differential_output, center_gain=None):
    """Differential output peak (V) of a DC sweep through zero input.

    On each side of zero the swing ends where the small-signal gain has
    fallen to SWING_GAIN_SHARE of its value at zero, which is center_gain
    when the run gives it (ngspice's tf) and else the sweep's own slope.
    The smaller of the two output magnitudes there is returned."""
    vin = np.asarray(differential_input, dtype=float)
    vout = np.asarray(differential_output, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 5:
        raise MeasureError("sweep needs at least 5 points of input and output")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("sweep is not finite")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("sweep input is not increasing")
    if not vin[0] < 0 < vin[-1]:
        raise MeasureError("sweep does not pass through zero input")

    gain = np.abs(np.gradient(vout, vin))
    center = np.interp(0.0, vin, gain) if center_gain is None else abs(center_gain)
    if not np.isfinite(center) or center == 0:
        raise MeasureError("no gain at zero input")
    floor = SWING_GAIN_SHARE * center
    zero = int(np.searchsorted(vin, 0.0))

    peaks = []
    for side in (np.arange(zero, len(vin)), np.arange(zero - 1, -1, -1)):
        fallen = np.flatnonzero(gain[side] <= floor)
        if fallen.size == 0 or fallen[0] == 0:
            raise MeasureError(f"the gain does not fall to {SWING_GAIN_SHARE:g} of "
                               "its value at zero on both sides of the sweep")
        inner, outer = side[fallen[0] - 1], side[fallen[0]]
        share = (gain[inner] - floor) / (gain[inner] - gain[outer])
        peaks.append(abs(vout[inner] + share * (vout[outer] - vout[inner])))
    return min(peaks)
