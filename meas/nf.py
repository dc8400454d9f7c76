"""Noise figure from the input-referred noise of an ngspice .noise run, source at 290 K."""

import math

import numpy as np

from meas.raw import BOLTZMANN, KELVIN, MeasError, axis, folder, from_environment, main, number, parse_specs, parser, read

STANDARD_KELVIN = 290.0


def density(path, frequency):
    """Input-referred noise density in V/sqrt(Hz), interpolated in log frequency."""
    vectors = read(path, ["frequency", "inoise_spectrum"])
    frequencies = axis(vectors, "frequency", path)
    noise = np.abs(vectors["inoise_spectrum"])
    low, high = frequencies[0], frequencies[-1]
    if not low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
        raise MeasError(f"{path}: {frequency:g} Hz is outside the data ({low:g} to {high:g} Hz)")
    if frequencies[0] <= 0 or np.any(noise <= 0):
        raise MeasError(f"{path}: zero or negative frequency or noise")
    power = np.exp(np.interp(math.log(frequency), np.log(frequencies), np.log(noise**2)))
    return math.sqrt(power)


def noise_factor(noise, source_ohms, celsius):
    """F = 1 + (vn^2 - 4kT Rs)/(4k 290 Rs): the bench's Rs is at the circuit temperature T."""
    kelvin = celsius + KELVIN
    added = noise**2 - 4 * BOLTZMANN * kelvin * source_ohms
    if added <= 0:
        raise MeasError(
            f"input noise {noise:.4g} V/sqrt(Hz) is not above the source's own at {celsius:g} C: "
            "wrong source resistance or temperature")
    return 1 + added / (4 * BOLTZMANN * STANDARD_KELVIN * source_ohms)


def measure(argv=None):
    arguments = parser("Noise figure at one frequency from ngspice .noise raw files.")
    arguments.add_argument("--freq", required=True, help="frequency in Hz")
    arguments.add_argument("--temp", help="circuit temperature in C (default $SIGNOFF_TEMP)")
    arguments.add_argument("figures", nargs="+", help="name:file:source_ohms")
    options = arguments.parse_args(argv)
    frequency = number(options.freq, "--freq")
    if frequency <= 0:
        raise MeasError("--freq must be positive")
    celsius = from_environment(options.temp, "SIGNOFF_TEMP", "run temperature")
    if celsius <= -KELVIN:
        raise MeasError(f"temperature {celsius:g} C is below absolute zero")
    figures = []
    for name, file, ohms in parse_specs(options.figures, 3):
        noise = density(folder(options.dir) / file, frequency)
        figures.append((name, 10 * math.log10(noise_factor(noise, ohms, celsius))))
    return figures


if __name__ == "__main__":
    main("meas.nf", measure)
