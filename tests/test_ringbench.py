# =============================================================================
# test_ringbench.py  known answers for coverage, quadrature and pump balance
# =============================================================================

import math

import numpy as np
import pytest

from clewlock import measure, pumpbench, ringbench

GHZ = 1e9


def ladder(lowest, ratio, fine, count):
    """Bands whose lowest frequencies step by ratio, each spanning fine."""
    return {band: (lowest * ratio ** band, lowest * ratio ** band * fine) for band in range(count)}


# Band coverage

def test_two_bands_everywhere():
    # Each band spans 1.3 and the next starts 1.1 higher, so two or three cover any point.
    ranges = ladder(1.8 * GHZ, 1.1, 1.3, 12)
    assert measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ) == 2


def test_three_bands_everywhere():
    ranges = ladder(1.8 * GHZ, 1.05, 1.18, 20)
    assert measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ) == 3


def test_single_band_when_the_steps_double():
    # The same fine range with steps of twice the ratio leaves points in one band only.
    ranges = ladder(1.8 * GHZ, 1.1 ** 2, 1.3, 6)
    assert measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ) == 1


def test_gap_is_zero():
    ranges = {0: (2.0 * GHZ, 3.0 * GHZ), 1: (3.1 * GHZ, 4.2 * GHZ), 2: (1.9 * GHZ, 2.9 * GHZ), 3: (3.05 * GHZ, 4.1 * GHZ)}
    assert measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ) == 0


def test_top_of_the_span_is_counted():
    ranges = {0: (1.9 * GHZ, 4.1 * GHZ), 1: (1.95 * GHZ, 3.99 * GHZ)}
    assert measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ) == 1


def test_weak_point_at_either_end():
    # A thin overlap found at the low end and at the high end, in both band orders.
    low_weak = {0: (1.9 * GHZ, 2.5 * GHZ), 1: (2.2 * GHZ, 4.1 * GHZ), 2: (1.95 * GHZ, 4.2 * GHZ)}
    high_weak = {0: (1.9 * GHZ, 4.2 * GHZ), 1: (1.95 * GHZ, 3.5 * GHZ), 2: (3.2 * GHZ, 4.1 * GHZ)}
    for ranges in (low_weak, high_weak):
        assert measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ) == 2
        assert measure.bands_covering(dict(reversed(list(ranges.items()))), 2 * GHZ, 4 * GHZ) == 2
    low_short = {**low_weak, 2: (2.05 * GHZ, 4.2 * GHZ)}
    high_short = {**high_weak, 2: (3.2 * GHZ, 3.95 * GHZ)}
    for ranges in (low_short, high_short):
        assert measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ) == 1
        assert measure.bands_covering(dict(reversed(list(ranges.items()))), 2 * GHZ, 4 * GHZ) == 1


def test_only_neighbours_count():
    # Bands 0 and 2 both reach 3 GHz, but band 1 lies between them in frequency and does not.
    ranges = {0: (2.0 * GHZ, 3.05 * GHZ), 1: (2.4 * GHZ, 2.9 * GHZ), 2: (2.95 * GHZ, 4.0 * GHZ)}
    assert measure.bands_covering(ranges, 2.8 * GHZ, 3.1 * GHZ) == 1


def test_band_range_of_points():
    assert measure.band_range([3.1e9, 3.5e9, 2.9e9, 4.0e9, 3.8e9]) == (2.9e9, 4.0e9)


@pytest.mark.parametrize("ranges", [
    {},
    {0: (4 * GHZ, 2 * GHZ)},
    {0: (2 * GHZ, math.nan)},
    {0: (-2 * GHZ, 4 * GHZ)},
    {0: (2 * GHZ,)},
    {0: "2 to 4 GHz"},
])
def test_garbled_ranges_fail(ranges):
    with pytest.raises(measure.MeasureError):
        measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ)


