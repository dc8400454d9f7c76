"""The model bench: transistor runs, the model's fit, and the model against the transistors."""

import csv
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares, lsq_linear, nnls

from meas import nf, s11, wake
from meas.raw import KELVIN, MeasError, axis, from_environment, main, read

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "lucidecho.va"
FIXTURE = ROOT / "benches" / "fixture.sp"
CONTROLLER = ROOT / "rtl" / "le_ctrl.sv"
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
SETTINGS = (("200", 200.0), ("50", 50.0))

TONE = 5e6
BAND = (1e6, 20e6)
FIT_BAND = (1e6, 200e6)
NOISE_BAND = (1e6, 20e6)
NOISE_EXPONENTS = np.arange(0.5, 3.001, 0.05)   # of flicker_noise, the fit's grid
NOISE_SOURCES = ("200", "50")    # Ohm, the noise fit's source resistances in each setting
CHECK_SOURCE = "100"             # Ohm, a source resistance that the noise fit does not see
CHECK_NOISE = (2e6, 20e6)        # Hz, noise figures away from the tone
CHECK_GAIN = 100e3               # Hz, below the gain fit's band
CHECK_TONE_SETTING = "200"       # the setting of the 10 MHz tone, whose 1 dB point is the lower
FASTEST_CLOCK = 50e6             # Hz, the specification's fastest CLK: the shortest reconnect
WAKE_DB = 0.5
COMPRESSION_DB = 1.0
SAMPLES_PER_PERIOD = 200
HARMONICS = 3
WAKE_TRIALS = (1.0, 0.5, 0.25)   # of the first-order time constant
SWING_PASSES = 2
SHORTEST_WAKE = 1e-10    # s, the floor of the wake time constant
S1_GUARD = 0.1e-6        # s before S1 recloses, where the stage's own wake is read
UNIT_VN = 1e-18          # V^2/Hz, the model's noise voltage in the run that gives its transfer
UNIT_IN = 1e-22          # A^2/Hz, the same for its noise current

# ngspice reports most failures on stderr and still exits 0
FAILURE = re.compile(r"error|abort|timestep too small|no such|not available|unable|cannot|"
                     r"could not|not found|fatal", re.IGNORECASE)
PRINTED = re.compile(r"^(\w+) = (\S+)$")


# ---- simulation ----

def spiceinit(folder, model):
    kit = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in KIT_OSDI:
        if not (kit / f"{name}.osdi").is_file():
            raise MeasError(f"{kit / name}.osdi: no such file")
        lines.append(f"osdi {kit / name}.osdi")
    lines.append(f"osdi {model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compile_model(folder):
    target = folder / "lucidecho.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True,
                            text=True, timeout=120)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise MeasError(f"openvaf failed on {SOURCE.name} (openvaf.log)")
    return target


def simulate(folder, deck, outputs):
    """Runs a deck of benches/model in the run folder; the values that it printed."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    # ngspice takes .spiceinit from SPICE_USERINIT_DIR when it is set, before the working folder
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    result = subprocess.run(["ngspice", "-b", str(DECKS / f"{deck}.sp")], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = folder / f"{deck}.log"
    log.write_text(result.stdout + result.stderr)
    # the kit's resistor warns of its voltage range through OSDI(debug) lines on every run
    failures = [line for line in (result.stdout + result.stderr).splitlines()
                if FAILURE.search(line) and not line.startswith("OSDI(debug)")]
    if result.returncode != 0 or failures:
        first = failures[0].strip() if failures else f"exit {result.returncode}"
        raise MeasError(f"{deck}: ngspice failed ({first}; {log.name})")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasError(f"{deck}: ngspice wrote no {', '.join(missing)} ({log.name})")
    values = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    return values


def printed(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise MeasError(f"{deck}: no value of {name} in its output")
    return values[name]


# ---- the fixture and the controller ----

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value with its scale suffix: 5k, 2p, 1meg, 100nF."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise MeasError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def fixture_load(path=FIXTURE):
    """The next stage's load on OUT (R, C), from the fixture's rload and cload."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() in ("rload", "cload"):
            if "out" not in (fields[1].lower(), fields[2].lower()):
                raise MeasError(f"{path}: {fields[0]} does not load OUT")
            if fields[0].lower() in found:
                raise MeasError(f"{path}: {fields[0]} twice")
            found[fields[0].lower()] = spice_number(fields[3])
    if set(found) != {"rload", "cload"}:
        raise MeasError(f"{path}: no rload and cload on OUT")
    if found["rload"] <= 0 or found["cload"] < 0:
        raise MeasError(f"{path}: the load is not a positive resistance and capacitance")
    return found["rload"], found["cload"]


