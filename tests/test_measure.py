# =============================================================================
# test_measure.py  known answers for the loop measurements
# =============================================================================

import math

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
    # A divided clock 2% slow walks 80 ps a cycle and slips one cycle near the
    # 25th edge, while its record covers the whole reference record.
    reference = np.arange(40) * 4e-9
    divided = np.arange(41) * 4.08e-9
    with pytest.raises(measure.MeasureError, match="half a period"):
        measure.phase_errors(reference, divided)
    assert measure.phase_errors(reference[:20], divided) == pytest.approx(np.arange(20) * 80e-12)


def test_phase_error_rejects_a_missing_edge():
    reference = np.arange(10) * 4e-9
    divided = np.delete(reference, 5) + 10e-12
    with pytest.raises(measure.MeasureError, match="half a period"):
        measure.phase_errors(reference, divided)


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


# Detector and pump

def test_pulses_start_and_width():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(((time > 1e-9) & (time < 1.07e-9)) | ((time > 5e-9) & (time < 5.11e-9)), 0.7, 0.0)
    starts, widths = measure.pulses(time, value, 0.35)
    assert starts == pytest.approx([1e-9, 5e-9], abs=2e-12)
    assert widths == pytest.approx([70e-12, 110e-12], abs=2e-12)


def test_pulses_need_an_ended_pulse():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.pulses(time, np.zeros_like(time), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.pulses(time, np.where(time > 0.5e-9, 0.7, 0.0), 0.35)


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 1.1e-9), 100e-6, 0.0)
    assert measure.charge(time, current, 0.5e-9, 3e-9) == pytest.approx(10e-15, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, current, 3e-9, 5e-9)


def test_charge_per_phase_both_sides():
    # 0.116 and 0.110 fC/ps, with a 2 fC standing offset and 3 ps of path skew
    phases = np.array([3, 43, 3, -37, 3]) * 1e-12
    charges = np.where(phases > 3e-12, 0.116e-3, 0.110e-3) * (phases - 3e-12) + 2e-15
    lag, lead = measure.charge_per_phase(phases, charges)
    assert lag == pytest.approx(116e-6, rel=1e-9)
    assert lead == pytest.approx(110e-6, rel=1e-9)
    swapped = measure.charge_per_phase(phases[::-1], charges[::-1])
    assert swapped == pytest.approx((lag, lead), rel=1e-9)


def test_charge_per_phase_shows_a_wrong_sense():
    phases = np.array([0, 40, 0, -40, 0]) * 1e-12
    lag, lead = measure.charge_per_phase(phases, -0.1e-3 * phases)
    assert lag < 0 and lead < 0


def test_charge_per_phase_needs_both_sides():
    with pytest.raises(measure.MeasureError):
        measure.charge_per_phase([0, 0, 40e-12], [0, 0, 4e-15])
    with pytest.raises(measure.MeasureError):
        measure.charge_per_phase([0, 40e-12], [0, 4e-15])
    with pytest.raises(measure.MeasureError):
        measure.charge_per_phase([0, 40e-12, 0, -40e-12, 0], [0, np.nan, 0, 1, 0])


# Step response and agreement

def decay(scale=1.0, cycles=60, before=5, locked=2e-12):
    reference = np.arange(before + cycles) * 4e-9
    step_at = before * 4e-9 - 1e-9
    after = np.arange(cycles) * 4e-9
    errors = np.concatenate([np.full(before, locked), locked - scale * 100e-12 * np.exp(-after / 40e-9)])
    return reference, errors, step_at


def test_step_response_removes_the_locked_error():
    reference, errors, step_at = decay()
    response = measure.step_response(reference, errors, step_at)
    assert response[0] == pytest.approx(-100e-12)
    assert response.size == 60


def test_step_response_needs_cycles_before_the_step():
    reference, errors, step_at = decay(before=3)
    with pytest.raises(measure.MeasureError):
        measure.step_response(reference, errors, step_at)


def test_agreement_of_a_response_ten_percent_large():
    reference, errors, step_at = decay()
    first = measure.step_response(reference, errors, step_at)
    larger = measure.step_response(*decay(1.1)[:2], step_at)
    assert measure.agreement(first, larger, 100e-12) == pytest.approx(10.0)
    assert measure.agreement(larger, first, 100e-12) == pytest.approx(10.0)
    assert measure.agreement(first, first, 100e-12) == 0


def test_agreement_of_a_response_one_cycle_late():
    reference, errors, step_at = decay()
    first = measure.step_response(reference, errors, step_at)
    late = np.concatenate([[0.0], first[:-1]])
    # The largest gap is at the step itself, the whole step.
    assert measure.agreement(first, late, 100e-12) == pytest.approx(100.0)


def test_agreement_needs_shared_cycles():
    with pytest.raises(measure.MeasureError):
        measure.agreement(np.zeros(5), np.zeros(50), 100e-12)
    with pytest.raises(measure.MeasureError):
        measure.agreement(np.zeros(20), np.zeros(20), 0)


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


# Frequency over whole pairs of periods

def test_paired_frequency_drops_the_odd_period():
    # Periods of 249.5 and 250.3 ps alternate; seven of them start and end on the short one.
    edges = np.cumsum([0.0] + [249.5e-12, 250.3e-12] * 3 + [249.5e-12])
    assert measure.paired_frequency(edges) == pytest.approx(1 / 249.9e-12, rel=1e-12)
    assert (edges.size - 1) / (edges[-1] - edges[0]) > 1.0002 / 249.9e-12


def test_paired_frequency_of_an_even_count():
    edges = np.arange(7) * 250e-12 + 1e-9
    assert measure.paired_frequency(edges) == pytest.approx(4e9, rel=1e-12)
    assert measure.paired_frequency(edges[:4]) == pytest.approx(4e9, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 2e-9, math.nan], [3e-9, 2e-9, 1e-9], [[1e-9, 2e-9, 3e-9]]])
def test_garbled_paired_edges_fail(edges):
    with pytest.raises(measure.MeasureError):
        measure.paired_frequency(edges)
