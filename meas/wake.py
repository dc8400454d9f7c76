"""Wake time from a transient with a steady tone at the input."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from meas.raw import MeasError, axis, folder, from_environment, main, number, parse_specs, parser, read

SAMPLES_PER_PERIOD = 200
REFERENCE_PERIODS = 5
GUARD_PERIODS = 0.25     # keeps the reference clear of the enable's edge
COARSEST_STEP = 0.05     # of a tone period; a cubic through the points holds the tone there
PIN_RIPPLE = 0.05        # a one-period lock-in ripples when the tone is not at --tone
SLEEP_DROP_DB = 6.0      # least fall of the gain in the middle of the sleep
KNOT = 5                 # samples between the gain's knots: 5 ns at 5 MHz
# (periods, level terms): a level of n terms needs n zero crossings of the tone in the fit.
# The long fit holds a curved level; the short one reads up to an event nearer the edge.
FITS = ((2, 3), (1, 2))
MISFIT = 0.02            # largest misfit of a fit that is read, of the tone before the sleep
BRIDGE = 0.1             # of a tone period: unread knots amid knots in the band (a level step)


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
    # level off: a ramp leaks into an I/Q sum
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


def resample(time, signal, tone, start, stop):
    """The signal from start to stop on an even grid of SAMPLES_PER_PERIOD a period, through a
    cubic; with the grid's knots, every KNOT samples."""
    step = 1 / tone / SAMPLES_PER_PERIOD
    grid = start + step * np.arange(int((stop - start) / step + 1e-9) + 1)
    near = np.nonzero((time >= start - 4 / tone) & (time <= stop + 4 / tone))[0]
    near = near[np.concatenate([[True], np.diff(time[near]) > 0])]
    return grid, CubicSpline(time[near], signal[near])(grid), grid[::KNOT]


def tone_fit(time, signal, tone, start, stop):
    """Amplitude and phase of a steady tone, a cos(wt + phase), over a quadratic level."""
    grid, samples, _ = resample(time, signal, tone, start, stop)
    u = (grid - grid.mean()) / (stop - start)
    angle = 2 * np.pi * tone * grid
    basis = np.column_stack([np.ones(u.size), u, u**2, np.cos(angle), np.sin(angle)])
    c = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return math.hypot(c[3], c[4]), math.atan2(-c[4], c[3])


def envelope(grid, samples, knots, tone, phase, misfit, periods, terms):
    """At each knot, the tone's amplitude in the given phase, from fits over 'periods' tone
    periods of a level of 'terms' polynomial terms plus the tone times an amplitude piecewise
    linear on the knots; NaN where no fit holding the knot fits within misfit (V). A knot takes
    its value from the fit that fits and centres it best."""
    n = periods * SAMPLES_PER_PERIOD + 1
    span = np.arange(n)
    count = (n - 1) // KNOT + 1
    firsts = np.arange(0, grid.size - n + 1, KNOT)
    amplitude = np.full(knots.size, np.nan)
    if firsts.size == 0:
        return amplitude
    u = (span - (n - 1) / 2) / (n - 1)
    level = np.column_stack([u**j for j in range(terms)])
    hats = np.clip(1 - np.abs(span[:, None] - KNOT * np.arange(count)[None, :]) / KNOT, 0, None)
    fits = np.empty((firsts.size, count))
    worst = np.empty(firsts.size)
    # one basis for each phase of the tone
    for offset in range(0, SAMPLES_PER_PERIOD, KNOT):
        which = np.nonzero(firsts % SAMPLES_PER_PERIOD == offset)[0]
        if which.size == 0:
            continue
        carrier = np.cos(2 * np.pi * tone * grid[offset + span] + phase)
        basis = np.column_stack([level, hats * carrier[:, None]])
        windows = samples[firsts[which, None] + span[None, :]]
        # einsum, not BLAS: threaded BLAS stalls on these small products on a busy host.
        solver = np.linalg.solve(np.einsum("ji,jk->ik", basis, basis), basis.T)
        coefficients = np.einsum("wj,ij->wi", windows, solver)
        worst[which] = np.max(np.abs(windows - np.einsum("wi,ji->wj", coefficients, basis)), axis=1)
        fits[which] = coefficients[:, terms:]
    good = np.nonzero(worst <= misfit)[0]
    for place in sorted(range(count), key=lambda k: -abs(k - (count - 1) / 2)):
        amplitude[good + place] = fits[good, place]
    return amplitude