def reconnect_time(path=CONTROLLER, clock=FASTEST_CLOCK):
    """The reconnect timer (s): the controller's ReconnectCycles at the clock."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    found = re.findall(r"localparam\s+int\s+ReconnectCycles\s*=\s*(\d+)\s*;", path.read_text())
    if len(found) != 1 or int(found[0]) <= 0:
        raise MeasError(f"{path}: no single positive ReconnectCycles")
    return int(found[0]) / clock


# ---- small signal ----

def at(frequencies, values, frequency):
    """A real or complex curve at one frequency, interpolated in log frequency."""
    if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
        raise MeasError(f"{frequency:g} Hz is outside the data ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    logs = np.log(frequencies)
    point = math.log(frequency)
    if np.iscomplexobj(values):
        return complex(np.interp(point, logs, values.real), np.interp(point, logs, values.imag))
    return float(np.interp(point, logs, values))


def ac_record(path):
    vectors = read(path, ["frequency", "v(src)", "v(drv)", "v(pin)", "v(out)"])
    frequencies = axis(vectors, "frequency", path)
    if np.any(vectors["v(pin)"] == 0):
        raise MeasError(f"{path}: no signal at the pin")
    return frequencies, vectors


def gain_db(path, frequency=TONE):
    frequencies, vectors = ac_record(path)
    return 20 * math.log10(abs(at(frequencies, vectors["v(out)"] / vectors["v(pin)"], frequency)))


def within(frequencies, band):
    return (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))


def admittance(frequencies, resistance, capacitance=0.0):
    """R parallel C."""
    return 1 / resistance + 2j * np.pi * np.asarray(frequencies) * capacitance


def loaded_gain(frequencies, core, rout, cout, rfb, cfb, load):
    """v(out)/v(pin) into the load (R, C in parallel): the gain's open-circuit response core
    through rout || cout, and the pin's own path through the feedback rfb || cfb."""
    feedback = admittance(frequencies, rfb, cfb)
    total = admittance(frequencies, rout, cout) + feedback + admittance(frequencies, *load)
    return (core / rout + feedback) / total


def core_gain(frequencies, response, rout, cout, rfb, cfb, load):
    """The gain's open-circuit response that gives the loaded response v(out)/v(pin); the
    inverse of loaded_gain()."""
    feedback = admittance(frequencies, rfb, cfb)
    total = admittance(frequencies, rout, cout) + feedback + admittance(frequencies, *load)
    return (np.asarray(response) * total - feedback) * rout


def two_pole(frequencies, gain, pole1, pole2):
    """Inverting gain with two real poles (Hz)."""
    s = 1j * np.asarray(frequencies)
    return -gain / ((1 + s / pole1) * (1 + s / pole2))


def fit_two_pole(frequencies, target):
    """Gain and poles of two_pole() that match the target best, by the log of their ratio
    (dB and phase alike)."""
    frequencies = np.asarray(frequencies, dtype=float)
    target = np.asarray(target, dtype=complex)
    if frequencies.size < 4 or np.any(target == 0) or not np.all(np.isfinite(target)):
        raise MeasError("two-pole fit: too few points, or a zero or non-finite response")

    def misfit(logs):
        ratio = two_pole(frequencies, *np.exp(logs)) / target
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    gain = abs(target[0])
    top = frequencies[-1]
    best = None
    for first, second in ((0.3, 1.0), (1.0, 3.0), (0.1, 10.0), (3.0, 10.0)):
        start = np.log([gain, first * top, second * top])
        found = least_squares(misfit, start, bounds=(np.log([gain / 10, 1e3, 1e3]),
                                                     np.log([gain * 10, 1e12, 1e12])))
        if found.success and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise MeasError("two-pole fit did not converge")
    gain, pole1, pole2 = np.exp(best.x)
    return gain, min(pole1, pole2), max(pole1, pole2)


def fit_parallel(frequencies, impedance):
    """R and C in parallel; C is held at zero where the impedance looks inductive."""
    admittance = 1 / np.asarray(impedance)
    omega = 2 * np.pi * np.asarray(frequencies)
    conductance = float(np.mean(admittance.real))
    if admittance.size == 0 or conductance <= 0:
        raise MeasError("impedance has no positive resistance")
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega**2))
    return 1 / conductance, max(capacitance, 0.0)


def fit_feedback(frequencies, admittance_in, gain):
    """rfb, cfb and cin of the shunt-feedback input, (1 - gain)(1/rfb + jw cfb) + jw cin, with
    gain the loaded v(out)/v(pin): linear least squares in the admittance, none below zero."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance_in, gain = np.asarray(admittance_in, dtype=complex), np.asarray(gain, dtype=complex)
    if frequencies.size < 3 or admittance_in.size != frequencies.size or gain.size != frequencies.size:
        raise MeasError("feedback fit: fewer than three points, or curves of different lengths")
    omega = 2 * np.pi * frequencies
    columns = [1 - gain, 1j * omega * (1 - gain), 1j * omega]
    matrix = np.column_stack([np.concatenate([c.real, c.imag]) for c in columns])
    # the columns differ by some ten decades: each is scaled to unit length
    scale = np.linalg.norm(matrix, axis=0)
    found = lsq_linear(matrix / scale, np.concatenate([admittance_in.real, admittance_in.imag]),
                       bounds=(0, np.inf))
    conductance, cfb, cin = found.x / scale
    if not found.success or conductance <= 0:
        raise MeasError("feedback fit: no positive feedback conductance")
    return 1 / conductance, float(cfb), float(cin)


def gain_output(held, feedback):
    """The gain's own output R and C: those with the pin held (R, C) less the feedback's
    (rfb, cfb); C is held at zero where the feedback's is larger."""
    conductance = 1 / held[0] - 1 / feedback[0]
    if conductance <= 0:
        raise MeasError("the output conductance with the pin held is not above the feedback's")
    return 1 / conductance, max(held[1] - feedback[1], 0.0)


