import math

import numpy as np
import pytest

from conftest import failed, figures


def write_ac(path, frequencies, pin, out):
    """An AC raw file in ngspice's ascii form, of v(pin) and v(out) at each frequency."""
    lines = ["Title: meas.flat test record", "Date: none",
             "Command: ngspice-45 (its form only; written by this test)",
             "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3", f"No. Points: {frequencies.size}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", "\t1\tv(pin)\tvoltage", "\t2\tv(out)\tvoltage",
             "Values:"]
    for index, values in enumerate(zip(frequencies, pin, out)):
        first, *rest = (f"{complex(v).real:.15e},{complex(v).imag:.15e}" for v in values)
        lines += [f" {index}\t{first}", *(f"\t{v}" for v in rest), ""]
    path.write_text("\n".join(lines) + "\n")
    return path.name


@pytest.mark.parametrize("last", [20e6, 20e6 * (1 + 4e-15)])
def test_deviation_at_the_top_of_the_band(tmp_path, measure, last):
    # Flat 20.8 dB but for the band's last point, 0.674 dB low: that point is the figure,
    # whether it lands on 20 MHz or a rounding error above it, as ngspice's dec sweep does.
    frequencies = np.geomspace(1e6, last, 53)
    gain = np.full(frequencies.size, 20.8)
    gain[-1] -= 0.674
    out = 10 ** (gain / 20) * np.exp(-0.3j)
    name = write_ac(tmp_path / "top.raw", frequencies, np.ones(frequencies.size), out)
    value = figures(measure("flat", "--dir", tmp_path, f"flat:{name}"))["flat"]
    assert value == pytest.approx(0.674, abs=1e-4)


def test_lowpass_read_to_20_mhz(ngspice, measure):
    # The ac bench's own sweep; the old reading stopped at 18.88 MHz and gave 5.62 dB here.
    folder = ngspice("flat_lowpass.cir")
    expected = 10 * math.log10(5 / 1.25)
    value = figures(measure("flat", "--dir", folder, "flat:ac_lowpass.raw"))["flat"]
    assert value == pytest.approx(expected, abs=2e-3)


def test_highpass_read_from_1_mhz(ngspice, measure):
    folder = ngspice("flat_highpass.cir")
    expected = 10 * math.log10(5 / 1.16)
    value = figures(measure("flat", "--dir", folder, "flat:ac_highpass.raw"))["flat"]
    assert value == pytest.approx(expected, abs=2e-3)


def test_band_option(ngspice, measure):
    folder = ngspice("flat_lowpass.cir")
    value = figures(measure("flat", "--dir", folder, "--fmax", 10e6, "flat:ac_lowpass.raw"))["flat"]
    assert value == pytest.approx(10 * math.log10(2 / 1.25), abs=2e-3)


@pytest.mark.parametrize("option,value,words", [("--fmax", 30e6, "outside the data"),
                                                 ("--fref", 25e6, "outside the band")])
def test_band_or_reference_out_of_range(ngspice, measure, option, value, words):
    folder = ngspice("flat_lowpass.cir")
    assert words in failed(measure("flat", "--dir", folder, option, value, "flat:ac_lowpass.raw"))


def test_zero_input(tmp_path, measure):
    frequencies = np.geomspace(1e6, 20e6, 53)
    name = write_ac(tmp_path / "zero.raw", frequencies, np.zeros(frequencies.size), np.ones(frequencies.size))
    assert "exactly zero" in failed(measure("flat", "--dir", tmp_path, f"flat:{name}"))
