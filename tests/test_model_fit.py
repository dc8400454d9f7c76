import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from meas.raw import BOLTZMANN, KELVIN, MeasError
from model.fit import (SOURCE, UNIT_IN, UNIT_VN, compression_point, core_gain, fit_feedback, fit_noise_sources,
                       fit_parallel, fit_swing, fit_two_pole, fixture_load, gain_error, gain_output, larger,
                       loaded_gain, lower, noise_density, noise_record, output_impedance, ratio_error_db,
                       reconnect_time, spice_number, swing_scale, tone_steps, two_pole, wake_constant)

FREQUENCIES = np.geomspace(1e6, 200e6, 47)
LOAD = (5e3, 2e-12)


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
    assert found == pytest.approx((gain, pole1, pole2), rel=0.01, abs=0)


@pytest.mark.parametrize("setting", ["200", "50"])
def test_gain_fit_through_the_feedback(setting):
    core = two_pole(FREQUENCIES, 29.0, 130e6, 1.7e9)
    response = loaded_gain(FREQUENCIES, core, *OUTPUT, *FEEDBACK[setting], LOAD)
    found = fit_two_pole(FREQUENCIES, core_gain(FREQUENCIES, response, *OUTPUT, *FEEDBACK[setting], LOAD))
    assert found == pytest.approx((29.0, 130e6, 1.7e9), rel=0.01, abs=0)


def test_loaded_gain_of_the_shunt_feedback_stage():
    # at low frequency: (-A/rout + 1/rfb) / (1/rout + 1/rfb + 1/5k), by hand -10.735
    assert loaded_gain(1.0, -30.0, 2600.0, 0.0, 2230.0, 0.0, LOAD).real == pytest.approx(-10.735, rel=1e-4, abs=0)
    # the feedback alone, with no gain: a divider of rfb and rout || 5 kOhm
    assert loaded_gain(1.0, 0.0, 2600.0, 0.0, 2230.0, 0.0, LOAD).real == pytest.approx(
        1710.53 / (1710.53 + 2230.0), rel=1e-4, abs=0)
    # the load is the one given: 10 kOhm, by hand -11.886
    assert loaded_gain(1.0, -30.0, 2600.0, 0.0, 2230.0, 0.0, (10e3, 0.0)).real == pytest.approx(-11.886, rel=1e-4, abs=0)


@pytest.mark.parametrize("setting", ["200", "50"])
def test_feedback_fit_recovers_the_input(setting):
    rfb, cfb = FEEDBACK[setting]
    band = FREQUENCIES[FREQUENCIES <= 20e6 * 1.001]
    omega = 2 * np.pi * band
    response = loaded_gain(band, two_pole(band, 29.0, 130e6, 1.7e9), *OUTPUT, rfb, cfb, LOAD)
    admittance_in = (1 - response) * (1 / rfb + 1j * omega * cfb) + 1j * omega * 2.3e-12
    assert fit_feedback(band, admittance_in, response) == pytest.approx((rfb, cfb, 2.3e-12), rel=1e-3, abs=0)


def test_feedback_fit_needs_a_feedback():
    band = FREQUENCIES[:20]
    with pytest.raises(MeasError, match="no positive feedback"):
        fit_feedback(band, 2j * np.pi * band * 2e-12, np.full(band.size, -10.0 + 0j))
    with pytest.raises(MeasError, match="fewer than three"):
        fit_feedback(band[:2], np.ones(2), -10 * np.ones(2))


def test_gain_output_takes_off_the_feedback():
    held = (1 / (1 / 2600 + 1 / 2230), 1.03e-12)
    assert gain_output(held, (2230.0, 0.53e-12)) == pytest.approx((2600.0, 0.5e-12), rel=1e-6, abs=0)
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
    found = fit_parallel(FREQUENCIES, output_impedance(FREQUENCIES, drive, inject, LOAD))
    assert found == pytest.approx((resistance, capacitance), rel=1e-6, abs=0)


def test_match_holds_capacitance_at_zero_when_inductive():
    impedance = 190 + 2j * np.pi * FREQUENCIES * 270e-9
    resistance, capacitance = fit_parallel(FREQUENCIES[:20], impedance[:20])
    assert capacitance == 0
    assert 190 < resistance < 200