@pytest.mark.parametrize("points", [[], [3e9], [3e9, math.nan], [3e9, -1.0], [[3e9, 4e9]]])
def test_garbled_band_points_fail(points):
    with pytest.raises(measure.MeasureError):
        measure.band_range(points)


def test_span_must_rise():
    with pytest.raises(measure.MeasureError):
        measure.bands_covering(ladder(1.8 * GHZ, 1.1, 1.3, 12), 4 * GHZ, 2 * GHZ)


# Quadrature

def phases(frequency, cycles, late=(0.0, 0.0, 0.0, 0.0), start=1e-9):
    """Rising edges of clk0 to clk270, each phase late by its own time."""
    period = 1 / frequency
    base = start + period * np.arange(cycles)
    return [base + index * period / 4 + late[index] for index in range(4)]


def test_quadrature_known_answer():
    # clk90 1 ps late at 4 GHz stretches the first spacing by 1.44 degrees.
    rows = measure.quadrature_errors(phases(4e9, 3, late=(0, 1e-12, 0, 0)))
    assert rows.shape == (2, 4)
    assert rows[0] == pytest.approx([1.44, -1.44, 0.0, 0.0], abs=1e-9)
    assert measure.quadrature_error(phases(4e9, 3, late=(0, 1e-12, 0, 0))) == pytest.approx(1.44, abs=1e-9)


def test_quadrature_scales_with_frequency():
    # The same delays are half as many degrees at half the frequency.
    late = (0, 1e-12, 3e-12, 0)
    assert measure.quadrature_error(phases(2e9, 3, late)) == pytest.approx(-2.16, abs=1e-9)
    assert measure.quadrature_error(phases(4e9, 3, late)) == pytest.approx(-4.32, abs=1e-9)


def test_quadrature_sign():
    rows = measure.quadrature_errors(phases(4e9, 3, late=(0, 1e-12, 3e-12, 0)))
    assert rows[0] == pytest.approx([1.44, 2.88, -4.32, 0.0], abs=1e-9)
    assert measure.quadrature_error(phases(4e9, 3, late=(0, -1e-12, -3e-12, 0))) == pytest.approx(4.32, abs=1e-9)


def test_quadrature_clean():
    assert measure.quadrature_error(phases(4e9, 4)) == pytest.approx(0.0, abs=1e-9)


def test_quadrature_worst_in_either_cycle():
    small = (0, 0.5e-12, 0, 0)
    early = phases(4e9, 4, small)
    early[1][0] += 1e-12
    early[2][0] += 3e-12
    late = phases(4e9, 4, small)
    late[1][-2] -= 1e-12
    late[2][-2] -= 3e-12
    assert measure.quadrature_error(early) == pytest.approx(-4.32, abs=1e-9)
    assert measure.quadrature_error(late) == pytest.approx(4.32, abs=1e-9)
    # The last cycles alone leave the early error out.
    assert measure.quadrature_error(early, cycles=2) == pytest.approx(0.72, abs=1e-9)
    assert measure.quadrature_error(late, cycles=2) == pytest.approx(4.32, abs=1e-9)


def test_quadrature_swapped_phases_fail_loudly():
    clean = phases(4e9, 3)
    swapped = [clean[0], clean[3], clean[2], clean[1]]
    with pytest.raises(measure.MeasureError):
        measure.quadrature_errors([clean[0], clean[1], clean[2] + 0.2e-9, clean[3]])
    assert abs(measure.quadrature_error(swapped)) == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("edges", [
    phases(4e9, 3)[:3],
    [np.array([1e-9]), np.array([1.1e-9]), np.array([1.2e-9]), np.array([1.3e-9])],
    [np.array([1e-9, 1.25e-9]), np.array([]), np.array([1.12e-9]), np.array([1.19e-9])],
    [np.array([1e-9, 1.25e-9]), np.array([1.06e-9, 1.07e-9]), np.array([1.12e-9]), np.array([1.19e-9])],
    [np.array([1e-9, math.nan]), np.array([1.06e-9]), np.array([1.12e-9]), np.array([1.19e-9])],
    [np.array([1.25e-9, 1e-9]), np.array([1.06e-9]), np.array([1.12e-9]), np.array([1.19e-9])],
])
def test_garbled_phases_fail(edges):
    with pytest.raises(measure.MeasureError):
        measure.quadrature_errors(edges)


