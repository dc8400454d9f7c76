import math

import numpy as np
import pytest

from conftest import failed, figures, write_wake

TOLERANCE = 10 ** (-0.5 / 20)


def expected_us(tau, depth, level=1.0):
    """Settled within 0.5 dB of the gain before sleep: level (1 - depth exp(-t/tau)) = 10^(-0.5/20)."""
    return tau * math.log(depth / (1 - TOLERANCE / level)) * 1e6


def test_exponential_recovery(tmp_path, measure):
    write_wake(tmp_path / "slow.raw", 0.5e-6, 0.8)
    write_wake(tmp_path / "fast.raw", 0.25e-6, 0.5)
    result = measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                     "wake_slow_us:slow.raw", "wake_fast_us:fast.raw")
    values = figures(result)
    # From the falling edge it would read 4 us more; a factor of 2 in tau or dB shows too.
    assert values["wake_slow_us"] == pytest.approx(expected_us(0.5e-6, 0.8), abs=0.03)
    assert values["wake_fast_us"] == pytest.approx(expected_us(0.25e-6, 0.5), abs=0.03)
    assert result.stderr == ""


def test_reference_is_the_gain_before_sleep(tmp_path, measure):
    # Settling 0.3 dB below the gain before sleep; the end of the record as reference would
    # give the 1.33 us of the first case instead.
    level = 10 ** (-0.3 / 20)
    write_wake(tmp_path / "low.raw", 0.5e-6, 0.8, level=level)
    values = figures(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                             "wake_us:low.raw"))
    assert values["wake_us"] == pytest.approx(expected_us(0.5e-6, 0.8, level), abs=0.03)


def test_output_level_settling_with_the_gain(tmp_path, measure):
    # A step of the output's level ten times the tone, settling with the gain, must not read
    # as gain; a plain one-period I/Q sum reads 1.72 us here.
    write_wake(tmp_path / "drift.raw", 0.5e-6, 0.8, drift=1.0)
    values = figures(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                             "wake_us:drift.raw"))
    assert values["wake_us"] == pytest.approx(expected_us(0.5e-6, 0.8), abs=0.03)


def test_gain_never_returns_gives_lower_bound(tmp_path, measure):
    write_wake(tmp_path / "never.raw", 0.5e-6, 0.8, level=10 ** (-1 / 20))
    result = measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2, "wake_us:never.raw")
    assert figures(result)["wake_us"] == pytest.approx(5.0, abs=0.01)
    assert "lower bound" in result.stderr


def test_gain_that_never_drops_fails(tmp_path, measure):
    # An amplifier that never ran has the same gain before, during and after the "sleep".
    write_wake(tmp_path / "dead.raw", 0.5e-6, 0.0, sleep_gain=10.0)
    line = failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2, "wake_us:dead.raw"))
    assert "does not drop" in line


def test_named_vectors(tmp_path, measure):
    write_wake(tmp_path / "copy.raw", 0.5e-6, 0.8, suffix="_200")
    values = figures(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                             "wake_us:copy.raw:v(pin_200):v(out_200)"))
    assert values["wake_us"] == pytest.approx(expected_us(0.5e-6, 0.8), abs=0.03)
    assert "v(pin)" in failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                                      "wake_us:copy.raw"))


def test_window_takes_one_sleep(tmp_path, measure):
    # The window holds the sleep; outside it the record is another amplifier's.
    write_wake(tmp_path / "slow.raw", 0.5e-6, 0.8)
    spec = "wake_us:slow.raw:v(pin):v(out):0.5e-6:11e-6"
    values = figures(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2, spec))
    assert values["wake_us"] == pytest.approx(expected_us(0.5e-6, 0.8), abs=0.03)
    assert "never falls" in failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                                           "wake_us:slow.raw:v(pin):v(out):3e-6:11e-6"))
    assert "empty" in failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                                     "wake_us:slow.raw:v(pin):v(out):5e-6:1e-6"))


def test_supply_from_environment(tmp_path, measure):
    write_wake(tmp_path / "slow.raw", 0.5e-6, 0.8)
    result = measure("wake", "--dir", tmp_path, "--tone", 5e6, "wake_us:slow.raw",
                     SIGNOFF_VDD="1.2")
    assert figures(result)["wake_us"] == pytest.approx(expected_us(0.5e-6, 0.8), abs=0.03)
    assert "supply" in failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "wake_us:slow.raw"))


