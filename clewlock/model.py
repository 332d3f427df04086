# =============================================================================
# model.py  behavioural loop and model top decks
# =============================================================================

import argparse
import math
import resource
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from clewlock import measure, sim

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
TOP = MODEL / "clewlock_model.spice"
WAVES = "waves.txt"
DIVIDER_LAG = 2.5e-12
COLUMNS = ("time", "v(ref)", "v(div)", "v(vp)", "v(vn)", "v(up)", "v(dn)")


class ModelError(RuntimeError):
    pass


@dataclass
class Loop:
    # Reference and divider
    fref: float = 250e6
    n: int = 16

    # Oscillator curve, f = f0 + kvco*vd + k2*vd^2 with vd = vp - vn
    f0: float = 4.0e9
    kvco: float = 3.5e9
    k2: float = 0.0

    # Pump and detector
    icp: float = 100e-6
    mismatch: float = 0.0
    reset_time: float = 70e-12

    # Start state
    vp0: float = 0.35
    vn0: float = 0.35
    first_edge: float = 2e-9

    # Phase step and run
    step: float = 100e-12
    step_time: float = 50e-9
    stop: float = 600e-9

    # Numerics and form ("divided" or "full")
    form: str = "divided"
    reference_edge: float = 25e-12
    max_step: float = 50e-12
    edge_step: float = 0.05e-12


@dataclass
class Result:
    loop: Loop
    time: np.ndarray
    vp: np.ndarray
    vn: np.ndarray
    ref_edges: np.ndarray
    div_edges: np.ndarray
    cycle_times: np.ndarray
    phase_error: np.ndarray
    cpu_seconds: float
    points: int
    log: str = field(repr=False, default="")


# =============================================================================
# Deck
# =============================================================================

def reference_points(loop, vdd):
    """PWL corners of the reference, rising edges from first_edge, shifted by step from step_time."""
    period = 1.0 / loop.fref
    half = loop.reference_edge / 2
    points = [(0.0, 0.0)]
    start = first_edge(loop)
    count = int((loop.stop - start) / period) + 1
    for index in range(count):
        for offset, low, high in ((0.0, 0.0, vdd), (period / 2, vdd, 0.0)):
            nominal = start + index * period + offset
            edge = nominal + (loop.step if nominal >= loop.step_time else 0.0)
            if edge + half > loop.stop:
                break
            points += [(edge - half, low), (edge, 0.5 * vdd), (edge + half, high)]
    return points


