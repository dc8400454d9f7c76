import math

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from meas.raw import MeasError
from model.fit import (UNIT_NOISE, compression_point, core_gain, fit_feedback, fit_noise, fit_parallel,
                       fit_swing, fit_two_pole, gain_error, gain_output, gate_noise, larger, loaded_gain, lower,
                       output_impedance, swing_scale, tone_steps, two_pole, wake_constant)

FREQUENCIES = np.geomspace(1e6, 200e6, 47)


def tanh_fundamental(amplitude, limit):
    angle = 2 * np.pi * np.arange(4096) / 4096
    return abs(2 * np.mean(limit * np.tanh(amplitude * np.sin(angle) / limit) * np.sin(angle)))


def tanh_compression(limit, gain=1.0):
    """Output amplitude of limit * tanh(gain * a / limit) at 1 dB compression, by bisection."""
    low, high = 1e-3 * limit, 10 * limit
    for _ in range(100):
        middle = math.sqrt(low * high)
        drop = 20 * math.log10(gain * middle / tanh_fundamental(gain * middle, limit))
        low, high = (middle, high) if drop < 1 else (low, middle)
    return tanh_fundamental(gain * low, limit)


# the stage at tt: the gain's own output, and the feedback of each setting
OUTPUT = (2600.0, 0.5e-12)
FEEDBACK = {"200": (2230.0, 0.53e-12), "50": (560.0, 0.53e-12)}


@pytest.mark.parametrize("gain, pole1, pole2", [(10.0, 40e6, 150e6), (30.6, 4e9, 1e11)])
def test_two_pole_fit_recovers_gain_and_poles(gain, pole1, pole2):
    found = fit_two_pole(FREQUENCIES, two_pole(FREQUENCIES, gain, pole1, pole2))
    assert found == pytest.approx((gain, pole1, pole2), rel=0.01)


@pytest.mark.parametrize("setting", ["200", "50"])
def test_gain_fit_through_the_feedback(setting):
    core = two_pole(FREQUENCIES, 29.0, 130e6, 1.7e9)
    response = loaded_gain(FREQUENCIES, core, *OUTPUT, *FEEDBACK[setting])
    found = fit_two_pole(FREQUENCIES, core_gain(FREQUENCIES, response, *OUTPUT, *FEEDBACK[setting]))
    assert found == pytest.approx((29.0, 130e6, 1.7e9), rel=0.01)


def test_loaded_gain_of_the_shunt_feedback_stage():
    # at low frequency: (-A/rout + 1/rfb) / (1/rout + 1/rfb + 1/5k), by hand -10.735
    assert loaded_gain(1.0, -30.0, 2600.0, 0.0, 2230.0, 0.0).real == pytest.approx(-10.735, rel=1e-4)
    # the feedback alone, with no gain: a divider of rfb and rout || 5 kOhm
    assert loaded_gain(1.0, 0.0, 2600.0, 0.0, 2230.0, 0.0).real == pytest.approx(
        1710.53 / (1710.53 + 2230.0), rel=1e-4)


@pytest.mark.parametrize("setting", ["200", "50"])
def test_feedback_fit_recovers_the_input(setting):
    rfb, cfb = FEEDBACK[setting]
    band = FREQUENCIES[FREQUENCIES <= 20e6 * 1.001]
    omega = 2 * np.pi * band
    response = loaded_gain(band, two_pole(band, 29.0, 130e6, 1.7e9), *OUTPUT, rfb, cfb)
    admittance_in = (1 - response) * (1 / rfb + 1j * omega * cfb) + 1j * omega * 2.3e-12
    assert fit_feedback(band, admittance_in, response) == pytest.approx((rfb, cfb, 2.3e-12), rel=1e-3)


def test_feedback_fit_needs_a_feedback():
    band = FREQUENCIES[:20]
    with pytest.raises(MeasError, match="no positive feedback"):
        fit_feedback(band, 2j * np.pi * band * 2e-12, np.full(band.size, -10.0 + 0j))
    with pytest.raises(MeasError, match="fewer than three"):
        fit_feedback(band[:2], np.ones(2), -10 * np.ones(2))


