# =============================================================================
# test_measure.py  known answers for the loop measurements
# =============================================================================

import numpy as np
import pytest

from clewlock import measure


def square(frequency, stop, delay=0.0, step=1e-12, rise=20e-12, vdd=0.7):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    edge = rise * frequency
    value = np.clip(np.minimum(phase, 0.5 - phase + edge) / edge, 0, 1) * vdd
    return time, value


# Frequency

def test_frequency_of_4_ghz():
    time, value = square(4e9, 5e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-4)


def test_frequency_tells_half_rate():
    time, value = square(2e9, 5e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(2e9, rel=1e-4)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.35)


def test_falling_edges_lie_half_a_period_later():
    time, value = square(1e9, 4e-9, rise=1e-12)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.5e-9, abs=3e-12)


# Phase error

def test_phase_error_sign_and_size():
    reference = np.arange(10) * 4e-9
    assert measure.phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert measure.phase_errors(reference + 30e-12, reference) == pytest.approx(np.full(10, -30e-12))


def test_phase_error_rejects_slipped_cycle():
    reference = np.arange(10) * 4e-9
    divided = np.delete(reference, 5) + 10e-12
    with pytest.raises(measure.MeasureError, match="half a period"):
        measure.phase_errors(reference, divided[divided < 18e-9])


def test_settling_of_a_decay():
    times = np.arange(200) * 4e-9
    errors = 100e-12 * np.exp(-times / 50e-9)
    settle = measure.settling(times, errors, 1e-12, 10)
    # 100 ps exp(-t/50 ns) falls below 1 ps at 50 ns ln 100, rounded up to a sample.
    assert settle == pytest.approx(50e-9 * np.log(100), abs=4e-9)


def test_settling_needs_the_hold():
    times = np.arange(20) * 4e-9
    errors = np.where(times < 60e-9, 10e-12, 0.0)
    assert measure.settling(times, errors, 1e-12, 10) is None
    assert measure.settling(times, errors, 1e-12, 5) == pytest.approx(60e-9)


def test_worst_in_both_orders():
    assert measure.worst([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst([5.0, -7.0, 3.0]) == -7.0
    assert measure.worst([-2.0, 9.0]) == 9.0
    assert measure.worst([9.0, -2.0]) == 9.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# Power

def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 100001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.power(time, current, 0.7, 0, 5e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert measure.power(time, current, 0.7, 5e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)


def test_power_window_inside_record():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.power(time, np.ones_like(time), 0.7, 0, 20e-9)


# Waveform files

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 1\n 2e-9 0.7 1\n")
    time, columns = measure.read_wrdata(path, ["v(a)"])
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert columns["v(a)"].tolist() == [0, 0.5, 0.7]


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 x\n 2e-9 0.7\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.read_wrdata(path, ["v(a)"])
    path.write_text(" time v(a)\n 0 0\n 1e-9 0.1\n 2e-9 0.7\n")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(path, ["v(b)"])