def first_edge(loop):
    """Time of the first reference edge, which the first divided edge meets.

    The XSPICE counter starts low, and rises on ring edge n/2 - 1 when loaded with n/2 + 1.
    The full form therefore starts the ring low, a quarter cycle before its first edge, and
    moves the reference to meet the divided edge, bridge and counter delays included.
    """
    if loop.form == "full":
        return (0.25 + loop.n // 2 - 1) / loop.f0 + DIVIDER_LAG
    return loop.first_edge


def pwl(points):
    pairs = [f"{time:.12e} {value:.6g}" for time, value in points]
    lines = ["+ " + " ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return "\n".join(lines)


def deck(loop, corner="tt"):
    if loop.form not in ("divided", "full"):
        raise ModelError(f"form {loop.form!r} is neither 'divided' nor 'full'")
    if loop.n < 1 or loop.n != int(loop.n):
        raise ModelError(f"divide ratio {loop.n} is not a positive integer")
    table = sim.corners()
    if corner not in table:
        raise ModelError(f"no corner named {corner}; the corners are {', '.join(table)}")
    vdd = float(table[corner]["vdd"])

    # The divided clock starts with a rising edge on the first reference edge.
    full = loop.form == "full"
    if full:
        phase, count = 0.75 / loop.n, loop.n // 2 + 1
    else:
        phase, count = (-loop.f0 * loop.first_edge / loop.n) % 1.0, 0
    vcm_ic = [("cpp", loop.vp0), ("cpn", loop.vn0), ("vp", loop.vp0), ("vn", loop.vn0),
              ("xlpf.zp", loop.vp0), ("xlpf.zn", loop.vn0)]

    lines = ["clewlock behavioural loop",
             sim.header(corner).rstrip(),
             f'.include "{sim.leaf("lpf")}"',
             f'.include "{MODEL / "pfd.spice"}"',
             f'.include "{MODEL / "pump.spice"}"']
    if full:
        lines.append(f'.include "{MODEL / "divider.spice"}"')

    lines += ["",
              "* Reference",
              "Vref ref 0 PWL(",
              pwl(reference_points(loop, vdd)) + ")",
              "",
              "* Detector, pump and filter",
              f"Xpfd  ref div up dn pfd_model ton={loop.reset_time:.6g}",
              f"Xpump up dn cpp cpn 0 pump_model icp={loop.icp:.6g} mismatch={loop.mismatch:.6g}",
              "Xlpf  cpp cpn vp vn 0 lpf",
              "",
              "* Oscillator"]
    if full:
        lines += ["Nvco  vp vn ring div_model 0 vco_loop",
                  f"Xdiv  ring div divider_model ndiv={loop.n} count={count}"]
    else:
        lines.append("Nvco  vp vn ring div 0 vco_loop")
    lines += [f".model vco_loop vco (f0={loop.f0:.9g} kvco={loop.kvco:.9g} k2={loop.k2:.9g} "
              f"ndiv={loop.n} phase={phase:.12g}",
              f"+ vdd={vdd} ring_on={int(full)} edge_step={loop.edge_step:.6g})",
              "",
              "* Start state",
              ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in vcm_ic),
              "",
              ".option method=trap",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {loop.stop:.6g} 0 {loop.max_step:.6g} uic",
              f"wrdata {WAVES} " + " ".join(COLUMNS[1:]),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# =============================================================================
# Waveforms
# =============================================================================

def read_waves(path):
    try:
        time, columns = measure.read_wrdata(path, COLUMNS[1:])
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return {"time": time, **columns}


def overshoot(cycle_times, error, start):
    """Largest excursion past zero after start, as a share of the first error after start."""
    times, error = np.asarray(cycle_times), np.asarray(error)
    after = error[times >= start]
    if after.size == 0 or after[0] == 0:
        return math.nan
    sign = math.copysign(1.0, after[0])
    return max(0.0, float(np.max(-sign * after))) / abs(after[0])


# =============================================================================
# Run
# =============================================================================

def simulate(loop, folder, corner="tt", name="loop"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / WAVES
    if waves.exists():
        waves.unlink()

    log, cpu = sim.run_timed(deck(loop, corner), folder, name)

    table = read_waves(waves)
    vdd = float(sim.corners()[corner]["vdd"])
    time = table["time"]
    ref_edges = measure.crossings(time, table["v(ref)"], 0.5 * vdd)
    div_edges = measure.crossings(time, table["v(div)"], 0.5 * vdd)
    try:
        error = measure.phase_errors(ref_edges, div_edges)
    except measure.MeasureError as failure:
        raise ModelError(str(failure)) from None
    cycle_times = ref_edges
    return Result(loop, time, table["v(vp)"], table["v(vn)"], ref_edges, div_edges,
                  cycle_times, error, cpu, time.size, log)


def settled(times, error, tolerance, start, cycles=10):
    """Settling in ns, NaN when the error never stays within tolerance."""
    found = measure.settling(times, error, tolerance, cycles, start)
    return math.nan if found is None else found * 1e9


def figures(result):
    loop = result.loop
    times, error = result.cycle_times, result.phase_error
    start = first_edge(loop)
    locked = error[(times > start + 2 / loop.fref) & (times < loop.step_time)]
    tail = error[times > times[-1] - 20 / loop.fref]
    found = {"run_ns": loop.stop * 1e9,
             "cpu_s": result.cpu_seconds,
             "points": result.points,
             "final_error_ps": float(np.mean(tail)) * 1e12,
             "final_ripple_ps": float(np.ptp(tail)) * 1e12,
             "final_vd_mv": float(result.vp[-1] - result.vn[-1]) * 1e3}
    if locked.size and loop.step:
        found["locked_error_ps"] = float(np.mean(locked)) * 1e12
        found["locked_ripple_ps"] = float(np.ptp(locked)) * 1e12
    if loop.step and loop.step_time < loop.stop:
        stepped = times[times >= loop.step_time][0]
        found["step_edge_ns"] = stepped * 1e9
        found["settle_ns"] = settled(times, error, 1e-12, stepped)
        found["settle_5ps_ns"] = settled(times, error, 5e-12, stepped)
        found["overshoot_pct"] = overshoot(times, error, stepped) * 100
        found["peak_error_ps"] = float(np.max(np.abs(error[times >= stepped]))) * 1e12
    else:
        found["settle_ns"] = settled(times, error, 1e-12, start)
    return found


# =============================================================================
# Model top
# =============================================================================

PORTS = ("ref_clk", "band0", "band1", "band2", "band3", "m0", "m1", "m2", "run", "hold", "preset",
         "pfd_clear", "restart", "en0", "en1", "en2", "en3", "en4", "en5", "en6", "en7", "bias_en",
         "v2i_en", "gate_en0", "gate_en1", "gate_en2", "gate_en3", "clk0", "clk90", "clk180", "clk270",
         "div_out", "slip", "dn_out", "vdd", "vss")
BANDS = 16


@dataclass
class Top:
    """Parameters of clewlock_model. None leaves the subcircuit's own value."""
    curves: dict = field(default_factory=dict)  # band -> (f0, kvco, k2)
    restart_tau: float = None
    restart_delay: float = None
    outdiv: int = None
    icp_up: float = None
    icp_dn: float = None
    ileak: float = None
    vcm: float = None
    rpreset: float = None
    ton: float = None
    window: float = None

    def params(self):
        words = []
        for band, (f0, kvco, k2) in sorted(self.curves.items()):
            if not 0 <= band < BANDS:
                raise ModelError(f"band {band} is outside 0 to {BANDS - 1}")
            words += [f"f0_{band}={f0:.9g}", f"kvco_{band}={kvco:.9g}", f"k2_{band}={k2:.9g}"]
        for name in ("restart_tau", "restart_delay", "outdiv", "icp_up", "icp_dn", "ileak", "vcm", "rpreset", "ton", "window"):
            value = getattr(self, name)
            if value is not None:
                words.append(f"{name}={value:.9g}")
        return words


def top_instance(top, nodes=None, name="Xtop"):
    """An instance of clewlock_model, ports named as the subcircuit's unless mapped in nodes."""
    nodes = nodes or {}
    unknown = set(nodes) - set(PORTS)
    if unknown:
        raise ModelError(f"clewlock_model has no port {', '.join(sorted(unknown))}")
    words = [name, *(nodes.get(port, port) for port in PORTS), "clewlock_model", *top.params()]
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    return "\n".join(lines + [line])


def top_includes(header):
    """The lines that every deck of the model top needs after its header."""
    return "\n".join([header.rstrip(), f'.include "{sim.leaf("lpf")}"', f'.include "{TOP}"'])


CASES = {
    "step": {},
    "offset": {"step": 0.0},
    "lock": {"step": 0.0, "stop": 200e-9},
}
OFFSET = 5e6


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the behavioural loop and print its figures")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--form", default="divided", choices=("divided", "full"))
    parser.add_argument("--stop", type=float, help="run length in seconds")
    parser.add_argument("--errors", action="store_true", help="print the phase error of every cycle")
    args = parser.parse_args(argv)

    loop = replace(Loop(form=args.form), **CASES[args.case])
    if args.case == "offset":
        # The oscillator starts OFFSET above its locked frequency.
        half = 0.5 * OFFSET / loop.kvco
        loop = replace(loop, vp0=loop.vp0 + half, vn0=loop.vn0 - half)
    if args.stop:
        loop = replace(loop, stop=args.stop)
    try:
        result = simulate(loop, args.dir, args.corner, f"model_{args.case}")
    except (ModelError, sim.SimulationError) as error:
        print(error, file=sys.stderr)
        return 1
    if args.errors:
        for time, error in zip(result.cycle_times, result.phase_error):
            print(f"{time * 1e9:10.3f} ns  {error * 1e12:9.3f} ps")
    for key, value in figures(result).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