def test_gain_output_takes_off_the_feedback():
    held = (1 / (1 / 2600 + 1 / 2230), 1.03e-12)
    assert gain_output(held, (2230.0, 0.53e-12)) == pytest.approx((2600.0, 0.5e-12), rel=1e-6)
    assert gain_output((1200.0, 0.3e-12), (2230.0, 0.53e-12))[1] == 0
    with pytest.raises(MeasError, match="not above the feedback"):
        gain_output((2300.0, 1e-12), (2230.0, 0.53e-12))


def test_output_impedance_takes_off_load_and_gain():
    resistance, capacitance = 1200.0, 1.0e-12
    own = 1 / (1 / resistance + 2j * np.pi * FREQUENCIES * capacitance)
    load = 1 / (1 / 5e3 + 2j * np.pi * FREQUENCIES * 2e-12)
    open_circuit = two_pole(FREQUENCIES, 13.6, 130e6, 1.7e9)
    pin = np.full(FREQUENCIES.size, 0.5 + 0.1j)
    drive = (pin, open_circuit * pin * load / (load + own))
    pin_inject = np.full(FREQUENCIES.size, 0.3 - 0.2j)
    inject = (pin_inject, open_circuit * pin_inject * load / (load + own) + own * load / (own + load))
    found = fit_parallel(FREQUENCIES, output_impedance(FREQUENCIES, drive, inject))
    assert found == pytest.approx((resistance, capacitance), rel=1e-6)


def test_match_holds_capacitance_at_zero_when_inductive():
    impedance = 190 + 2j * np.pi * FREQUENCIES * 270e-9
    resistance, capacitance = fit_parallel(FREQUENCIES[:20], impedance[:20])
    assert capacitance == 0
    assert 190 < resistance < 200


def test_noise_fit_recovers_white_and_flicker():
    frequencies = np.geomspace(100e3, 20e6, 47)
    density = 6e-19 + 3e-11 / frequencies**1.4
    assert fit_noise(frequencies, density) == pytest.approx((6e-19, 3e-11, 1.4), rel=0.01)


def test_tanh_compression_point():
    limit, gain = 0.3, 10.0
    inputs = 2e-3 * 1.36 ** np.arange(16)
    outputs = [tanh_fundamental(gain * a, limit) for a in inputs]
    truth = tanh_compression(limit)
    assert compression_point(inputs, outputs) == pytest.approx(truth, rel=0.02)
    # the limit's own scale: a tanh twice as wide compresses twice as high
    wider = [tanh_fundamental(gain * a, 2 * limit) for a in inputs]
    assert compression_point(inputs, wider) == pytest.approx(2 * truth, rel=0.02)


def test_compression_needs_a_drop_and_growing_steps():
    inputs = np.geomspace(1e-3, 1e-1, 8)
    with pytest.raises(MeasError, match="never falls"):
        compression_point(inputs, 10 * inputs)
    with pytest.raises(MeasError, match="do not grow"):
        compression_point(inputs[::-1], 10 * inputs[::-1])


def test_swing_fit_finds_the_tanh_limit():
    assert fit_swing(tanh_compression(0.3), 1.0) == pytest.approx((0.3, 0.3), rel=0.01)
    up, down = fit_swing(tanh_compression(0.3), 1.5)
    assert up / down == pytest.approx(1.5)


def test_swing_scale_in_proportion_then_by_the_secant():
    # a compression point that grows as limit^1.3
    def point(limit):
        return 0.2 * limit**1.3
    assert swing_scale([(1.0, point(1.0))], 0.3) == pytest.approx(1.5)
    tried = [(1.0, point(1.0)), (1.5, point(1.5))]
    assert point(1.5 * swing_scale(tried, 0.3)) == pytest.approx(0.3, rel=1e-9)
    # the same limit twice: in proportion again
    assert swing_scale([(1.0, 0.2), (1.0, 0.2)], 0.3) == pytest.approx(1.5)
    with pytest.raises(MeasError):
        swing_scale([], 0.3)


def test_wake_constant_of_a_first_order_return():
    tau = wake_constant(15e-9)
    assert 1 - math.exp(-15e-9 / tau) == pytest.approx(10 ** (-0.5 / 20))


@pytest.mark.parametrize("model, transistor", [
    ({"200": 20.5, "50": 20.0}, {"200": 20.2, "50": 20.6}),
    ({"200": 20.0, "50": 20.5}, {"200": 20.6, "50": 20.2}),
])
def test_gain_error_takes_the_worse_setting(model, transistor):
    assert gain_error(model, transistor) == pytest.approx(0.6)