def output_impedance(frequencies, drive, inject, load):
    """Output impedance with the pin held, from a run driven at the source (drive) and one
    driven by 1 A into OUT (inject), each (v(pin), v(out)); the load (R, C) is taken off."""
    gain = drive[1] / drive[0]
    loaded = inject[1] - gain * inject[0]
    return 1 / (1 / loaded - admittance(frequencies, *load))


def noise_record(noise_path, fixed_path, voltage_path, current_path, band=NOISE_BAND):
    """One source resistance's record for the noise fit, each term referred to the source
    (V^2/Hz): the frequencies in the band, the transistors' .noise less the model's fixed noise
    (the fixture's and RF's, from a run with the model's other noise off), and the model's
    transfers from its input noise voltage and current (runs at UNIT_VN or UNIT_IN alone, less
    the fixed noise, over the unit)."""
    vectors = read(noise_path, ["frequency", "inoise_spectrum"])
    frequencies = axis(vectors, "frequency", noise_path)
    runs = {}
    for path in (fixed_path, voltage_path, current_path):
        runs[path] = read(path, ["frequency", "inoise_spectrum"])
        swept = runs[path]["frequency"]
        if swept.size != frequencies.size or not np.allclose(swept, frequencies):
            raise MeasError(f"{path}: not the sweep of {noise_path}")
    inside = within(frequencies, band)
    if np.count_nonzero(inside) < 4:
        raise MeasError(f"{noise_path}: fewer than four points from {band[0]:g} to {band[1]:g} Hz")
    fixed = np.abs(runs[fixed_path]["inoise_spectrum"][inside])**2
    added = np.abs(vectors["inoise_spectrum"][inside])**2 - fixed
    if np.any(added <= 0):
        raise MeasError(f"{noise_path}: input noise not above the fixture's and RF's own")
    transfers = []
    for path, unit in ((voltage_path, UNIT_VN), (current_path, UNIT_IN)):
        transfer = (np.abs(runs[path]["inoise_spectrum"][inside])**2 - fixed) / unit
        if np.any(transfer <= 0):
            raise MeasError(f"{path}: the model's noise adds nothing to its fixed noise")
        transfers.append(transfer)
    return frequencies[inside], added, transfers[0], transfers[1]


def noise_density(frequencies, white, flicker, exponent):
    """white + flicker / f^exponent."""
    return white + flicker / np.asarray(frequencies, dtype=float)**exponent


def fit_noise_sources(records, exponents=NOISE_EXPONENTS):
    """The input noise voltage (V^2/Hz) and current (A^2/Hz), each (white, flicker, exponent),
    whose sum through each record's transfers gives its added noise, over two or more source
    resistances, whose weights of the current differ. For each pair of exponents on the grid
    the four densities are a linear least squares in the relative error, none below zero; the
    pair with the least error is kept."""
    if len(records) < 2:
        raise MeasError("noise fit: a voltage and a current need two source resistances")
    for frequencies, added, voltage, current in records:
        if frequencies.size < 4 or not frequencies.size == added.size == voltage.size == current.size:
            raise MeasError("noise fit: fewer than four points, or curves of different lengths")
        if np.any(frequencies <= 0) or np.any(added <= 0) or np.any(voltage <= 0) or np.any(current <= 0):
            raise MeasError("noise fit: a frequency, an added noise or a transfer not above zero")
    ratios = [np.median(current / voltage) for _, _, voltage, current in records]
    if max(ratios) < 1.2 * min(ratios):
        raise MeasError("noise fit: the records weigh the current alike (one source resistance twice?)")
    frequencies = np.concatenate([r[0] for r in records])
    voltage = np.concatenate([r[2] / r[1] for r in records])
    current = np.concatenate([r[3] / r[1] for r in records])
    target = np.ones(frequencies.size)
    best = None
    for a in exponents:
        for b in exponents:
            matrix = np.column_stack([voltage, voltage / frequencies**a, current, current / frequencies**b])
            # the columns differ by tens of decades: each is scaled to unit length
            scale = np.linalg.norm(matrix, axis=0)
            found, residual = nnls(matrix / scale, target)
            if best is None or residual < best[0]:
                best = (residual, a, b, found / scale)
    residual, a, b, (vn_white, vn_flicker, in_white, in_flicker) = best
    if not math.isfinite(residual) or vn_white + vn_flicker <= 0:
        raise MeasError("noise fit: no input noise voltage")
    return (float(vn_white), float(vn_flicker), float(a)), (float(in_white), float(in_flicker), float(b))


