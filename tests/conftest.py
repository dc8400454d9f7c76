import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice(tmp_path):
    """Runs a deck of tests/cases in tmp_path; a missing ngspice fails the test."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    def run(deck, **variables):
        defines = [f"--define={name}={value}" for name, value in variables.items()]
        result = subprocess.run([program, "-b", *defines, str(CASES / deck)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or "error" in result.stdout.lower() + result.stderr.lower():
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
        return tmp_path

    return run


@pytest.fixture
def measure():
    """Runs 'python3 -m meas.NAME' from the project root, as the sign-off tool does."""
    def run(name, *arguments, **environment):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env["OPENBLAS_NUM_THREADS"] = "1"
        env.update(environment)
        return subprocess.run([sys.executable, "-m", f"meas.{name}", *map(str, arguments)],
                              cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)

    return run


def figures(result):
    """The 'name = number' lines of a measurement that succeeded."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def failed(result):
    """A measurement that failed: non-zero, one line on stderr, no figure."""
    assert result.returncode != 0, result.stdout
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


def write_wake(path, tau, depth, level=1.0, tone=5e6, fall=2e-6, rise=6e-6, end=11e-6,
               enable=(1, 0, 1), drift=0.0, sleep_gain=0.05, suffix="", gain=None, shift=None,
               steps=(0.5e-9, 1.5e-9), reference_gain=None):
    """A transient raw file, as spicelib writes it: a tone at the pin, and at the output a
    gain of 10 that sleeps between the enable's edges and recovers after the rising one as
    level * (1 - depth * exp(-t / tau)), or as 10 * gain(t) if gain is given; the output's
    level sits 'drift' off in sleep and returns with the same time constant, and moves by
    shift(t) after the rising edge if shift is given. With reference_gain, v(pin_ref) and
    v(out_ref) carry the tone through a steady gain of 10 * reference_gain. Time steps are
    uneven, as a simulator's are, drawn between the two of 'steps'."""
    steps = np.random.default_rng(7).uniform(*steps, int(end / steps[0] * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    ramp = 1e-9
    # Points at the enable's corners, as a simulator's breakpoints put them.
    time = np.union1d(time[time <= end], [fall - ramp, fall + ramp, rise - ramp, rise + ramp])
    vdd = 1.2
    states = np.array(enable, dtype=float) * vdd
    en = np.interp(time, [0, fall - ramp, fall + ramp, rise - ramp, rise + ramp, end],
                   [states[0], states[0], states[1], states[1], states[2], states[2]])
    after = np.clip(time - rise, 0, None)
    recovery = 10.0 * level * (1 - depth * np.exp(-after / tau)) if gain is None else 10.0 * gain(after)
    output_gain = np.where(time < fall, 10.0, sleep_gain)
    output_gain = np.where(time >= rise, recovery, output_gain)
    offset = np.where(time < fall, 0.0, drift * np.exp(-after / tau))
    if shift is not None:
        offset = offset + np.where(time >= rise, shift(after), 0.0)
    phase = 2 * np.pi * tone * time
    traces = {"time": time, "v(en)": en, f"v(pin{suffix})": 0.40 + 0.01 * np.sin(phase),
              f"v(out{suffix})": 0.45 + offset + output_gain * 0.01 * np.sin(phase + np.pi + 0.3)}
    if reference_gain is not None:
        traces["v(pin_ref)"] = 0.40 + 0.01 * np.sin(phase)
        traces["v(out_ref)"] = 0.45 + 10.0 * reference_gain * 0.01 * np.sin(phase + np.pi + 0.3)
    raw = RawWrite()
    for name, values in traces.items():
        raw.add_trace(Trace(name, values, numerical_type="double" if name == "time" else "real"))
    raw.save(path)
    return path
