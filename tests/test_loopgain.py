# =============================================================================
# test_loopgain.py  loop gain against closed forms
# =============================================================================

import math

import pytest

from clewlock.loopgain import Filter, crossover, open_loop


def second_order(icp, kvco, divide, r1, c1):
    """Crossover of a charge-pump loop with R1 and C1 alone, solved by hand."""
    gain = 2 * icp * kvco / divide
    square = (gain**2 * r1**2 * c1**2 + math.sqrt(gain**4 * r1**4 * c1**4 + 4 * gain**2 * c1**2)) / (2 * c1**2)
    omega = math.sqrt(square)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r1 * c1))


def test_second_order_closed_form():
    network = Filter(r1=1.2e3, c1=100e-12, c2=0, r3=0, c3=0)
    fc, margin = crossover(100e-6, 3.5e9, 16, network, fref=0)
    expect_fc, expect_margin = second_order(100e-6, 3.5e9, 16, 1.2e3, 100e-12)
    assert fc == pytest.approx(expect_fc, rel=1e-6)
    assert margin == pytest.approx(expect_margin, abs=1e-6)


def test_sampling_delay_takes_half_a_period():
    network = Filter(r1=1.2e3, c1=100e-12, c2=0, r3=0, c3=0)
    fc, margin = crossover(100e-6, 3.5e9, 16, network, fref=250e6)
    _, plain = second_order(100e-6, 3.5e9, 16, 1.2e3, 100e-12)
    assert margin == pytest.approx(plain - 360 * fc / (2 * 250e6), abs=1e-6)


def test_twice_the_gain_moves_crossover():
    network = Filter()
    low, _ = crossover(100e-6, 3.5e9, 16, network, 250e6)
    high, _ = crossover(200e-6, 3.5e9, 16, network, 250e6)
    assert 1.5 < high / low < 2.1


def test_planned_values_hold_fifty_degrees():
    fc, margin = crossover(100e-6, 3.5e9, 16, Filter(), 250e6)
    assert 6e6 < fc < 12e6
    assert margin > 50


def test_bad_input_fails():
    with pytest.raises(ValueError):
        crossover(0, 3.5e9, 16, Filter(), 250e6)
    with pytest.raises(ValueError):
        crossover(100e-6, -1, 16, Filter(), 250e6)


def test_gain_falls_with_frequency():
    values = [abs(open_loop(f, 100e-6, 3.5e9, 16, Filter(), 250e6)) for f in (1e6, 1e7, 1e8)]
    assert values[0] > values[1] > values[2]
