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
               enable=(1, 0, 1), drift=0.0, sleep_gain=0.05, suffix=""):
    """A transient raw file, as spicelib writes it: a tone at the pin, and at the output a
    gain of 10 that sleeps between the enable's edges and recovers after the rising one as
    level * (1 - depth * exp(-t / tau)); the output's level sits 'drift' off in sleep and
    returns with the same time constant. Time steps are uneven, as a simulator's are."""
    steps = np.random.default_rng(7).uniform(0.5e-9, 1.5e-9, int(end / 1e-9 * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= end]
    vdd = 1.2
    states = np.array(enable, dtype=float) * vdd
    ramp = 1e-9
    en = np.interp(time, [0, fall - ramp, fall + ramp, rise - ramp, rise + ramp, end],
                   [states[0], states[0], states[1], states[1], states[2], states[2]])
    after = np.clip(time - rise, 0, None)
    gain = np.where(time < fall, 10.0, sleep_gain)
    gain = np.where(time >= rise, 10.0 * level * (1 - depth * np.exp(-after / tau)), gain)
    offset = np.where(time < fall, 0.0, drift * np.exp(-after / tau))
    phase = 2 * np.pi * tone * time
    traces = {"time": time, "v(en)": en, f"v(pin{suffix})": 0.40 + 0.01 * np.sin(phase),
              f"v(out{suffix})": 0.45 + offset + gain * 0.01 * np.sin(phase + np.pi + 0.3)}
    raw = RawWrite()
    for name, values in traces.items():
        raw.add_trace(Trace(name, values, numerical_type="double" if name == "time" else "real"))
    raw.save(path)
    return path