def test_tanh_compression_point():
    limit, gain = 0.3, 10.0
    inputs = 2e-3 * 1.36 ** np.arange(16)
    outputs = [tanh_fundamental(gain * a, limit) for a in inputs]
    truth = tanh_compression(limit)
    assert compression_point(inputs, outputs) == pytest.approx(truth, rel=0.02, abs=0)
    # the limit's own scale: a tanh twice as wide compresses twice as high
    wider = [tanh_fundamental(gain * a, 2 * limit) for a in inputs]
    assert compression_point(inputs, wider) == pytest.approx(2 * truth, rel=0.02, abs=0)


def test_compression_needs_a_drop_and_growing_steps():
    inputs = np.geomspace(1e-3, 1e-1, 8)
    with pytest.raises(MeasError, match="never falls"):
        compression_point(inputs, 10 * inputs)
    with pytest.raises(MeasError, match="do not grow"):
        compression_point(inputs[::-1], 10 * inputs[::-1])


def test_swing_fit_finds_the_tanh_limit():
    assert fit_swing(tanh_compression(0.3), 1.0) == pytest.approx((0.3, 0.3), rel=0.01, abs=0)
    up, down = fit_swing(tanh_compression(0.3), 1.5)
    assert up / down == pytest.approx(1.5, rel=1e-6, abs=0)


def test_swing_scale_in_proportion_then_by_the_secant():
    # a compression point that grows as limit^1.3
    def point(limit):
        return 0.2 * limit**1.3
    assert swing_scale([(1.0, point(1.0))], 0.3) == pytest.approx(1.5, rel=1e-6, abs=0)
    tried = [(1.0, point(1.0)), (1.5, point(1.5))]
    assert point(1.5 * swing_scale(tried, 0.3)) == pytest.approx(0.3, rel=1e-9, abs=0)
    # the same limit twice: in proportion again
    assert swing_scale([(1.0, 0.2), (1.0, 0.2)], 0.3) == pytest.approx(1.5, rel=1e-6, abs=0)
    with pytest.raises(MeasError):
        swing_scale([], 0.3)


def test_wake_constant_of_a_first_order_return():
    tau = wake_constant(15e-9)
    assert 1 - math.exp(-15e-9 / tau) == pytest.approx(10 ** (-0.5 / 20), rel=1e-6, abs=0)


@pytest.mark.parametrize("model, transistor", [
    ({"200": 20.5, "50": 20.0}, {"200": 20.2, "50": 20.6}),
    ({"200": 20.0, "50": 20.5}, {"200": 20.6, "50": 20.2}),
])
def test_gain_error_takes_the_worse_setting(model, transistor):
    assert gain_error(model, transistor) == pytest.approx(0.6, rel=1e-6, abs=0)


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
        assert row["v(pin)"] == pytest.approx(0.01, rel=1e-3, abs=0)
        assert row["v(out)"] == pytest.approx(0.1, rel=1e-3, abs=0)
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




# ---- noise ----

NOISE_FREQUENCIES = np.geomspace(1e6, 20e6, 27)
# a voltage with a 1/f corner near 2 MHz and a current that adds a third at 200 Ohm
VOLTAGE = (1.4e-18, 3e-12, 1.0)
CURRENT = (1.2e-23, 5e-9, 2.0)


def transfers(source_ohms):
    """The model's transfers from its noise voltage and current to the source, shaped as a
    corner's are: the voltage's a little above one, the current's about the source squared."""
    falling = 1 / (1 + (NOISE_FREQUENCIES / 60e6)**2)
    return 1.1 + 0.2 * source_ohms / 200 * falling, source_ohms**2 * falling


def synthetic_record(source_ohms, voltage=VOLTAGE, current=CURRENT):
    to_voltage, to_current = transfers(source_ohms)
    added = (noise_density(NOISE_FREQUENCIES, *voltage) * to_voltage
             + noise_density(NOISE_FREQUENCIES, *current) * to_current)
    return NOISE_FREQUENCIES, added, to_voltage, to_current


def test_noise_density_is_white_plus_flicker():
    assert noise_density(np.array([1e6, 4e6]), 1e-18, 2e-12, 1.0) == pytest.approx([3e-18, 1.5e-18], rel=1e-6, abs=0)
    assert noise_density(np.array([2e6]), 1e-18, 4e-6, 2.0)[0] == pytest.approx(2e-18, rel=1e-6, abs=0)


def test_noise_fit_recovers_voltage_and_current():
    voltage, current = fit_noise_sources([synthetic_record(200.0), synthetic_record(50.0)])
    assert voltage == pytest.approx(VOLTAGE, rel=0.01, abs=0)
    assert current == pytest.approx(CURRENT, rel=0.01, abs=0)


