# =============================================================================
# test_loopbench.py  context, starts and lock judgement of the loop bench
# =============================================================================

import numpy as np
import pytest

from clewlock import loopbench, sim
from clewlock.loopbench import DIVIDE, HOLD_CYCLES, BenchError

# Context

SIGNOFF = {"SIGNOFF_HEADER": "/tmp/header.spice", "SIGNOFF_NETLIST": "/tmp/netlist.spice",
           "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665",
           "SIGNOFF_RES_SCALE": "1.2", "SIGNOFF_CAP_SCALE": "1.2"}


def set_signoff(monkeypatch, **changes):
    for name, value in (SIGNOFF | changes).items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_context_from_signoff(monkeypatch):
    set_signoff(monkeypatch)
    ctx = loopbench.context("tt")
    assert ctx.corner == "ss" and ctx.vdd == pytest.approx(0.665)
    assert ctx.params == {"res_scale": pytest.approx(1.2), "cap_scale": pytest.approx(1.2)}
    assert ctx.header == '.include "/tmp/header.spice"'


@pytest.mark.parametrize("name", ["SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_context_missing_from_signoff_fails(monkeypatch, name):
    set_signoff(monkeypatch, **{name: None})
    with pytest.raises(BenchError, match=name):
        loopbench.context("tt")


def test_context_garbled_parameter_fails(monkeypatch):
    set_signoff(monkeypatch, SIGNOFF_RES_SCALE="1,2")
    with pytest.raises(BenchError, match="not a number"):
        loopbench.context("tt")


def test_context_by_hand_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="nokit"):
        loopbench.context("nokit")


def test_context_by_hand_missing_parameter_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sim, "corners", lambda: {"tt": {"vdd": 0.7, "params": {"cap_scale": 1.0}}})
    with pytest.raises(BenchError, match="res_scale"):
        loopbench.context("tt")


# Listings and bias checks

def test_listing_reads_node_voltages(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vcm = 3.467e-01\nxcp.gate_p = 3.1e-01\nvdd#branch = -4.4e-04\n"
                    "xrefa.x_pm_invx2_asap7_75t_l%a.4 = 8.7e-11\nn.xbias.n1#di = 1.3e-01\n")
    points = loopbench.read_listing(path, ["vcm"])
    assert points == {"vcm": pytest.approx(0.3467), "xcp.gate_p": pytest.approx(0.31),
                      "xrefa.x_pm_invx2_asap7_75t_l%a.4": pytest.approx(8.7e-11)}
    with pytest.raises(BenchError, match="ibias_cp"):
        loopbench.read_listing(path, ["ibias_cp"])
    with pytest.raises(BenchError):
        loopbench.read_listing(tmp_path / "none.txt")


def bias(**changes):
    values = {"ibias_cp": 0.42, "xcp.gate_p": 0.31, "xcp.gate_n": 0.29, "vcm": 0.3467}
    return values | changes


def test_bias_within_its_operating_point():
    rows = loopbench.check_bias(bias(vcm=0.3517), bias())
    assert all(within for *_, within in rows)


def test_bias_off_its_operating_point():
    # The starved start of the first loop: ibias_cp near vdd
    rows = loopbench.check_bias(bias(ibias_cp=0.69), bias())
    assert [name for name, *_, within in rows if not within] == ["ibias_cp"]
    rows = loopbench.check_bias(bias(), bias(**{"xcp.gate_p": 0.06}))
    assert [name for name, *_, within in rows if not within] == ["xcp.gate_p"]


def test_bias_node_not_read_fails():
    found = bias()
    del found["xcp.gate_n"]
    with pytest.raises(BenchError, match="gate_n"):
        loopbench.check_bias(found, bias())


# Instances

