"""Wake time: from the enable's rising edge until the gain stays within a tolerance of its
settled value before sleep."""

import math

import numpy as np

from meas.raw import MeasError, axis, folder, from_environment, main, number, parse_specs, parser, read

SAMPLES_PER_PERIOD = 64
REFERENCE_PERIODS = 5
GUARD_PERIODS = 0.25     # keeps the reference clear of the enable's edge
COARSEST_STEP = 0.1      # of a tone period; linear resampling is exact enough below it
PIN_RIPPLE = 0.05        # a one-period lock-in ripples when the tone is not at --tone
SLEEP_DROP_DB = 6.0      # least fall of the gain in the middle of the sleep


def edges(time, enable, threshold):
    """Crossings of the threshold, interpolated, as (time, +1 rising or -1 falling)."""
    above = enable > threshold
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (threshold - enable[i]) / (enable[i + 1] - enable[i])
        found.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return found


def lock_in(time, signal, tone):
    """Amplitude over a sliding one-period window, with the windows' centre times."""
    period = 1 / tone
    m = SAMPLES_PER_PERIOD
    step = period / m
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    samples = np.interp(grid, time, signal)
    # The output's level moves while the stage wakes, and a ramp leaks into an I/Q sum; a
    # one-period moving average holds the level and none of the tone, so it is taken off.
    sums = np.concatenate([[0.0], np.cumsum(samples)])
    level = (sums[m:] - sums[:-m]) / m
    grid, samples = grid[m // 2: m // 2 + level.size], samples[m // 2: m // 2 + level.size] - level
    phase = 2 * np.pi * tone * grid
    cosine = np.concatenate([[0.0], np.cumsum(samples * np.cos(phase))])
    sine = np.concatenate([[0.0], np.cumsum(samples * np.sin(phase))])
    in_phase = 2 / m * (cosine[m:] - cosine[:-m])
    quadrature = 2 / m * (sine[m:] - sine[:-m])
    centres = (grid[: grid.size - m + 1] + grid[m - 1:]) / 2
    return centres, np.hypot(in_phase, quadrature)


def check_step(time, start, stop, period, path):
    inside = (time >= start) & (time <= stop)
    steps = np.diff(time[inside])
    if steps.size and steps.max() > COARSEST_STEP * period:
        raise MeasError(
            f"{path}: time step {steps.max() * 1e9:.3g} ns is too coarse for the tone "
            f"(at most {COARSEST_STEP * period * 1e9:.3g} ns)")


def wake_time(path, tone, vdd, tolerance_db=0.5, pin_name="v(pin)", out_name="v(out)", window=None):
    """Wake time in seconds, and whether it is only a lower bound. window (start, stop) in
    seconds takes one sleep out of a record that holds several."""
    vectors = read(path, ["time", "v(en)", pin_name, out_name])
    vectors["v(pin)"], vectors["v(out)"] = vectors[pin_name], vectors[out_name]
    if window is not None:
        inside = (vectors["time"] >= window[0]) & (vectors["time"] <= window[1])
        if np.count_nonzero(inside) < 2:
            raise MeasError(f"{path}: nothing in the window {window[0]:g} to {window[1]:g} s")
        vectors = {name: values[inside] for name, values in vectors.items()}
    time = axis(vectors, "time", path)
    period = 1 / tone
    found = edges(time, vectors["v(en)"], vdd / 2)
    falls = [t for t, sense in found if sense < 0]
    if not falls:
        raise MeasError(f"{path}: v(en) never falls through {vdd / 2:g} V: no sleep in the record")
    fall = falls[0]
    rises = [t for t, sense in found if sense > 0 and t > fall]
    if not rises:
        raise MeasError(f"{path}: v(en) does not rise through {vdd / 2:g} V after it falls: no wake")
    rise = rises[0]
    if any(sense < 0 and t > rise for t, sense in found):
        raise MeasError(f"{path}: v(en) falls again after the wake")

    stop = fall - GUARD_PERIODS * period
    start = stop - (REFERENCE_PERIODS + 1) * period
    awake_since = max([t for t, sense in found if sense > 0 and t < fall], default=time[0])
    if start < awake_since:
        raise MeasError(
            f"{path}: fewer than {REFERENCE_PERIODS + 1 + GUARD_PERIODS:g} tone periods awake "
            "before the falling edge")
    check_step(time, start, stop, period, path)
    check_step(time, rise, time[-1], period, path)

    centres, pin = lock_in(time, vectors["v(pin)"], tone)
    _, out = lock_in(time, vectors["v(out)"], tone)
    # Each amplitude takes samples from one period either side of its centre.
    before = (centres - period >= start) & (centres + period <= stop)
    after = centres - period >= rise
    if not np.any(before) or not np.any(after):
        raise MeasError(f"{path}: record too short around the enable's edges")
    pin_reference = np.mean(pin[before])
    if pin_reference <= 0 or np.ptp(pin[before]) > PIN_RIPPLE * pin_reference:
        raise MeasError(f"{path}: no steady tone at {tone:g} Hz on v(pin) before the sleep")
    if np.min(pin[after]) < 1e-3 * pin_reference:
        raise MeasError(f"{path}: the tone on v(pin) vanishes after the wake")

    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(out / pin)
    if not np.all(np.isfinite(gain_db[before])):
        raise MeasError(f"{path}: no tone on v(out) before the sleep")
    reference_db = 20 * math.log10(np.mean(out[before] / pin[before]))
    if np.ptp(gain_db[before]) > tolerance_db / 2:
        raise MeasError(
            f"{path}: gain not settled before the sleep "
            f"({np.ptp(gain_db[before]):.3g} dB over {REFERENCE_PERIODS} periods)")

    # A record whose gain does not drop in sleep shows no wake (an amplifier that never ran).
    asleep = (centres - period >= fall + (rise - fall) / 4) & (centres + period <= rise - (rise - fall) / 4)
    if not np.any(asleep):
        raise MeasError(f"{path}: record too short around the sleep")
    if np.max(gain_db[asleep]) > reference_db - SLEEP_DROP_DB:
        raise MeasError(f"{path}: the gain does not drop by {SLEEP_DROP_DB:g} dB in sleep: no sleep and wake in the record")

    times, error = centres[after], np.abs(gain_db[after] - reference_db)
    outside = np.nonzero(~(error <= tolerance_db))[0]
    if outside.size == 0:
        return times[0] - rise, False
    last = outside[-1]
    if last == times.size - 1:
        return time[-1] - rise, True
    # The crossing between the last window outside and the first one inside for good.
    low, high = error[last], error[last + 1]
    fraction = 1.0 if not np.isfinite(low) else (low - tolerance_db) / (low - high)
    return times[last] + fraction * (times[last + 1] - times[last]) - rise, False


def measure(argv=None):
    arguments = parser("Wake time from a transient with a steady tone at the input.")
    arguments.add_argument("--tone", required=True, help="tone frequency in Hz")
    arguments.add_argument("--vdd", help="supply of v(en) in V (default $SIGNOFF_VDD)")
    arguments.add_argument("--tolerance", default="0.5", help="settling band in dB (default 0.5)")
    arguments.add_argument("figures", nargs="+",
                           help="name:file, name:file:pin_vector:out_vector, or that and :start:stop in s")
    options = arguments.parse_args(argv)
    tone = number(options.tone, "--tone")
    vdd = from_environment(options.vdd, "SIGNOFF_VDD", "supply")
    tolerance = number(options.tolerance, "--tolerance")
    if tone <= 0 or vdd <= 0 or tolerance <= 0:
        raise MeasError("--tone, --vdd and --tolerance must be positive")
    figures = []
    for spec in options.figures:
        parts = spec.split(":")
        if len(parts) not in (2, 4, 6):
            raise MeasError(f"figure '{spec}' is not of the form name:file[:pin_vector:out_vector[:start:stop]]")
        name, file, *names = parts
        window = None
        if len(parts) == 6:
            window = (number(parts[4], f"start of '{name}'"), number(parts[5], f"stop of '{name}'"))
            if not window[0] < window[1]:
                raise MeasError(f"the window of '{name}' is empty")
        seconds, bound = wake_time(folder(options.dir) / file, tone, vdd, tolerance, *names[:2], window=window)
        if bound:
            figures.append((name, seconds * 1e6,
                            f"gain still outside {tolerance:g} dB at the end of the record: "
                            "the figure is a lower bound"))
        else:
            figures.append((name, seconds * 1e6))
    return figures


if __name__ == "__main__":
    main("meas.wake", measure)
