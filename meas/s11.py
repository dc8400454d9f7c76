"""Input reflection against the source resistance, from the bench's AC node voltages."""

import math

import numpy as np

from meas.raw import MeasError, axis, folder, main, number, parse_specs, parser, read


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
    if not (frequencies[0] * (1 - 1e-9) <= low and high <= frequencies[-1] * (1 + 1e-9)):
        raise MeasError(
            f"{path}: {low:g} to {high:g} Hz is outside the data "
            f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    if frequencies[0] <= 0:
        raise MeasError(f"{path}: zero frequency in an AC sweep")
    inside = np.abs(s11[(frequencies >= low) & (frequencies <= high)])
    logs = np.log(frequencies)
    ends = [np.interp(math.log(f), logs, s11.real) + 1j * np.interp(math.log(f), logs, s11.imag)
            for f in (low, high)]
    worst = max(np.max(inside, initial=0.0), *np.abs(ends))
    if worst == 0:
        raise MeasError(f"{path}: S11 is exactly zero, the bench is not a circuit")
    return 20 * math.log10(worst)


def measure(argv=None):
    arguments = parser("Worst S11 over a band from ngspice AC raw files.")
    arguments.add_argument("--fmin", default="1e6", help="band start in Hz (default 1e6)")
    arguments.add_argument("--fmax", default="20e6", help="band end in Hz (default 20e6)")
    arguments.add_argument("figures", nargs="+", help="name:file:source_ohms")
    options = arguments.parse_args(argv)
    low, high = number(options.fmin, "--fmin"), number(options.fmax, "--fmax")
    if not 0 < low <= high:
        raise MeasError(f"band {low:g} to {high:g} Hz is empty or not positive")
    return [(name, worst_db(folder(options.dir) / file, ohms, low, high))
            for name, file, ohms in parse_specs(options.figures, 3)]


if __name__ == "__main__":
    main("meas.s11", measure)
