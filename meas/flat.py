"""Gain flatness over a band, from the bench's AC node voltages.

The gain is |v(out) / v(pin)| in dB; the flatness is its largest deviation from the gain at
the reference frequency, over every point inside the band and at the band's two ends, which
are interpolated in log frequency as meas.s11 does, so that an end which falls a rounding
error outside the sweep's own points is still read.
"""

import math

import numpy as np

from meas.raw import MeasError, axis, folder, main, number, parse_specs, parser, read


def gain_curve(path):
    """Frequencies and the gain from v(pin) to v(out) in dB."""
    vectors = read(path, ["frequency", "v(pin)", "v(out)"])
    frequencies = axis(vectors, "frequency", path)
    if frequencies[0] <= 0:
        raise MeasError(f"{path}: zero frequency in an AC sweep")
    if np.any(vectors["v(pin)"] == 0) or np.any(vectors["v(out)"] == 0):
        raise MeasError(f"{path}: v(pin) or v(out) is exactly zero, the gain has no dB value")
    return frequencies, 20 * np.log10(np.abs(vectors["v(out)"] / vectors["v(pin)"]))


def gain_at(frequencies, gain, frequency):
    """The gain in dB at one frequency, interpolated in log frequency."""
    return float(np.interp(math.log(frequency), np.log(frequencies), gain))


def flatness_db(path, low, high, reference):
    """Largest |gain - gain at reference| from low to high, both ends included; the reference
    lies in the band (measure checks it)."""
    frequencies, gain = gain_curve(path)
    first, last = frequencies[0] * (1 - 1e-9), frequencies[-1] * (1 + 1e-9)
    if not (first <= low and high <= last):
        raise MeasError(
            f"{path}: {low:g} to {high:g} Hz is outside the data "
            f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    centre = gain_at(frequencies, gain, reference)
    inside = gain[(frequencies >= low) & (frequencies <= high)]
    ends = [gain_at(frequencies, gain, f) for f in (low, high)]
    worst = max(np.max(np.abs(inside - centre), initial=0.0), *(abs(end - centre) for end in ends))
    return float(worst)


def measure(argv=None):
    arguments = parser("Gain flatness over a band from ngspice AC raw files (v(pin) to v(out)).")
    arguments.add_argument("--fmin", default="1e6", help="band start in Hz (default 1e6)")
    arguments.add_argument("--fmax", default="20e6", help="band end in Hz (default 20e6)")
    arguments.add_argument("--fref", default="5e6", help="reference frequency in Hz (default 5e6)")
    arguments.add_argument("figures", nargs="+", help="name:file")
    options = arguments.parse_args(argv)
    low, high = number(options.fmin, "--fmin"), number(options.fmax, "--fmax")
    reference = number(options.fref, "--fref")
    if not 0 < low <= high:
        raise MeasError(f"band {low:g} to {high:g} Hz is empty or not positive")
    if not low <= reference <= high:
        raise MeasError(f"reference {reference:g} Hz is outside the band {low:g} to {high:g} Hz")
    return [(name, flatness_db(folder(options.dir) / file, low, high, reference))
            for name, file in parse_specs(options.figures, 2)]


if __name__ == "__main__":
    main("meas.flat", measure)
