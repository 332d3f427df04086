# =============================================================================
# test_pumpbench.py  known answers for the pump measurements
# =============================================================================

import math

import numpy as np
import pytest

from clewlock import measure, pumpbench, sim

PERIOD = 4e-9


# Charge in a window

def test_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 1e-6)
    assert measure.window_charge(time, current, 1e-9, 5e-9) == pytest.approx(4e-15, rel=1e-9)


def test_charge_keeps_its_sign():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 2e-6, -1e-6)
    assert measure.window_charge(time, current, 5.05e-9, 9e-9) == pytest.approx(-3.95e-15, rel=1e-6)


def test_charge_window_outside_the_record_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_charge(time, np.zeros_like(time), 8e-9, 12e-9)


def test_charge_needs_matching_arrays():
    with pytest.raises(measure.MeasureError):
        measure.window_charge(np.linspace(0, 1e-9, 10), np.zeros(9), 0, 1e-9)


# Zero-charge offset

def charges(offsets, zero, lag, lead):
    """Net charge of a pump whose slope changes where the pulses are equal and whose charge is nil at zero."""
    offsets = np.asarray(offsets)
    constant = -(lag if zero >= 0 else lead) * zero
    return constant + np.where(offsets >= 0, lag * offsets, lead * offsets)


@pytest.mark.parametrize("zero", [-12e-12, -3e-12, 0.0, 4e-12, 18e-12])
def test_zero_offset_is_found(zero):
    offsets = [-25e-12, 0.0, 25e-12]
    found, slopes = measure.zero_charge_offset(offsets, charges(offsets, zero, 1.16e-4, 1.10e-4))
    assert found == pytest.approx(zero, abs=1e-15)


def test_zero_offset_beyond_the_points_is_extrapolated():
    offsets = [-25e-12, 0.0, 25e-12]
    found, _ = measure.zero_charge_offset(offsets, charges(offsets, 40e-12, 1e-4, 1e-4))
    assert found == pytest.approx(40e-12, abs=1e-15)


def test_slopes_are_lead_then_lag():
    offsets = [0.0, 25e-12, -25e-12]
    _, slopes = measure.zero_charge_offset(offsets, charges(offsets, 0.0, 1.16e-4, 1.10e-4))
    assert slopes[0] == pytest.approx(1.10e-4) and slopes[1] == pytest.approx(1.16e-4)


def test_charge_falling_with_offset_fails():
    with pytest.raises(measure.MeasureError):
        measure.zero_charge_offset([-25e-12, 0.0, 25e-12], [1e-15, 0.0, -1e-15])


def test_zero_offset_needs_two_numbers():
    with pytest.raises(measure.MeasureError):
        measure.zero_charge_offset([0.0], [1e-15])
    with pytest.raises(measure.MeasureError):
        measure.zero_charge_offset([0.0, 25e-12], [float("nan"), 1e-15])


# Ripple and spur

def test_fundamental_of_a_ripple_on_a_ramp():
    time = np.linspace(0, 3 * PERIOD, 30001)
    wave = 0.2 + 1e-3 * np.cos(2 * np.pi * time / PERIOD + 0.3) + 5e3 * time
    amplitude = measure.fundamental(time, wave, PERIOD, PERIOD)
    assert abs(amplitude) == pytest.approx(1e-3, rel=2e-3)


def test_fundamental_ignores_the_second_harmonic():
    time = np.linspace(0, 2 * PERIOD, 20001)
    wave = 2e-3 * np.sin(4 * np.pi * time / PERIOD)
    assert abs(measure.fundamental(time, wave, 0.0, PERIOD)) < 1e-6


def test_fundamental_outside_the_record_fails():
    time = np.linspace(0, PERIOD, 1001)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, np.zeros_like(time), 0.5 * PERIOD, PERIOD)


def test_spur_of_a_known_ripple():
    # 3.5 GHz/V and 1 mV peak at 250 MHz give a modulation index of 0.014.
    assert measure.spur_dbc(3.5e9, 1e-3, 250e6) == pytest.approx(20 * math.log10(0.007), abs=1e-9)
    assert measure.spur_dbc(3.5e9, 2e-3, 250e6) - measure.spur_dbc(3.5e9, 1e-3, 250e6) == pytest.approx(6.0206, abs=1e-3)