def test_noise_fit_sees_a_current_twice_as_large():
    doubled = (2 * CURRENT[0], 2 * CURRENT[1], CURRENT[2])
    records = [synthetic_record(200.0, current=doubled), synthetic_record(50.0, current=doubled)]
    voltage, current = fit_noise_sources(records)
    assert current[0] == pytest.approx(2 * CURRENT[0], rel=0.01, abs=0)
    assert voltage[0] == pytest.approx(VOLTAGE[0], rel=0.01, abs=0)


def test_noise_fit_with_the_records_swapped_is_not_the_same():
    # the 200 Ohm noise read as if from 50 Ohm: the current must come out otherwise
    frequencies, added, _, _ = synthetic_record(200.0)
    swapped = (frequencies, added, *transfers(50.0))
    frequencies, added, _, _ = synthetic_record(50.0)
    other = (frequencies, added, *transfers(200.0))
    voltage, current = fit_noise_sources([swapped, other])
    assert current[0] != pytest.approx(CURRENT[0], rel=0.2, abs=0)


def test_noise_fit_needs_two_source_resistances():
    with pytest.raises(MeasError, match="two source resistances"):
        fit_noise_sources([synthetic_record(200.0)])
    with pytest.raises(MeasError, match="alike"):
        fit_noise_sources([synthetic_record(200.0), synthetic_record(200.0)])
    frequencies, added, to_voltage, to_current = synthetic_record(50.0)
    with pytest.raises(MeasError, match="not above zero"):
        fit_noise_sources([synthetic_record(200.0), (frequencies, -added, to_voltage, to_current)])
    with pytest.raises(MeasError, match="different lengths"):
        fit_noise_sources([synthetic_record(200.0), (frequencies, added[:-1], to_voltage, to_current)])


def write_noise(path, frequencies, density_squared):
    raw = RawWrite(plot_name="Noise Spectral Density Curves")
    raw.add_trace(Trace("frequency", frequencies, whattype="frequency", numerical_type="double"))
    raw.add_trace(Trace("inoise_spectrum", np.sqrt(density_squared), numerical_type="real"))
    raw.save(path)
    return path


def noise_runs(folder, source_ohms, frequencies=NOISE_FREQUENCIES):
    """The four runs of one source resistance: transistors, fixed, unit voltage, unit current."""
    fixed = 4 * BOLTZMANN * 300 * (source_ohms + 0.1 * source_ohms**2 / 559)
    _, added, to_voltage, to_current = synthetic_record(source_ohms)
    return [write_noise(folder / f"{name}_{source_ohms:g}.raw", frequencies, density)
            for name, density in (("transistor", fixed + added), ("fixed", fixed * np.ones(frequencies.size)),
                                  ("voltage", fixed + UNIT_VN * to_voltage),
                                  ("current", fixed + UNIT_IN * to_current))]


def test_noise_record_takes_off_the_fixed_noise_and_finds_the_transfers(tmp_path):
    frequencies, added, to_voltage, to_current = noise_record(*noise_runs(tmp_path, 200.0))
    expected = synthetic_record(200.0)
    assert frequencies == pytest.approx(NOISE_FREQUENCIES, rel=1e-6, abs=0)
    assert added == pytest.approx(expected[1], rel=1e-6, abs=0)
    assert to_voltage == pytest.approx(expected[2], rel=1e-6, abs=0)
    assert to_current == pytest.approx(expected[3], rel=1e-6, abs=0)


def test_noise_record_and_fit_recover_the_sources(tmp_path):
    records = [noise_record(*noise_runs(tmp_path, ohms)) for ohms in (200.0, 50.0)]
    voltage, current = fit_noise_sources(records)
    assert voltage == pytest.approx(VOLTAGE, rel=0.01, abs=0)
    assert current == pytest.approx(CURRENT, rel=0.01, abs=0)


def test_noise_record_fails_on_missing_garbled_or_other_runs(tmp_path):
    transistor, fixed, voltage, current = noise_runs(tmp_path, 200.0)
    with pytest.raises(MeasError, match="no such file"):
        noise_record(transistor, fixed, voltage, tmp_path / "missing.raw")
    (tmp_path / "garbled.raw").write_bytes(np.random.default_rng(5).bytes(3000))
    with pytest.raises(MeasError):
        noise_record(tmp_path / "garbled.raw", fixed, voltage, current)
    with pytest.raises(MeasError, match="not above the fixture"):
        noise_record(fixed, fixed, voltage, current)
    with pytest.raises(MeasError, match="adds nothing"):
        noise_record(transistor, fixed, fixed, current)
    short = write_noise(tmp_path / "short.raw", NOISE_FREQUENCIES[:20], np.ones(20) * 1e-17)
    with pytest.raises(MeasError, match="not the sweep"):
        noise_record(transistor, fixed, short, current)


