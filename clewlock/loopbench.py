# =============================================================================
# loopbench.py  closed-loop bench of clewlock at one corner
# =============================================================================
"""Closed loop at one corner, from block measurements to lock on transistors.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR), or by hand with --corner. Every figure is printed as
"name = value".

The model's agreement (agreement_pct) is the largest difference between the
model's and the transistors' phase-error responses to the 100 ps reference
step, as a percentage of the step. Each response is the phase error at every
reference edge from the first stepped edge on, less the mean error of the
four locked cycles before the step, and the two are compared cycle by cycle
over the cycles that both runs hold.
"""

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from clewlock import measure, model, sim
from clewlock.loopgain import Filter, crossover

ROOT = sim.ROOT
PARENTS = ["spice/cp.spice", "spice/ring.spice", "spice/counter.spice", "spice/clewlock.spice"]

# Loop plan
FREF          = 250e6
DIVIDE        = 16
TARGET        = FREF * DIVIDE
PHASE_STEP    = 100e-12
TOLERANCE     = 1e-12
HOLD_CYCLES   = 10
STATIC_LIMIT  = 25e-12
JUDGED_ERROR  = 3e-12
LIMIT_MINUTES = 30
SETTLE_MARGIN = 1.2

# Maximum steps
# Twice these failed with timestep too small in the kit's reference inverters,
# and at ff the ring decks stop at 2.5 ps, so ff takes its own.
WHOLE_STEP    = 2.5e-12
SETTLING_STEP = 5e-12
QUIET_STEP    = 50e-12
CORNER_STEPS  = {"ff": (1e-12, 2.5e-12, 25e-12)}

# Settling run, window around each reference edge
EDGE_WINDOW   = (0.15e-9, 0.35e-9)

# Start in lock
# The whole deck's first error came 7.0 ps above the aim at ss (32.0 ps for
# 25 ps), so the aim leaves room under the 30 ps limit.
START_OFFSET          = 20e-12
START_PHASE_LIMIT     = 30e-12
START_FREQUENCY_LIMIT = 5e-4
TUNE_FREQUENCY_LIMIT  = 4e-4
TUNE_RUNS             = 4
BIAS_TOLERANCE        = 10e-3
BIAS_NODES            = ("ibias_cp", "xcp.gate_p", "xcp.gate_n", "vcm")

# Pump slices
# Icp times KVCO is held at its design value by the number of enabled slices.
SLICES        = 8
SLICE_CURRENT = 12.5e-6
DESIGN_GAIN   = 100e-6 * 3.5e9

# Charge per phase error
# GAIN_RSHUNT is the node shunt of a run whose operating point failed.
GAIN_RSHUNT    = "1e9"
CHARGE_OFFSET  = 40e-12
CHARGE_PATTERN = (0.0, 1.0, 0.0, -1.0, 0.0)


class BenchError(RuntimeError):
    pass


# =============================================================================
# Context
# =============================================================================

@dataclass
class Context:
    corner: str
    vdd: float
    params: dict
    folder: Path
    header: str
    netlist: str
    vcm: float = 0.0
    slices: int = SLICES
    figures: dict = field(default_factory=dict)
    plots: str = ""
    standby: object = None

    def deck(self, title, body, kit=(), klu=False):
        """A whole deck: header, cells, parents, kit cells that the cells lack, then the body."""
        parents_text = "\n".join((ROOT / path).read_text() for path in PARENTS)
        used = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", parents_text + body)) | set(kit))
        lacking = [name for name in used
                   if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", self.netlist_text)]
        kit_file = self.folder / "kit.spice"
        kit_file.write_text(sim.kit_cells(lacking) if lacking else "* no kit cells needed\n")
        parents = [f'.include "{ROOT / path}"' for path in PARENTS]
        # KLU runs the large decks 1.75 times faster than Sparse 1.3, with edges
        # equal to 0.2 fs, but it failed operating points that Sparse found. It
        # is used only in runs that start from uic with every node preset.
        solver = " klu" if klu else ""
        return "\n".join([title, self.header, ".param cwire=0.15f", ".param mismatch=0",
                          f".option method=trap{solver}",
                          f'.include "{self.netlist}"', f'.include "{kit_file}"', *parents, body, ".end", ""])

    @property
    def netlist_text(self):
        return Path(self.netlist).read_text()

    def run(self, name, deck):
        """Run a deck and return its log and the CPU seconds that ngspice took."""
        return sim.run_timed(deck, self.folder, name)

    def report(self, name, value, digits=6):
        self.figures[name] = value
        print(f"{name} = {value:.{digits}g}", flush=True)


CORNER_PARAMS = ("res_scale", "cap_scale")


def context(corner_name, purpose="loop"):
    """From signoff's environment if it is set, else for a run by hand.

    A corner parameter that is missing is an error, never a default.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                     *(f"SIGNOFF_{key.upper()}" for key in CORNER_PARAMS)):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set, though SIGNOFF_HEADER is")
        header = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
        params = {key: number(os.environ[f"SIGNOFF_{key.upper()}"], f"SIGNOFF_{key.upper()}")
                  for key in CORNER_PARAMS}
        vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        return Context(os.environ["SIGNOFF_CORNER"], vdd, params, Path(os.environ["SIGNOFF_DIR"]),
                       header, os.environ["SIGNOFF_NETLIST"])

    table = sim.corners()
    if corner_name not in table:
        raise BenchError(f"no corner named {corner_name}; the corners are {', '.join(table)}")
    corner = table[corner_name]
    params = dict(corner.get("params", {}))
    missing = [key for key in CORNER_PARAMS if key not in params]
    if missing:
        raise BenchError(f"corner {corner_name} has no {', '.join(missing)}")
    folder = ROOT / "build" / "run" / purpose / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    cells = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not cells:
        raise BenchError("build/netlist holds no cell; run make netlist")
    netlist = folder / "cells.spice"
    text = "\n".join(path.read_text() for path in cells)
    used = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", text)))
    netlist.write_text(text + "\n" + sim.kit_cells(used))
    header = sim.header(corner_name).replace(".param cwire=0.15f\n", "").replace(".param mismatch=0\n", "")
    return Context(corner_name, float(corner["vdd"]), params, folder, header, str(netlist))


def max_steps(corner):
    """Maximum steps of the transistor decks, and of the settling run at its edges and between them."""
    return CORNER_STEPS.get(corner, (WHOLE_STEP, SETTLING_STEP, QUIET_STEP))


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is {text!r}, not a number") from None


# =============================================================================
# Instances
# =============================================================================

def subckt_ports(path, name):
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", Path(path).read_text())
    if not found:
        raise BenchError(f"{path} holds no subcircuit {name}")
    return found.group(1).replace("\n+", " ").split()


def instance(line_name, cell, path, nets):
    """An instance line that connects the subcircuit's ports by name."""
    ports = subckt_ports(path, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell} has ports {', '.join(missing)} that the bench does not connect")
    return f"{line_name} {' '.join(nets[port] for port in ports)} {cell}"


def slice_count(kvco):
    """Enabled slices that bring Icp times KVCO nearest its design value."""
    if not kvco > 0:
        raise BenchError(f"the oscillator gain is {kvco:g} Hz/V, so no slice count fits")
    return int(np.clip(round(DESIGN_GAIN / (SLICE_CURRENT * kvco)), 1, SLICES))


def slice_enables(slices, enable="en"):
    """Thermometer code of the PUMP register: en0 up to the slice count on, the rest tied low."""
    if not 1 <= slices <= SLICES:
        raise BenchError(f"{slices} slices asked of a pump with {SLICES}")
    return {f"en{slice_}": enable if slice_ < slices else "vss" for slice_ in range(SLICES)}


def pump(outp="cpp", outn="cpn", enable="en", hold="hold", prefix="", slices=SLICES):
    """The one pump instance of every bench. Preset, where the pump has it, is tied low."""
    nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "hold": hold, "preset": "vss",
            "outp": outp, "outn": outn, "ibias_cp": "ibias_cp", "ibias_amp": "ibias_amp",
            "vcm": "vcm", "vdd": "vdd", "vss": "vss"}
    nets.update(slice_enables(slices, enable))
    return instance(f"{prefix}xcp", "cp", ROOT / "spice" / "cp.spice", nets)


