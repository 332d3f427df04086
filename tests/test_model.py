# =============================================================================
# test_model.py  behavioural loop deck and phase error checks
# =============================================================================

import os
import shutil
from dataclasses import replace

import numpy as np
import pytest

from clewlock import model, sim

PERIOD = 4e-9
REF = 2e-9 + PERIOD * np.arange(40)


# Phase error sign and scale

def test_lagging_divider_is_positive():
    times, error = model.phase_error(REF, REF + 30e-12, PERIOD)
    assert times.size == REF.size
    assert np.allclose(error, 30e-12, rtol=0, atol=1e-16)


def test_leading_divider_is_negative():
    times, error = model.phase_error(REF, REF - 30e-12, PERIOD)
    assert np.allclose(error, -30e-12, rtol=0, atol=1e-16)


def test_nearest_edge_is_paired():
    # A stray early edge is ignored and a cycle with no divided edge is left out.
    divided = np.concatenate([[REF[0] - 3e-9], np.delete(REF + 1.5e-9, 5)])
    times, error = model.phase_error(REF, divided, PERIOD)
    assert times.size == REF.size - 1
    assert REF[5] not in times
    assert np.allclose(error, 1.5e-9, rtol=0, atol=1e-15)


def test_crossings_interpolate():
    time = np.linspace(0, 10e-9, 20001)
    square = 0.35 * (1 + np.tanh(40 * np.sin(2 * np.pi * (time - 1.234e-9) / PERIOD)))
    edges = model.rising_edges(time, square, 0.35)
    assert np.allclose(edges, [1.234e-9, 5.234e-9, 9.234e-9], rtol=0, atol=0.05e-12)


def test_settling_and_overshoot():
    error = np.zeros(REF.size)
    error[5:] = -100e-12 * np.exp(-np.arange(REF.size - 5) / 5.0)
    error[8] = 20e-12
    start = REF[5]
    assert model.overshoot(REF, error, start) == pytest.approx(0.2)
    first_inside = 5 + int(np.ceil(5 * np.log(100)))
    settle = model.settling_time(REF, error, start, tolerance=1e-12, cycles=10)
    assert settle == pytest.approx(REF[first_inside] - start)


# Bad input

def test_no_edges_fails():
    with pytest.raises(model.ModelError, match="no edges"):
        model.phase_error(REF, [], PERIOD)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_waves(tmp_path / "waves.txt")


def test_empty_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    with pytest.raises(model.ModelError, match="empty"):
        model.read_waves(path)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" ".join(model.COLUMNS) + "\n0 0 0 0.35 0.35 0 0\n1e-12 0 zero 0.35 0.35 0 0\n")
    with pytest.raises(model.ModelError, match="garbled"):
        model.read_waves(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(ref)\n0 0\n1e-12 0\n")
    with pytest.raises(model.ModelError, match="columns"):
        model.read_waves(path)


# Deck text

def test_reference_step_moves_later_edges():
    loop = model.Loop(stop=60e-9)
    points = model.reference_points(loop, 0.7)
    mids = [time for time, value in points if value == pytest.approx(0.35)]
    rising = np.array(mids[0::2])
    assert rising[0] == pytest.approx(loop.first_edge)
    shift = rising - (loop.first_edge + PERIOD * np.arange(rising.size))
    assert np.allclose(shift[rising < loop.step_time], 0, atol=1e-18)
    assert np.allclose(shift[rising > loop.step_time + loop.step], loop.step, atol=1e-18)


def test_deck_holds_the_loop():
    text = model.deck(model.Loop(icp=80e-6, mismatch=0.1, reset_time=60e-12))
    assert text.startswith("clewlock behavioural loop\n")
    assert "pump_model icp=8e-05 mismatch=0.1" in text
    assert "pfd_model ton=6e-11" in text
    assert "method=trap" in text and " uic" in text
    with pytest.raises(model.ModelError):
        model.deck(model.Loop(form="half"))


# One short run

needs_ngspice = pytest.mark.skipif(
    not shutil.which("ngspice") or not os.environ.get("PDK_ROOT")
    or not all((sim.OSDI / f"{name}.osdi").exists() for name in ("vco", "stepguard"))
    or not (sim.NETLIST / "lpf.spice").exists(),
    reason="needs ngspice, PDK_ROOT, make osdi and make netlist")


@needs_ngspice
def test_short_run_holds_lock(tmp_path):
    loop = replace(model.Loop(), step=0.0, stop=60e-9)
    result = model.simulate(loop, tmp_path)
    assert result.phase_error.size >= 14
    assert np.max(np.abs(result.phase_error)) < 1e-12
    assert np.max(np.abs(result.vp - result.vn)) < 1e-3
