# =============================================================================
# test_ringbench.py  known answers for band coverage and quadrature
# =============================================================================

import math

import numpy as np
import pytest

from clewlock import measure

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