def top(nets):
    """The analog top, with its new control ports tied off where the top has them."""
    wired = {"preset": "vss", "slip": "slip", "dn_out": "dn_out"} | nets
    return instance("xip", "clewlock", ROOT / "spice" / "clewlock.spice", wired)


# =============================================================================
# Waveforms and listings
# =============================================================================

def wave_commands(path, vectors):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata {path} {' '.join(vectors)}", ".endc"])


def read_wave(path, vectors):
    return measure.read_wrdata(path, vectors)


def read_listing(path, needed=()):
    """Node voltages of an ngspice 'print all' listing, lower-cased names, branch currents left out."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no operating point listing")
    points = {}
    for line in path.read_text().splitlines():
        found = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found and "#" not in found.group(1):
            points[found.group(1).lower()] = float(found.group(2))
    missing = [name for name in needed if name not in points]
    if missing:
        raise BenchError(f"{path}: no node {', '.join(missing)}")
    return points


def reference_rises(start, stop, shift_at=None, shift=0.0):
    """Rising reference edges from start, delayed by shift from shift_at on."""
    rises, edge_time = [], start
    while edge_time < stop:
        rises.append(edge_time + (shift if shift_at is not None and edge_time >= shift_at else 0.0))
        edge_time += 1 / FREF
    return rises


def reference_pwl(vdd, start, stop, shift_at=None, shift=0.0, edge=25e-12):
    """Reference clock from start, with its edges delayed by shift from shift_at on."""
    points = [(0.0, 0.0)]
    for rise in reference_rises(start, stop, shift_at, shift):
        rise -= edge / 2
        fall = rise + 0.5 / FREF
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def edge_windows(vdd, start, stop, shift_at=None, shift=0.0):
    """Mid-rail from time zero to the first edge and around every reference edge, 0 V elsewhere."""
    before, after = EDGE_WINDOW
    points = [(0.0, vdd / 2)]
    for rise in reference_rises(start, stop, shift_at, shift):
        for edge in (rise, rise + 0.5 / FREF):
            opening = max(edge - before, points[-1][0] + 2e-12)
            if points[-1][1] == 0:
                points += [(opening, 0.0), (opening + 1e-12, vdd / 2)]
            points += [(edge + after, vdd / 2), (edge + after + 1e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def window_guard(ctx, step, start, stop, shift_at=None, shift=0.0):
    """Deck lines that bound the time step around the reference edges only."""
    quiet = max_steps(ctx.corner)[2]
    return f"""* The guard injects no current. It bounds the step to {step * 1e12:g} ps around every
* reference edge, and between edges the step may grow to {quiet * 1e12:g} ps. Longer steps
* through an edge stopped with timestep too small in the kit's cells.
vwindow window 0 pwl({edge_windows(ctx.vdd, start, stop, shift_at, shift)})
nwindow window 0 window_guard
.model window_guard edgeguard(vdd={{vdd}} step={step:.3e})"""


def window_mean(times, values, start, stop):
    keep = (times >= start) & (times <= stop)
    if not keep.any():
        raise BenchError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(values[keep]))


def check_bias(found, expected, tolerance=BIAS_TOLERANCE):
    """Bias nodes against their operating values: (node, found, expected, within) for each."""
    rows = []
    for name in BIAS_NODES:
        if name not in found or name not in expected:
            raise BenchError(f"bias node {name} was not read")
        rows.append((name, found[name], expected[name], abs(found[name] - expected[name]) <= tolerance))
    return rows


def report_bias(ctx, run, rows):
    for name, value, expected, _ in rows:
        label = name.split(".")[-1]
        ctx.report(f"{run}_{label}_v", value, 4)
        ctx.report(f"{run}_{label}_op_v", expected, 4)
    off = [f"{name} {value:.4f} V against {expected:.4f} V" for name, value, expected, within in rows if not within]
    if off:
        raise BenchError(f"{run} run: bias off its operating point before the step ({'; '.join(off)})")


# =============================================================================
# Bias and pump at the corner
# =============================================================================

def pump_drive(up, dn):
    """Static up and dn for the pump's drivers, through kit inverters as from the detector."""
    return "\n".join([f"xiup vss vdd {up} up_n INVx2_ASAP7_75t_L",
                      "xiup2 vss vdd up_n up INVx2_ASAP7_75t_L",
                      "xiupb vss vdd up upb INVx2_ASAP7_75t_L",
                      f"xidn vss vdd {dn} dn_n INVx2_ASAP7_75t_L",
                      "xidn2 vss vdd dn_n dn INVx2_ASAP7_75t_L",
                      "xidnb vss vdd dn dnb INVx2_ASAP7_75t_L"])


def bias_point(ctx, vd, vcm, name="bias_point"):
    """Operating point of bias, idle pump and V-to-I, with the filter nodes held at the control point."""
    listing = ctx.folder / f"{name}.txt"
    body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vhold hold 0 0
