"""Tests of the bench measurements"""

import numpy as np
import pytest

from lavix import measure
from lavix.measure import MeasureError


def exponential_step(tau, start=10e-9, stop=200e-9, initial=0.0, final=1.0, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


# settling time

def test_settle_time_of_exponential():
    tau = 5e-9
    time, value = exponential_step(tau)
    measured = measure.settle_time(time, value, 10e-9, 1.0, 0.005)
    assert measured == pytest.approx(tau * np.log(1 / 0.005), rel=1e-3)


def test_settle_time_scales_with_tau():
    time, fast = exponential_step(2e-9)
    _, slow = exponential_step(4e-9)
    assert measure.settle_time(time, slow, 10e-9, 1.0, 0.01) == pytest.approx(
        2 * measure.settle_time(time, fast, 10e-9, 1.0, 0.01), rel=1e-3)


def test_settle_time_falling_step():
    time, value = exponential_step(5e-9, initial=1.0, final=-1.0)
    assert measure.settle_time(time, value, 10e-9, -1.0, 0.01) == pytest.approx(5e-9 * np.log(200), rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time, value = exponential_step(2e-9)
    value = value.copy()
    glitch = (time > 100e-9) & (time < 101e-9)
    value[glitch] += 0.1
    assert measure.settle_time(time, value, 10e-9, 1.0, 0.01) == pytest.approx(91e-9, abs=0.1e-9)


def test_settle_time_fails_when_never_settled():
    time, value = exponential_step(100e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 10e-9, 1.0, 0.005)


def test_settle_time_fails_on_bad_band_or_start():
    time, value = exponential_step(2e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 10e-9, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 1.0, 1.0, 0.01)


# gain and offset fit

def test_fit_recovers_gain_and_offset():
    ideal = np.linspace(-1, 1, 16)
    gain, offset, residuals = measure.fit_gain_offset(ideal, 0.5 * ideal - 0.02)
    assert gain == pytest.approx(0.5)
    assert offset == pytest.approx(-0.02)
    assert np.max(np.abs(residuals)) < 1e-12


def test_dot_error_of_one_bad_point():
    ideal = np.linspace(-1, 1, 16)
    measured = 0.55 * ideal + 0.01
    measured[5] += 0.011
    error = measure.dot_error_pct(ideal, measured, 0.55)
    # the fit spreads a lone error: the point keeps 15/16 of it, less its leverage
    assert 1.5 < error < 2.0


def test_dot_error_is_relative_to_full_scale():
    ideal = np.linspace(-1, 1, 16)
    measured = 0.5 * ideal
    measured[3] += 0.005
    assert measure.dot_error_pct(ideal, measured, 0.25) == pytest.approx(
        2 * measure.dot_error_pct(ideal, measured, 0.5))


def test_dot_error_fails_on_bad_input():
    with pytest.raises(MeasureError):
        measure.dot_error_pct([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], 0.0)
    with pytest.raises(MeasureError):
        measure.dot_error_pct([0.1, 0.2], [0.1, 0.2], 0.5)
    with pytest.raises(MeasureError):
        measure.dot_error_pct([0.1, 0.1, 0.1], [0.1, 0.2, 0.3], 0.5)


# crossings and worst cases

def test_first_crossing_edges():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 3) & (time < 7), 1.0, 0.0)
    assert measure.first_crossing(time, value, 0.5, rising=True) == pytest.approx(3.0, abs=0.01)
    assert measure.first_crossing(time, value, 0.5, rising=False) == pytest.approx(7.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, value, 0.5, rising=True, after=8)


def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert measure.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert measure.worst({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert measure.worst({"b": 2.0, "a": 1.0}, largest=False) == ("a", 1.0)
    with pytest.raises(MeasureError):
        measure.worst({})


def test_sample_inside_record_only():
    time = np.linspace(0, 1, 11)
    assert measure.sample(time, 2 * time, 0.25)[0] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.sample(time, time, 1.5)


# wrdata files

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(outp) v(outn)\n 0 0.6 0.6\n 1e-9 0.7 0.5\n")
    table = measure.read_wrdata(path)
    assert table["v(outp)"][1] == pytest.approx(0.7)
    assert list(table) == ["time", "v(outp)", "v(outn)"]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 0.1\n 1 nan\n",
                                  " time v(a)\n 0 0.1\n 1 x\n", " time v(a)\n 0 0.1 0.2\n 1 0.1 0.3\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")