def noise_figure_db(path, source_ohms, celsius, frequency=TONE):
    return 10 * math.log10(nf.noise_factor(nf.density(path, frequency), source_ohms, celsius))


# ---- large signal ----

def tone_steps(path, step, steps, tone=TONE):
    """For each step of the stepped tone, the fundamental amplitude (V) of v(src), v(pin) and
    v(out) over its last two periods, and the output's highest and lowest value there."""
    vectors = read(path, ["time", "v(src)", "v(pin)", "v(out)"])
    time = axis(vectors, "time", path)
    period = 1 / tone
    if step < 2 * period or steps < 2:
        raise MeasError(f"{path}: steps of {step:g} s are too short for two periods of the tone")
    if time[-1] < steps * step * (1 - 1e-6):
        raise MeasError(f"{path}: the record ends at {time[-1]:g} s, before its last step")
    keep = np.concatenate([[True], np.diff(time) > 0])
    splines = {name: CubicSpline(time[keep], vectors[name][keep]) for name in ("v(src)", "v(pin)", "v(out)")}
    rows = []
    for k in range(steps):
        start = (k + 1) * step - 2 * period
        grid = start + period / SAMPLES_PER_PERIOD * np.arange(2 * SAMPLES_PER_PERIOD)
        angle = 2 * np.pi * tone * grid
        u = (grid - grid.mean()) / (2 * period)
        basis = np.column_stack([np.ones(grid.size), u] + [f(h * angle) for h in range(1, HARMONICS + 1)
                                                          for f in (np.cos, np.sin)])
        row = {}
        for name, spline in splines.items():
            samples = spline(grid)
            c = np.linalg.lstsq(basis, samples, rcond=None)[0]
            row[name] = math.hypot(c[2], c[3])
            if name == "v(out)":
                row["high"], row["low"] = float(samples.max()), float(samples.min())
        if row["v(pin)"] <= 0:
            raise MeasError(f"{path}: no tone at the pin in step {k + 1}")
        rows.append(row)
    return rows


def compression_point(inputs, outputs, drop_db=COMPRESSION_DB):
    """Output amplitude at which outputs/inputs has fallen drop_db below its value at the
    smallest input, interpolated in log amplitude between the steps around it."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size < 2 or inputs.size != outputs.size or np.any(inputs <= 0) or np.any(outputs <= 0):
        raise MeasError("compression: fewer than two steps, or a step with no signal")
    if np.any(np.diff(inputs) <= 0):
        raise MeasError("compression: the input amplitudes do not grow")
    drop = 20 * np.log10(outputs[0] / inputs[0]) - 20 * np.log10(outputs / inputs)
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise MeasError(f"compression: the gain never falls by {drop_db:g} dB over the steps")
    k = beyond[0]
    if k == 0:
        raise MeasError("compression: the first step is already compressed")
    fraction = (drop_db - drop[k - 1]) / (drop[k] - drop[k - 1])
    return math.exp(math.log(outputs[k - 1]) + fraction * (math.log(outputs[k]) - math.log(outputs[k - 1])))


def limited(x, up, down):
    """The model's swing: tanh towards up above zero and towards down below."""
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, up * np.tanh(x / up), down * np.tanh(x / down))


def limited_fundamental(amplitude, up, down, points=512):
    angle = 2 * np.pi * np.arange(points) / points
    return abs(2 * np.mean(limited(amplitude * np.sin(angle), up, down) * np.sin(angle)))


def fit_swing(point, ratio):
    """Limits (up, down), up = ratio * down, whose sine compresses by 1 dB at the amplitude
    'point' (V)."""
    if point <= 0 or ratio <= 0:
        raise MeasError("swing fit: compression point and ratio must be positive")
    # The compression point scales with the limits: find it for down = 1 V, then scale.
    inputs = np.geomspace(0.01, 10, 2000) * max(ratio, 1)
    unit = compression_point(inputs, [limited_fundamental(a, ratio, 1.0) for a in inputs])
    return ratio * point / unit, point / unit


def swing_scale(tried, target):
    """Factor on the limits that brings the compression point to target, from the (limit,
    compression point) pairs tried so far: in proportion after one, by the secant in log
    through the last two after more."""
    if not tried or any(limit <= 0 or point <= 0 for limit, point in tried) or target <= 0:
        raise MeasError("swing scale: no tried limit, or a limit or compression point not above zero")
    limit, point = tried[-1]
    if len(tried) > 1:
        before, point_before = tried[-2]
        slope = math.log(point / point_before) / math.log(limit / before) if limit != before else 0.0
        if math.isfinite(slope) and slope > 0:
            return (target / point) ** (1 / slope)
    return target / point


def wake_constant(seconds, tolerance_db=WAKE_DB):
    """Time constant of a first-order return that reaches tolerance_db of final in seconds."""
    return max(seconds / math.log(1 / (1 - 10 ** (-tolerance_db / 20))), SHORTEST_WAKE)


# ---- the worse of two settings ----

def larger(values):
    return max(values.values())


def lower(values):
    return min(values.values())