.option rshunt=1e10
vidle idle_src 0 0
ridle idle_src idle 50
{pump_drive("idle", "idle")}
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
{pump(slices=ctx.slices)}
xv2i vp vn en ibias_v2i starve_p starve_n vdd vss v2i
vheldp cpp 0 {vcm + vd / 2}
vheldn cpn 0 {vcm - vd / 2}
vctlp vp 0 {vcm + vd / 2}
vctln vn 0 {vcm - vd / 2}
.control
op
print all > {listing}
.endc
"""
    ctx.run(name, ctx.deck("clewlock bias point", body))
    return read_listing(listing, BIAS_NODES)


@dataclass
class PumpGain:
    lag: float       # A, charge per second of phase error, divided clock late
    lead: float      # A, divided clock early
    reset_time: float

    @property
    def icp(self):
        return (self.lag + self.lead) / 2

    @property
    def mismatch(self):
        return (self.lag - self.lead) / self.icp


def run_or_shunt(ctx, name, text, what):
    """Run a deck, and once more with a 1 Gohm shunt on every node if its operating point fails.

    With all eight slices at ff the operating points of the gain deck and of
    the settling deck failed at the reference input (timestep too small at
    ref_clk) with no shunt, and converged with 1 Gohm on every node. The gain
    deck's outputs are held by sources, so the shunt reads no charge, and the
    settling deck's operating point only presets its transient. The CPU time
    of both runs is returned.
    """
    start_cpu = cpu_seconds()
    log, cpu, retried = sim.run_with_shunt_retry(ctx, name, text, GAIN_RSHUNT,
                                                 ("Transient op failed", "could not be simulated"),
                                                 f"{what}: no operating point")
    return log, (cpu_seconds() - start_cpu) if retried else cpu


def pump_gain(ctx, vd):
    """Charge per ps of phase error and the reset on-time, from the detector and pump at two offsets."""
    period = 1 / FREF
    start = 2e-9
    stop = start + len(CHARGE_PATTERN) * period
    reference, divided = [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle, sign in enumerate(CHARGE_PATTERN):
        for points, edge in ((reference, start + cycle * period),
                             (divided, start + cycle * period + sign * CHARGE_OFFSET)):
            points += [(edge - 12.5e-12, 0.0), (edge + 12.5e-12, ctx.vdd),
                       (edge + period / 2 - 12.5e-12, ctx.vdd), (edge + period / 2 + 12.5e-12, 0.0)]
    text = {name: " ".join(f"{t:.6e} {v:g}" for t, v in points)
            for name, points in (("ref", reference), ("div", divided))}
    wave = ctx.folder / "pump_gain.txt"
    vectors = ["v(ref)", "v(div)", "v(up)", "v(dn)", "i(vheldp)", "i(vheldn)"]
    body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vhold hold 0 0
* The detector's flops have no single operating point until cleared.
vclear clear 0 pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
vref ref_src 0 pwl({text["ref"]})
vdiv div_src 0 pwl({text["div"]})
* Both clocks come through 50 ohms. Driven straight from a source, the
* first reference inverter read nan in the operating point.
rref ref_src ref_clk 50
rdiv div_src div_in 50
xrefa vss vdd ref_clk ref_n INVx2_ASAP7_75t_L
xrefb vss vdd ref_n ref INVx2_ASAP7_75t_L
xdiva vss vdd div_in div_n INVx1_ASAP7_75t_L
xdivb vss vdd div_n div INVx1_ASAP7_75t_L
xpfd ref div clear up upb dn dnb vdd vss pfd
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
{pump(slices=ctx.slices)}
* The outputs are held at the control point to read the pumped charge.
vheldp cpp 0 {ctx.vcm + vd / 2}
vheldn cpn 0 {ctx.vcm - vd / 2}
{window_guard(ctx, max_steps(ctx.corner)[0], start, stop)}
.tran 2.5p {stop:.4e} 0 {max_steps(ctx.corner)[2]:.3e}
{wave_commands(wave, vectors)}
"""
    _, cpu = run_or_shunt(ctx, "pump_gain", ctx.deck("clewlock detector and pump gain", body), "pump gain run")
    times, columns = read_wave(wave, vectors)
    level = ctx.vdd / 2
    ref_edges = measure.crossings(times, columns["v(ref)"], level)
    div_edges = measure.crossings(times, columns["v(div)"], level)
    if ref_edges.size != len(CHARGE_PATTERN) or div_edges.size != len(CHARGE_PATTERN):
        raise BenchError(f"pump gain run: {ref_edges.size} reference and {div_edges.size} divided edges "
                         f"for {len(CHARGE_PATTERN)} cycles")
    phases = div_edges - ref_edges
    # Current into a holding source is charge that the pump put on that output.
    charges = [(measure.charge(times, columns["i(vheldp)"], edge - 1e-9, edge + period - 1e-9)
                - measure.charge(times, columns["i(vheldn)"], edge - 1e-9, edge + period - 1e-9)) / 2
               for edge in ref_edges]
    used = slice(1, None)
    lag, lead = measure.charge_per_phase(phases[used], charges[used])
    zero = [index for index, sign in enumerate(CHARGE_PATTERN) if sign == 0 and index > 0]
    pulses = [measure.pulses(times, columns[name], level) for name in ("v(up)", "v(dn)")]
    starts = np.concatenate([begins for begins, _ in pulses])
    widths = np.concatenate([lengths for _, lengths in pulses])
    centred = [width for width, begin in zip(widths, starts)
               if any(abs(begin - ref_edges[index]) < 0.5e-9 for index in zero)]
    if not centred:
        raise BenchError("pump gain run: no detector pulse in a zero-offset cycle")
    return PumpGain(lag, lead, float(np.mean(centred))), cpu


# =============================================================================
# Ring tuning at the corner
# =============================================================================

def band_code(band):
    return [(band >> bit) & 1 for bit in range(4)]