def test_spur_needs_a_ripple_and_a_gain():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(3.5e9, 0.0, 250e6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(-3.5e9, 1e-3, 250e6)


def test_spread_in_percent():
    assert measure.spread_pct([90.0, 110.0]) == pytest.approx(100 * math.sqrt(200) / 100)
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([100.0])


# Stimulus and verdicts of the bench

def edges_of(pwl, level=0.35):
    values = [float(word) for word in pwl.split()]
    time, value = np.array(values[0::2]), np.array(values[1::2])
    return measure.crossings(time, value, level)


def test_clock_offsets_move_the_edges_the_right_way():
    edges = edges_of(pumpbench.clock_pwl(0.7, [0.0, 25e-12, -60e-12]))
    expected = [pumpbench.cycle_start(0), pumpbench.cycle_start(1) + 25e-12, pumpbench.cycle_start(2) - 60e-12]
    assert np.allclose(edges, expected, rtol=0, atol=0.1e-12)


def test_clock_drops_a_missing_edge():
    edges = edges_of(pumpbench.clock_pwl(0.7, [0.0, None, 0.0]))
    assert np.allclose(edges, [pumpbench.cycle_start(0), pumpbench.cycle_start(2)], rtol=0, atol=0.1e-12)


class Corner:
    vdd = 0.7
    corner = "tt"


def slip_wave(plan, flags, stuck=None):
    """slip as the lock detector gives it: each verdict from just after the next reference edge."""
    time = np.linspace(0, pumpbench.cycle_start(len(plan.cycles) + 1), 20001)
    slip = np.full_like(time, 0.7)
    for index in range(len(plan.cycles)):
        inside = (time > pumpbench.cycle_start(index + 1) + 40e-12) & (time <= pumpbench.cycle_start(index + 2) + 40e-12)
        slip[inside] = 0.7 * flags.get(plan.cycles[index][0], 0)
    if stuck is not None:
        slip[time > pumpbench.cycle_start(stuck + 1)] = 0.35
    return time, slip


@pytest.mark.parametrize("plan", [pumpbench.NOMINAL, pumpbench.SEEDED])
def test_verdicts_of_a_right_detector(plan):
    flags = {name: 1 for name in pumpbench.FLAGGED}
    verdicts = pumpbench.lock_verdicts(Corner, plan, *slip_wave(plan, flags))
    assert all(verdicts[name] == 1 for name in pumpbench.FLAGGED if name in verdicts)
    assert all(verdicts[name] == 0 for name in pumpbench.UNFLAGGED)
    assert ("cleared" in verdicts) == plan.held


def test_verdicts_of_a_detector_that_never_flags():
    plan = pumpbench.NOMINAL
    verdicts = pumpbench.lock_verdicts(Corner, plan, *slip_wave(plan, {}))
    assert sum(1 - verdicts[name] for name in pumpbench.FLAGGED) == len(pumpbench.FLAGGED)


def test_slip_between_levels_fails():
    plan = pumpbench.SEEDED
    with pytest.raises(pumpbench.BenchError):
        pumpbench.lock_verdicts(Corner, plan, *slip_wave(plan, {}, stuck=2))


def test_slip_low_while_cleared_fails():
    plan = pumpbench.NOMINAL
    time, slip = slip_wave(plan, {})
    slip[:] = 0.0
    with pytest.raises(pumpbench.BenchError):
        pumpbench.lock_verdicts(Corner, plan, time, slip)


def run_with(verdicts, offset=0.0):
    return pumpbench.PumpRun("run", 0.0, None, offset, 0.1, 0.1, 0j, verdicts, 0.0)


def test_lockdet_counts_wrong_verdicts_of_each_kind():
    right = run_with({"zero": 0, "lag": 0, "lead": 0, "late": 1, "early": 1, "missing": 1})
    wrong = run_with({"zero": 0, "lag": 1, "lead": 0, "late": 1, "early": 0, "missing": 0, "cleared": 0})
    counts = pumpbench.lockdet_counts([right, wrong])
    assert counts["25ps"] == (4, 1)
    assert counts["60ps"] == (4, 1)
    assert counts["missing"] == (2, 1)
    assert counts["cleared"] == (1, 1)
    assert counts["zero"] == (2, 0)


def test_icp_is_the_mean_of_both_sides():
    run = pumpbench.PumpRun("run", 0.0, None, 0.0, 0.12, 0.10, 0j, {}, 0.0)
    assert run.icp == pytest.approx(110e-6)


# Plans and step bound

def test_plans_end_after_their_last_verdict_and_charge():
    assert pumpbench.plan_stop(pumpbench.NOMINAL) == pytest.approx(pumpbench.cycle_start(7) + 1.2e-9)
    assert pumpbench.plan_stop(pumpbench.SEEDED) == pytest.approx(pumpbench.cycle_start(6) + 1.2e-9)
    assert pumpbench.plan_stop(pumpbench.EDGE) == pytest.approx(pumpbench.cycle_start(2) + 3.2e-9)


def pwl_points(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_guard_is_mid_rail_inside_each_window_and_low_outside():
    time, value = pwl_points(pumpbench.guard_pwl(0.7, [(1e-9, 200e-12), (5e-9, 100e-12)]))
    assert np.all(np.diff(time) > 0)
    for at in (1.05e-9, 1.19e-9, 5.05e-9):
        assert 0 < np.interp(at, time, value) <= 0.35
    for at in (0.9e-9, 1.25e-9, 4e-9, 5.2e-9):
        assert np.interp(at, time, value) == 0


def test_overlapping_guard_windows_merge():
    time, value = pwl_points(pumpbench.guard_pwl(0.7, [(1.1e-9, 200e-12), (1e-9, 200e-12)]))
    assert np.all(np.diff(time) > 0)
    assert np.interp(1.25e-9, time, value) > 0
    assert np.interp(1.31e-9, time, value) == 0


def test_edge_step_of_an_unknown_corner_fails():
    assert pumpbench.edge_step("ff") < pumpbench.edge_step("tt")
    with pytest.raises(pumpbench.BenchError):
        pumpbench.edge_step("nokit")


def test_guard_covers_every_clock_edge():
    text = pumpbench.step_guard(Corner, pumpbench.SEEDED)
    time, value = pwl_points(text.split("pwl(")[1].split(")")[0])
    rises, falls = pumpbench.clock_edges([offset for _, offset in pumpbench.SEEDED.cycles])
    for edge in rises + falls:
        assert np.interp(edge + 50e-12, time, value) > 0


# Initial solution and starting guess

LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
vcm                                   0.34706
xcp.gate_n                           0.312
xra.x_pm_invx2_asap7_75t_l%a.5     3.47e-10
vdd#branch                         -0.00095

 Reference value :  0.00000e+00
"""


def test_initial_solution_is_read():
    nodes = pumpbench.initial_solution(LOG)
    assert nodes["vcm"] == pytest.approx(0.34706)
    assert nodes["xcp.gate_n"] == pytest.approx(0.312)
    assert "vdd#branch" not in nodes


def test_initial_solution_missing_or_garbled_fails():
    with pytest.raises(pumpbench.BenchError):
        pumpbench.initial_solution("no solution here")
    with pytest.raises(pumpbench.BenchError):
        pumpbench.initial_solution(LOG.replace("0.34706", "0.347O6"))
    with pytest.raises(pumpbench.BenchError):
        pumpbench.initial_solution(LOG.replace("xcp.gate_n", "xcp.other"))


def test_nodeset_leaves_out_sources_and_kit_inner_nodes():
    lines = pumpbench.nodeset(pumpbench.initial_solution(LOG)).splitlines()
    assert ".nodeset v(vcm)=0.34706" in lines
    assert not any("vdd" in line or "%" in line for line in lines)


def test_extrapolation_is_linear_in_the_control():
    first = (0.0, {"a": 0.35, "b": 0.30})
    second = (-0.1, {"a": 0.30, "b": 0.30})
    nodes = pumpbench.extrapolated(first, second, 0.2)
    assert nodes["a"] == pytest.approx(0.45)
    assert nodes["b"] == pytest.approx(0.30)
    with pytest.raises(pumpbench.BenchError):
        pumpbench.extrapolated(first, first, 0.2)


def test_worst_phase_error_in_both_orders():
    assert pumpbench.worst_magnitude([3.0, -14.0, 9.0]) == 14.0
    assert pumpbench.worst_magnitude([9.0, -14.0, 3.0]) == 14.0
    assert pumpbench.worst_magnitude([-2.0, 21.0]) == 21.0
    with pytest.raises(measure.MeasureError):
        pumpbench.worst_magnitude([])


def test_ripple_is_taken_at_the_zero_charge_offset():
    ripples = {"zero": 1e-3 + 0j, "lag": 2e-3 + 0j, "lead": 0.5e-3 + 0j}
    assert pumpbench.interpolate_ripple(ripples, 12.5e-12) == pytest.approx(1.5e-3)
    assert pumpbench.interpolate_ripple(ripples, -25e-12) == pytest.approx(0.5e-3)


# Retry of a stopped run

def test_a_run_stopped_by_its_step_is_run_again_with_the_stronger_shunt(monkeypatch, failing_first):
    monkeypatch.setattr(pumpbench, "lock_deck", lambda *args: "title\n.end\n")
    monkeypatch.setattr(pumpbench, "analyse", lambda ctx, plan, label, vd, seed, wave, cpu: cpu)
    ctx = failing_first("doAnalyses: TRAN:  Timestep too small; time = 9.1625e-09")
    assert pumpbench.lock_run(ctx, pumpbench.SEEDED, "seed11", 0.35, 0.0, 11) == 1.0
    assert ctx.decks[1][0] == "lock_seed11_retry"
    assert f".option rshunt={pumpbench.RSHUNT_RETRY}" in ctx.decks[1][1]


def test_other_failures_are_not_run_again(monkeypatch, failing_first):
    monkeypatch.setattr(pumpbench, "lock_deck", lambda *args: "title\n.end\n")
    ctx = failing_first("Error: measure charge failed")
    with pytest.raises(sim.SimulationError, match="measure charge failed"):
        pumpbench.lock_run(ctx, pumpbench.SEEDED, "seed11", 0.35, 0.0, 11)
    assert len(ctx.decks) == 1