def test_quadrature_needs_the_cycles_asked_for():
    with pytest.raises(measure.MeasureError):
        measure.quadrature_error(phases(4e9, 3), cycles=3)


# Frequency from the taps

def taps(frequency, start, count, late=None):
    """Rising edges of eight taps an eighth of a period apart."""
    period = 1 / frequency
    late = late or [0.0] * 8
    return [start + index * period / 8 + late[index] + period * np.arange(count) for index in range(8)]


def test_tap_frequency_known_answer():
    edges = taps(4e9, 1e-9, 6)
    assert measure.tap_frequency(edges, 1e-9, 2.3e-9) == pytest.approx(4e9, rel=1e-9)
    assert measure.tap_frequency(taps(2e9, 1e-9, 6), 1e-9, 3.6e-9) == pytest.approx(2e9, rel=1e-9)


def test_tap_frequency_short_window_uses_taps_with_two_edges():
    # A window of 1.2 periods holds two edges of the first taps only.
    edges = taps(4e9, 1e-9, 6)
    assert measure.tap_frequency(edges, 1.0e-9, 1.3e-9) == pytest.approx(4e9, rel=1e-9)


def slowed_taps():
    """Taps at 4 GHz up to 2 ns and at 2 GHz after it."""
    fast = taps(4e9, 1e-9, 4)
    slow = taps(2e9, 2e-9, 5)
    return [np.concatenate([early[early < 2e-9], later]) for early, later in zip(fast, slow)]


def test_tap_frequency_sees_a_slow_ring_in_the_window():
    # The ring halves its frequency at 2 ns: the window after it must read 2 GHz, not 4.
    edges = slowed_taps()
    assert measure.tap_frequency(edges, 2.0e-9, 4.5e-9) == pytest.approx(2e9, rel=1e-9)
    assert measure.tap_frequency(edges, 1.0e-9, 1.95e-9) == pytest.approx(4e9, rel=1e-9)


@pytest.mark.parametrize("edges, start, stop", [
    (taps(4e9, 1e-9, 6), 1.0e-9, 1.2e-9),
    (taps(4e9, 1e-9, 6), 2e-9, 1e-9),
    ([], 1e-9, 2e-9),
    ([np.array([1e-9, math.nan, 1.5e-9])] * 8, 1e-9, 2e-9),
    ([np.array([1.5e-9, 1.0e-9])] * 8, 0.5e-9, 2e-9),
])
def test_tap_frequency_garbled_or_short_fails(edges, start, stop):
    with pytest.raises(measure.MeasureError):
        measure.tap_frequency(edges, start, stop)


# Gain at the target

def test_gain_of_a_line():
    # 3.5 GHz/V through 4.0 GHz at +20 mV.
    vd, slope = measure.gain_at([0.0, 0.1], [3.93e9, 4.28e9], 4e9)
    assert vd == pytest.approx(0.02, abs=1e-9)
    assert slope == pytest.approx(3.5e9, rel=1e-9)


def test_gain_of_a_parabola():
    # f = 4 GHz + 4 GHz/V * vd + 10 GHz/V^2 * vd^2 has 4 GHz/V at zero and 5 GHz/V at +50 mV.
    points = [-0.05, 0.05, 0.0]
    curve = [4e9 + 4e9 * vd + 10e9 * vd ** 2 for vd in points]
    vd, slope = measure.gain_at(points, curve, 4e9)
    assert vd == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(4e9, rel=1e-6)
    vd, slope = measure.gain_at(points, curve, 4e9 + 4e9 * 0.05 + 10e9 * 0.05 ** 2)
    assert vd == pytest.approx(0.05, abs=1e-9)
    assert slope == pytest.approx(5e9, rel=1e-6)