def test_instance_connects_by_port_name(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell b a\n+ hold preset\nR1 a b 1k\n.ends\n")
    line = loopbench.instance("x1", "cell", path, {"a": "na", "b": "nb", "hold": "h", "preset": "vss"})
    assert line == "x1 nb na h vss cell"
    with pytest.raises(BenchError, match="preset"):
        loopbench.instance("x1", "cell", path, {"a": "na", "b": "nb", "hold": "h"})


def test_pump_line_follows_the_pump_ports():
    ports = loopbench.subckt_ports(loopbench.ROOT / "spice" / "cp.spice", "cp")
    words = loopbench.pump().split()
    assert words[0] == "xcp" and words[-1] == "cp" and len(words) == len(ports) + 2
    if "preset" in ports:
        assert words[1 + ports.index("preset")] == "vss"


# Pump slices

def test_slices_hold_icp_times_kvco():
    assert loopbench.slice_count(3.5e9) == 8
    assert loopbench.slice_count(7.0e9) == 4
    assert loopbench.slice_count(14.0e9) == 2
    assert loopbench.slice_count(6.99e9) == 4
    assert loopbench.slice_count(5.0e9) == 6


def test_slices_stay_within_the_pump():
    assert loopbench.slice_count(1e12) == 1
    assert loopbench.slice_count(1e9) == 8
    for kvco in (0.0, -3.5e9, float("nan")):
        with pytest.raises(BenchError):
            loopbench.slice_count(kvco)


def test_slice_enables_are_a_thermometer_code():
    enables = loopbench.slice_enables(3)
    assert [enables[f"en{bit}"] for bit in range(8)] == ["en"] * 3 + ["vss"] * 5
    for slices in (0, 9):
        with pytest.raises(BenchError):
            loopbench.slice_enables(slices)


def test_pump_line_ties_the_disabled_slices_low():
    ports = loopbench.subckt_ports(loopbench.ROOT / "spice" / "cp.spice", "cp")
    words = loopbench.pump(slices=2).split()
    assert [words[1 + ports.index(f"en{bit}")] for bit in range(8)] == ["en", "en"] + ["vss"] * 6


def test_ff_takes_the_fine_steps():
    assert loopbench.max_steps("ff")[:2] == (1e-12, 2.5e-12)
    assert loopbench.max_steps("tt") == (loopbench.WHOLE_STEP, loopbench.SETTLING_STEP, loopbench.QUIET_STEP)


def window_level(text, time):
    values = np.array(text.split(), float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    return np.interp(time, values[:, 0], values[:, 1])


def test_edge_windows_cover_every_edge_and_the_start():
    text = loopbench.edge_windows(0.7, 5e-9, 30e-9, shift_at=20e-9, shift=100e-12)
    for time in (0.0, 3e-9, 5e-9, 5.3e-9, 6.9e-9, 7.0e-9, 9.0e-9, 21.0e-9, 21.4e-9, 23.05e-9):
        assert window_level(text, time) == pytest.approx(0.35), time
    for time in (6.0e-9, 8.0e-9, 10.0e-9, 20.8e-9, 21.6e-9):
        assert window_level(text, time) == pytest.approx(0.0), time


# Start of the settling run

def test_start_phase_puts_a_divided_edge_on_the_first_reference_edge():
    coefficients = np.array([3.9e9, 3.5e9, 0.0])
    vd, first_edge = 0.0286, 5.1e-9
    phase = loopbench.start_phase(coefficients, vd, first_edge)
    frequency = 3.9e9 + 3.5e9 * vd
    cycles = frequency * first_edge / DIVIDE + phase
    assert 0 <= phase < 1
    assert cycles == pytest.approx(round(cycles), abs=1e-9)


def test_reference_step_delays_later_edges():
    text = loopbench.reference_pwl(0.7, 5e-9, 30e-9, shift_at=20e-9, shift=100e-12, edge=20e-12)
    values = np.array(text.split(), float).reshape(-1, 2)
    rises = values[1::4, 0] + 10e-12
    assert rises[:4] == pytest.approx([5e-9, 9e-9, 13e-9, 17e-9])
    assert rises[4:] == pytest.approx([21.1e-9, 25.1e-9, 29.1e-9])


# Start of the ten-cycle run

def evidence(frequency_offset=0.0, first_error=20e-12):
    errors = np.full(HOLD_CYCLES, 10e-12)
    errors[0] = first_error
    return loopbench.Evidence([DIVIDE] * HOLD_CYCLES, errors, np.full(HOLD_CYCLES, 1e-3),
                              loopbench.TARGET * (1 + frequency_offset), bias())


def test_start_in_lock_passes():
    assert loopbench.start_in_lock(evidence(4e-4, 29e-12)) == []
    assert loopbench.start_in_lock(evidence(-4e-4, -29e-12)) == []


def test_start_off_frequency_fails():
    # The first loop's ten-cycle run started 0.51% fast.
    assert len(loopbench.start_in_lock(evidence(5.1e-3))) == 1
    assert len(loopbench.start_in_lock(evidence(-6e-4))) == 1


def test_start_off_phase_fails():
    assert len(loopbench.start_in_lock(evidence(first_error=81e-12))) == 1
    assert len(loopbench.start_in_lock(evidence(first_error=-31e-12))) == 1


# Lock judgement

def ten_cycles(errors=None, moves=None, counts=None):
    errors = np.linspace(20e-12, 4e-12, HOLD_CYCLES) if errors is None else np.asarray(errors)
    moves = 1e-4 * np.sign(errors) if moves is None else np.asarray(moves)
    counts = [DIVIDE] * HOLD_CYCLES if counts is None else counts
    return counts, errors, moves


def test_judgement_of_a_locked_loop():
    counts, errors, moves = ten_cycles()
    verdict = loopbench.judge(0.7e-12, 180e-9, counts, errors, moves)
    assert verdict.locked and verdict.cycles_judged == HOLD_CYCLES and verdict.wrong_signs == 0


def test_judgement_of_a_leading_loop():
    counts, errors, moves = ten_cycles(errors=-np.linspace(20e-12, 4e-12, HOLD_CYCLES))
    assert loopbench.judge(-3e-12, 180e-9, counts, errors, moves).locked


def test_final_offset_beyond_the_static_limit_fails():
    # 40 ps held for ten cycles settles to within 1 ps, but of the wrong place.
    counts, errors, moves = ten_cycles()
    assert not loopbench.judge(40e-12, 180e-9, counts, errors, moves).locked
    assert not loopbench.judge(-26e-12, 180e-9, counts, errors, moves).locked
    assert loopbench.judge(-24e-12, 180e-9, counts, errors, moves).locked


def test_unsettled_run_fails():
    counts, errors, moves = ten_cycles()
    assert not loopbench.judge(0.0, None, counts, errors, moves).settled


def test_nine_counts_fail():
    counts, errors, moves = ten_cycles(counts=[DIVIDE] * (HOLD_CYCLES - 1))
    assert not loopbench.judge(0.0, 180e-9, counts, errors, moves).count_right


def test_a_wrong_count_fails():
    for wrong in (DIVIDE - 1, DIVIDE + 1):
        counts, errors, moves = ten_cycles(counts=[DIVIDE] * 4 + [wrong] + [DIVIDE] * 5)
        assert not loopbench.judge(0.0, 180e-9, counts, errors, moves).count_right


def test_one_judged_cycle_is_not_enough():
    errors = [20e-12] + [1e-12] * (HOLD_CYCLES - 1)
    counts, errors, moves = ten_cycles(errors=errors, moves=np.full(HOLD_CYCLES, 1e-4))
    verdict = loopbench.judge(0.0, 180e-9, counts, errors, moves)
    assert verdict.cycles_judged == 1 and not verdict.sign_right


def test_half_the_cycles_judged_is_not_enough():
    errors = [20e-12] * 5 + [1e-12] * 5
    counts, errors, moves = ten_cycles(errors=errors, moves=np.full(HOLD_CYCLES, 1e-4))
    assert not loopbench.judge(0.0, 180e-9, counts, errors, moves).sign_right
    errors = [20e-12] * 6 + [1e-12] * 4
    counts, errors, moves = ten_cycles(errors=errors, moves=np.full(HOLD_CYCLES, 1e-4))
    assert loopbench.judge(0.0, 180e-9, counts, errors, moves).sign_right


def test_one_wrong_sign_fails_in_any_cycle():
    for cycle in (0, HOLD_CYCLES - 1):
        counts, errors, moves = ten_cycles()
        moves = moves.copy()
        moves[cycle] = -moves[cycle]
        verdict = loopbench.judge(0.0, 180e-9, counts, errors, moves)
        assert verdict.wrong_signs == 1 and not verdict.locked


def test_judgement_needs_a_move_for_every_error():
    counts, errors, moves = ten_cycles()
    with pytest.raises(BenchError):
        loopbench.judge(0.0, 180e-9, counts, errors, moves[:-1])



def filter_waves(charge_at=None, charge=0.0):
    """One side relaxing from C2 into C1 through R1, the other side still, and a pulse's charge at charge_at."""
    from clewlock.loopgain import Filter
    network = Filter(1.2e3, 100e-12, 1.6e-12, 6e3, 0.3e-12)
    times = np.linspace(0.0, 4e-9, 4001)
    series = network.c1 * network.c2 / (network.c1 + network.c2)
    step = 1e-3 * np.exp(-times / (network.r1 * series))
    zp = 0.35 - step * network.c2 / (network.c1 + network.c2)
    cpp = zp + step
    vp = np.full_like(times, 0.35)
    if charge_at is not None:
        zp = zp + (times > charge_at) * charge / network.held_capacitance
        cpp = cpp + (times > charge_at) * charge / network.held_capacitance
        vp = vp + (times > charge_at) * charge / network.held_capacitance
    columns = {"v(xip.xlpf.zp)": zp, "v(xip.cpp)": cpp, "v(xip.vp)": vp,
               "v(xip.xlpf.zn)": np.full_like(times, 0.35), "v(xip.cpn)": np.full_like(times, 0.35),
               "v(xip.vn)": np.full_like(times, 0.35)}
    return times, columns, network


def test_the_filters_relaxation_moves_no_charge():
    times, columns, network = filter_waves()
    moves = loopbench.pulse_moves(times, columns, np.array([0.5e-9, 2e-9]), network)
    assert np.all(np.abs(moves) < 1e-9)


def test_a_pulse_moves_the_control_by_its_charge_over_the_held_capacitance():
    times, columns, network = filter_waves(charge_at=2e-9, charge=-10e-15)
    moves = loopbench.pulse_moves(times, columns, np.array([0.5e-9, 2e-9]), network)
    assert abs(moves[0]) < 1e-9
    assert moves[1] == pytest.approx(-10e-15 / network.held_capacitance, rel=1e-6)


# Band search

def test_band_search_steps_towards_the_target():
    assert loopbench.next_band({2: [4.4e9]}, 2) == 3
    assert loopbench.next_band({2: [3.6e9]}, 2) == 1


def test_band_search_jumps_by_the_measured_step():
    # About 5% a band, and the ring 5.3 GHz at band 3: five bands on, held to four
    assert loopbench.next_band({2: [5.6e9], 3: [5.3e9]}, 3) == 7
    assert loopbench.next_band({2: [4.4e9], 3: [4.2e9]}, 3) == 4
    assert loopbench.next_band({5: [3.8e9], 4: [4.0e9 * 1.05]}, 5) == 4


# Start of the whole deck

def test_whole_deck_start_maps_every_node():
    held = {"vdd": 0.7, "run": 0.0, "ref_clk": 0.0, "clk0": 0.7, "xring.s0p": 0.7, "ibias_cp": 0.05, "vp": 0.35}
    pump = {"xcp.gate_p": 0.31, "ibias_cp": 0.42, "up": 0.0, "idle": 0.0, "vcm": 0.3467}
    start = loopbench.top_operating(held, pump, 0.3467, 0.004)
    assert start["vdd"] == 0.7 and start["ref_clk"] == 0.0 and start["clk0"] == 0.7
    assert start["xip.xring.s0p"] == 0.7
    # The pump's own point wins where the held deck left the pump out.
    assert start["xip.ibias_cp"] == 0.42 and start["xip.xcp.gate_p"] == 0.31
    assert "xip.idle" not in start and "xip.up" not in start
    assert start["xip.vp"] == pytest.approx(0.3487) and start["xip.xlpf.zn"] == pytest.approx(0.3447)


def test_a_start_out_of_lock_fails_the_judgement():
    counts, errors, moves = ten_cycles()
    assert not loopbench.judge(0.0, 180e-9, counts, errors, moves, started=False).locked


# Shunt retry of a failed operating point

def test_a_failed_operating_point_is_run_again_with_the_shunt(capsys, failing_first):
    ctx = failing_first("Error: Transient op failed, timestep too small")
    log, _ = loopbench.run_or_shunt(ctx, "settling_op", "title\n.end\n", "settling operating point")
    assert log == "log" and ctx.decks[1][0] == "settling_op_retry"
    assert f".option rshunt={loopbench.GAIN_RSHUNT}\n.end\n" in ctx.decks[1][1]
    out = capsys.readouterr().out
    assert "settling operating point: no operating point" in out and "failed" not in out


def test_other_failures_of_a_run_are_not_run_again(failing_first):
    ctx = failing_first("Error: measure charge failed")
    with pytest.raises(sim.SimulationError, match="measure charge failed"):
        loopbench.run_or_shunt(ctx, "settling", "title\n.end\n", "settling run")
    assert len(ctx.decks) == 1
