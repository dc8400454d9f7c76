import math

import pytest

from conftest import figures

KELVIN = 273.15


def expected_db(ratio, celsius):
    """Closed form of both decks: F = 1 + ratio * T/290, the resistors at the run temperature."""
    return 10 * math.log10(1 + ratio * (celsius + KELVIN) / 290)


@pytest.mark.parametrize("celsius", [16.85, 27, 85])
def test_divider_noise_figure(ngspice, measure, celsius):
    folder = ngspice("nf_series.cir", temperature=celsius)
    ngspice("nf_shunt.cir", temperature=celsius)
    result = measure("nf", "--dir", folder, "--freq", 5e6,
                     "nf_series_db:noise_series.raw:200", "nf_shunt_db:noise_shunt.raw:50",
                     SIGNOFF_TEMP=str(celsius))
    values = figures(result)
    assert values["nf_series_db"] == pytest.approx(expected_db(200 / 200, celsius), abs=1e-3)
    assert values["nf_shunt_db"] == pytest.approx(expected_db(50 / 200, celsius), abs=1e-3)


def test_source_at_290_kelvin(ngspice, measure):
    # At 290 K the 200 + 200 Ohm divider is the textbook 3.01 dB; hot, its own noise grows.
    folder = ngspice("nf_series.cir", temperature=16.85)
    assert figures(measure("nf", "--dir", folder, "--freq", 5e6, "--temp", 16.85,
                           "nf:noise_series.raw:200"))["nf"] == pytest.approx(3.0103, abs=1e-3)
    folder = ngspice("nf_series.cir", temperature=85)
    hot = figures(measure("nf", "--dir", folder, "--freq", 5e6, "--temp", 85,
                          "nf:noise_series.raw:200"))["nf"]
    assert hot == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=1e-3)
    assert hot > 3.4


def test_temperature_option_overrides_environment(ngspice, measure):
    folder = ngspice("nf_series.cir", temperature=85)
    result = measure("nf", "--dir", folder, "--freq", 5e6, "--temp", 85, "nf:noise_series.raw:200",
                     SIGNOFF_TEMP="27")
    assert figures(result)["nf"] == pytest.approx(expected_db(1, 85), abs=1e-3)


def test_directory_from_environment(ngspice, measure):
    folder = ngspice("nf_shunt.cir")
    result = measure("nf", "--freq", 1e6, "nf:noise_shunt.raw:50",
                     SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    assert figures(result)["nf"] == pytest.approx(expected_db(0.25, 27), abs=1e-3)


def test_swapped_source_resistance_fails(ngspice, measure):
    # 200 Ohm stated for the 50 Ohm deck puts the input noise below the source's own.
    folder = ngspice("nf_shunt.cir")
    result = measure("nf", "--dir", folder, "--freq", 5e6, "--temp", 27, "nf:noise_shunt.raw:200")
    assert result.returncode != 0 and result.stdout == ""