def test_gain_doubles_with_the_curve():
    points = [-0.05, 0.0, 0.05]
    single = measure.gain_at(points, [4e9 + 3.5e9 * vd for vd in points], 4e9)[1]
    double = measure.gain_at(points, [4e9 + 7e9 * vd for vd in points], 4e9)[1]
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_falling_curve_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_at([-0.05, 0.0, 0.05], [4.2e9, 4.0e9, 3.8e9], 4e9)


def test_target_outside_the_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_at([0.1, 0.2], [3.6e9, 3.8e9], 4e9, window=(-0.2, 0.2))


@pytest.mark.parametrize("points, frequencies", [
    ([0.0], [4e9]),
    ([0.0, 0.0], [3.9e9, 4.1e9]),
    ([0.0, 0.1], [3.9e9]),
    ([0.0, 0.1], [3.9e9, math.nan]),
    ([0.0, 0.1], [-3.9e9, 4.1e9]),
])
def test_garbled_gain_input_fails(points, frequencies):
    with pytest.raises(measure.MeasureError):
        measure.gain_at(points, frequencies, 4e9)


# Frequency from half periods

def test_half_periods_known_answer():
    # Under a period of window holds complementary pairs of taps at 4 GHz and at 2 GHz.
    assert measure.half_period_frequency(taps(4e9, 1e-9, 6), 1.0e-9, 1.2e-9) == pytest.approx(4e9, rel=1e-9)
    assert measure.half_period_frequency(taps(2e9, 1e-9, 6), 1.0e-9, 1.4e-9) == pytest.approx(2e9, rel=1e-9)


def test_half_periods_follow_the_window():
    edges = slowed_taps()
    assert measure.half_period_frequency(edges, 2.0e-9, 2.4e-9) == pytest.approx(2e9, rel=1e-9)
    assert measure.half_period_frequency(edges, 1.0e-9, 1.2e-9) == pytest.approx(4e9, rel=1e-9)


def test_half_periods_catch_an_uneven_duty():
    # Complements 10% apart in their half periods fail rather than average.
    late = [0.0] * 4 + [0.03e-9] * 4
    with pytest.raises(measure.MeasureError):
        measure.half_period_frequency(taps(4e9, 1e-9, 6, late), 1.0e-9, 1.6e-9)


@pytest.mark.parametrize("edges, start, stop", [
    (taps(4e9, 1e-9, 6), 1.0e-9, 1.1e-9),
    (taps(4e9, 1e-9, 6)[:7], 1.0e-9, 2e-9),
    (taps(4e9, 1e-9, 6), 2e-9, 1e-9),
    ([np.array([1e-9, math.nan])] * 8, 0.5e-9, 2e-9),
])
def test_half_periods_garbled_or_short_fail(edges, start, stop):
    with pytest.raises(measure.MeasureError):
        measure.half_period_frequency(edges, start, stop)


# Bench plan

def test_band_edges_step_the_control_once():
    levels = ringbench.both_edges(list(range(8)))
    assert [level.band for level in levels] == [*range(8), *reversed(range(8))]
    assert [level.vd for level in levels] == [0.2] * 8 + [-0.2] * 8
    assert levels[0].periods == ringbench.DIVIDER_PERIODS and not levels[0].halves
    assert all(level.halves for level in levels[1:])
    upper = ringbench.both_edges(list(range(8, 16)))
    assert upper[0].halves and upper[0].band == 8