def band_sources(band, prefix="vb", node="b"):
    return "\n".join(f"{prefix}{bit} {node}{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(band_code(band)))


def ring_standby(ctx):
    """The ring bench's held standby point at this corner, found once for the bench's tuning runs."""
    from clewlock import ringbench
    if getattr(ctx, "standby", None) is None:
        ctx.standby = ringbench.standby_point(ctx)
    return ctx.standby


def tuning_run(ctx, band, low=-0.15, high=0.15, stop=12e-9, step=2.5e-12):
    """Ring and V-to-I with the real bias and tap loads, control ramped across the window.

    The run starts from uic at the ring bench's held standby point, with
    every node preset, as the ring bench's and model bench's runs do. At ff
    the transient operating point with run low failed with timestep too
    small at xbias.enb even at a 1 ps step, and ff runs at the ring bench's
    fine step.
    """
    from clewlock import ringbench
    standby = ring_standby(ctx)
    if ringbench.process(ctx) == "ff":
        step = min(step, ringbench.FAST_STEP)
    wave = ctx.folder / f"tuning_{band}.txt"
    vectors = ["v(ph0)", "v(vp)", "v(vn)"]
    pairs = [(0.0, low), (3e-9, low), (stop * 0.95, high), (stop, high)]
    body = "\n".join([ringbench.oscillator(ringbench.static_bits(band), ringbench.differential(pairs, ctx.vcm),
                                           False, ctx.vdd),
                      f".tran {step:.3e} {stop:.4e} uic",
                      wave_commands(wave, vectors)])
    log, cpu = ctx.run(f"tuning_{band}", ringbench.deck(ctx, f"clewlock ring tuning, band {band}", body,
                                                        nodesets=standby.presets()))
    times, columns = read_wave(wave, vectors)
    edges = measure.crossings(times, columns["v(ph0)"], ctx.vdd / 2)
    edges = edges[edges > 3.5e-9]
    if edges.size < 12:
        raise BenchError(f"band {band}: the ring gave {edges.size} cycles after start-up at {ctx.corner}")
    middle = (edges[1:] + edges[:-1]) / 2
    return np.interp(middle, times, columns["v(vp)"] - columns["v(vn)"]), 1 / np.diff(edges), cpu


@dataclass
class Tuning:
    band: int
    coefficients: np.ndarray  # f = c0 + c1 vd + c2 vd^2
    lock_vd: float
    kvco: float

    def through_target(self):
        """The fitted curve moved to pass through the target at the lock point."""
        c0, c1, c2 = self.coefficients
        offset = TARGET - (c0 + c1 * self.lock_vd + c2 * self.lock_vd ** 2)
        return np.array([c0 + offset, c1, c2])


def fit_band(vd, freq):
    return np.polynomial.polynomial.polyfit(vd, freq, 2)


def solve_vd(coefficients, target):
    c0, c1, c2 = coefficients
    if abs(c2) < 1e-3 * abs(c1):
        return (target - c0) / c1
    roots = np.roots([c2, c1, c0 - target])
    real = [root.real for root in roots if abs(root.imag) < 1e-12]
    if not real:
        raise BenchError("the tuning curve never reaches the target")
    return min(real, key=abs)


def next_band(tried, band):
    """The next band to try: one step towards the target, or a jump once two bands give the step size."""
    centre = tried[band][0]
    step = 1 if centre > TARGET else -1
    others = [other for other in tried if other != band]
    if others:
        other = min(others, key=lambda key: abs(key - band))
        ratio = math.log(tried[other][0] / centre) / (other - band)
        if ratio < 0:
            step = int(np.clip(round(math.log(TARGET / centre) / ratio), -4, 4)) or step
    return band + step


def choose_band(ctx, first_band, runs=6, stop=12e-9):
    """The band whose fitted curve reaches the target nearest mid-window."""
    tried, band, best = {}, first_band, None
    for _ in range(runs):
        vd, freq, _ = tuning_run(ctx, band, stop=stop, step=max_steps(ctx.corner)[0])
        coefficients = fit_band(vd, freq)
        tried[band] = coefficients
        if freq.min() <= TARGET <= freq.max():
            lock = solve_vd(coefficients, TARGET)
            if best is None or abs(lock) < abs(best.lock_vd):
                best = Tuning(band, coefficients, lock, coefficients[1] + 2 * coefficients[2] * lock)
            if abs(lock) < 0.05:
                break
        band = next_band(tried, band)
        if band in tried or not 0 <= band <= 15:
            break
    if best is None:
        reach = ", ".join(f"band {band} {np.polynomial.polynomial.polyval(0.15, c) / 1e9:.3f} GHz"
                          for band, c in sorted(tried.items()))
        raise BenchError(f"no band tried reaches {TARGET / 1e9:g} GHz at {ctx.corner} "
                         f"(at +0.15 V: {reach})")
    return best


# =============================================================================
# Lock point of the whole deck's ring
# =============================================================================

@dataclass
class LockPoint:
    vd: float
    held_frequency: float     # last held run, before its correction
    divided: np.ndarray       # divided edges of the held deck, corrected
    operating: dict           # held deck's operating point
    reference_delay: float    # reference pin to detector input
    runs: int


RESTART = 3e-9
# tanh scale of a smooth control edge, 10 to 90% in about 18 ps
EDGE_SCALE = 8e-12

# The held deck's operating point failed at every stepping method with the
# merged V-to-I (trouble at ref_clk) and converged once the reference chain,
# low at time zero, was given its levels.
REFERENCE_NODESET = ".nodeset v(ref_clk)=0 v(ref_n)={vdd} v(ref)=0"


def start_sources(release, smooth=False):
    """Control ports as the logic holds them after standby exit, up to release.

    The counter leaves restart once the V-to-I and the ring have settled
    from standby, which takes about 2 ns.

    With smooth, the run, clear and restart edges are tanh edges of about
    the same 20 ps in behavioural sources, which set no breakpoint. At ff the
    held run stopped with timestep too small at any source breakpoint from
    3.0 to 3.2 ns, the counter's release among them.
    """
    def edge(name, node, at, rising):
        if not smooth:
            levels = ("0", "{vdd}") if rising else ("{vdd}", "0")
            return f"v{name} {node} 0 pwl(0 {levels[0]} {at:.4e} {levels[0]} {at + 20e-12:.4e} {levels[1]})"
        sign = "+" if rising else "-"
        return f"b{name} {node} 0 v={{vdd}}/2*(1{sign}tanh((time-{at + 10e-12:.4e})/{EDGE_SCALE:.1e}))"

    lines = [edge("run", "run", 0.2e-9, True),
             "ven en 0 {vdd}",
             "vhold hold 0 0",
             edge("clear", "pfd_clear", release, False),
             edge("restart", "restart", RESTART, False)]
    # M - 1 = 7 selects M = 8, so N = 16.
    lines += [f"vm{bit} m{bit} 0 {{vdd}}" for bit in range(3)]
    return "\n".join(lines)


def smooth_edges(ctx):
    from clewlock import ringbench
    return ringbench.process(ctx) == "ff"


def typical_guess(ctx, circuit, vd):
    """Nodesets for the held deck's operating point at ff, from the same point with the typical models.

    At ff the held deck's operating point failed at every stepping method
    (timestep too small at ref_clk), as the ring's did before the ring bench
    took its guess from the typical models. The point is found with the
    typical models at 0.70 V and scaled to the corner's supply. Other
    corners find their point directly and take no guess.
    """
    from clewlock import ringbench
    if ringbench.process(ctx) != "ff":
        return ""
    scale = ctx.vdd / 0.7
    pdk = os.environ.get("PDK_ROOT", "")
    header = "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", ".temp 25", ".param vdd=0.7",
                        ".param res_scale=1", ".param cap_scale=1"]) + "\n"
    typical = replace(ctx, header=header, vdd=0.7)
    listing = ctx.folder / "held_typical_op.txt"
    # The typical point itself failed for some controls (0 and +29 mV) and
    # passed for others. A 100 Mohm shunt on every node found it at both, and
    # only the guess carries that shunt.
    circuit = circuit.replace(".option rshunt=1e10", ".option rshunt=1e8")
    if ".option rshunt=1e8" not in circuit:
        raise BenchError("the held deck has no rshunt option for the typical guess to lower")
    held = (f"vheldp cpp 0 {(ctx.vcm + vd / 2) / scale:.6f}\nvheldn cpn 0 {(ctx.vcm - vd / 2) / scale:.6f}\n"
            f"{REFERENCE_NODESET}")
    ctx.run("held_typical_op", typical.deck("clewlock held deck, operating point with the typical models",
                                            f"{circuit}{held}\n.control\nop\nprint all > {listing}\n.endc\n"))
    guess = read_listing(listing, ("vdd", "run", "xring.s0p"))
    skip = {"vdd", "vss", "run", "en", "hold", "pfd_clear", "restart", "cpp", "cpn",
            "ref_clk", "ref_n", "ref", "ref_src"}
    return "\n" + "\n".join(f".nodeset v({node})={value * scale:.6g}" for node, value in guess.items()
                             if node not in skip and not node.startswith(("m", "band")))


def held_run(ctx, band, vd, operating=None, stop=RESTART + 2.3e-9, reference_start=2e-9):
    """The top's ring, divider, detector inputs and bias at a static control, detector cleared.

    The operating point is found with the filter held at the control by
    sources, and the transient starts from uic with every node preset from
    it. The whole deck starts from the same listing, so both rings start
    alike. A transient operating point with .ic on the filter failed with the
    redesigned ring (every node nan after gmin and source stepping).

    A listing from an earlier held run at a nearby control can be passed in
    as operating. Only its filter nodes are moved, because the ring and the
    V-to-I sit in standby at the operating point.
    """
    wave = ctx.folder / "held.txt"
    vectors = ["v(ph0)", "v(div)", "v(ref)"]
    circuit = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
