"""Input reflection against the source resistance, from the bench's AC node voltages."""

import math

import numpy as np

from meas.raw import (MeasError, add_band, axis, band, check_band, folder, interpolate, main,
                      parse_specs, parser, read)


def s11_curve(path, source_ohms):
    """Frequencies and complex S11 of the pin: Zin = v(pin) / ((v(src) - v(drv)) / Rs)."""
    vectors = read(path, ["frequency", "v(src)", "v(drv)", "v(pin)"])
    frequencies = axis(vectors, "frequency", path)
    current = (vectors["v(src)"] - vectors["v(drv)"]) / source_ohms
    if np.any(current == 0):
        raise MeasError(f"{path}: no current through the source resistor")
    impedance = vectors["v(pin)"] / current
    return frequencies, (impedance - source_ohms) / (impedance + source_ohms)


def worst_db(path, source_ohms, low, high):
    """Largest |S11| in dB from low to high, the band's ends interpolated in log frequency."""
    frequencies, s11 = s11_curve(path, source_ohms)
    check_band(path, frequencies, low, high)
    if frequencies[0] <= 0:
        raise MeasError(f"{path}: zero frequency in an AC sweep")
    inside = np.abs(s11[(frequencies >= low) & (frequencies <= high)])
    ends = [interpolate(frequencies, s11, f) for f in (low, high)]
    worst = max(np.max(inside, initial=0.0), *np.abs(ends))
    if worst == 0:
        raise MeasError(f"{path}: S11 is exactly zero, the bench is not a circuit")
    return 20 * math.log10(worst)


def measure(argv=None):
    arguments = parser("Worst S11 over a band from ngspice AC raw files.")
    add_band(arguments)
    arguments.add_argument("figures", nargs="+", help="name:file:source_ohms")
    options = arguments.parse_args(argv)
    low, high = band(options)
    return [(name, worst_db(folder(options.dir) / file, ohms, low, high))
            for name, file, ohms in parse_specs(options.figures, 3)]


if __name__ == "__main__":
    main("meas.s11", measure)
