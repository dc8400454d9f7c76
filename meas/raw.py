"""Raw files of ngspice, read through spicelib and checked before any figure is made."""

import argparse
import logging
import math
import os
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

# spicelib logs a truncated header as a warning and then returns no plot; the checks below
# turn that into an error, so its own messages would only add lines to stderr.
logging.getLogger("spicelib").setLevel(logging.CRITICAL)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class MeasError(Exception):
    pass


def read(path, names):
    """The named vectors of the first plot holding all of them, as float or complex arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
    except Exception as error:
        reason = " ".join(str(error).split())
        raise MeasError(f"{path}: unreadable raw file ({reason})") from None
    plots = raw.plots
    if not plots:
        raise MeasError(f"{path}: truncated raw file (no complete plot)")
    content = path.read_bytes()
    encoding = raw.encoding
    # A file cut inside a header leaves that plot out without an error from spicelib.
    headers = content.count("Plotname:".encode(encoding))
    if headers != len(plots):
        raise MeasError(f"{path}: truncated raw file ({len(plots)} of {headers} plots complete)")
    # An ascii file cut inside its last number still parses, to a wrong value; ngspice ends
    # every point with an empty line.
    if any(plot.raw_type == "values:" for plot in plots) and not content.endswith("\n\n".encode(encoding)):
        raise MeasError(f"{path}: truncated raw file (ascii data does not end with its last point)")
    for plot in plots:
        present = {name.lower(): name for name in plot.get_trace_names()}
        if all(name.lower() in present for name in names):
            vectors = {}
            for name in names:
                data = np.asarray(plot.get_wave(present[name.lower()]))
                if not np.all(np.isfinite(data)):
                    raise MeasError(f"{path}: vector '{name}' holds NaN or infinite values")
                if np.iscomplexobj(data) and not np.any(data.imag):
                    data = data.real
                vectors[name] = data.astype(complex if np.iscomplexobj(data) else float)
            return vectors
    held = ", ".join(plots[0].get_trace_names())
    missing = [name for name in names if name.lower() not in {n.lower() for n in plots[0].get_trace_names()}]
    raise MeasError(f"{path}: missing vector {', '.join(repr(m) for m in missing)} (holds {held})")


def axis(vectors, name, path):
    """The sweep axis, real, increasing, at least two points."""
    values = np.real(vectors[name])
    if values.size < 2:
        raise MeasError(f"{path}: '{name}' has fewer than two points")
    if np.any(np.diff(values) < 0):
        raise MeasError(f"{path}: '{name}' is not increasing")
    return values


def add_band(arguments):
    """The --fmin and --fmax options of a measurement over a band."""
    arguments.add_argument("--fmin", default="1e6", help="band start in Hz (default 1e6)")
    arguments.add_argument("--fmax", default="20e6", help="band end in Hz (default 20e6)")


def band(options):
    """The band of add_band's options, low and high in Hz."""
    low, high = number(options.fmin, "--fmin"), number(options.fmax, "--fmax")
    if not 0 < low <= high:
        raise MeasError(f"band {low:g} to {high:g} Hz is empty or not positive")
    return low, high


def check_band(path, frequencies, low, high):
    """The band must lie in the sweep, its ends allowed a rounding error outside it."""
    if not (frequencies[0] * (1 - 1e-9) <= low and high <= frequencies[-1] * (1 + 1e-9)):
        raise MeasError(
            f"{path}: {low:g} to {high:g} Hz is outside the data "
            f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")


def interpolate(frequencies, values, frequency):
    """A real or complex curve at one frequency, interpolated in log frequency."""
    logs, at = np.log(frequencies), math.log(frequency)
    if np.iscomplexobj(values):
        return np.interp(at, logs, values.real) + 1j * np.interp(at, logs, values.imag)
    return float(np.interp(at, logs, values))


def parse_specs(texts, fields):
    """Figure specifications 'name:file' or 'name:file:ohms'."""
    specs = []
    for text in texts:
        parts = text.split(":")
        if len(parts) != fields:
            form = "name:file:ohms" if fields == 3 else "name:file"
            raise MeasError(f"figure '{text}' is not of the form {form}")
        if fields == 3:
            ohms = number(parts[2], f"resistance of '{parts[0]}'")
            if ohms <= 0:
                raise MeasError(f"resistance of '{parts[0]}' must be positive")
            parts[2] = ohms
        specs.append(parts)
    return specs


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise MeasError(f"{what} is not finite: '{text}'")
    return value


def from_environment(given, variable, what):
    """An option's value, else the environment's, else an error."""
    if given is not None:
        return number(given, what)
    if os.environ.get(variable, "") != "":
        return number(os.environ[variable], f"{what} from {variable}")
    raise MeasError(f"no {what}: give it as an option or set {variable}")


def folder(given):
    if given is not None:
        return Path(given)
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


class _Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(message)


def parser(description):
    arguments = _Arguments(description=description)
    arguments.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR, else here)")
    return arguments


def main(program, measure):
    """Runs measure(); prints its figures, each with an optional note, only if all were made."""
    try:
        figures = measure()
    except MeasError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        reason = " ".join(str(error).split())
        print(f"{program}: {type(error).__name__}: {reason}", file=sys.stderr)
        sys.exit(1)
    for name, value, *_ in figures:
        if not math.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            sys.exit(1)
    for name, value, *note in figures:
        if note:
            print(f"{program}: {name}: {note[0]}", file=sys.stderr)
        print(f"{name} = {value:.4f}")
