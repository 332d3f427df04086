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


# Overshoot

def test_overshoot_of_a_ringing_step():
    error = np.zeros(REF.size)
    error[5:] = -100e-12 * np.exp(-np.arange(REF.size - 5) / 5.0)
    error[8] = 20e-12
    assert model.overshoot(REF, error, REF[5]) == pytest.approx(0.2)
    assert model.overshoot(REF, -error, REF[5]) == pytest.approx(0.2)


# Bad input

def test_missing_waves_fail(tmp_path):
    with pytest.raises(model.ModelError, match="no such waveform"):
        model.read_waves(tmp_path / "waves.txt")


def test_empty_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    with pytest.raises(model.ModelError, match="too few lines"):
        model.read_waves(path)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" ".join(model.COLUMNS) + "\n0 0 0 0.35 0.35 0 0\n1e-12 0 zero 0.35 0.35 0 0\n")
    with pytest.raises(model.ModelError, match="not numbers"):
        model.read_waves(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(ref)\n0 0\n1e-12 0\n2e-12 0\n")
    with pytest.raises(model.ModelError, match="no column"):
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


# Runs
# A missing tool or build fails these tests, never skips them.

@pytest.fixture
def tools():
    missing = [name for name in ("ngspice",) if not shutil.which(name)]
    if not os.environ.get("PDK_ROOT"):
        missing.append("PDK_ROOT")
    missing += [f"build/osdi/{name}.osdi" for name in ("vco", "stepguard", "ring_model")
                if not (sim.OSDI / f"{name}.osdi").exists()]
    if not (sim.NETLIST / "lpf.spice").exists():
        missing.append("build/netlist/lpf.spice")
    if missing:
        pytest.fail(f"needs {', '.join(missing)} (make netlist osdi)")


def test_short_run_holds_lock(tools, tmp_path):
    loop = replace(model.Loop(), step=0.0, stop=60e-9)
    result = model.simulate(loop, tmp_path)
    assert result.phase_error.size >= 14
    assert np.max(np.abs(result.phase_error)) < 1e-12
    assert np.max(np.abs(result.vp - result.vn)) < 1e-3


def free_running(tmp_path, modulus, band=2, stop=40e-9):
    """The model top with its pump held, so the ring runs at the band's f0."""
    code = modulus - 1
    levels = {"run": 1, "hold": 1, "bias_en": 1, "v2i_en": 1, "preset": 0, "pfd_clear": 0, "restart": 0,
              **{f"band{bit}": (band >> bit) & 1 for bit in range(4)},
              **{f"m{bit}": (code >> bit) & 1 for bit in range(3)},
              **{f"en{slice}": 1 for slice in range(8)},
              **{f"gate_en{phase}": 0 for phase in range(4)}}
    sources = [f"v{port} {port} 0 {{{level}*vdd}}" for port, level in levels.items()]
    waves = tmp_path / "free.txt"
    body = "\n".join([
        "clewlock model top, free-running divider",
        model.top_includes(sim.header("tt")),
        "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vref ref_clk 0 0", *sources,
        model.top_instance(model.Top(outdiv=16)),
        ".option method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop:.4g} 0 50p", f"wrdata {waves} v(xtop.ring) v(div_out)", ".endc", ".end", ""])
    sim.run(body, tmp_path, f"free_{modulus}")
    time, columns = model.measure.read_wrdata(waves, ["v(xtop.ring)", "v(div_out)"])
    ring = model.measure.frequency(time, columns["v(xtop.ring)"], 0.35, start=5e-9)
    divided = model.measure.frequency(time, columns["v(div_out)"], 0.35, start=5e-9)
    return ring, divided


@pytest.mark.parametrize("modulus", [4, 5, 6, 7, 8])
def test_model_top_divides_by_twice_the_modulus(tools, tmp_path, modulus):
    ring, divided = free_running(tmp_path, modulus)
    assert ring == pytest.approx(3.851e9, rel=1e-3)
    assert ring / divided == pytest.approx(2 * modulus, rel=1e-4)


# OSDI model cards

def test_osdi_cards_keep_their_first_parameter():
    # ngspice drops the first parameter when the parenthesis touches the name.
    names = [path.stem for path in model.MODEL.glob("*.va")]
    decks = [path.read_text() for path in model.MODEL.glob("*.spice")] + [model.deck(model.Loop())]
    for text in decks:
        for name in names:
            assert f" {name}(" not in text



# Ring hold and counter restart

def held_release(tmp_path, modulus, stop_at, release_at, delay=None, stop=25e-9):
    """The model top's ring stopped at stop_at and released at release_at, pump held.

    Returns the ring's frequency before the stop and every rising edge of
    div_out after the release.
    """
    code = modulus - 1
    levels = {"hold": 1, "bias_en": 1, "v2i_en": 1, "preset": 0, "pfd_clear": 1, "restart": 0,
              **{f"band{bit}": (2 >> bit) & 1 for bit in range(4)},
              **{f"m{bit}": (code >> bit) & 1 for bit in range(3)},
              **{f"en{slice}": 1 for slice in range(8)},
              **{f"gate_en{phase}": 0 for phase in range(4)}}
    sources = [f"v{port} {port} 0 {{{level}*vdd}}" for port, level in levels.items()]
    sources.append(f"vrun run 0 pwl(0 {{vdd}} {stop_at:.6e} {{vdd}} {stop_at + 20e-12:.6e} 0 "
                   f"{release_at:.6e} 0 {release_at + 20e-12:.6e} {{vdd}})")
    name = f"held_{modulus}_{round(stop_at * 1e12)}_{round((delay or 0) * 1e12)}"
    waves = tmp_path / f"{name}.txt"
    body = "\n".join([
        "clewlock model top, ring held and released",
        model.top_includes(sim.header("tt")),
        "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vref ref_clk 0 0", *sources,
        model.top_instance(model.Top(outdiv=16, restart_delay=delay)),
        ".option method=gear",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop:.4g} 0 20p", f"wrdata {waves} v(xtop.ring) v(div_out) v(run)", ".endc", ".end", ""])
    sim.run(body, tmp_path, name)
    time, columns = model.measure.read_wrdata(waves, ["v(xtop.ring)", "v(div_out)", "v(run)"])
    edges = model.measure.crossings(time, columns["v(xtop.ring)"], 0.35, "rise")
    edges = edges[(edges > 1e-9) & (edges < stop_at)]
    ring = (edges.size - 1) / (edges[-1] - edges[0])
    released = model.measure.crossings(time, columns["v(run)"], 0.35, "rise")[-1]
    divided = model.measure.crossings(time, columns["v(div_out)"], 0.35, "rise")
    return ring, released, divided[divided > released]


@pytest.mark.parametrize("modulus", [5, 8])
def test_held_ring_gives_its_first_divided_edge_n_cycles_after_release(tools, tmp_path, modulus):
    ring, released, divided = held_release(tmp_path, modulus, 3.0e-9, 8.0e-9)
    assert divided.size >= 2
    # Restart delay of 30 ps, then the bridges and flops of about 15 ps
    lag = divided[0] - released - 2 * modulus / ring
    assert 30e-12 < lag < 50e-12
    assert np.diff(divided)[0] == pytest.approx(2 * modulus / ring, rel=1e-3)


def test_held_phase_does_not_depend_on_the_stop(tools, tmp_path):
    _, released, early = held_release(tmp_path, 8, 3.0e-9, 8.0e-9)
    _, _, late = held_release(tmp_path, 8, 3.13e-9, 8.0e-9)
    assert late[0] == pytest.approx(early[0], abs=1e-12)


def test_restart_delay_moves_the_first_edge(tools, tmp_path):
    _, _, short = held_release(tmp_path, 8, 3.0e-9, 8.0e-9, delay=30e-12)
    _, _, long = held_release(tmp_path, 8, 3.0e-9, 8.0e-9, delay=80e-12)
    assert long[0] - short[0] == pytest.approx(50e-12, abs=2e-12)
