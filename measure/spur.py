# ============================================================================
# spur.py  Tone and harmonic amplitudes of a long transient
# ============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, run
from measure.rawfile import load

# a frequency counts as a whole multiple of the window's periods within this
WHOLE = 1e-6

# Below this phase a segment's slope term is taken from its series, because
# sin(x) - x cos(x) loses its digits to cancellation for small x.
SERIES = 1e-2


# ---- Projection -------------------------------------------------------------

def clip(time, values, start, stop):
    """Samples over [start, stop], with the edges interpolated in."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be vectors of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError("record holds values that are not finite")
    # a breakpoint's repeated time point is an empty segment, which adds nothing
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if not stop > start:
        raise MeasureError("window is empty")

    span = stop - start
    if start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise MeasureError(f"record from {time[0]:g} to {time[-1]:g} s does not cover "
                           f"the window from {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def phasor(time, values, frequency):
    """Complex peak amplitude at frequency of the piecewise-linear record.

    Each segment between two samples is integrated exactly against
    exp(-j w t), so uneven steps and sharp edges cost no accuracy. The
    record must span whole periods of frequency."""
    omega = 2 * np.pi * frequency
    length = time[-1] - time[0]
    middle = (time[1:] + time[:-1]) / 2
    half = np.diff(time) / 2
    mean = (values[1:] + values[:-1]) / 2
    rise = np.diff(values)

    # mean and slope of each segment against the segment's centre
    phase = omega * half
    level = mean * 2 * np.sin(phase) / omega
    cubic = np.where(phase < SERIES,
                     phase ** 3 / 3 - phase ** 5 / 30 + phase ** 7 / 840,
                     np.sin(phase) - phase * np.cos(phase))
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(half > 0, rise * cubic / (omega ** 2 * half), 0.0)
    total = np.sum(np.exp(-1j * omega * middle) * (level - 1j * slope))
    return 2 * total / length


# ---- Window -----------------------------------------------------------------

def whole_periods(frequencies, span):
    for frequency in frequencies:
        if frequency <= 0:
            raise MeasureError(f"frequency {frequency:g} Hz is not positive")
        periods = frequency * span
        if periods < 1 - WHOLE or abs(periods - round(periods)) > WHOLE * periods:
            raise MeasureError(f"window of {span:g} s is not a whole number of "
                               f"periods of {frequency:g} Hz")


def amplitude(time, values, frequency, start, span):
    """Peak amplitude of one tone over [start, start + span]."""
    whole_periods([frequency], span)
    window = clip(time, values, start, start + span)
    return abs(phasor(*window, frequency))


def largest(time, values, frequencies, start, span):
    """Frequency and peak amplitude of the largest of a set of tones."""
    if len(frequencies) == 0:
        raise MeasureError("no harmonic to search")
    whole_periods(frequencies, span)
    window = clip(time, values, start, start + span)
    amplitudes = [abs(phasor(*window, frequency)) for frequency in frequencies]
    index = int(np.argmax(amplitudes))
    return frequencies[index], amplitudes[index]


def refer(amplitude, gain):
    """An output amplitude referred to the input by a gain in V/V."""
    if not gain > 0 or not np.isfinite(gain):
        raise MeasureError(f"gain {gain:g} cannot refer a spur to the input")
    return amplitude / gain


# ---- Record -----------------------------------------------------------------

def spur(time, output, signal_input, signal, tone, harmonics, start, span, gain_db=None):
    """Gain at the signal, and the tone and its largest harmonic referred to
    the input by that gain, or by gain_db where it is given."""
    whole_periods([signal, tone, *harmonics], span)
    input_peak = amplitude(time, signal_input, signal, start, span)
    output_peak = amplitude(time, output, signal, start, span)
    if input_peak == 0:
        raise MeasureError(f"input holds nothing at {signal:g} Hz")
    gain = output_peak / input_peak if gain_db is None else 10 ** (gain_db / 20)
    tone_peak = amplitude(time, output, tone, start, span)
    harmonic, harmonic_peak = largest(time, output, harmonics, start, span)
    spur_input = refer(tone_peak, gain)
    return {
        "gain_db":            20 * np.log10(output_peak / input_peak),
        "input_mvpk":         1e3 * input_peak,
        "spur_uvpk":          1e6 * spur_input,
        "spur_dbc":           20 * np.log10(spur_input / input_peak),
        "spur_out_uvpk":      1e6 * tone_peak,
        "harmonic_hz":        harmonic,
        "harmonic_uvpk":      1e6 * refer(harmonic_peak, gain),
        "harmonic_out_uvpk":  1e6 * harmonic_peak,
    }


def measure(path, output, signal_input, signal, tone, harmonics, start, span, gain_db=None):
    plot = load(path, "time")
    return spur(plot.vector("time"), plot.vector(output), plot.vector(signal_input),
                signal, tone, harmonics, start, span, gain_db)


# ---- Command line -----------------------------------------------------------

def frequencies(text):
    try:
        values = [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of frequencies") from None
    if not values:
        raise argparse.ArgumentTypeError("no frequency given")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.spur",
        description="Gain at a signal tone, and a spur and its largest harmonic "
                    "referred to the input, over whole periods of a transient.")
    parser.add_argument("rawfile", metavar="RAWFILE")
    parser.add_argument("--output", metavar="VECTOR", default="vout",
                        help="differential output vector (default vout)")
    parser.add_argument("--input", metavar="VECTOR", default="vin",
                        help="differential input vector (default vin)")
    parser.add_argument("--signal", metavar="HZ", type=float, default=10.0,
                        help="signal frequency for the gain (default 10)")
    parser.add_argument("--tone", metavar="HZ", type=float, default=1e3,
                        help="spur frequency (default 1000)")
    parser.add_argument("--harmonics", metavar="HZ,HZ", type=frequencies,
                        default=[1e3 * order for order in range(2, 21)],
                        help="frequencies searched for the largest harmonic "
                             "(default 2 kHz to 20 kHz)")
    parser.add_argument("--start", metavar="S", type=float, default=1.0,
                        help="settling time before the window (default 1)")
    parser.add_argument("--span", metavar="S", type=float, default=3.0,
                        help="window length, whole periods of every frequency "
                             "(default 3)")
    parser.add_argument("--gain-db", metavar="DB", type=float,
                        help="gain that refers the spur to the input "
                             "(default the gain measured at the signal)")
    args = parser.parse_args(argv)

    return run(parser.prog, lambda: measure(args.rawfile, args.output, args.input,
                                            args.signal, args.tone, args.harmonics,
                                            args.start, args.span, args.gain_db))


if __name__ == "__main__":
    sys.exit(main())
