# =============================================================================
# test_logicbench.py  known answers for the logic bench's measurements
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from clewlock import logicbench

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! d_ref $end
$var wire 1 " d_locked $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#2000000
1!
#4000000
0!
#5000000
1"
#6000000
1!
"""


# VCD reading

def test_vcd_changes_and_values(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    traces = logicbench.read_vcd(path)
    assert traces["d_ref"].edges(True).tolist() == pytest.approx([2e-9, 6e-9])
    assert traces["d_ref"].edges(False).tolist() == pytest.approx([4e-9])
    assert traces["d_locked"].first(1) == pytest.approx(5e-9)
    assert traces["d_locked"].at(4.9e-9) == 0 and traces["d_locked"].at(5.1e-9) == 1


def test_vcd_timescale_is_applied(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD.replace("1 fs", "1 ps"))
    assert logicbench.read_vcd(path)["d_locked"].first(1) == pytest.approx(5e-6)


def test_vcd_missing_fails(tmp_path):
    with pytest.raises(logicbench.BenchError):
        logicbench.read_vcd(tmp_path / "none.vcd")


def test_vcd_garbled_fails(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD.replace("#4000000", "#4000000 junk"))
    with pytest.raises(logicbench.BenchError):
        logicbench.read_vcd(path)


def test_vcd_without_signals_fails(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text("$timescale 1 fs $end\n$enddefinitions $end\n#0\n")
    with pytest.raises(logicbench.BenchError):
        logicbench.read_vcd(path)


# Phase error

def test_late_divided_edge_reads_positive():
    reference = np.arange(10) * 4e-9
    errors = logicbench.phase_errors(reference, reference[2:8] + 30e-12)
    assert errors == pytest.approx(np.full(6, 30e-12))


def test_early_divided_edge_reads_negative():
    reference = np.arange(10) * 4e-9
    errors = logicbench.phase_errors(reference, reference[2:8] - 1.5e-9)
    assert errors == pytest.approx(np.full(6, -1.5e-9))


# Reference schedule

def test_gap_drops_edges_and_shift_moves_the_rest():
    stimulus = logicbench.Stimulus(stop=60e-9, period=4e-9, start=2e-9, gaps=[(20e-9, 30e-9, 2e-9)])
    edges = stimulus.reference_edges()
    assert edges[edges < 20e-9] == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9, 18e-9])
    assert not np.any((edges > 20e-9) & (edges < 30e-9))
    assert edges[edges > 30e-9][0] == pytest.approx(32e-9)
    assert np.diff(edges[edges > 30e-9]) == pytest.approx(np.full(edges[edges > 30e-9].size - 1, 4e-9))


def test_gap_after_a_shift_drops_only_the_edges_inside():
    stimulus = logicbench.Stimulus(stop=100e-9, period=4e-9, start=2e-9,
                                   gaps=[(20e-9, 30e-9, 2e-9), (58e-9, 71e-9, 0.0)])
    edges = stimulus.reference_edges()
    later = edges[edges > 30e-9]
    assert later[later < 58e-9] == pytest.approx([32e-9, 36e-9, 40e-9, 44e-9, 48e-9, 52e-9, 56e-9])
    assert edges[edges > 58e-9][0] == pytest.approx(72e-9)


def test_write_lands_on_the_next_edge():
    stimulus = logicbench.Stimulus(stop=40e-9, period=4e-9, start=2e-9, writes=[(7e-9, 0, 0x81)])
    assert stimulus.write_edges()[0][0] == pytest.approx(10e-9)


# Band choice

def test_best_band_is_nearest_64_in_both_orders():
    band, counts = logicbench.best_band([4.4e9, 4.1e9, 3.8e9], 4.0e9)
    assert band == 1 and counts[1] == pytest.approx(65.6)
    band, _ = logicbench.best_band([3.8e9, 4.1e9, 4.4e9], 4.0e9)
    assert band == 1


# Reset test

def test_reset_count_is_read():
    log = "checks = 253\nlogic.reset_unknowns = 3\nreset_test.sv:77: $finish called at 1028000 (1ps)\n"
    assert logicbench.reset_unknowns(log) == 3


def test_reset_count_missing_fails():
    with pytest.raises(logicbench.BenchError):
        logicbench.reset_unknowns("checks = 253\n")


def test_reset_test_failing_simulator_fails():
    with pytest.raises(logicbench.BenchError):
        logicbench.reset_unknowns("logic.reset_unknowns = 0\n$finish called\n", returncode=1)


def test_reset_test_runs_clean(tmp_path):
    assert logicbench.reset_test(tmp_path) == 0


def test_reset_test_counts_an_unreset_output(tmp_path):
    sources = []
    for path in logicbench.RTL:
        text = (logicbench.ROOT / path).read_text()
        if path.endswith("clewlock_ctrl.sv"):
            assert "            reg_rdata <= '0;\n" in text
            text = text.replace("            reg_rdata <= '0;\n", "            ;\n")
        sources.append(tmp_path / Path(path).name)
        sources[-1].write_text(text)
    assert logicbench.reset_test(tmp_path / "run", sources) > 0


# Output vector and register reads

def test_output_vector_fits_the_shim():
    text = (logicbench.ROOT / "rtl" / "clewlock_ctrl_cosim.sv").read_text()
    found = re.search(r"output\s+logic\s+\[(\d+):0\]\s+out\b", text)
    assert found and int(found.group(1)) + 1 == len(logicbench.OUTPUTS) <= 32


def test_touching_intervals_merge():
    assert logicbench.merged([(10e-9, 12e-9), (2e-9, 4e-9), (4e-9, 6e-9)]) == [(2e-9, 6e-9), (10e-9, 12e-9)]


def test_status_bit_holds_over_a_foreign_read():
    stimulus = logicbench.Stimulus(stop=40e-9, period=4e-9, start=2e-9, reads=[(7e-9, logicbench.PUMP)])
    # The PUMP read shows at the 10 ns edge and STATUS returns at 14 ns.
    rdata = logicbench.Trace(np.array([0.0, 10e-9, 14e-9, 30e-9]), np.array([0, 1, 0, 1]))
    traces = {f"d_rdata{bit}": rdata for bit in range(8)}
    run = logicbench.Run("unit", stimulus, traces, np.zeros(2), np.zeros(2))
    cal_fail = run["cal_fail"]
    assert cal_fail.at(12e-9) == 0 and cal_fail.at(20e-9) == 0
    assert cal_fail.first(1) == pytest.approx(30e-9)


# Window comparator

def test_window_edge_from_c1_only_when_asked(tmp_path):
    ctx = logicbench.Context(tmp_path, "* header", "lpf.spice", 0.7, [])
    fixed = ctx.deck("fixed", logicbench.Stimulus(stop=40e-9, window_edge=[(10e-9, 20e-9)]))
    compared = ctx.deck("compared", logicbench.Stimulus(stop=40e-9, comparator=True))
    assert "vwindow window_edge 0 pwl(" in fixed and "bwindow" not in fixed
    assert "vwindow" not in compared
    assert "abs(v(xtop.xlpf.zp) - v(xtop.xlpf.zn)) > 0.2" in compared


def test_closings_read_the_band_at_each_hold_release():
    stimulus = logicbench.Stimulus(stop=40e-9)
    hold = logicbench.Trace(np.array([0.0, 10e-9, 20e-9, 30e-9]), np.array([1, 0, 1, 0]))
    band0 = logicbench.Trace(np.array([0.0, 25e-9]), np.array([1, 0]))
    zero = logicbench.Trace(np.array([0.0]), np.array([0]))
    traces = {"d_hold": hold, "d_band0": band0, "d_band1": zero, "d_band2": zero, "d_band3": zero}
    run = logicbench.Run("unit", stimulus, traces, np.zeros(2), np.zeros(2))
    assert logicbench.closings(run, 1e-9, 40e-9) == [1, 0]


# Dead ring

def test_dead_ring_gates_the_v2i_enable_only_when_asked(tmp_path):
    ctx = logicbench.Context(tmp_path, "* header", "lpf.spice", 0.7, [])
    alive = ctx.deck("alive", logicbench.Stimulus(stop=40e-9))
    dead = ctx.deck("dead", logicbench.Stimulus(stop=40e-9, dead_from=20e-9))
    assert "adead" not in alive and " d_bias d_v2i d_locked" in alive
    assert "adead [d_v2i d_alive] d_v2i_live" in dead and " d_bias d_v2i_live d_locked" in dead