.option rshunt=1e10
{start_sources(stop, smooth_edges(ctx))}
{band_sources(band, "vband", "band")}
vref ref_src 0 pwl({reference_pwl(ctx.vdd, reference_start, stop)})
rref ref_src ref_clk 50
xlpf cpp cpn vp vn vss lpf
xrefa vss vdd ref_clk ref_n INVx2_ASAP7_75t_L
xrefb vss vdd ref_n ref INVx2_ASAP7_75t_L
xpfd ref div pfd_clear up upb dn dnb vdd vss pfd
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
xv2i vp vn run ibias_v2i starve_p starve_n vdd vss v2i
xring starve_p starve_n band0 band1 band2 band3 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring
xdiv2 ph0 run half half_b vdd vss div2
xcount half m0 m1 m2 restart div vdd vss counter
xdivout vss vdd div div_out_n INVx1_ASAP7_75t_L
xdivoutb vss vdd div_out_n div_out INVx1_ASAP7_75t_L
xgate0 ph0 en gated0 vdd vss outgate
xgate1 ph2 en gated1 vdd vss outgate
xgate2 ph4 en gated2 vdd vss outgate
xgate3 ph6 en gated3 vdd vss outgate
xbuf0 gated0 clk0 vdd vss outbuf
xbuf1 gated1 clk90 vdd vss outbuf
xbuf2 gated2 clk180 vdd vss outbuf
xbuf3 gated3 clk270 vdd vss outbuf
cload0 clk0 0 20f
cload1 clk90 0 20f
cload2 clk180 0 20f
cload3 clk270 0 20f
"""

    # Operating point, filter held
    if operating is None:
        listing = ctx.folder / "held_op.txt"
        held = f"vheldp cpp 0 {ctx.vcm + vd / 2:.6f}\nvheldn cpn 0 {ctx.vcm - vd / 2:.6f}\n{REFERENCE_NODESET}"
        held += typical_guess(ctx, circuit, vd)
        ctx.run("held_op", ctx.deck("clewlock held deck, operating point",
                                    f"{circuit}{held}\n.control\nop\nprint all > {listing}\n.endc\n"))
        operating = read_listing(listing, ("vdd", "run", "cpp", "cpn", "vp", "vn", "xring.s0p"))
        if not math.isclose(operating["vp"] - operating["vn"], vd, abs_tol=1e-5):
            raise BenchError(f"held operating point: the control is {operating['vp'] - operating['vn']:g} V, "
                             f"not {vd:g} V")
    operating = operating | dict(filter_ic(ctx.vcm, vd))

    # Transient from the preset point
    start = "\n".join(f".ic v({node})={value:.6g}" for node, value in operating.items())
    ctx.run("held", ctx.deck("clewlock ring, divider and detector inputs, held",
                             f"""{circuit}{start}
.tran 2.5p {stop:.4e} 0 {max_steps(ctx.corner)[0]:.3e} uic
{wave_commands(wave, vectors)}
""", klu=True))
    times, columns = read_wave(wave, vectors)
    level = ctx.vdd / 2
    ring = measure.crossings(times, columns["v(ph0)"], level)
    ring = ring[ring > 3e-9]
    if ring.size < 8:
        raise BenchError(f"held run: {ring.size} ring cycles after 3 ns")
    divided = measure.crossings(times, columns["v(div)"], level)
    reference = measure.crossings(times, columns["v(ref)"], level)
    nominal = reference_start + np.arange(reference.size) / FREF
    if reference.size < 1 or divided.size < 1:
        raise BenchError(f"held run: {reference.size} reference and {divided.size} divided edges")
    return (ring.size - 1) / (ring[-1] - ring[0]), divided, float(np.mean(reference - nominal)), operating


def lock_point(ctx, tuning):
    """Static control that puts the top's ring on the target.

    Held runs, with the counter and detector inputs as in the top, come
    within TUNE_FREQUENCY_LIMIT by a bounded number of steps. The last one
    gives the divided edges, moved by its remaining error, which is a few ps
    over the 5 ns that the ring has run, and the control takes the same
    last correction.
    """
    vd, operating = tuning.lock_vd, None
    for index in range(TUNE_RUNS):
        held, divided, delay, operating = held_run(ctx, tuning.band, vd, operating)
        error = held / TARGET - 1
        if abs(error) <= TUNE_FREQUENCY_LIMIT:
            ring_start = 0.22e-9
            divided = ring_start + (divided - ring_start) * held / TARGET
            return LockPoint(vd - (held - TARGET) / tuning.kvco, held, divided, operating, delay, index + 1)
        vd -= (held - TARGET) / tuning.kvco
    raise BenchError(f"the ring stays {error * 100:.3f}% off {TARGET / 1e9:g} GHz after {TUNE_RUNS} held runs")


# =============================================================================
# Settling with the behavioural oscillator and divider
# =============================================================================

def start_phase(coefficients, vd, first_edge):
    """Start phase (in ring cycles over N) that puts a divided edge on the first reference edge."""
    frequency = float(np.polynomial.polynomial.polyval(vd, coefficients))
    cycles = frequency * first_edge / DIVIDE
    return math.ceil(cycles) - cycles


def settling_times(tuning):
    """First reference edge and the step, which falls on the sixth edge."""
    first_edge = 1.25 * DIVIDE / TARGET
    return first_edge, first_edge + 5 / FREF - 1e-9


def settling_body(ctx, tuning, stop, operating=None):
    """Transistor detector, pump, bias, filter and V-to-I, with the oscillator and divider behavioural.

    Without operating, the body finds the deck's operating point with the
    divided output held at its start level. With it, every listed node is
    preset and the run starts from uic.
    """
    vd = tuning.lock_vd
    coefficients = tuning.through_target()
    first_edge, step_at = settling_times(tuning)
    release = first_edge - 1e-9
    phase = start_phase(coefficients, vd, first_edge)
    divided_high = 0 < phase % 1.0 < 0.5
    if operating is None:
        listing = ctx.folder / "settling_op.txt"
        oscillator = f"vdivraw div_raw 0 {ctx.vdd if divided_high else 0}"
        analysis = f".control\nop\nprint all > {listing}\n.endc"
        # An op command ignores .ic, and the idle pump leaves the filter's
        # difference free, so the outputs are held at the lock point.
        start = f"vheldp cpp 0 {ctx.vcm + vd / 2:.6f}\nvheldn cpn 0 {ctx.vcm - vd / 2:.6f}\n{REFERENCE_NODESET}"
    else:
        oscillator = f"""nvco vp vn ring div_raw vss vcomodel
* The start phase is written as a number, because a .param in this model
* card failed the operating point.
.model vcomodel vco f0={coefficients[0]:.6e} kvco={coefficients[1]:.6e} k2={coefficients[2]:.6e} ndiv={DIVIDE} phase={phase:.9f} vdd={{vdd}}"""
        wave = ctx.folder / "settling.txt"
        window_step, quiet_step = max_steps(ctx.corner)[1:]
        analysis = f"""{window_guard(ctx, window_step, first_edge, stop, step_at, PHASE_STEP)}
