import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from design import noise_budget as budget

BOLTZMANN = 1.380649e-23
STANDARD_KELVIN = 290.0
SCHEMATIC = ROOT / "design" / "xschem" / "le_stage.sch"


def nodal(gm, rs, rf, rl, gamma, kelvin=STANDARD_KELVIN):
    """Output noise of each source of the small-signal stage over the source's own (at 290 K).
    Nodes in and out; the source as a Norton current into in; the device sinks gm v(in) at out."""
    admittance = np.array([[1 / rs + 1 / rf, -1 / rf],
                           [-1 / rf + gm, 1 / rf + 1 / rl]])
    impedance = np.linalg.inv(admittance)

    def output_power(injection, current_density):
        return abs((impedance @ np.array(injection))[1]) ** 2 * current_density

    source = output_power([1, 0], 4 * BOLTZMANN * STANDARD_KELVIN / rs)
    return dict(
        rf=output_power([1, -1], 4 * BOLTZMANN * kelvin / rf) / source,
        dev=output_power([0, 1], 4 * BOLTZMANN * kelvin * gamma * gm) / source,
        load=output_power([0, 1], 4 * BOLTZMANN * kelvin / rl) / source,
    )


def test_feedback_term_at_reference_point():
    gm, rs, rf, rl = 1.5 / 200, 200.0, 2200.0, 4000.0
    assert nodal(gm, rs, rf, rl, 1.0)["rf"] == pytest.approx(0.286, abs=5e-4)
    assert budget.f_feedback(gm, rs, rf, rl) == pytest.approx(0.286, abs=5e-4)


@pytest.mark.parametrize("kelvin", [STANDARD_KELVIN, 300.15, 358.15])
@pytest.mark.parametrize("gm_rs,rs,rf,rl,gamma", [
    (1.5, 200.0, 2200.0, 4000.0, 1.0),
    (2.54, 200.0, 2200.0, 1300.0, 1.3),
    (1.38, 50.0, 550.0, 1300.0, 0.8),
    (4.0, 50.0, 550.0, 700.0, 2.0),
    (0.8, 200.0, 5000.0, 10000.0, 0.67),
])
def test_formulas_against_nodal_solution(gm_rs, rs, rf, rl, gamma, kelvin):
    gm = gm_rs / rs
    expected = nodal(gm, rs, rf, rl, gamma, kelvin)
    assert budget.f_feedback(gm, rs, rf, rl, kelvin) == pytest.approx(expected["rf"], rel=1e-9)
    assert budget.f_devices(gm, rs, rf, rl, gamma, kelvin) == pytest.approx(expected["dev"], rel=1e-9)
    assert budget.f_load(gm, rs, rf, rl, kelvin) == pytest.approx(expected["load"], rel=1e-9)


@pytest.mark.parametrize("rs,rf,rl", [(200.0, 2200.0, 1300.0), (50.0, 550.0, 1300.0),
                                      (200.0, 2200.0, 4000.0)])
def test_matched_gm_gives_source_impedance_and_gain(rs, rf, rl):
    gm = budget.matched_gm(rs, rf, rl)
    pin = np.linalg.inv(np.array([[1 / rf, -1 / rf], [-1 / rf + gm, 1 / rf + 1 / rl]]))
    assert pin[0, 0] == pytest.approx(rs, rel=1e-9)
    assert -pin[1, 0] / pin[0, 0] == pytest.approx(rf / rs - 1, rel=1e-9)


def run_budget():
    result = subprocess.run([sys.executable, str(ROOT / "design" / "noise_budget.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in result.stdout.splitlines())}


def test_budget_prints_consistent_figures():
    values = run_budget()
    for label, setting in budget.SETTINGS.items():
        rs, rf, rl = setting["rs"], setting["rf"], values[f"rl_{label}_kohm"] * 1e3
        gm = budget.matched_gm(rs, rf, rl)
        assert values[f"gm_matched_{label}_ms"] == pytest.approx(gm * 1e3, rel=1e-3)
        for celsius in budget.TEMPERATURES:
            tag = f"{label}_{celsius:g}c"
            kelvin = celsius + 273.15
            terms = (budget.f_feedback(gm, rs, rf, rl, kelvin),
                     budget.f_devices(gm, rs, rf, rl, values[f"gamma_{tag}"], kelvin),
                     budget.f_load(gm, rs, rf, rl, kelvin))
            assert values[f"f_dev_{tag}"] == pytest.approx(terms[1], rel=2e-3)
            assert values[f"nf_{tag}_db"] == pytest.approx(10 * np.log10(1 + sum(terms)), abs=2e-3)
            assert 0.3 < values[f"gamma_{tag}"] < 5


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


def quantity(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", text.strip().strip("\"'").lower())
    if match is None:
        pytest.fail(f"{SCHEMATIC.name}: can't read the size '{text}'")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def instances(text):
    """Properties of each xschem instance line 'C {symbol} x y rotation flip {properties}'."""
    found = {}
    for match in re.finditer(r"^C \{[^}]*\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*?)\}", text, re.M | re.S):
        properties = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", match.group(1)))
        if "name" in properties:
            found[properties["name"].strip('"')] = properties
    return found


def test_stage_schematic_carries_budget_sizes():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC.relative_to(ROOT)} does not exist: the stage has no schematic yet")
    devices = instances(SCHEMATIC.read_text())
    values = run_budget()
    for name in ("MN", "MP"):
        if name not in devices:
            pytest.fail(f"{SCHEMATIC.name} has no instance named {name}")
        properties = devices[name]
        multiplier = quantity(properties.get("m", "1"))
        drawn = {"w_um": quantity(properties["w"]) * multiplier * 1e6,
                 "l_um": quantity(properties["l"]) * 1e6,
                 "ng": quantity(properties.get("ng", "1")) * multiplier}
        for key, value in drawn.items():
            wanted = values[f"{name.lower()}_{key}"]
            assert value == pytest.approx(wanted, rel=0.1), f"{name} {key}: drawn {value:g}, budget {wanted:g}"