@pytest.mark.parametrize("enable,reason", [
    ((1, 1, 1), "never falls"),
    ((0, 1, 0), "does not rise"),
])
def test_missing_edge_fails(tmp_path, measure, enable, reason):
    write_wake(tmp_path / "edges.raw", 0.5e-6, 0.8, enable=enable)
    line = failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                          "wake_us:edges.raw"))
    assert reason in line


def test_wrong_tone_fails(tmp_path, measure):
    write_wake(tmp_path / "slow.raw", 0.5e-6, 0.8)
    for tone in (2.5e6, 10e6):
        line = failed(measure("wake", "--dir", tmp_path, "--tone", tone, "--vdd", 1.2,
                              "wake_us:slow.raw"))
        assert "tone" in line


def test_short_record_before_sleep_fails(tmp_path, measure):
    write_wake(tmp_path / "short.raw", 0.5e-6, 0.8, fall=0.5e-6, rise=4e-6)
    line = failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                          "wake_us:short.raw"))
    assert "before the falling edge" in line


def wake_us(tmp_path, measure, name, **shape):
    write_wake(tmp_path / f"{name}.raw", shape.pop("tau", 0.5e-6), shape.pop("depth", 0.8), **shape)
    return figures(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                           f"wake_us:{name}.raw"))["wake_us"]


@pytest.mark.parametrize("steps", [(0.5e-9, 1.5e-9), (5e-9, 10e-9)])
def test_recovery_faster_than_a_period(tmp_path, measure, steps):
    # 80 ns, well inside one 200 ns period of the tone, also from steps of up to 10 ns; a
    # factor of 2 in tau reads 40 or 160 ns.
    value = wake_us(tmp_path, measure, "fast", tau=30e-9, steps=steps)
    assert value == pytest.approx(expected_us(30e-9, 0.8), abs=0.003)


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_gain_and_level_step_together(tmp_path, measure, shift):
    # The gain returns from a third to full at 60 ns as the output's level steps back by
    # 20 times the tone; the figure is the first knot (5 ns apart) read in the band.
    value = wake_us(tmp_path, measure, "step", gain=lambda t: np.where(t < 60e-9, 0.3, 1.0),
                    shift=lambda t: np.where(t < 60e-9, shift, 0.0))
    assert 0.060 <= value <= 0.066


@pytest.mark.parametrize("when", [0.0, 300e-9])
@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_level_step_alone_is_no_delay(tmp_path, measure, when, shift):
    # The gain is back at the edge; the output's level, 30 times the tone, steps at the edge
    # or well after it. Read as gain, the step would give 'when' or more.
    value = wake_us(tmp_path, measure, "level", gain=np.ones_like,
                    shift=lambda t: np.where(t < when, shift, 0.0) if when else np.full_like(t, shift))
    assert value <= 0.0055


@pytest.mark.parametrize("peak_db", [1.5, -1.5])
def test_excursion_after_return_counts(tmp_path, measure, peak_db):
    # Back in the band at once, then a swing of 1.5 dB either way centred at 60 ns (20 ns
    # wide) leaves the band until 60 ns + 20 ns sqrt(ln(swing / band edge)).
    swing = 10 ** (peak_db / 20) - 1
    edge = 1 / TOLERANCE - 1 if peak_db > 0 else 1 - TOLERANCE
    value = wake_us(tmp_path, measure, "swing",
                    gain=lambda t: 1 + swing * np.exp(-((t - 60e-9) / 20e-9) ** 2))
    assert value == pytest.approx(0.060 + 0.020 * math.sqrt(math.log(abs(swing) / edge)), abs=0.003)


def test_coarse_steps_fail(tmp_path, measure):
    write_wake(tmp_path / "coarse.raw", 0.5e-6, 0.8, steps=(10e-9, 14e-9))
    line = failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2, "wake_us:coarse.raw"))
    assert "too coarse" in line


def test_level_that_never_settles_fails(tmp_path, measure):
    # A level ringing at 13 MHz, 30 times the tone, hides the tone for the whole record.
    write_wake(tmp_path / "ring.raw", 0.5e-6, 0.8, shift=lambda t: 0.3 * np.sin(2 * np.pi * 13e6 * t))
    line = failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2, "wake_us:ring.raw"))
    assert "cannot be read" in line


MISS = pytest.mark.xfail(reason="listed miss: a fast level step of 5 % of the tone or more, "
                               "late in the record, reads as gain (notes, meas)", strict=False)