def gain_error(model, transistor):
    """The larger |model - transistor| of the settings, in dB."""
    if set(model) != set(transistor):
        raise MeasError("gain error: the model and the transistors hold different settings")
    return larger({key: abs(model[key] - transistor[key]) for key in model})


def ratio_error_db(model, transistor):
    """The larger |20 log10(model/transistor)| of the settings, for amplitudes."""
    if set(model) != set(transistor):
        raise MeasError("ratio error: the model and the transistors hold different settings")
    if any(value <= 0 for value in [*model.values(), *transistor.values()]):
        raise MeasError("ratio error: an amplitude not above zero")
    return larger({key: abs(20 * math.log10(model[key] / transistor[key])) for key in model})


# ---- the card ----

CARD_GROUPS = (
    ("quiescent level: OUT at the operating point (transistor_ac)", ("vq",)),
    ("gain without the feedback, open circuit, and its poles: fit of v(out)/v(pin) from 1 to 200 MHz "
     "less the feedback's path, through rout || cout into the fixture's load (transistor_ac)",
     ("gain", "pole1", "pole2")),
    ("shunt feedback and gate capacitance: fit of i(vsense)/v(pin) to (1 - v(out)/v(pin))(1/rfb + "
     "jw cfb) + jw cin from 1 to 20 MHz (transistor_port, transistor_ac)", ("rfb", "cfb", "cin")),
    ("output impedance of the gain alone: R || C fit with the pin held from 1 to 200 MHz, the load "
     "and the feedback taken off (transistor_ac, transistor_inject)", ("rout", "cout")),
    ("input noise voltage and current, beside RF's own thermal noise: .noise less the model's fixture "
     f"and RF, through the model's transfers from runs at {UNIT_VN:g} V^2/Hz and {UNIT_IN:g} A^2/Hz, "
     "fit from 100 kHz to 20 MHz from 200 and 50 Ohm in each setting (transistor_noise, fixed_noise, "
     "voltage_noise, current_noise)",
     ("vn_white", "vn_flicker", "vn_exponent", "in_white", "in_flicker", "in_exponent")),
    ("swing of the gain alone, open circuit: up/down from the largest step's extremes about Vq, scaled "
     "over two model runs so that the model's 1 dB compression at 5 MHz is the transistors' "
     "(transistor_tone, model_tone)", ("up", "down")),
    ("wake time constant: of a first-order return within 0.5 dB at the transistors' wake before S1 "
     "recloses, times 1, 0.5 or 0.25, the closest in the model's own wake (transistor_wake, model_wake)",
     ("wake",)),
    ("supply: awake at the operating point (transistor_ac), asleep over the last half of the "
     "200 Ohm sleep (transistor_wake)", ("supply",)),
)
NOISE_OFF = {"vn_white": 0.0, "vn_flicker": 0.0, "vn_exponent": 1.0,
             "in_white": 0.0, "in_flicker": 0.0, "in_exponent": 1.0}


def write_card(path, title, fitted, sleep):
    lines = [f"* {title}", ".model lucidecho_fit lucidecho"]
    for comment, names in CARD_GROUPS:
        values = {f"{name}_{s}": fitted[s][name] for name in names for s, _ in SETTINGS}
        if names == ("supply",):
            values["supply_sleep"] = sleep
        lines.append(f"* {comment}")
        lines.append("+ " + " ".join(f"{name}={value:.6g}" for name, value in values.items()))
    Path(path).write_text("\n".join(lines) + "\n")


# ---- the bench ----

def noise_record_name(who, setting, source):
    return f"{who}_noise_{setting}_{source}.raw"


NOISE_RUNS = [(setting, source) for setting, _ in SETTINGS
              for source in dict.fromkeys((setting, *NOISE_SOURCES, CHECK_SOURCE))]


def transistor_runs(folder):
    runs = {
        "ac": simulate(folder, "transistor_ac", [f"transistor_{kind}_{s}.raw" for s, _ in SETTINGS
                                                 for kind in ("ac", "port", "inject")]),
        "noise": simulate(folder, "transistor_noise", [noise_record_name("transistor", *run) for run in NOISE_RUNS]),
        "wake": simulate(folder, "transistor_wake", ["transistor_wake.raw", "transistor_wake_50.raw"]),
    }
    tones = simulate(folder, "transistor_tone", [*(f"transistor_tone_{s}.raw" for s, _ in SETTINGS),
                                                 f"transistor_tone10_{CHECK_TONE_SETTING}.raw"])
    for name in ("tone", "tone10"):
        runs[name] = {"tone": printed(tones, f"{name}_hz", "transistor_tone"),
                      "step": printed(tones, f"{name}_step_s", "transistor_tone"),
                      "steps": int(round(printed(tones, f"{name}_steps", "transistor_tone")))}
    if runs["tone"]["tone"] != TONE:
        raise MeasError(f"transistor_tone: its tone is {runs['tone']['tone']:g} Hz, not the fit's {TONE:g} Hz")
    runs["reconnect"] = printed(runs["wake"], "reconnect_s", "transistor_wake")
    return runs


def wake_record(who, setting):
    return f"{who}_wake.raw" if setting == "200" else f"{who}_wake_{setting}.raw"