def amplitude_at_knots(time, signal, tone, phase, start, stop, misfit):
    """Knots from start to stop and the amplitude there: from the long fit, else the short one."""
    grid, samples, knots = resample(time, signal, tone, start, stop)
    amplitude = np.full(knots.size, np.nan)
    for periods, terms in FITS:
        unread = np.isnan(amplitude)
        amplitude[unread] = envelope(grid, samples, knots, tone, phase, misfit, periods, terms)[unread]
    return knots, amplitude


def check_step(time, start, stop, period, path):
    inside = (time >= start) & (time <= stop)
    steps = np.diff(time[inside])
    if steps.size and steps.max() > COARSEST_STEP * period * (1 + 1e-6):
        raise MeasError(
            f"{path}: time step {steps.max() * 1e9:.3g} ns is too coarse for the tone "
            f"(at most {COARSEST_STEP * period * 1e9:.3g} ns)")


def gain_error(path, tone, vdd, tolerance_db=0.5, pin_name="v(pin)", out_name="v(out)", window=None,
               reference=None):
    """The gain after the wake less the final gain (dB) on knots 5 ns apart (at 5 MHz), NaN
    where no fit reads it; with the knots' times from the enable's rise and the record's end.
    window (start, stop) in seconds takes one sleep out of a record that holds several.
    reference (pin and output vector names) takes the final gain from another amplifier
    before the sleep, for a wake into another setting; else it is the gain before the sleep."""
    names = ["time", "v(en)", pin_name, out_name] + list(reference or [])
    vectors = read(path, list(dict.fromkeys(names)))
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

    # an amplifier that never ran shows no sleep
    asleep = (centres - period >= fall + (rise - fall) / 4) & (centres + period <= rise - (rise - fall) / 4)
    if not np.any(asleep):
        raise MeasError(f"{path}: record too short around the sleep")
    if np.max(gain_db[asleep]) > reference_db - SLEEP_DROP_DB:
        raise MeasError(f"{path}: the gain does not drop by {SLEEP_DROP_DB:g} dB in sleep: no sleep and wake in the record")

    # gain at the knots, each tone in its phase before the sleep
    amplitudes = {}
    for name in ("v(pin)", "v(out)"):
        size, phase = tone_fit(time, vectors[name], tone, start, stop)
        before_knots = amplitude_at_knots(time, vectors[name], tone, phase, start, stop, MISFIT * size)[1]
        if np.any(np.isnan(before_knots)):
            raise MeasError(f"{path}: {name} before the sleep is not a steady tone over a slow level")
        knots, after_knots = amplitude_at_knots(time, vectors[name], tone, phase, rise, time[-1], MISFIT * size)
        amplitudes[name] = before_knots, after_knots
    settled_db = 20 * math.log10(np.mean(amplitudes["v(out)"][0] / amplitudes["v(pin)"][0]))
    if reference is not None:
        copies = []
        for name in reference:
            size, phase = tone_fit(time, vectors[name], tone, start, stop)
            knots_before = amplitude_at_knots(time, vectors[name], tone, phase, start, stop, MISFIT * size)[1]
            if np.any(np.isnan(knots_before)):
                raise MeasError(f"{path}: the reference {name} is not a steady tone over a slow level")
            copies.append(knots_before)
        settled_db = 20 * math.log10(np.mean(copies[1] / copies[0]))
    ratio = amplitudes["v(out)"][1] / amplitudes["v(pin)"][1]
    with np.errstate(divide="ignore", invalid="ignore"):
        signed = np.where(ratio > 0, 20 * np.log10(ratio) - settled_db, -np.inf)
    signed[np.isnan(ratio)] = np.nan
    return knots - rise, signed, time[-1] - rise