@pytest.mark.parametrize("height, settling", [pytest.param(0.005, 0.0, marks=MISS),
                                              pytest.param(0.005, 30e-9, marks=MISS),
                                              (0.005, 300e-9), (-0.03, 0.0),
                                              pytest.param(-0.03, 30e-9, marks=MISS),
                                              pytest.param(-0.03, 300e-9, marks=MISS)])
def test_late_level_step_at_constant_gain(tmp_path, measure, settling, height):
    # The gain is back at the edge; 1.0025 us later, off the 5 ns knots, the output's level
    # steps by 5% or 30% of the tone, sharp or settling. Read as gain, it would give 1 us.
    start = 1.0025e-6

    def shift(t):
        late = np.clip(t - start, 0, None)
        rise = np.ones_like(late) if settling == 0 else 1 - np.exp(-late / settling)
        return np.where(t < start, 0.0, height * rise)

    assert wake_us(tmp_path, measure, "late", gain=np.ones_like, shift=shift) <= 0.0055


@pytest.mark.parametrize("drop_db, expected", [(1.0, 1.0025), (-1.0, 1.0025), (0.3, 0.0)])
def test_late_gain_step_gives_its_time(tmp_path, measure, drop_db, expected):
    # The gain sits 1 dB off (either way) until 1.0025 us, then steps to its value before
    # sleep; a 0.3 dB offset stays inside the band and gives no delay.
    value = wake_us(tmp_path, measure, "gainstep",
                    gain=lambda t: np.where(t < 1.0025e-6, 10 ** (-drop_db / 20), 1.0))
    assert value == pytest.approx(expected, abs=0.0055)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_clock_cases(tmp_path, measure, order):
    # The slower wake is the worst in either order; a mistaken min would give the fast one.
    write_wake(tmp_path / "slow.raw", 0.5e-6, 0.8)
    write_wake(tmp_path / "fast.raw", 0.25e-6, 0.5)
    first, second = order
    values = figures(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                             "--worst", f"wake_us={first}_us,{second}_us",
                             f"{first}_us:{first}.raw", f"{second}_us:{second}.raw"))
    assert values["wake_us"] == pytest.approx(expected_us(0.5e-6, 0.8), abs=0.03)
    assert values["wake_us"] == values["slow_us"]


def test_worst_is_a_bound_if_either_is(tmp_path, measure):
    write_wake(tmp_path / "never.raw", 0.5e-6, 0.8, level=10 ** (-1 / 20))
    write_wake(tmp_path / "slow.raw", 0.5e-6, 0.8)
    result = measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                     "--worst", "wake_us=slow_us,never_us", "slow_us:slow.raw", "never_us:never.raw")
    assert figures(result)["wake_us"] == pytest.approx(5.0, abs=0.01)
    assert "never_us only a lower bound" in result.stderr


@pytest.mark.parametrize("spec, reason", [("wake_us=slow_us,other_us", "no figure named other_us"),
                                          ("wake_us=slow_us", "not of the form")])
def test_worst_of_missing_figure_fails(tmp_path, measure, spec, reason):
    write_wake(tmp_path / "slow.raw", 0.5e-6, 0.8)
    line = failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                          "--worst", spec, "slow_us:slow.raw"))
    assert reason in line


def test_reference_gain_of_another_setting(tmp_path, measure):
    # A wake into a setting 1 dB higher: the gain settles 1 dB above its value before sleep.
    # Against the reference copy's gain it reads the recovery's own time; against the gain
    # before sleep it would never be within 0.5 dB (a lower bound of 5 us).
    higher = 10 ** (1 / 20)
    write_wake(tmp_path / "new.raw", 0.5e-6, 0.8, level=higher, reference_gain=higher)
    values = figures(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                             "--reference", "wake_us=v(pin_ref):v(out_ref)", "wake_us:new.raw",
                             "plain_us:new.raw"))
    assert values["wake_us"] == pytest.approx(expected_us(0.5e-6, 0.8), abs=0.03)
    assert values["plain_us"] == pytest.approx(5.0, abs=0.01)


def test_reference_for_no_figure_fails(tmp_path, measure):
    write_wake(tmp_path / "new.raw", 0.5e-6, 0.8, reference_gain=1.0)
    line = failed(measure("wake", "--dir", tmp_path, "--tone", 5e6, "--vdd", 1.2,
                          "--reference", "other_us=v(pin_ref):v(out_ref)", "wake_us:new.raw"))
    assert "names no figure" in line