def small_signal(folder, setting, runs, load):
    """The model's values of one setting from the transistors' ac runs."""
    frequencies, drive = ac_record(folder / f"transistor_ac_{setting}.raw")
    port = read(folder / f"transistor_port_{setting}.raw", ["frequency", "v(pin)", "i(vsense)"])
    inject = read(folder / f"transistor_inject_{setting}.raw", ["frequency", "v(pin)", "v(out)"])
    if port["frequency"].size != frequencies.size or inject["frequency"].size != frequencies.size:
        raise MeasError(f"transistor_ac: the {setting} Ohm runs have different sweeps")
    wide = within(frequencies, FIT_BAND)
    band = within(frequencies, BAND)
    response = drive["v(out)"] / drive["v(pin)"]
    admittance_in = port["i(vsense)"] / port["v(pin)"]
    rfb, cfb, cin = fit_feedback(frequencies[band], admittance_in[band], response[band])
    held = fit_parallel(frequencies[wide], output_impedance(
        frequencies, (drive["v(pin)"], drive["v(out)"]), (inject["v(pin)"], inject["v(out)"]), load)[wide])
    rout, cout = gain_output(held, (rfb, cfb))
    gain, pole1, pole2 = fit_two_pole(frequencies[wide],
                                      core_gain(frequencies[wide], response[wide], rout, cout, rfb, cfb, load))
    return {"vq": printed(runs["ac"], f"quiescent_{setting}_v", "transistor_ac"),
            "gain": gain, "pole1": pole1, "pole2": pole2, "rfb": rfb, "cfb": cfb, "cin": cin,
            "rout": rout, "cout": cout, **NOISE_OFF,
            "supply": 1e-3 * printed(runs["ac"], f"supply_{setting}_ma", "transistor_ac")}


def compressions(folder, who, kind, tone, settings=tuple(s for s, _ in SETTINGS)):
    """1 dB compression (V) and tone steps of the settings from the records of one tone."""
    found = {}
    for setting in settings:
        rows = tone_steps(folder / f"{who}_{kind}_{setting}.raw", tone["step"], tone["steps"], tone["tone"])
        found[setting] = {"op1db": compression_point([r["v(pin)"] for r in rows], [r["v(out)"] for r in rows]),
                          "rows": rows}
    return found


def model_compression(folder, runs):
    """The model's 1 dB compression (V) and tone steps in each setting at 5 MHz, and in one at
    10 MHz."""
    simulate(folder, "model_tone", [*(f"model_tone_{s}.raw" for s, _ in SETTINGS), f"model_tone10_{CHECK_TONE_SETTING}.raw"])
    return (compressions(folder, "model", "tone", runs["tone"]),
            compressions(folder, "model", "tone10", runs["tone10"], (CHECK_TONE_SETTING,)))


def model_wakes(folder, runs):
    """The model's wake time (s) in each setting and whether it is a lower bound, and the
    values that the deck printed."""
    values = simulate(folder, "model_wake", [wake_record("model", s) for s, _ in SETTINGS])
    return {setting: wake.wake_time(folder / wake_record("model", setting), TONE, runs["vdd"], WAKE_DB)
            for setting, _ in SETTINGS}, values


def model_noise(folder, run):
    """The model's noise runs under the card in place, renamed for the run."""
    simulate(folder, "model_noise", [noise_record_name("model", *r) for r in NOISE_RUNS])
    for setting, source in NOISE_RUNS:
        os.replace(folder / noise_record_name("model", setting, source), folder / noise_record_name(run, setting, source))
    os.replace(folder / "model_noise.log", folder / f"{run}_noise.log")


def noise_figures(folder, who, celsius):
    """NF (dB) of each setting at the tone and at the checks' frequencies, from its own source
    and from the check source."""
    found = {}
    for setting, ohms in SETTINGS:
        found[setting] = {}
        for source, prefix in ((setting, "nf"), (CHECK_SOURCE, f"nf_r{CHECK_SOURCE}")):
            record = folder / noise_record_name(who, setting, source)
            found[setting][prefix] = noise_figure_db(record, float(source), celsius)
            for frequency in CHECK_NOISE:
                found[setting][f"{prefix}_{frequency / 1e6:g}m"] = noise_figure_db(record, float(source), celsius,
                                                                                  frequency)
    return found


