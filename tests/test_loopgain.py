# =============================================================================
# test_loopgain.py  loop gain against closed forms
# =============================================================================

import math
from pathlib import Path

import pytest

from clewlock.loopgain import Filter, crossover, open_loop

ROOT = Path(__file__).resolve().parent.parent

# The planned filter of one side, typed here for the closed forms; the benches
# read theirs from the lpf netlist.
PLANNED = Filter(r1=1.2e3, c1=100e-12, c2=1.6e-12, r3=6e3, c3=0.3e-12)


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
    network = PLANNED
    low, _ = crossover(100e-6, 3.5e9, 16, network, 250e6)
    high, _ = crossover(200e-6, 3.5e9, 16, network, 250e6)
    assert 1.5 < high / low < 2.1


def test_planned_values_hold_fifty_degrees():
    network = Filter.from_netlist((ROOT / "build" / "netlist" / "lpf.spice").read_text(),
                                  {"res_scale": 1.0, "cap_scale": 1.0})
    assert network == PLANNED
    fc, margin = crossover(100e-6, 3.5e9, 16, network, 250e6)
    assert 6e6 < fc < 12e6
    assert margin > 50


def test_bad_input_fails():
    with pytest.raises(ValueError):
        crossover(0, 3.5e9, 16, PLANNED, 250e6)
    with pytest.raises(ValueError):
        crossover(100e-6, -1, 16, PLANNED, 250e6)


def test_gain_falls_with_frequency():
    values = [abs(open_loop(f, 100e-6, 3.5e9, 16, PLANNED, 250e6)) for f in (1e6, 1e7, 1e8)]
    assert values[0] > values[1] > values[2]


# Filter values from the netlist

LPF = """.subckt lpf inp inn outp outn vss
R1P inp zp {1.2k*res_scale}
C1P zp vss {100p*cap_scale}
C2P inp vss {1.6p*cap_scale}
R3P inp outp {6k*res_scale}
C3P outp vss {0.3p*cap_scale}
R1N inn zn {1.2k*res_scale}
C1N zn vss {100p*cap_scale}
C2N inn vss {1.6p*cap_scale}
R3N inn outn {6k*res_scale}
C3N outn vss {0.3p*cap_scale}
Cwire_0 inp vss {cwire*cap_scale}
.ends
"""
CORNER = {"res_scale": 0.8, "cap_scale": 1.2}


def test_filter_from_a_known_netlist_at_a_corner():
    network = Filter.from_netlist(LPF, CORNER)
    assert network.r1 == pytest.approx(960.0)
    assert network.c1 == pytest.approx(120e-12)
    assert network.c2 == pytest.approx(1.92e-12)
    assert network.r3 == pytest.approx(4.8e3)
    assert network.c3 == pytest.approx(0.36e-12)
    assert network.held_capacitance == pytest.approx((100e-12 + 1.6e-12 + 0.3e-12) * 1.2)


def test_filter_with_a_value_a_decade_low_moves_the_margin():
    low = Filter.from_netlist(LPF.replace("{1.2k*res_scale}", "{120*res_scale}"), CORNER)
    assert low.r1 == pytest.approx(96.0)
    _, margin = crossover(100e-6, 3.5e9, 16, low, 250e6)
    _, planned = crossover(100e-6, 3.5e9, 16, Filter.from_netlist(LPF, CORNER), 250e6)
    assert margin < planned - 20


def test_filter_sides_that_differ_fail():
    with pytest.raises(ValueError, match="differ"):
        Filter.from_netlist(LPF.replace("C1N zn vss {100p*cap_scale}", "C1N zn vss {10p*cap_scale}"), CORNER)


def test_filter_missing_element_or_subcircuit_fails():
    with pytest.raises(ValueError, match="no R3N"):
        Filter.from_netlist(LPF.replace("R3N inn outn {6k*res_scale}\n", ""), CORNER)
    with pytest.raises(ValueError, match="no subcircuit lpf"):
        Filter.from_netlist(LPF.replace("lpf", "other"), CORNER)


def test_filter_garbled_value_or_unknown_parameter_fails():
    with pytest.raises(ValueError, match="not a product"):
        Filter.from_netlist(LPF.replace("{1.2k*res_scale}", "{1.2k*rscale}"), CORNER)
    with pytest.raises(ValueError, match="not a product"):
        Filter.from_netlist(LPF.replace("{6k*res_scale}", "{6kk*res_scale}"), CORNER)