def test_schedule_settles_each_change():
    levels = [ringbench.Level(0, 0.2, 1.0), ringbench.Level(1, 0.2, 1.0), ringbench.Level(1, -0.2, 1.0)]
    windows = ringbench.schedule(levels, [1e-10, 2e-10, 3e-10])
    starts = [window[0] for window in windows]
    assert starts == sorted(starts) and windows[0][0] == 0.0
    assert windows[0][1] == pytest.approx(ringbench.START_SETTLE + ringbench.START_PERIODS * 1e-10)
    assert windows[1][1] - windows[1][0] == pytest.approx(ringbench.BAND_PERIODS * 2e-10)
    assert windows[2][1] - windows[2][0] == pytest.approx(ringbench.CONTROL_SETTLE + ringbench.CONTROL_PERIODS * 3e-10)
    assert all(stop - settled == pytest.approx(period) for (_, settled, stop), period
               in zip(windows, [1e-10, 2e-10, 3e-10]))


def test_first_estimates_follow_the_curve():
    # A band from 3 to 5 GHz meets 4 GHz at a share 0.5 ** (1 / 0.6) of the window.
    estimates = ringbench.first_estimates({3: (3e9, 5e9), 4: (2.5e9, 3.9e9)}, 4e9)
    assert list(estimates) == [3]
    assert estimates[3] == pytest.approx(-0.2 + 0.4 * 0.5 ** (1 / ringbench.CURVE_POWER))
    with pytest.raises(ringbench.BenchError):
        ringbench.first_estimates({4: (2.5e9, 3.9e9)}, 4e9)


# Seed tuning

def fake_ring(offset, scale, gain=1.2):
    """A seed whose curves are the nominal ones moved along the control, scaled in frequency and in gain."""
    def quadrature(ctx, band, vd, seed, standby, mismatch=ringbench.MISMATCH, name=None):
        frequency = scale * 4e9 * 1.12 ** (4 - band) * (1 + gain * (vd - offset))
        return np.zeros((2, 4)), frequency
    return quadrature


def fake_ranges():
    return {band: (4e9 * 1.12 ** (4 - band) * 0.76, 4e9 * 1.12 ** (4 - band) * 1.24) for band in range(16)}


@pytest.mark.parametrize("offset, scale", [(0.0, 1.0), (0.1, 0.8), (-0.15, 1.25), (0.25, 0.75), (-0.1, 1.6)])
def test_seed_is_tuned_to_the_target(monkeypatch, offset, scale):
    monkeypatch.setattr(ringbench, "quadrature", fake_ring(offset, scale))
    result = ringbench.tuned_quadrature(None, 9, fake_ranges(), 4, 0.0, 4.8e9, None)
    assert result.frequency == pytest.approx(4e9, rel=ringbench.TUNE_TOLERANCE)
    assert ringbench.WINDOW[0] <= result.vd <= ringbench.WINDOW[1]


def test_compressed_seed_is_tuned_to_the_target(monkeypatch):
    # Seed 2 at tt: 30% fast at the lock point with about half the nominal gain.
    monkeypatch.setattr(ringbench, "quadrature", fake_ring(0.0, 1.3, gain=0.6))
    result = ringbench.tuned_quadrature(None, 2, fake_ranges(), 4, -0.023, 4.7e9, None)
    assert result.frequency == pytest.approx(4e9, rel=ringbench.TUNE_TOLERANCE)
    assert result.band > 4


def test_seed_out_of_reach_fails(monkeypatch):
    monkeypatch.setattr(ringbench, "quadrature", fake_ring(0.0, 0.2))
    with pytest.raises(ringbench.BenchError):
        ringbench.tuned_quadrature(None, 9, fake_ranges(), 4, 0.0, 4.8e9, None)


# Pump balance

FC = 1e-15


class Recorder:
    """A charge a cycle as a function of the common mode, recording where it was asked."""

    def __init__(self, function):
        self.function = function
        self.asked = []

    def __call__(self, cm):
        self.asked.append(cm)
        return self.function(cm)