.tran 2.5p {stop:.4e} 0 {quiet_step:.3e} uic
{wave_commands(wave, ['v(ref)', 'v(div)', 'v(vp)', 'v(vn)', *(f'v({node})' for node in BIAS_NODES)])}"""
        start = "\n".join(f".ic v({node})={value:.6g}" for node, value in operating.items())
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vhold hold 0 0
vclear clear 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)
vref ref_src 0 pwl({reference_pwl(ctx.vdd, first_edge, stop, step_at, PHASE_STEP)})
rref ref_src ref_clk 50
xrefa vss vdd ref_clk ref_n INVx2_ASAP7_75t_L
xrefb vss vdd ref_n ref INVx2_ASAP7_75t_L
xpfd ref div clear up upb dn dnb vdd vss pfd
{pump(slices=ctx.slices)}
xlpf cpp cpn vp vn vss lpf
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
xv2i vp vn en ibias_v2i starve_p starve_n vdd vss v2i
* Behavioural oscillator and divider fitted to this corner's ring bench
{oscillator}
rdiv div_raw div_in 50
xdiva vss vdd div_in div_n INVx1_ASAP7_75t_L
xdivb vss vdd div_n div INVx1_ASAP7_75t_L
{start}
{analysis}
"""


def filter_ic(vcm, vd):
    return [("cpp", vcm + vd / 2), ("cpn", vcm - vd / 2), ("vp", vcm + vd / 2), ("vn", vcm - vd / 2),
            ("xlpf.zp", vcm + vd / 2), ("xlpf.zn", vcm - vd / 2)]


def settling_run(ctx, tuning, stop):
    """The settling run from uic, every node preset from the deck's own operating point."""
    _, cpu_op = run_or_shunt(ctx, "settling_op", ctx.deck("clewlock settling, operating point",
                                                         settling_body(ctx, tuning, stop)),
                             "settling operating point")
    operating = read_listing(ctx.folder / "settling_op.txt", ("vdd", "en", "clear", *BIAS_NODES))
    if not math.isclose(operating["vdd"], ctx.vdd, abs_tol=1e-6):
        raise BenchError(f"settling operating point: vdd is {operating['vdd']:g} V, not {ctx.vdd:g} V")
    _, cpu = ctx.run("settling", ctx.deck("clewlock settling, behavioural oscillator",
                                          settling_body(ctx, tuning, stop, operating), klu=True))
    vectors = ["v(ref)", "v(div)", "v(vp)", "v(vn)", *(f"v({node})" for node in BIAS_NODES)]
    times, columns = read_wave(ctx.folder / "settling.txt", vectors)
    _, step_at = settling_times(tuning)
    found = {node: window_mean(times, columns[f"v({node})"], step_at - 4e-9, step_at - 0.5e-9)
             for node in BIAS_NODES}
    reference = measure.crossings(times, columns["v(ref)"], ctx.vdd / 2)
    reference = reference[reference < times[-1] - 1e-9]
    divided = measure.crossings(times, columns["v(div)"], ctx.vdd / 2)
    errors = measure.phase_errors(reference, divided)
    control = (times, columns["v(vp)"] - columns["v(vn)"])
    return reference, errors, control, check_bias(found, operating), cpu + cpu_op


def settle_figures(reference, errors, step_at):
    final = float(np.mean(errors[-HOLD_CYCLES:]))
    settle = measure.settling(reference, errors - final, TOLERANCE, HOLD_CYCLES, start=step_at)
    return final, settle


def model_response(ctx, tuning, gain, stop):
    """The behavioural loop of clewlock.model at this corner's measurements.

    The model's control is taken about the lock point, so that its
    oscillator starts on the target with its divided edge on the first
    reference edge. The filter and pump are linear, so the shift leaves the
    response as it is.
    """
    # The model's detector is never cleared, so its first reference edge comes
    # before its second divided edge. The step falls on the sixth edge, as in
    # the settling run.
    first_edge = 2e-9
    step_at = first_edge + 5 / FREF - 1e-9
    loop = replace(model.Loop(), f0=TARGET, kvco=tuning.kvco, k2=tuning.coefficients[2],
                   n=DIVIDE, fref=FREF, icp=gain.icp, mismatch=gain.mismatch, reset_time=gain.reset_time,
                   vp0=ctx.vcm, vn0=ctx.vcm, first_edge=first_edge, step=PHASE_STEP, step_time=step_at, stop=stop)
    result = model.simulate(loop, ctx.folder / "model", ctx.corner, "model_step")
    reference = result.ref_edges[result.ref_edges < result.time[-1] - 1e-9]
    return reference, measure.phase_errors(reference, result.div_edges), step_at, result.cpu_seconds


# =============================================================================
# Whole transistor deck
# =============================================================================

