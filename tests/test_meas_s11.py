import numpy as np
import pytest
import skrf

from conftest import figures
from meas.s11 import s11_curve


def reference(frequencies, source_ohms, deck):
    """The decks' loads as scikit-rf terminations in a medium of the source's resistance."""
    band = skrf.Frequency.from_f(frequencies, unit="Hz")
    medium = skrf.media.DefinedGammaZ0(frequency=band, z0_port=source_ohms, z0=source_ohms)

    def resistor(ohms):
        return medium.load((ohms - source_ohms) / (ohms + source_ohms))

    loads = {
        "r100": lambda: resistor(100),
        "r40": lambda: resistor(40),
        "rc_parallel": lambda: medium.shunt_capacitor(20e-12) ** resistor(200),
        "rc_series": lambda: medium.resistor(50) ** medium.capacitor(2e-9) ** medium.short(),
    }
    return loads[deck]().s[:, 0, 0]


CASES = [("r100", 200), ("r40", 50), ("rc_parallel", 200), ("rc_series", 50)]


@pytest.mark.parametrize("deck,source_ohms", CASES)
def test_curve_matches_scikit_rf(ngspice, deck, source_ohms):
    folder = ngspice(f"s11_{deck}.cir")
    frequencies, s11 = s11_curve(folder / f"ac_{deck}.raw", source_ohms)
    np.testing.assert_allclose(s11, reference(frequencies, source_ohms, deck), atol=1e-6)


def test_worst_in_band(ngspice, measure):
    for deck, _ in CASES:
        folder = ngspice(f"s11_{deck}.cir")
    result = measure("s11", "--dir", folder, *(f"s11_{d}_db:ac_{d}.raw:{r}" for d, r in CASES))
    values = figures(result)
    for deck, source_ohms in CASES:
        band = np.geomspace(1e6, 20e6, 2001)
        worst = 20 * np.log10(np.abs(reference(band, source_ohms, deck)).max())
        assert values[f"s11_{deck}_db"] == pytest.approx(worst, abs=0.02), deck
    # Rising and falling |S11|: the worst is at 20 MHz for one and at 1 MHz for the other.
    assert values["s11_rc_parallel_db"] == pytest.approx(-12.26, abs=0.02)
    assert values["s11_rc_series_db"] == pytest.approx(-4.115, abs=0.02)
    assert values["s11_r100_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-3)
    assert values["s11_r40_db"] == pytest.approx(20 * np.log10(1 / 9), abs=1e-3)


def test_band_option(ngspice, measure):
    folder = ngspice("s11_rc_parallel.cir")
    narrow = figures(measure("s11", "--dir", folder, "--fmin", 1e6, "--fmax", 5e6,
                             "s11:ac_rc_parallel.raw:200"))["s11"]
    wide = figures(measure("s11", "--dir", folder, "s11:ac_rc_parallel.raw:200"))["s11"]
    assert narrow < wide - 10