def test_balance_of_a_line():
    # 20 fC a volt falling through zero at 0.409 V is found exactly from either side.
    line = Recorder(lambda cm: 20 * FC * (0.409 - cm))
    found, first = ringbench.balance_search(line, 0.35)
    assert found == pytest.approx(0.409, abs=1e-9)
    assert first == pytest.approx(20 * FC * 0.059)
    assert line.asked[:3] == [0.35, pytest.approx(0.36), pytest.approx(0.38)]
    assert ringbench.balance_search(line, 0.45)[0] == pytest.approx(0.409, abs=1e-9)


def test_balance_between_unequal_charges():
    # +2.07 fC at VCM and -1.46 fC 10 mV above it, on a line, put the zero 5.86 mV up.
    found, _ = ringbench.balance_search(lambda cm: 2.07 * FC - 353 * FC * (cm - 0.35), 0.35)
    assert found == pytest.approx(0.35 + 0.01 * 2.07 / 3.53, abs=1e-9)
    found, _ = ringbench.balance_search(lambda cm: 1.46 * FC - 353 * FC * (cm - 0.35), 0.35)
    assert found == pytest.approx(0.35 + 0.01 * 1.46 / 3.53, abs=1e-9)


def test_balance_of_a_steep_return():
    # A return of 1.5 uA a side over 15 mV against 0.44 uA from the pulses, 4 ns a cycle.
    def charge(cm):
        return (0.44e-6 - 3e-6 * math.tanh((cm - 0.35) / 0.015)) * 4e-9

    expected = 0.35 + 0.015 * math.atanh(0.44 / 3)
    recorder = Recorder(charge)
    found, _ = ringbench.balance_search(recorder, 0.35)
    assert found == pytest.approx(expected, abs=0.3e-3)
    assert len(recorder.asked) <= 2 + ringbench.BALANCE_REFINE


def test_balance_below_the_start():
    # A negative charge at the start drives the common mode down, so the zero is searched below.
    found, first = ringbench.balance_search(lambda cm: 20 * FC * (0.31 - cm), 0.35)
    assert found == pytest.approx(0.31, abs=1e-9)
    assert first < 0


def test_balance_of_a_rising_charge_fails():
    # A charge that rises through zero pushes the common mode away, so it is no balance.
    with pytest.raises(ringbench.BenchError):
        ringbench.balance_search(lambda cm: -20 * FC * (0.409 - cm), 0.35)


@pytest.mark.parametrize("function, start, reach", [
    (lambda cm: 1 * FC, 0.35, ringbench.BALANCE_REACH),
    (lambda cm: -1 * FC, 0.35, ringbench.BALANCE_REACH),
    (lambda cm: 20 * FC * (0.409 - cm), 0.35, (0.01, 0.03)),
    (lambda cm: math.nan, 0.35, ringbench.BALANCE_REACH),
    (lambda cm: 20 * FC * (0.409 - cm) if cm < 0.37 else math.nan, 0.35, ringbench.BALANCE_REACH),
    (lambda cm: 20 * FC * (0.409 - cm), math.nan, ringbench.BALANCE_REACH),
    (lambda cm: 20 * FC * (0.409 - cm), 0.35, ()),
    (lambda cm: 20 * FC * (0.409 - cm), 0.35, (0.03, 0.01)),
    (lambda cm: 20 * FC * (0.409 - cm), 0.35, (-0.01, 0.03)),
])
def test_garbled_balance_fails(function, start, reach):
    with pytest.raises(ringbench.BenchError):
        ringbench.balance_search(function, start, reach)


# Bands that hold each channel

HOLDING = {0: (2.5 * GHZ, 4.1 * GHZ), 1: (1.9 * GHZ, 2.6 * GHZ), 2: (3.0 * GHZ, 3.4 * GHZ), 3: (1.5 * GHZ, 2.0 * GHZ)}


