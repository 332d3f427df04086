# =============================================================================
# test_sim.py  runner, log reading and wire loads
# =============================================================================

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from clewlock import sim

ROOT = Path(__file__).resolve().parent.parent


# Log reading

def test_values_read_measures():
    log = "tau                 =  7.44e-11 targ=  1.1e-10 trig= 3.6e-11\nicp = 1.0e-4\nStack = 0 bytes.\n"
    assert sim.values(log) == {"tau": pytest.approx(7.44e-11), "icp": pytest.approx(1e-4)}


def test_failed_measure_raises():
    with pytest.raises(sim.SimulationError, match="tau"):
        sim.values("meas tran tau when v(x)=0.35 rise=3 failed!\n")


# Corners

def test_header_follows_the_corner():
    slow = sim.header("ss")
    assert "7nm_SS.pm" in slow and ".temp 125" in slow and ".param vdd=0.665" in slow
    assert ".param res_scale=1.2" in slow and ".param cwire=0.15f" in slow
    fast = sim.header("ff", cwire="0.3f")
    assert ".temp -40" in fast and ".param cap_scale=0.8" in fast and ".param cwire=0.3f" in fast


def test_unknown_corner_fails():
    with pytest.raises(sim.SimulationError, match="nokit"):
        sim.header("nokit")


def test_kit_cells_for_ngspice():
    text = sim.kit_cells(["INVx1_ASAP7_75t_L"])
    assert ".subckt INVx1_ASAP7_75t_L" in text
    devices = [line for line in text.splitlines() if line.startswith("NM")]
    assert len(devices) == 2 and not any(" W=" in line or "$X=" in line for line in devices)
    with pytest.raises(sim.SimulationError, match="no cell"):
        sim.kit_cells(["NOSUCHCELL_ASAP7_75t_L"])


# Wire loads

def wireload(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "wireload.py"), str(source), str(target)],
                          capture_output=True, text=True)
    return done, target.read_text() if target.exists() else ""


def test_wire_load_on_every_signal_net(tmp_path):
    done, text = wireload(tmp_path, "**.subckt inv a y vdd\n*+ vss\nN1 y a vss vss nmos_lvt l=20n nfin=2\n"
                                    "N2 y a vdd vdd pmos_lvt l=20n nfin=2\n**.ends\n.end\n")
    assert done.returncode == 0, done.stderr
    assert text.splitlines()[0].split() == [".subckt", "inv", "a", "y", "vdd", "vss"]
    loads = [line for line in text.splitlines() if line.startswith("Cwire")]
    assert sorted(line.split()[1] for line in loads) == ["a", "y"]
    assert all(line.endswith("vss {cwire*cap_scale}") for line in loads)
    assert ".end\n" not in text.replace(".ends", "")


def test_wire_load_needs_vss(tmp_path):
    done, _ = wireload(tmp_path, "**.subckt r a b\nR1 a b 1k\n**.ends\n")
    assert done.returncode != 0 and "vss" in done.stderr


def test_wire_load_rejects_garbage(tmp_path):
    done, _ = wireload(tmp_path, "no circuit here\n")
    assert done.returncode != 0


# Missing tool

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(sim.SimulationError, match="ngspice is not on the PATH"):
        sim.run("title\n.end\n", tmp_path / "run")


def fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on the PATH that runs script, with the system's tools behind it."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


def test_aborted_run_fails_though_ngspice_exits_0(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.87e-09'\nexit 0\n")
    with pytest.raises(sim.SimulationError, match="Timestep too small"):
        sim.run("title\n.end\n", tmp_path / "run")


# CPU time of a run

def test_run_timed_gives_each_run_its_own_cpu(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "i=0\nwhile [ $i -lt 300000 ]; do i=$((i+1)); done\necho 'x = 1'\n")
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda name: sim.run_timed("title\n.end\n", tmp_path / name, "run"), ("a", "b")))
    alone = sim.run_timed("title\n.end\n", tmp_path / "c", "run")[1]
    for log, cpu in runs:
        assert "x = 1" in log
        assert 0 < cpu < 3 * alone
