"""Gain flatness over a band, from the bench's AC node voltages.

The gain is |v(out) / v(pin)| in dB; the flatness is its largest deviation from the gain at
the reference frequency, over every point inside the band and at the band's two ends, which
are interpolated in log frequency as meas.s11 does, so that an end which falls a rounding
error outside the sweep's own points is still read.
"""

import numpy as np

from meas.raw import (MeasError, add_band, axis, band, check_band, folder, interpolate, main,
                      number, parse_specs, parser, read)


def gain_curve(path):
    """Frequencies and the gain from v(pin) to v(out) in dB."""
    vectors = read(path, ["frequency", "v(pin)", "v(out)"])
    frequencies = axis(vectors, "frequency", path)
    if frequencies[0] <= 0:
        raise MeasError(f"{path}: zero frequency in an AC sweep")
    if np.any(vectors["v(pin)"] == 0) or np.any(vectors["v(out)"] == 0):
        raise MeasError(f"{path}: v(pin) or v(out) is exactly zero, the gain has no dB value")
    return frequencies, 20 * np.log10(np.abs(vectors["v(out)"] / vectors["v(pin)"]))


def flatness_db(path, low, high, reference):
    """Largest |gain - gain at reference| from low to high, both ends included; the reference
    lies in the band (measure checks it)."""
    frequencies, gain = gain_curve(path)
    check_band(path, frequencies, low, high)
    centre = interpolate(frequencies, gain, reference)
    inside = gain[(frequencies >= low) & (frequencies <= high)]
    ends = [interpolate(frequencies, gain, f) for f in (low, high)]
    worst = max(np.max(np.abs(inside - centre), initial=0.0), *(abs(end - centre) for end in ends))
    return float(worst)


def measure(argv=None):
    arguments = parser("Gain flatness over a band from ngspice AC raw files (v(pin) to v(out)).")
    add_band(arguments)
    arguments.add_argument("--fref", default="5e6", help="reference frequency in Hz (default 5e6)")
    arguments.add_argument("figures", nargs="+", help="name:file")
    options = arguments.parse_args(argv)
    low, high = band(options)
    reference = number(options.fref, "--fref")
    if not low <= reference <= high:
        raise MeasError(f"reference {reference:g} Hz is outside the band {low:g} to {high:g} Hz")
    return [(name, flatness_db(folder(options.dir) / file, low, high, reference))
            for name, file in parse_specs(options.figures, 2)]


if __name__ == "__main__":
    main("meas.flat", measure)