@pytest.mark.parametrize("channel, bands", [(2.0, [1, 3]), (2.5, [0, 1]), (3.2, [0, 2]), (3.5, [0]), (4.0, [0]),
                                            (4.2, [])])
def test_bands_holding_a_channel(channel, bands):
    assert ringbench.bands_holding(HOLDING, channel * GHZ) == bands
    assert ringbench.bands_holding(dict(reversed(list(HOLDING.items()))), channel * GHZ) == bands


@pytest.mark.parametrize("ranges, channel", [
    ({}, 2 * GHZ),
    ({0: (4 * GHZ, 2 * GHZ)}, 3 * GHZ),
    ({0: (2 * GHZ, math.nan)}, 3 * GHZ),
    ({0: (2 * GHZ,)}, 3 * GHZ),
    ({0: "2 to 4 GHz"}, 3 * GHZ),
    (HOLDING, math.nan),
    (HOLDING, -3 * GHZ),
    (HOLDING, "3 GHz"),
])
def test_garbled_channel_fails(ranges, channel):
    with pytest.raises((ringbench.BenchError, measure.MeasureError)):
        ringbench.bands_holding(ranges, channel)


# Band edges alone, as at the crossings

class Figures:
    vcm = 0.35

    def __init__(self):
        self.figures = {}

    def report(self, name, value, digits=6):
        self.figures[name] = value


def bands_alone(monkeypatch, ranges):
    """The bench with band edges alone, on the given ranges and no simulation."""
    monkeypatch.setattr(ringbench, "bias_restart", lambda ctx: (5e-9, 0.0, {"i(vmv2i)": 1e-5, "v(vcm)": 0.35}))
    monkeypatch.setattr(ringbench, "standby_point", lambda ctx: None)
    monkeypatch.setattr(ringbench, "coverage",
                        lambda ctx, standby, jobs=1, common=None, prefix="bands": (ranges, [ringbench.Sweep([], None, [], 0.0, 2.0)]))

    def balance(*args, **kwargs):
        raise AssertionError("the band edges alone took the common-mode step")

    monkeypatch.setattr(ringbench, "lock_common_modes", balance)
    ctx = Figures()
    ringbench.bench(ctx, bands_only=True)
    return ctx.figures


def test_bands_alone_take_no_common_mode_step(monkeypatch):
    ranges = ladder(1.8 * GHZ, 1.1, 1.4, 16)
    figures = bands_alone(monkeypatch, ranges)
    assert figures["bands_covering"] == measure.bands_covering(ranges, 2 * GHZ, 4 * GHZ)
    assert figures["bands_holding_2000mhz"] == len(ringbench.bands_holding(ranges, 2 * GHZ))
    assert "bands_covering_lock_cm" not in figures


def test_a_channel_in_no_band_is_counted(monkeypatch):
    figures = bands_alone(monkeypatch, ladder(2.2 * GHZ, 1.1, 1.4, 16))
    assert figures["bands_holding_2000mhz"] == 0
    assert figures["bands_covering"] == 0


# Control sides

def test_sides_about_vcm_are_unchanged():
    text = ringbench.differential([(0.0, 0.2), (1e-9, -0.2)], 0.35)
    assert text == ("vcontrolp vp 0 pwl(0.000000e+00 0.450000 1.000000e-09 0.250000)\n"
                    "vcontroln vn 0 pwl(0.000000e+00 0.250000 1.000000e-09 0.450000)")


def test_sides_follow_the_common_mode():
    def common(vd):
        return 0.35 + (0.127 if vd > 0 else 0.129)
    text = ringbench.differential([(0.0, 0.2), (1e-9, -0.2)], 0.35, common)
    assert text == ("vcontrolp vp 0 pwl(0.000000e+00 0.577000 1.000000e-09 0.379000)\n"
                    "vcontroln vn 0 pwl(0.000000e+00 0.377000 1.000000e-09 0.579000)")