@pytest.mark.parametrize("values", [{"200": 300.0, "50": 500.0}, {"200": 500.0, "50": 300.0}])
def test_worse_of_two_in_both_orders(values):
    assert lower(values) == 300.0
    assert larger(values) == 500.0


def test_gain_error_needs_the_same_settings():
    with pytest.raises(MeasError):
        gain_error({"200": 20.0}, {"50": 20.0})


def write_tone(path, stop, tone=5e6):
    time = np.linspace(0, stop, int(stop * tone * 50) + 1)
    wave = 0.01 * np.sin(2 * np.pi * tone * time)
    raw = RawWrite()
    raw.add_trace(Trace("time", time, numerical_type="double"))
    for name, values in (("v(src)", 2 * wave), ("v(pin)", 0.25 + wave), ("v(out)", 0.25 - 10 * wave)):
        raw.add_trace(Trace(name, values, numerical_type="real"))
    raw.save(path)
    return path


def test_tone_steps_read_a_record(tmp_path):
    rows = tone_steps(write_tone(tmp_path / "tone.raw", 1.2e-6), 0.6e-6, 2)
    for row in rows:
        assert row["v(pin)"] == pytest.approx(0.01, rel=1e-3)
        assert row["v(out)"] == pytest.approx(0.1, rel=1e-3)
        assert row["high"] == pytest.approx(0.35, abs=1e-3)


def test_tone_steps_fail_on_a_short_record(tmp_path):
    with pytest.raises(MeasError, match="before its last step"):
        tone_steps(write_tone(tmp_path / "tone.raw", 0.9e-6), 0.6e-6, 2)


def test_tone_steps_fail_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        tone_steps(tmp_path / "missing.raw", 0.6e-6, 2)
    (tmp_path / "garbled.raw").write_bytes(np.random.default_rng(5).bytes(3000))
    with pytest.raises(MeasError):
        tone_steps(tmp_path / "garbled.raw", 0.6e-6, 2)
    whole = write_tone(tmp_path / "whole.raw", 1.2e-6).read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(MeasError):
        tone_steps(tmp_path / "cut.raw", 0.6e-6, 2)


def write_noise(path, frequencies, density_squared):
    raw = RawWrite(plot_name="Noise Spectral Density Curves")
    raw.add_trace(Trace("frequency", frequencies, whattype="frequency", numerical_type="double"))
    raw.add_trace(Trace("inoise_spectrum", np.sqrt(density_squared), numerical_type="real"))
    raw.save(path)
    return path


def test_gate_noise_divides_by_the_model_transfer(tmp_path):
    frequencies = np.geomspace(100e3, 200e6, 68)
    fixture = 3.3e-18 * np.ones(frequencies.size)
    transfer = 0.3 + 0.05 * np.log10(frequencies / 1e5)
    amplifier = 1.9e-18 + 8e-11 / frequencies**1.4
    found, density = gate_noise(write_noise(tmp_path / "noise.raw", frequencies, fixture + amplifier * transfer),
                                write_noise(tmp_path / "fixture.raw", frequencies, fixture),
                                write_noise(tmp_path / "unit.raw", frequencies, fixture + UNIT_NOISE * transfer))
    inside = (frequencies >= 100e3 * (1 - 1e-9)) & (frequencies <= 20e6 * (1 + 1e-9))
    assert found == pytest.approx(frequencies[inside])
    assert density == pytest.approx(amplifier[inside], rel=1e-4)


def test_gate_noise_fails_on_a_missing_run_or_no_added_noise(tmp_path):
    frequencies = np.geomspace(100e3, 200e6, 68)
    fixture = write_noise(tmp_path / "fixture.raw", frequencies, 3.3e-18 * np.ones(frequencies.size))
    noise = write_noise(tmp_path / "noise.raw", frequencies, 4e-18 * np.ones(frequencies.size))
    with pytest.raises(MeasError, match="no such file"):
        gate_noise(noise, fixture, tmp_path / "unit.raw")
    with pytest.raises(MeasError, match="adds nothing"):
        gate_noise(noise, fixture, fixture)
    with pytest.raises(MeasError, match="not above the fixture"):
        gate_noise(fixture, fixture, noise)
    short = write_noise(tmp_path / "short.raw", frequencies[:40], 4e-18 * np.ones(40))
    with pytest.raises(MeasError, match="not the sweep"):
        gate_noise(noise, fixture, short)