def top_deck(ctx, band, vd, stop, release, reference_edge, operating):
    """The whole IP on transistors, its control ports driven as the logic holds them after standby exit.

    The pump is never held, so its servo stays at its operating point, and
    the detector stays cleared until just before the first reference edge,
    so the pump never runs without the reference. Every node is preset from
    operating, and the run starts from uic.
    """
    nets = {name: name for name in ("ref_clk", "run", "hold", "pfd_clear", "restart", "m0", "m1", "m2",
                                    "clk0", "clk90", "clk180", "clk270", "div_out", "vdd", "vss")}
    nets |= {f"band{bit}": f"band{bit}" for bit in range(4)}
    nets |= slice_enables(ctx.slices)
    nets |= {name: "en" for name in ("bias_en", *(f"gate_en{gate}" for gate in range(4)))}
    # The V-to-I starts with the ring here, as the held deck that gives the
    # start was run.
    nets["v2i_en"] = "run"
    start = "\n".join(f".ic v({node})={value:.6g}" for node, value in operating.items())
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
.option rshunt=1e10
{start_sources(release, smooth_edges(ctx))}
{band_sources(band, "vband", "band")}
vref ref_src 0 pwl({reference_pwl(ctx.vdd, reference_edge, stop)})
rref ref_src ref_clk 50
{top(nets)}
* PHY loads
cload0 clk0 0 20f
cload1 clk90 0 20f
cload2 clk180 0 20f
cload3 clk270 0 20f
{start}
.tran 2.5p {stop:.4e} 0 {max_steps(ctx.corner)[0]:.3e} uic
{wave_commands(ctx.folder / 'whole.txt', WHOLE_VECTORS)}
"""


BENCH_NETS = {"vdd", "vss", "run", "en", "hold", "pfd_clear", "restart", "m0", "m1", "m2", "ref_src", "ref_clk",
              "clk0", "clk90", "clk180", "clk270", "div_out", "band0", "band1", "band2", "band3"}


def top_operating(held, pump, vcm, vd):
    """The whole deck's start, from the held deck, the pump's own operating point and the filter.

    The whole deck's operating point took over 10 minutes without an
    answer, with or without node sets. The held deck holds every node of the
    top but the pump and filter, in the same state, and the pump's operating
    point with its outputs at the control point holds the rest.
    """
    start = {(node if node in BENCH_NETS else f"xip.{node}"): value for node, value in held.items()}
    start |= {f"xip.{node}": value for node, value in pump.items()
              if node.split(".")[0] in ("xbias", "xcp") or node in PUMP_NETS}
    start |= {f"xip.{node}": value for node, value in filter_ic(vcm, vd)}
    return start


PUMP_NETS = ("ibias_cp", "ibias_amp", "ibias_v2i", "vcm")

# The filter's nodes, so that each pulse's move is read from the charge it
# leaves on the filter (pulse_moves)
FILTER_VECTORS = ["v(xip.cpp)", "v(xip.cpn)", "v(xip.xlpf.zp)", "v(xip.xlpf.zn)"]

WHOLE_VECTORS = ["v(xip.ref)", "v(xip.div)", "v(xip.ph0)", "v(xip.vp)", "v(xip.vn)", "i(vdd)", *FILTER_VECTORS,
                 *(f"v(xip.{node})" for node in BIAS_NODES)]


def whole_in_lock(ctx, tuning, point):
    """Ten reference cycles on transistors, started in lock with the reference leading by START_OFFSET.

    The held run and this deck start from the same operating point, so the
    reference is placed START_OFFSET ahead of the held run's divided edge.
    """
    period = 1 / FREF
    first = point.divided[point.divided > RESTART + 1e-9]
    if first.size == 0:
        raise BenchError("the held run gave no divided edge after the counter's restart")
    first_cycle = float(first[0])
    stop = first_cycle + HOLD_CYCLES * period + 0.3e-9
    release = first_cycle - 1e-9
    edge = first_cycle - START_OFFSET - point.reference_delay
    pump_point = bias_point(ctx, point.vd, ctx.vcm, "bias_lock")
    operating = top_operating(point.operating, pump_point, ctx.vcm, point.vd)
    _, cpu = ctx.run("whole", ctx.deck("clewlock whole deck, ten cycles in lock",
                                       top_deck(ctx, tuning.band, point.vd, stop, release, edge, operating),
                                       klu=True))
    times, columns = read_wave(ctx.folder / "whole.txt", WHOLE_VECTORS)
    bias_op = {node: pump_point[node] for node in BIAS_NODES}
    return times, columns, cpu, first_cycle, stop, bias_op


@dataclass
class Evidence:
    counts: list
    errors: np.ndarray
    moves: np.ndarray
    start_frequency: float
    start_bias: dict


def pulse_moves(times, columns, reference, network):
    """The move each detector pulse leaves on the control once the filter has settled.

    The charge on one side of the filter is C1 v(z) + C2 v(cp) + C3 v(vp).
    Only the pump changes it; the filter's own relaxation from earlier
    pulses moves charge between its capacitors but not their sum. The
    differential charge moved across a pulse, from 0.2 ns before the
    reference edge to 1.0 ns after it, over the held capacitance is the
    control's move that the pulse leaves behind.
    """
    def charge(side):
        return (network.c1 * columns[f"v(xip.xlpf.z{side})"] + network.c2 * columns[f"v(xip.cp{side})"]
                + network.c3 * columns[f"v(xip.v{side})"])

    held = (charge("p") - charge("n")) / network.held_capacitance
    return np.interp(reference + 1.0e-9, times, held) - np.interp(reference - 0.2e-9, times, held)


def lock_evidence(ctx, times, columns, first_cycle):
    level = ctx.vdd / 2
    reference = measure.crossings(times, columns["v(xip.ref)"], level)
    divided = measure.crossings(times, columns["v(xip.div)"], level)
    ring = measure.crossings(times, columns["v(xip.ph0)"], level)
    reference = reference[reference > first_cycle - 0.5 / FREF][:HOLD_CYCLES]
    divided = divided[divided > first_cycle - 0.5 / FREF][:HOLD_CYCLES + 1]
    if reference.size < 2 or divided.size < 2:
        raise BenchError(f"whole deck: {reference.size} reference and {divided.size} divided edges in lock")
    counts = [int(np.sum((ring > a) & (ring <= b))) for a, b in zip(divided[:-1], divided[1:])]
    errors = measure.phase_errors(reference, divided)
    moves = pulse_moves(times, columns, reference, Filter.from_netlist(ctx.netlist_text, ctx.params))
    settled = ring[(ring > reference[0] - 2e-9) & (ring < reference[0])]
    if settled.size < 5:
        raise BenchError(f"whole deck: {settled.size} ring cycles in the 2 ns before the first reference edge")
    start_frequency = measure.paired_frequency(settled)
    start_bias = {node: window_mean(times, columns[f"v(xip.{node})"], reference[0] - 1.5e-9, reference[0] - 0.5e-9)
                  for node in BIAS_NODES}
    return Evidence(counts, errors, moves, start_frequency, start_bias)


# =============================================================================
# Lock judgement
# =============================================================================

@dataclass
class Verdict:
    settled: bool
    count_right: bool
    cycles_judged: int
    wrong_signs: int
    sign_right: bool
    started: bool

    @property
    def locked(self):
        return self.settled and self.count_right and self.sign_right and self.started


def judge(final, settle, counts, errors, moves, started=True):
    """Lock from the settling run and the ten cycles on transistors.

    A ten-cycle run that did not start in lock (started false) proves nothing.

    The settling run must settle within TOLERANCE of a final error that
    lies inside the static phase error limit. Every one of the ten divided
    cycles must count DIVIDE ring cycles. A cycle whose error exceeds
    JUDGED_ERROR is judged: the charge of a lagging divided edge's pulse
    must raise the control and a leading one's lower it (pulse_moves).
    More than half of the ten cycles must be judged and none may be wrong.
    """
    if len(errors) != len(moves):
        raise BenchError("every judged cycle needs an error and a control move")
    settled = settle is not None and math.isfinite(final) and abs(final) <= STATIC_LIMIT
    count_right = len(counts) >= HOLD_CYCLES and all(count == DIVIDE for count in counts[:HOLD_CYCLES])
    judged = [(error, move) for error, move in zip(errors[:HOLD_CYCLES], moves[:HOLD_CYCLES])
              if abs(error) > JUDGED_ERROR]
    wrong = sum(1 for error, move in judged if np.sign(error) != np.sign(move))
    sign_right = len(errors) >= HOLD_CYCLES and 2 * len(judged) > HOLD_CYCLES and wrong == 0
    return Verdict(settled, count_right, len(judged), wrong, sign_right, started)


def start_in_lock(evidence):
    """Reasons why the ten-cycle run did not start in lock, none when it did."""
    reasons = []
    offset = evidence.start_frequency / TARGET - 1
    if abs(offset) > START_FREQUENCY_LIMIT:
        reasons.append(f"the ring runs {offset * 100:+.3f}% off {TARGET / 1e9:g} GHz at the first cycle")
    if abs(evidence.errors[0]) > START_PHASE_LIMIT:
        reasons.append(f"the first phase error is {evidence.errors[0] * 1e12:+.1f} ps")
    return reasons


# =============================================================================
# Main
# =============================================================================

FIRST_BAND = {"tt": 3, "ss": 1, "ff": 7}


def first_band(corner):
    """A starting guess for the band search, from the loop bench's own tuning runs."""
    if os.environ.get("CLEWLOCK_FIRST_BAND"):
        return int(os.environ["CLEWLOCK_FIRST_BAND"])
    return FIRST_BAND.get(corner, 2)