def test_model_rf_makes_its_thermal_noise(tmp_path):
    """The model alone with its gain near zero and its input noise off: OUT is the divider of
    the source and RF into rout, and its noise is that of the source and RF, 4kT(Rs + RF), at
    the run's temperature (85 C)."""
    osdi = tmp_path / "lucidecho.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    rs, rf, rout = 200.0, 2000.0, 1000.0
    (tmp_path / "rf.sp").write_text(f"""model RF noise
.temp 85
.model card lucidecho gain_200=1e-9 rfb_200={rf} rout_200={rout} cfb_200=0 cin_200=0 cout_200=0
+ vn_white_200=0 in_white_200=0 supply_200=0
vsource src 0 dc 0 ac 1
rsource src in {rs} noisy=1
vdd vdd 0 1.2
nmodel in out vdd 0 vdd 0 card
.control
noise v(out) vsource lin 1 1e3 1e3
setplot noise1
print onoise_spectrum
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "rf.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    printed = [line.split("=")[-1] for line in result.stdout.splitlines() if line.strip().startswith("onoise_spectrum")]
    assert printed, result.stdout + result.stderr
    kelvin = 85 + KELVIN
    divider = rout / (rs + rf + rout)
    expected = 4 * BOLTZMANN * kelvin * (rs + rf) * divider**2
    assert float(printed[0])**2 == pytest.approx(expected, rel=0.01, abs=0)


# ---- the fixture and the controller ----

@pytest.mark.parametrize("text, value", [("5k", 5e3), ("2p", 2e-12), ("1meg", 1e6), ("100nF", 1e-7),
                                         ("20m", 0.02), ("1.5e3", 1.5e3), ("3", 3.0)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-6, abs=0)


def test_spice_number_fails_on_text():
    with pytest.raises(MeasError):
        spice_number("{rs}")


def test_fixture_load_reads_rload_and_cload(tmp_path):
    assert fixture_load() == (pytest.approx(5e3, rel=1e-6, abs=0), pytest.approx(2e-12, rel=1e-6, abs=0))
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(".subckt f OUT RETURN VSS\ncload OUT VSS 3.3p\nrload OUT RETURN 10k\n.ends f\n")
    assert fixture_load(fixture) == (pytest.approx(10e3, rel=1e-6, abs=0), pytest.approx(3.3e-12, rel=1e-6, abs=0))
    fixture.write_text(".subckt f OUT RETURN VSS\ncload OUT VSS 2p\n.ends f\n")
    with pytest.raises(MeasError, match="no rload"):
        fixture_load(fixture)
    fixture.write_text("cload OUT VSS 2p\nrload IN RETURN 5k\n")
    with pytest.raises(MeasError, match="does not load OUT"):
        fixture_load(fixture)
    with pytest.raises(MeasError, match="no such file"):
        fixture_load(tmp_path / "missing.sp")


def test_reconnect_time_from_the_controller(tmp_path):
    assert reconnect_time() == pytest.approx(1.2e-6, rel=1e-6, abs=0)
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module m;\n  localparam int ReconnectCycles = 62;  // a comment\nendmodule\n")
    assert reconnect_time(rtl, 50e6) == pytest.approx(1.24e-6, rel=1e-6, abs=0)
    assert reconnect_time(rtl, 10e6) == pytest.approx(6.2e-6, rel=1e-6, abs=0)
    rtl.write_text("module m;\nendmodule\n")
    with pytest.raises(MeasError, match="ReconnectCycles"):
        reconnect_time(rtl)
    with pytest.raises(MeasError, match="no such file"):
        reconnect_time(tmp_path / "missing.sv")


@pytest.mark.parametrize("model, transistor", [
    ({"200": 0.466, "50": 0.580}, {"200": 0.466 / 10**(0.3 / 20), "50": 0.580}),
    ({"200": 0.466, "50": 0.580}, {"200": 0.466, "50": 0.580 * 10**(0.3 / 20)}),
])
def test_ratio_error_takes_the_worse_setting_either_way(model, transistor):
    assert ratio_error_db(model, transistor) == pytest.approx(0.3, rel=1e-6, abs=0)


def test_ratio_error_needs_amplitudes():
    with pytest.raises(MeasError):
        ratio_error_db({"200": 0.0}, {"200": 0.4})
    with pytest.raises(MeasError):
        ratio_error_db({"200": 0.4}, {"50": 0.4})
