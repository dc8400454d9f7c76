import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from conftest import failed, figures, write_wake

NF = ("--freq", 5e6, "--temp", 27)


def cut(source, target, keep):
    data = source.read_bytes()
    target.write_bytes(data[:keep(len(data))])
    return target.name


CUTS = {
    "in the header": lambda size: size // 10,
    "in the data": lambda size: size // 2,
    "by one byte": lambda size: size - 1,
}


@pytest.mark.parametrize("where", CUTS)
@pytest.mark.parametrize("raw", ["noise_series.raw", "noise_series_ascii.raw"])
def test_truncated_ngspice_noise(ngspice, measure, raw, where):
    folder = ngspice("nf_series.cir")
    assert figures(measure("nf", "--dir", folder, *NF, f"nf:{raw}:200"))
    name = cut(folder / raw, folder / "cut.raw", CUTS[where])
    line = failed(measure("nf", "--dir", folder, *NF, f"nf:{name}:200"))
    assert "cut.raw" in line


@pytest.mark.parametrize("where", CUTS)
def test_truncated_ngspice_ac(ngspice, measure, where):
    folder = ngspice("s11_r100.cir")
    name = cut(folder / "ac_r100.raw", folder / "cut.raw", CUTS[where])
    assert "cut.raw" in failed(measure("s11", "--dir", folder, f"s11:{name}:200"))


@pytest.mark.parametrize("where", CUTS)
def test_truncated_spicelib_transient(tmp_path, measure, where):
    write_wake(tmp_path / "whole.raw", 0.5e-6, 0.8)
    name = cut(tmp_path / "whole.raw", tmp_path / "cut.raw", CUTS[where])
    assert "cut.raw" in failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                                       f"wake_us:{name}"))


def test_garbled_file(tmp_path, measure):
    (tmp_path / "garbled.raw").write_bytes(np.random.default_rng(3).bytes(4000))
    failed(measure("nf", "--dir", tmp_path, *NF, "nf:garbled.raw:200"))


def test_missing_file_prints_no_figure(ngspice, measure):
    # The first figure is good; none is printed when the second can't be made.
    folder = ngspice("nf_series.cir")
    line = failed(measure("nf", "--dir", folder, *NF, "nf_200_db:noise_series.raw:200",
                          "nf_50_db:noise_50.raw:50"))
    assert "noise_50.raw" in line and "no such file" in line


def test_missing_vector(ngspice, measure):
    folder = ngspice("nf_series.cir")
    assert "missing vector" in failed(measure("s11", "--dir", folder, "s11:noise_series.raw:200"))


def test_not_a_number(tmp_path, measure):
    frequency = np.geomspace(1e6, 1e8, 21)
    noise = np.full(21, 3e-9)
    noise[5] = np.nan
    raw = RawWrite(plot_name="Noise Spectral Density Curves")
    raw.add_trace(Trace("frequency", frequency, numerical_type="double"))
    raw.add_trace(Trace("inoise_spectrum", noise, numerical_type="double"))
    raw.save(tmp_path / "nan.raw")
    assert "NaN" in failed(measure("nf", "--dir", tmp_path, *NF, "nf:nan.raw:200"))


def test_frequency_outside_the_data(ngspice, measure):
    folder = ngspice("nf_series.cir")
    assert "outside" in failed(measure("nf", "--dir", folder, "--freq", 2e8, "--temp", 27,
                                       "nf:noise_series.raw:200"))
    folder = ngspice("s11_r100.cir")
    assert "outside" in failed(measure("s11", "--dir", folder, "--fmax", 2e8, "s11:ac_r100.raw:200"))


def test_no_temperature(ngspice, measure):
    folder = ngspice("nf_series.cir")
    assert "temperature" in failed(measure("nf", "--dir", folder, "--freq", 5e6,
                                           "nf:noise_series.raw:200"))


def test_malformed_arguments(ngspice, measure):
    folder = ngspice("nf_series.cir")
    failed(measure("nf", "--dir", folder, *NF, "nf:noise_series.raw"))
    failed(measure("nf", "--dir", folder, *NF, "nf:noise_series.raw:-200"))
    failed(measure("nf", "--dir", folder, "--temp", 27, "nf:noise_series.raw:200"))