def settling_side(ctx, tuning, gain):
    """The model's step response, and the settling run, whose length the model's settling time sets."""
    model_run = model_response(ctx, tuning, gain, 600e-9)
    model_reference, model_errors, model_step_at, _ = model_run
    _, model_settle = settle_figures(model_reference, model_errors, model_step_at)
    _, step_at = settling_times(tuning)
    hold = (HOLD_CYCLES + 3) / FREF
    stop = step_at + (max(SETTLE_MARGIN * model_settle, 150e-9) + hold if model_settle is not None else 500e-9)
    return stop, model_run, model_settle, settling_run(ctx, tuning, stop)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def bench(ctx):
    # Common mode from the corner's bias
    guess = bias_point(ctx, 0.0, ctx.vdd / 2, "bias_vcm")
    ctx.vcm = guess["vcm"]
    ctx.report("vcm_v", ctx.vcm, 4)

    # Ring tuning and lock point
    tuning = choose_band(ctx, first_band(ctx.corner))
    ctx.report("band", tuning.band)
    ctx.report("kvco_ghz_per_v", tuning.kvco / 1e9)
    ctx.report("ramp_lock_vd_mv", tuning.lock_vd * 1e3)
    ctx.slices = slice_count(tuning.kvco)
    ctx.report("slices", ctx.slices)
    ctx.report("slice_icp_kvco_ratio", ctx.slices * SLICE_CURRENT * tuning.kvco / DESIGN_GAIN, 4)
    point = lock_point(ctx, tuning)
    tuning = replace(tuning, lock_vd=point.vd)
    ctx.report("lock_vd_mv", point.vd * 1e3)
    ctx.report("held_ghz", point.held_frequency / 1e9, 7)
    ctx.report("held_runs", point.runs)

    # Detector and pump gain
    gain, _ = pump_gain(ctx, point.vd)
    ctx.report("charge_lag_fc_per_ps", gain.lag * 1e3, 4)
    ctx.report("charge_lead_fc_per_ps", gain.lead * 1e3, 4)
    ctx.report("reset_time_ps", gain.reset_time * 1e12, 4)

    # Loop gain with the detector's sampling delay
    network = Filter.from_netlist(ctx.netlist_text, ctx.params)
    fc, margin = crossover(gain.icp, tuning.kvco, DIVIDE, network, FREF)
    ctx.report("fc_mhz", fc / 1e6, 4)
    ctx.report("phase_margin_deg", margin, 4)

    ctx.report("blocks_cpu_s", cpu_seconds(), 4)

    # The ten-cycle run on transistors and the settling run are independent,
    # so they run side by side.
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(whole_in_lock, ctx, tuning, point)
        settled = pool.submit(settling_side, ctx, tuning, gain)
        times, columns, whole_cpu, first_cycle, whole_stop, operating = whole.result()
        stop, model_run, model_settle, settling = settled.result()

    # Ten cycles on transistors, started in lock
    ctx.report("whole_cpu_s", whole_cpu, 4)
    evidence = lock_evidence(ctx, times, columns, first_cycle)
    ctx.report("start_frequency_offset_pct", (evidence.start_frequency / TARGET - 1) * 100, 3)
    ctx.report("start_phase_error_ps", evidence.errors[0] * 1e12, 4)
    report_bias(ctx, "whole", check_bias(evidence.start_bias, operating))
    reasons = start_in_lock(evidence)
    for reason in reasons:
        print(f"loop bench: the ten-cycle run did not start in lock, {reason}", file=sys.stderr, flush=True)
    ctx.report("start_in_lock", int(not reasons))
    ctx.report("power_mw", measure.power(times, -columns["i(vdd)"], ctx.vdd, first_cycle, times[-1]) * 1e3, 4)

    # Model's step response, which also set the settling run's length
    model_reference, model_errors, model_step_at, model_cpu = model_run
    ctx.report("model_settle_ns", model_settle * 1e9 if model_settle is not None else -1, 4)
    ctx.report("model_cpu_s", model_cpu, 4)

    # A whole-deck settling run would be the direct test, if it fit the limit.
    projected = whole_cpu / (whole_stop * 1e9) * stop * 1e9 / 60
    ctx.report("whole_settling_cpu_min", projected, 4)
    if projected <= LIMIT_MINUTES:
        raise BenchError("the whole deck would settle within the limit; the direct settling run is not written yet")

    # Settling run, behavioural oscillator and divider
    reference, errors, (control_times, control), bias_rows, settling_cpu = settling
    _, step_at = settling_times(tuning)
    ctx.report("settling_cpu_s", settling_cpu, 4)
    report_bias(ctx, "settling", bias_rows)
    final, settle = settle_figures(reference, errors, step_at)
    if ctx.plots:
        from clewlock import plots
        plots.lock_transient(reference, errors, control_times, control, step_at,
                             Path(ctx.plots) / "lock_transient.png",
                             f"100 ps reference step at {ctx.corner}, loop bench settling run\n"
                             "detector, pump, filter and V-to-I schematic, oscillator and divider behavioural")
    ctx.report("final_phase_error_ps", final * 1e12, 4)
    ctx.report("settle_ns", settle * 1e9 if settle is not None else -1, 4)

    # Model against transistors
    transistor = measure.step_response(reference, errors, step_at)
    behavioural = measure.step_response(model_reference, model_errors, model_step_at)
    ctx.report("agreement_pct", measure.agreement(behavioural, transistor, PHASE_STEP), 4)

    # Lock
    verdict = judge(final, settle, evidence.counts, evidence.errors, evidence.moves, not reasons)
    ctx.report("ring_cycles_per_division", min(evidence.counts))
    ctx.report("divided_cycles_counted", len(evidence.counts))
    ctx.report("cycles_judged", verdict.cycles_judged)
    ctx.report("wrong_signs", verdict.wrong_signs)
    ctx.report("correction_sign_right", int(verdict.sign_right))
    ctx.report("locked", int(verdict.locked))
    ctx.report("cpu_s", cpu_seconds(), 5)


def tuning_sweep(ctx, folder, jobs):
    """Every band across the control window, for the datasheet's tuning curves."""
    from clewlock import plots
    ctx.vcm = bias_point(ctx, 0.0, ctx.vdd / 2, "bias_vcm")["vcm"]
    ring_standby(ctx)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(range(16), pool.map(lambda band: tuning_run(ctx, band)[:2], range(16))))
    for band, (vd, freq) in results.items():
        print(f"band_{band}_mid_ghz = {np.interp(0.0, vd, freq) / 1e9:.4f}")
    plots.tuning_curves(results, TARGET, Path(folder) / f"ring_tuning_{ctx.corner}.png",
                        f"Ring and V-to-I tuning at {ctx.corner}, every band (schematic, loop bench tuning runs)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plots", default="", help="folder for the lock-transient plot")
    parser.add_argument("--tuning", default="", help="sweep every band and plot into this folder, then stop")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once for the sweep")
    args = parser.parse_args(argv)
    try:
        ctx = context(args.corner, "tuning" if args.tuning else "loop")
        ctx.plots = args.plots
        if args.tuning:
            tuning_sweep(ctx, args.tuning, args.jobs)
            return 0
        bench(ctx)
    except (BenchError, sim.SimulationError, measure.MeasureError, model.ModelError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