def wake_time(path, tone, vdd, tolerance_db=0.5, pin_name="v(pin)", out_name="v(out)", window=None,
              reference=None):
    """Wake time in seconds, and whether it is only a lower bound (arguments as gain_error).
    Each tone is held in the phase it had before the sleep, so a slow level and a fast gain
    part can be told apart within a period. The figure is the first knot read in the band
    for good; a knot where no fit fits counts as outside."""
    knots, signed, record_end = gain_error(path, tone, vdd, tolerance_db, pin_name, out_name, window, reference)
    error = np.abs(signed)
    unread = np.isnan(signed)
    if np.all(unread):
        raise MeasError(f"{path}: the gain cannot be read after the wake: no fit of a tone over a slow level")
    settled = ~unread & (error <= tolerance_db)
    # A short unread run amid knots in the band is a step of the level, not of the gain.
    bridge = BRIDGE * SAMPLES_PER_PERIOD / KNOT
    runs = np.diff(np.concatenate([[0], unread.astype(int), [0]]))
    for first, end in zip(np.nonzero(runs == 1)[0], np.nonzero(runs == -1)[0]):
        if first > 0 and end < unread.size and settled[first - 1] and settled[end] and end - first <= bridge:
            settled[first:end] = True

    unsettled = np.nonzero(~settled)[0]
    if unsettled.size == 0:
        return knots[0], False
    last = unsettled[-1]
    if last == knots.size - 1:
        return record_end, True
    if unread[last]:
        return knots[last + 1], False
    # crossing between the last knot outside and the first inside
    low, high = error[last], error[last + 1]
    fraction = 1.0 if not np.isfinite(low) else (low - tolerance_db) / (low - high)
    return knots[last] + fraction * (knots[last + 1] - knots[last]), False


def measure(argv=None):
    arguments = parser("Wake time from a transient with a steady tone at the input.")
    arguments.add_argument("--tone", required=True, help="tone frequency in Hz")
    arguments.add_argument("--vdd", help="supply of v(en) in V (default $SIGNOFF_VDD)")
    arguments.add_argument("--tolerance", default="0.5", help="settling band in dB (default 0.5)")
    arguments.add_argument("--reference", action="append", default=[],
                           help="name=pin_vector:out_vector: figure name's final gain is that amplifier's")
    arguments.add_argument("--worst", action="append", default=[],
                           help="name=first,second,...: also print name as the largest of those figures")
    arguments.add_argument("figures", nargs="+",
                           help="name:file, name:file:pin_vector:out_vector, or that and :start:stop in s")
    options = arguments.parse_args(argv)
    tone = number(options.tone, "--tone")
    vdd = from_environment(options.vdd, "SIGNOFF_VDD", "supply")
    tolerance = number(options.tolerance, "--tolerance")
    if tone <= 0 or vdd <= 0 or tolerance <= 0:
        raise MeasError("--tone, --vdd and --tolerance must be positive")
    references = {}
    for spec in options.reference:
        name, _, pair = spec.partition("=")
        parts = pair.split(":")
        if not name or len(parts) != 2 or not all(parts):
            raise MeasError(f"--reference '{spec}' is not of the form name=pin_vector:out_vector")
        references[name] = parts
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
        seconds, bound = wake_time(folder(options.dir) / file, tone, vdd, tolerance, *names[:2], window=window,
                                   reference=references.pop(name, None))
        if bound:
            figures.append((name, seconds * 1e6,
                            f"gain still outside {tolerance:g} dB at the end of the record: "
                            "the figure is a lower bound"))
        else:
            figures.append((name, seconds * 1e6))
    if references:
        raise MeasError(f"--reference names no figure: {', '.join(references)}")
    for spec in options.worst:
        figures.append(worst_of(spec, figures))
    return figures


def worst_of(spec, figures):
    """name=first,second,...: the largest of those figures, a lower bound if any of them is."""
    name, _, parts = spec.partition("=")
    wanted = [part for part in parts.split(",") if part]
    if not name or len(wanted) < 2:
        raise MeasError(f"--worst '{spec}' is not of the form name=first,second[,...]")
    found = {figure[0]: figure for figure in figures}
    missing = [part for part in wanted if part not in found]
    if missing:
        raise MeasError(f"--worst '{spec}': no figure named {', '.join(missing)}")
    value = max(found[part][1] for part in wanted)
    bounds = [part for part in wanted if len(found[part]) > 2]
    if bounds:
        return (name, value, f"{', '.join(bounds)} only a lower bound: so is the worst")
    return (name, value)


if __name__ == "__main__":
    main("meas.wake", measure)