def measure():
    if not os.environ.get("SIGNOFF_DIR") or not Path(os.environ["SIGNOFF_DIR"]).is_dir():
        raise MeasError("SIGNOFF_DIR is not a folder")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable) or not Path(os.environ[variable]).is_file():
            raise MeasError(f"{variable} is not a file")
    celsius = from_environment(None, "SIGNOFF_TEMP", "run temperature")
    if celsius <= -KELVIN:
        raise MeasError(f"temperature {celsius:g} C is below absolute zero")
    vdd = from_environment(None, "SIGNOFF_VDD", "supply")
    title = (f"LucidEcho model card at {os.environ.get('SIGNOFF_CORNER') or 'an unnamed corner'} "
             f"({vdd:g} V, {celsius:g} C), generated by model/fit.py from the transistor runs in this folder")
    card = folder / "model_card.spice"
    load = fixture_load()
    (folder / "controller.spice").write_text(
        f"* the reconnect timer from {CONTROLLER.name}, CLK at {FASTEST_CLOCK / 1e6:g} MHz\n"
        f".param reconnect={reconnect_time():.6g}\n")

    spiceinit(folder, compile_model(folder))
    runs = transistor_runs(folder)
    runs["vdd"] = vdd

    # transistors, and the model's values that their ac runs give
    fitted, transistor = {}, {}
    transistor_checked = compressions(folder, "transistor", "tone10", runs["tone10"], (CHECK_TONE_SETTING,))
    for setting, ohms in SETTINGS:
        fitted[setting] = small_signal(folder, setting, runs, load)
        rows = tone_steps(folder / f"transistor_tone_{setting}.raw", runs["tone"]["step"], runs["tone"]["steps"])
        point = compression_point([r["v(pin)"] for r in rows], [r["v(out)"] for r in rows])
        vq = fitted[setting]["vq"]
        high, low = rows[-1]["high"] - vq, vq - rows[-1]["low"]
        if high <= 0 or low <= 0:
            raise MeasError(f"transistor_tone: the {setting} Ohm output does not swing both ways about Vq")
        # a first guess through the loaded output; the model's own runs set the limits below
        values = fitted[setting]
        core = two_pole(TONE, values["gain"], values["pole1"], values["pole2"])
        divider = abs(loaded_gain(TONE, core, values["rout"], values["cout"], values["rfb"], values["cfb"], load)
                      / core)
        up, down = fit_swing(point, high / low)
        fitted[setting].update(up=up / divider, down=down / divider)

        record = folder / wake_record("transistor", setting)
        held, bound = wake.wake_time(record, TONE, vdd, WAKE_DB, window=(0.0, runs["reconnect"] - S1_GUARD))
        if bound:
            raise MeasError(f"transistor_wake: the {setting} Ohm gain is not back before S1 recloses")
        fitted[setting]["wake"] = wake_constant(held)
        whole, whole_bound = wake.wake_time(record, TONE, vdd, WAKE_DB)
        transistor[setting] = {
            "gain": gain_db(folder / f"transistor_ac_{setting}.raw"),
            "gain_100k": gain_db(folder / f"transistor_ac_{setting}.raw", CHECK_GAIN),
            "s11": s11.worst_db(folder / f"transistor_ac_{setting}.raw", ohms, *BAND),
            "op1db": point,
            "wake": whole, "wake_bound": whole_bound, "held": held, "rows": rows, "vq": vq,
            "supply": printed(runs["ac"], f"supply_{setting}_ma", "transistor_ac")}
    for setting, values in noise_figures(folder, "transistor", celsius).items():
        transistor[setting].update(values)
    sleep = 1e-6 * printed(runs["wake"], "sleep_200_ua", "transistor_wake")

    # noise: the fixture's and RF's from the model with its input noise off, then the model's
    # transfers from runs at a unit voltage and a unit current, then the input noise that
    # gives the transistors' from 200 and 50 Ohm
    for run, unit in (("fixed", {}), ("voltage", {"vn_white": UNIT_VN}), ("current", {"in_white": UNIT_IN})):
        write_card(card, title, {s: {**fitted[s], **NOISE_OFF, **unit} for s, _ in SETTINGS}, sleep)
        model_noise(folder, run)
    for setting, _ in SETTINGS:
        records = [noise_record(*(folder / noise_record_name(who, setting, source)
                                  for who in ("transistor", "fixed", "voltage", "current")))
                   for source in NOISE_SOURCES]
        voltage, current = fit_noise_sources(records)
        fitted[setting].update(zip(("vn_white", "vn_flicker", "vn_exponent"), voltage))
        fitted[setting].update(zip(("in_white", "in_flicker", "in_exponent"), current))

    # swing: the model's compression point, read at the tone's steps, does not grow in proportion
    # to its limits (1.0 to 1.3 times as fast in log at ss_hot, 50 Ohm), so a secant step follows
    # the proportional one
    tried = {setting: [] for setting, _ in SETTINGS}
    for _ in range(SWING_PASSES):
        write_card(card, title, fitted, sleep)
        found = model_compression(folder, runs)[0]
        for setting, _ in SETTINGS:
            tried[setting].append((fitted[setting]["up"], found[setting]["op1db"]))
            scale = swing_scale(tried[setting], transistor[setting]["op1db"])
            fitted[setting]["up"] *= scale
            fitted[setting]["down"] *= scale

    # wake: read as the transistors' is, the model's wake is not monotonic in its time constant
    # within the reading's 5 ns knots, so the closest of a few trials is taken
    start = {setting: fitted[setting]["wake"] for setting, _ in SETTINGS}
    best = {}
    for fraction in WAKE_TRIALS:
        for setting, _ in SETTINGS:
            fitted[setting]["wake"] = max(fraction * start[setting], SHORTEST_WAKE)
        write_card(card, title, fitted, sleep)
        for setting, (seconds, bound) in model_wakes(folder, runs)[0].items():
            miss = math.inf if bound else abs(seconds - transistor[setting]["held"])
            if setting not in best or miss < best[setting][0]:
                best[setting] = (miss, fitted[setting]["wake"])
    for setting, _ in SETTINGS:
        fitted[setting]["wake"] = best[setting][1]

    # the model with the final card
    write_card(card, title, fitted, sleep)
    model, checked = model_compression(folder, runs)
    wakes, asleep = model_wakes(folder, runs)
    for setting, (seconds, bound) in wakes.items():
        model[setting].update(wake=seconds, wake_bound=bound)
    operating = simulate(folder, "model_ac", [f"model_{kind}_{s}.raw" for s, _ in SETTINGS for kind in ("ac", "port")])
    simulate(folder, "model_noise", [noise_record_name("model", *run) for run in NOISE_RUNS])
    for setting, values in noise_figures(folder, "model", celsius).items():
        model[setting].update(values)
    for setting, ohms in SETTINGS:
        model[setting].update(
            gain=gain_db(folder / f"model_ac_{setting}.raw"),
            gain_100k=gain_db(folder / f"model_ac_{setting}.raw", CHECK_GAIN),
            s11=s11.worst_db(folder / f"model_ac_{setting}.raw", ohms, *BAND),
            vq=printed(operating, f"quiescent_{setting}_v", "model_ac"),
            supply=printed(operating, f"supply_{setting}_ma", "model_ac"))

    with open(folder / "compression.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["setting", "source_mvpp", "transistor_out_mvpp", "model_out_mvpp"])
        for setting, _ in SETTINGS:
            for theirs, ours in zip(transistor[setting]["rows"], model[setting]["rows"]):
                writer.writerow([setting, f"{2e3 * theirs['v(src)']:.4f}", f"{2e3 * theirs['v(out)']:.4f}",
                                 f"{2e3 * ours['v(out)']:.4f}"])

    def pairs(name):
        return {s: model[s][name] for s, _ in SETTINGS}, {s: transistor[s][name] for s, _ in SETTINGS}

    nf_checks = [f"nf_{f / 1e6:g}m" for f in CHECK_NOISE]
    nf_source = [f"nf_r{CHECK_SOURCE}", *(f"nf_r{CHECK_SOURCE}_{f / 1e6:g}m" for f in CHECK_NOISE)]
    figures = [
        ("gain_err_db", gain_error(*pairs("gain"))),
        ("op1db_mvpp", 2e3 * lower(pairs("op1db")[0])),
        ("transistor_op1db_mvpp", 2e3 * lower(pairs("op1db")[1])),
        # agreement outside the fit: the gain below its band, NF away from the tone and from a
        # source resistance that the noise fit does not see, and a 10 MHz tone's 1 dB point
        ("gain_100k_err_db", gain_error(*pairs("gain_100k"))),
        ("nf_band_err_db", max(gain_error(*pairs(name)) for name in nf_checks)),
        (f"nf_r{CHECK_SOURCE}_err_db", max(gain_error(*pairs(name)) for name in nf_source)),
        ("op1db_10m_err_db", ratio_error_db({CHECK_TONE_SETTING: checked[CHECK_TONE_SETTING]["op1db"]},
                                            {CHECK_TONE_SETTING: transistor_checked[CHECK_TONE_SETTING]["op1db"]})),
        (f"op1db_{CHECK_TONE_SETTING}_10m_mvpp", 2e3 * checked[CHECK_TONE_SETTING]["op1db"]),
        (f"transistor_op1db_{CHECK_TONE_SETTING}_10m_mvpp", 2e3 * transistor_checked[CHECK_TONE_SETTING]["op1db"]),
    ]
    for setting, _ in SETTINGS:
        for name, unit, scale in (("gain", "db", 1), ("gain_100k", "db", 1), ("nf", "db", 1),
                                  *((name, "db", 1) for name in nf_checks + nf_source),
                                  ("s11", "db", 1), ("op1db", "mvpp", 2e3),
                                  ("vq", "v", 1), ("supply", "ma", 1)):
            base, _, tail = name.partition("_")
            figure = f"{base}_{setting}_{tail}_{unit}" if tail else f"{name}_{setting}_{unit}"
            figures.append((figure, scale * model[setting][name]))
            figures.append((f"transistor_{figure}", scale * transistor[setting][name]))
        for name, values in ((f"wake_{setting}_us", model[setting]),
                             (f"transistor_wake_{setting}_us", transistor[setting])):
            figure = (name, 1e6 * values["wake"])
            if values["wake_bound"]:
                figure += ("gain still outside 0.5 dB at the end of the record: the figure is a lower bound",)
            figures.append(figure)
        figures.append((f"transistor_wake_before_s1_{setting}_us", 1e6 * transistor[setting]["held"]))
    figures.append(("sleep_200_ua", printed(asleep, "sleep_200_ua", "model_wake")))
    figures.append(("transistor_sleep_200_ua", 1e6 * sleep))
    return figures


if __name__ == "__main__":
    main("model.fit", measure)
