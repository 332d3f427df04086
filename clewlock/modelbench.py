# =============================================================================
# modelbench.py  block fits and relock after standby on the model
# =============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clewlock import measure, model, ringbench, sim
from clewlock.loopgain import Filter, crossover
from clewlock.loopbench import BenchError, context, pump_drive, pump_gain, solve_vd, wave_commands

ROOT = sim.ROOT
PARENTS = ["spice/cp.spice", "spice/ring.spice", "spice/counter.spice"]
COSIM = ROOT / "build" / "cosim" / "clewlock_ctrl.so"

# Loop plan
FREF = 250e6
PERIOD = 1 / FREF
MODULUS = 8
DIVIDE = 2 * MODULUS
TARGET = FREF * DIVIDE

# Relock runs
# One run per M: start-up and lock, 10 us of standby, then an exit at each of
# PHASES phases of the reference, each after RELOCK_WINDOW of relock and
# REPEAT_STANDBY of standby again.
RESET_RELEASE  = 20e-9
FIRST_EDGE     = 2e-9
STANDBY_ENTRY  = 7e-6
STANDBY        = 10e-6
REPEAT_STANDBY = 300e-9
RELOCK_WINDOW  = 600e-9
RELOCK_MODULI  = (8, 5)
PHASES         = 8
M_WRITE        = 100e-9
QUALIFY        = 16
WINDOW_EDGE    = 0.2
MAX_STEP       = 200e-12

# Tuning run
# The control is held at zero until RAMP_FROM, for the ring's restart, and
# then ramps over +-RAMP_SPAN in RAMP_TIME. At least RAMP_CYCLES ring cycles
# must fall on the ramp for the quadratic fit.
RAMP_FROM   = 2e-9
RAMP_SPAN   = 0.12
RAMP_TIME   = 4.4e-9
RAMP_CYCLES = 12

# First band tried at each process corner, from the ring bench's bands for
# 4.0 GHz
FIRST_BAND = {"tt": 3, "ss": 1, "ff": 7}

# Delay from the ring's release to its first edge. The ring's hold is not
# measured yet, so this is the planned value.
RESTART_DELAY = 30e-12

# Phase offset of the detector run's second and third cycles
DETECTOR_OFFSET = 300e-12

# Hold leakage seeds, 15 mV sigma on every transistor
SEEDS = range(1, 7)
SIGMA = "15m"

# The detector takes the divided edge from the counter, 6 ps before div_out
# crosses mid-rail (a 10 ps output bridge and the reference input's 1 ps).
PIN_LAG = 6e-12


# =============================================================================
# Decks
# =============================================================================

class Bench:
    def __init__(self, ctx):
        self.ctx = ctx
        self.cpu = 0.0
        self.figures = {}

    def deck(self, title, body, mismatch="0", seed=None, header=None):
        """Header, cells, parents and the kit cells that the cells lack, then the body."""
        ctx = self.ctx
        parents_text = "\n".join((ROOT / path).read_text() for path in PARENTS)
        used = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", parents_text + body)))
        netlist_text = Path(ctx.netlist).read_text()
        lacking = [name for name in used
                   if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", netlist_text)]
        kit_file = ctx.folder / "kit.spice"
        kit_file.write_text(sim.kit_cells(lacking) if lacking else "* no kit cells needed\n")
        lines = [title, header or ctx.header, ".param cwire=0.15f", f".param mismatch={mismatch}",
                 ".option method=trap"]
        if seed is not None:
            lines.append(f".option seed={seed}")
        lines += [f'.include "{ctx.netlist}"', f'.include "{kit_file}"']
        lines += [f'.include "{ROOT / path}"' for path in PARENTS]
        return "\n".join([*lines, body, ".end", ""])

    def run(self, name, deck):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = sim.run(deck, self.ctx.folder, name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        return log

    def report(self, name, value, digits=6):
        self.figures[name] = value
        print(f"{name} = {value:.{digits}g}", flush=True)


def subckt_ports(name):
    """Port names of a parent subcircuit, as its file defines them."""
    for path in PARENTS:
        text = (ROOT / path).read_text().replace("\n+", " ")
        found = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)", text)
        if found:
            return [word for word in found.group(1).split() if "=" not in word and word != "params:"]
    raise BenchError(f"no subcircuit {name} in {', '.join(PARENTS)}")


def pump_instance(nodes):
    """The pump by port name, so that a pump with or without preset fits."""
    ports = subckt_ports("cp")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"the bench has no net for cp port {', '.join(missing)}")
    return "xcp " + " ".join(nodes[port] for port in ports) + " cp"


def pump_nodes(hold, **extra):
    nodes = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "hold": hold, "preset": "vss",
             "outp": "cpp", "outn": "cpn", "ibias_cp": "ibias_cp", "ibias_amp": "ibias_amp",
             "vcm": "vcm", "vdd": "vdd", "vss": "vss"}
    nodes.update({f"en{index}": "vdd" for index in range(8)})
    nodes.update(extra)
    return nodes


def op_values(log, names):
    found = sim.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the operating point gave no {', '.join(missing)}")
    return [found[name] for name in names]


# =============================================================================
# Block measurements
# =============================================================================

@dataclass
class Ring:
    band: int
    coefficients: np.ndarray  # f = c0 + c1 vd + c2 vd^2
    lock_vd: float
    restart_tau: float


def ring_run(bench, band, standby, low=-RAMP_SPAN, high=RAMP_SPAN):
    """Ring and V-to-I with the real bias and tap loads, from the held standby point.

    The run starts from uic at the ring bench's standby point with run high,
    which gives the ring's own restart, holds the control at zero until
    RAMP_FROM and then ramps it across the window.
    """
    ctx = bench.ctx
    stop = RAMP_FROM + 0.1e-9 + RAMP_TIME
    pairs = [(0.0, 0.0), (RAMP_FROM, 0.0), (RAMP_FROM + 0.1e-9, low), (stop, high)]
    wave = ctx.folder / f"ring_{band}.txt"
    # The ff decks stop with timestep too small at the bias enable at the
    # ring bench's 2.5 ps step, so ff runs at its fine step from the start,
    # as the ring bench's sweeps do. An ngspice error voids a signoff run, so
    # a run that stops is not run again here.
    step = ringbench.FAST_STEP if ringbench.process(ctx) == "ff" else ringbench.STEP
    body = "\n".join([ringbench.oscillator(ringbench.static_bits(band), ringbench.differential(pairs, ctx.vcm),
                                           False, ctx.vdd),
                      f".tran {step:.3e} {stop:.4e} uic",
                      wave_commands(wave, ["v(ph0)", "v(vp)", "v(vn)"])])
    bench.run(f"ring_{band}", ringbench.deck(ctx, f"clewlock ring restart and tuning, band {band}", body,
                                             nodesets=standby.presets()))
    times, columns = measure.read_wrdata(wave, ["v(ph0)", "v(vp)", "v(vn)"])
    edges = measure.crossings(times, columns["v(ph0)"], ctx.vdd / 2)
    if edges.size < RAMP_CYCLES + 8:
        raise BenchError(f"band {band}: the ring gave {edges.size} cycles at {ctx.corner}")
    middle = (edges[1:] + edges[:-1]) / 2
    frequency = 1 / np.diff(edges)
    control = np.interp(middle, times, columns["v(vp)"] - columns["v(vn)"])
    return middle, frequency, control, (0.0, RAMP_FROM)


def bias_restart(bench, stop=300e-9):
    """63% time of the V-to-I's current after the bias and V-to-I are enabled together."""
    ctx = bench.ctx
    start = 1e-9
    wave = ctx.folder / "bias_restart.txt"
    body = f"""
vdd vdd 0 {{vdd}}
vddv vddv 0 {{vdd}}
vss vss 0 0
ven en 0 pwl(0 0 {start:.4e} 0 {start + 20e-12:.4e} {{vdd}})
vp vp 0 {{vdd/2}}
vn vn 0 {{vdd/2}}
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
* The stopped ring is left off the V-to-I's outputs. With it the run stopped
* at 148 ns with timestep too small at xbias.enb, and up to there the
* current followed the unloaded run within 1%.
xv2i vp vn en ibias_v2i starve_p starve_n vddv vss v2i
.tran 1p {stop:.4e} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} i(vddv)
.endc
"""
    bench.run("bias_restart", bench.deck("clewlock bias and V-to-I restart", body))
    times, columns = measure.read_wrdata(wave, ["i(vddv)"])
    current = -columns["i(vddv)"]
    final = float(np.mean(current[times > stop - 20e-9]))
    if final <= 0:
        raise BenchError("the V-to-I draws no current after its restart")
    # The current must have settled, or the time constant is not known.
    late = current[(times > stop - 60e-9) & (times < stop - 40e-9)]
    if abs(float(np.mean(late)) - final) > 0.02 * final:
        raise BenchError(f"the V-to-I current has not settled {stop * 1e9:.0f} ns after its restart")
    level = (1 - np.exp(-1)) * final
    reached = measure.crossings(times, current, level)
    reached = reached[reached > start]
    if reached.size == 0:
        raise BenchError("the V-to-I current never reached 63% after its restart")
    return float(reached[0] - start)


def restart_time(middle, frequency, start, settled_from, settled_to):
    """Time constant of the frequency ramp after start, from its 63% point."""
    settled = frequency[(middle > settled_from) & (middle < settled_to)]
    if settled.size < 3:
        raise BenchError(f"only {settled.size} ring cycles to take the settled frequency from")
    final = float(np.median(settled))
    early = (middle > start) & (middle < settled_to)
    reached = np.nonzero(frequency[early] >= (1 - np.exp(-1)) * final)[0]
    if reached.size == 0:
        raise BenchError("the ring never reached 63% of its frequency after restart")
    index = reached[0]
    if index == 0:
        return max(middle[early][0] - start, 1e-12)
    times, values = middle[early], frequency[early]
    level = (1 - np.exp(-1)) * final
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + share * (times[index] - times[index - 1]) - start)


def ring_fit(bench, first_band):
    """The band that reaches 4.0 GHz nearest mid-window, its curve and its restart."""
    ctx = bench.ctx
    ctx.vcm = ctx.vdd / 2
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    standby = ringbench.standby_point(ctx)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if "vcm" not in standby.voltages:
        raise BenchError("the standby point holds no vcm")
    ctx.vcm = standby.voltages["vcm"]
    tried, band, best = set(), first_band, None
    for _ in range(4):
        tried.add(band)
        middle, frequency, vd, (start, ramp_from) = ring_run(bench, band, standby)
        ramp = middle > ramp_from + 0.3e-9
        if ramp.sum() < RAMP_CYCLES:
            raise BenchError(f"band {band}: only {ramp.sum()} cycles on the tuning ramp")
        coefficients = np.polynomial.polynomial.polyfit(vd[ramp], frequency[ramp], 2)
        if frequency[ramp].min() <= TARGET <= frequency[ramp].max():
            lock = solve_vd(coefficients, TARGET)
            tau = restart_time(middle, frequency, start, ramp_from - 1e-9, ramp_from)
            candidate = Ring(band, coefficients, lock, tau)
            if best is None or abs(lock) < abs(best.lock_vd):
                best = candidate
            if abs(lock) < 0.08:
                break
        band += 1 if coefficients[0] > TARGET else -1
        if band in tried or not 0 <= band <= 15:
            break
    if best is None:
        raise BenchError(f"no band tried ({', '.join(map(str, sorted(tried)))}) reaches "
                         f"{TARGET / 1e9:g} GHz at {bench.ctx.corner}")
    return best


def pump_currents(bench, vd):
    """Up and down current of all eight slices into outputs held at the control point."""
    found = {}
    vcm = bench.ctx.vdd / 2
    for case, (up, dn) in {"none": (0, 0), "up": (1, 0), "dn": (0, 1)}.items():
        body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
.option rshunt=1e10
vup upin 0 {{{up}*vdd}}
vdn dnin 0 {{{dn}*vdd}}
{pump_drive("upin", "dnin")}
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
{pump_instance(pump_nodes("vss"))}
* The outputs are held at the control point to read the pump's current.
vheldp cpp 0 {vcm + vd / 2}
vheldn cpn 0 {vcm - vd / 2}
.control
op
let held_p = i(vheldp)
let held_n = i(vheldn)
print held_p held_n
.endc
"""
        log = bench.run(f"pump_{case}", bench.deck(f"clewlock pump current, {case}", body))
        found[case] = op_values(log, ["held_p", "held_n"])
    # Current out of the pump into an output flows into its holding source.
    up = found["up"][0] - found["none"][0]
    dn = -(found["dn"][0] - found["none"][0])
    if not (up > 0 and dn > 0):
        raise BenchError(f"pump currents of the wrong sign (up {up:.3g} A, down {dn:.3g} A)")
    return up, dn


def hold_leakage(bench, vd):
    """Differential leakage into the held filter, worst over the mismatch seeds."""
    vcm = bench.ctx.vdd / 2
    worst = 0.0
    for seed in SEEDS:
        body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
.option rshunt=1e10
vidle idle 0 0
{pump_drive("idle", "idle")}
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
{pump_instance(pump_nodes("vdd"))}
vheldp cpp 0 {vcm + vd / 2}
vheldn cpn 0 {vcm - vd / 2}
.control
op
let held_p = i(vheldp)
let held_n = i(vheldn)
print held_p held_n
.endc
"""
        log = bench.run(f"hold_{seed}", bench.deck(f"clewlock held pump leakage, seed {seed}", body,
                                                   mismatch=SIGMA, seed=seed))
        into_p, into_n = op_values(log, ["held_p", "held_n"])
        # A holding source's current is what the pump pushes into that node.
        leak = (into_p - into_n) / 2
        worst = measure.worst([worst, leak])
    return worst


def detector(bench):
    """Reset on-time of the transistor detector and lockdet's window, from one run.

    The first reference cycle is aligned and gives the on-time. In the second
    the divided edge comes DETECTOR_OFFSET late and in the third as much early.
    lockdet flags UP once its delayed copy rises before DN has switched off
    the gate, so the phase error that it passes is the delay of the UP line
    less the delay of DN into that gate, and the same for DN. The narrower
    side is taken.
    """
    late, early = 2e-9 + DETECTOR_OFFSET, 3e-9 - DETECTOR_OFFSET
    divided = " ".join(f"{edge - 12.5e-12:.4e} 0 {edge + 12.5e-12:.4e} {{vdd}} "
                       f"{edge + 0.2e-9 - 12.5e-12:.4e} {{vdd}} {edge + 0.2e-9 + 12.5e-12:.4e} 0"
                       for edge in (1e-9, late, early))
    analysis = ".tran 1p 3.5n 0 1p"
    if ringbench.process(bench.ctx) == "ff":
        # The kit's inverters fail the operating point at ff, so the run
        # starts from uic with every node at its typical point.
        analysis = typical_presets(bench, "detector", detector_body(divided, "")) + "\n.tran 1p 3.5n 0 1p uic"
    body = detector_body(divided, analysis)
    log = bench.run("detector", bench.deck("clewlock detector on-time and lockdet window", body))
    return detector_figures(sim.values(log))


def detector_body(divided, analysis):
    return f"""
.option rshunt=1e10
vhi hi 0 {{vdd}}
vdd vdd 0 {{vdd}}
vref refraw 0 pulse(0 {{vdd}} 1n 25p 25p 0.5n 1n)
vdiv divraw 0 pwl(0 0 {divided})
xref1 0 hi refraw refb INVx1_ASAP7_75t_L
xref2 0 hi refb ref INVx2_ASAP7_75t_L
xdiv1 0 hi divraw divb INVx1_ASAP7_75t_L
xdiv2 0 hi divb div INVx2_ASAP7_75t_L
vclr clear 0 pwl(0 {{vdd}} 500p {{vdd}} 525p 0)
xdut ref div clear up upb dn dnb vdd 0 pfd
xlock up dn ref clear slip vdd 0 lockdet
* The pump's drivers as loads
xlup 0 hi up upload INVx2_ASAP7_75t_L
xlupb 0 hi upb upbload INVx2_ASAP7_75t_L
xldn 0 hi dn dnload INVx2_ASAP7_75t_L
xldnb 0 hi dnb dnbload INVx2_ASAP7_75t_L
{analysis}
.meas tran up_width trig v(up) val={{vdd/2}} rise=1 targ v(up) val={{vdd/2}} fall=1
.meas tran dn_width trig v(dn) val={{vdd/2}} rise=1 targ v(dn) val={{vdd/2}} fall=1
.meas tran up_line trig v(up) val={{vdd/2}} rise=1 td=1.8n targ v(xlock.upd) val={{vdd/2}} rise=1 td=1.8n
.meas tran dn_gate trig v(dn) val={{vdd/2}} rise=1 td=2.2n targ v(xlock.wd1) val={{vdd/2}} fall=1 td=2.2n
.meas tran dn_line trig v(dn) val={{vdd/2}} rise=1 td=2.6n targ v(xlock.dnd) val={{vdd/2}} rise=1 td=2.6n
.meas tran up_gate trig v(up) val={{vdd/2}} rise=1 td=2.9n targ v(xlock.wu1) val={{vdd/2}} fall=1 td=2.9n
"""


def typical_presets(bench, name, body):
    """.ic lines for every node of body, from its typical operating point scaled to the corner's supply."""
    ctx = bench.ctx
    listing = ctx.folder / f"{name}_typical.txt"
    listing.unlink(missing_ok=True)
    pdk = os.environ.get("PDK_ROOT", "")
    typical = "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", ".temp 25", ".param vdd=0.7",
                         ".param res_scale=1", ".param cap_scale=1"])
    control = "\n".join([".control", "op", f"print all > {listing}", ".endc"])
    bench.run(f"{name}_typical", bench.deck(f"clewlock {name}, typical operating point", body + control,
                                            header=typical))
    presets = []
    for line in listing.read_text().splitlines():
        found = re.match(r"\s*([\w.\[\]#]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found and not found.group(1).endswith("#branch"):
            presets.append(f".ic v({found.group(1)})={float(found.group(2)) * ctx.vdd / 0.7:.6g}")
    if len(presets) < 20:
        raise BenchError(f"the typical operating point {listing} holds {len(presets)} node voltages")
    return "\n".join(presets)


DETECTOR_MEASURES = ("up_width", "dn_width", "up_line", "dn_gate", "dn_line", "up_gate")


def detector_figures(found):
    """On-time and window from the detector run's measures."""
    missing = [name for name in DETECTOR_MEASURES if name not in found]
    if missing:
        raise BenchError(f"the detector run gave no {', '.join(missing)}")
    up, dn, up_line, dn_gate, dn_line, up_gate = (found[name] for name in DETECTOR_MEASURES)
    ton = (up + dn) / 2
    if not 0 < ton < DETECTOR_OFFSET:
        raise BenchError(f"the detector's on-time of {ton * 1e12:.1f} ps is not a reset pulse")
    window = min(up_line - dn_gate, dn_line - up_gate)
    if not 0 < window < DETECTOR_OFFSET:
        raise BenchError(f"lockdet's window of {window * 1e12:.1f} ps is outside 0 to "
                         f"{DETECTOR_OFFSET * 1e12:.0f} ps")
    return ton, window


# =============================================================================
# Logic
# =============================================================================

def cosim_library(bench):
    """clewlock_ctrl compiled by Verilator for d_cosim, rebuilt by make when the RTL is newer."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if done.returncode != 0 or not COSIM.exists():
        raise BenchError(f"make cosim built no library: {(done.stdout + done.stderr).strip()[-400:]}")
    return COSIM


# Control vector bits, most significant first as d_cosim takes them
# cal_fail is not on the output vector. It is read as STATUS[2].
COSIM_IN = ([f"reg_wdata{bit}" for bit in range(7, -1, -1)] + [f"reg_addr{bit}" for bit in range(3, -1, -1)]
            + ["reg_we", "window_edge", "dn", "slip", "standby", "rst_n", "div_clk", "ref_clk"])
COSIM_OUT = ([f"reg_rdata{bit}" for bit in range(7, -1, -1)]
             + ["ref_lost", "locked", "v2i_en", "bias_en"]
             + [f"slice_en{bit}" for bit in range(7, -1, -1)]
             + ["restart", "pfd_clear", "preset", "hold", "run"]
             + [f"m_code{bit}" for bit in range(2, -1, -1)] + [f"band{bit}" for bit in range(3, -1, -1)])


# =============================================================================
# Relock after standby
# =============================================================================

RECORD = ["ref_clk", "div_out", "standby", "locked", "hold", "run", "preset", "xtop.vp", "xtop.vn"]

def reference_pwl(stop, first=FIRST_EDGE, edge=20e-12):
    """A 250 MHz reference whose ramps have a corner at mid-rail."""
    points, time = ["0 0"], first
    while time + PERIOD < stop:
        for at, low, high in ((time, "0", "{vdd}"), (time + PERIOD / 2, "{vdd}", "0")):
            points += [f"{at - edge / 2:.9e} {low}", f"{at:.9e} {{vdd/2}}", f"{at + edge / 2:.9e} {high}"]
        time += PERIOD
    return "\n".join("+ " + " ".join(points[index:index + 6]) for index in range(0, len(points), 6))


def standby_schedule(phases=PHASES, entry=STANDBY_ENTRY, first=STANDBY, repeat=REPEAT_STANDBY,
                     window=RELOCK_WINDOW, origin=FIRST_EDGE):
    """Entry and exit of every standby, the k-th exit (k + 1/2) / phases of a period past a reference edge."""
    if phases < 1 or not (first > 0 and repeat > 0 and window > 0):
        raise BenchError("the standby schedule needs at least one phase and positive times")
    spans, start, length = [], entry, first
    for phase in range(phases):
        edge = origin + math.ceil((start + length - origin) / PERIOD) * PERIOD
        leave = edge + (phase + 0.5) / phases * PERIOD
        spans.append((start, leave))
        start, length = leave + window, repeat
    return spans


def exit_phases(exits, origin=FIRST_EDGE):
    """Phase of each exit after the reference edge before it, in degrees."""
    return [((leave - origin) % PERIOD) / PERIOD * 360 for leave in exits]


def level_pwl(name, spans, edge=20e-12):
    points = ["0 0"]
    for start, stop in spans:
        points += [f"{start:.9e} 0", f"{start + edge:.9e} {{vdd}}", f"{stop:.9e} {{vdd}}", f"{stop + edge:.9e} 0"]
    lines = ["+ " + " ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return f"v{name} {name} 0 pwl(\n" + "\n".join(lines) + ")"


def relock_deck(bench, top, library, modulus, spans, stop):
    wave = bench.ctx.folder / f"relock_m{modulus}.txt"
    ports = {port: port for port in model.PORTS}
    ports.update({"m0": "m_code0", "m1": "m_code1", "m2": "m_code2",
                  **{f"en{bit}": f"slice_en{bit}" for bit in range(8)},
                  **{f"gate_en{bit}": "locked" for bit in range(4)},
                  "dn_out": "dn"})
    ports.pop("vdd"), ports.pop("vss")

    # Register write of M, held over one reference edge during the preset
    written, writes = [], []
    if modulus != MODULUS:
        edge = FIRST_EDGE + math.ceil((M_WRITE - FIRST_EDGE) / PERIOD) * PERIOD
        span = [(edge - PERIOD / 2, edge + PERIOD / 2)]
        word = (modulus << 4) | 1
        written = ["reg_we"] + [f"reg_wdata{bit}" for bit in range(8) if word >> bit & 1]
        writes = [level_pwl(name, span) for name in written]

    analog_in = ["ref_clk", "div_out", "rst_n", "standby", "slip", "dn", "window_edge", *written]
    digital = {name: f"{name}_d" for name in analog_in}
    inputs = [digital["div_out"] if name == "div_clk" else digital.get(name, "zero") for name in COSIM_IN]
    outputs = [f"{name}_q" for name in COSIM_OUT]
    driven = [name for name in COSIM_OUT if not name.startswith("reg_rdata")]
    body = f"""
.include "{bench.ctx.netlist}"
.include "{model.TOP}"
vvdd vdd 0 {{vdd}}
vvss vss 0 0

* Reference, reset, standby and M
vref ref_clk 0 pwl(
{reference_pwl(stop)})
vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.9e} 0 {RESET_RELEASE + 20e-12:.9e} {{vdd}})
{level_pwl("standby", spans)}
{chr(10).join(writes)}

* Window edge of the control, +-{WINDOW_EDGE:g} V differential
bedge window_edge 0 V = '{{vdd}} * (abs(v(xtop.vp) - v(xtop.vn)) > {WINDOW_EDGE})'

* Logic
.model cl_in  adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
.model cl_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} input_load=1e-15 t_rise=10p t_fall=10p)
.model cl_low d_pulldown(load=1e-15)
* The logic's outputs follow its clock edges by 1 ps. The d_cosim default
* of 1 ns put every restart and hold release a quarter period late.
.model cl_ctrl d_cosim simulation="{library}" delay=1p
Alow zero cl_low
Ain [{" ".join(analog_in)}] [{" ".join(digital[name] for name in analog_in)}] cl_in
Actrl [{" ".join(inputs)}]
+ [{" ".join(outputs)}] cl_ctrl
Aout [{" ".join(f"{name}_q" for name in driven)}]
+ [{" ".join(driven)}] cl_out

* Model top
{model.top_instance(top, ports)}

.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6e} 0 {MAX_STEP:.3e}
wrdata {wave} {" ".join(f"v({name})" for name in RECORD)}
.endc
"""
    return body, wave


def relock_run(bench, top, library, modulus, spans):
    stop = spans[-1][1] + RELOCK_WINDOW
    body, wave = relock_deck(bench, top, library, modulus, spans, stop)
    # Gear, not trap. Where a bridge's ramp started a few fs from a corner of
    # the reference, trap runs fell to the 2e-21 s step floor and stayed
    # there, with the 100 pF filter nodes' companion currents alternating in
    # their last bit. The model holds only RC nodes and the phase integrator,
    # which gear does not damp.
    header = bench.ctx.header
    deck = "\n".join([f"clewlock model, relock after standby at M = {modulus}", header, ".param cwire=0.15f",
                      ".param mismatch=0", ".option method=gear", body, ".end", ""])
    bench.run(f"relock_m{modulus}", deck)
    return read_record(wave)


def read_record(path):
    """The relock record, with the repeated time points of event steps dropped."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    head = [word.lower() for word in lines[0].split()] if lines else []
    if head != ["time", *(f"v({name})" for name in RECORD)]:
        raise measure.MeasureError(f"{path}: columns {' '.join(head)} are not the relock record's")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: a line that is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != len(head):
        raise measure.MeasureError(f"{path}: too few rows or rows of another width")
    keep = np.append(np.diff(rows[:, 0]) > 0, True)
    rows = rows[keep]
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: time runs backwards")
    return rows[:, 0], {name: rows[:, index + 1] for index, name in enumerate(RECORD)}


def relock_times(time, standby, locked, reference, divided, window, vdd, qualify=QUALIFY, lag=PIN_LAG):
    """Time from every standby exit to a lock, and the false lock flags.

    A lock is the locked flag high with the phase error inside window for the
    qualify reference cycles before it. A flag that rises with the error
    outside the window is a false flag: it is counted, and the lock is then
    the first reference edge, while the flag stays high, at which the error
    has stayed inside the window for those cycles. Returns the exit times,
    the relock times (nan after an exit with no lock before the next entry or
    the record's end) and the number of false flags.
    """
    time = np.asarray(time, float)
    for name, values in (("standby", standby), ("locked", locked)):
        values = np.asarray(values, float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} is not a finite waveform on the time axis")
    if window <= 0:
        raise measure.MeasureError("the lock window must be positive")
    level = vdd / 2
    entries = measure.crossings(time, standby, level, "rise")
    exits = measure.crossings(time, standby, level, "fall")
    if exits.size == 0:
        raise measure.MeasureError("standby never ends")
    rises = measure.crossings(time, locked, level, "rise")
    falls = measure.crossings(time, locked, level, "fall")
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)

    def inside(at):
        judged = reference[(reference <= at) & (reference > at - (qualify + 0.5) * PERIOD)]
        if judged.size < qualify:
            raise measure.MeasureError(f"only {judged.size} reference edges before the lock at {at:.6g} s")
        nearby = divided[(divided > judged[0] - PERIOD) & (divided < judged[-1] + PERIOD)]
        errors = measure.phase_errors(judged, nearby) - lag
        return bool(np.max(np.abs(errors)) <= window)

    found, false_flags = [], 0
    for exit_time in exits:
        if not np.any(entries < exit_time):
            raise measure.MeasureError(f"standby exit at {exit_time:.6g} s has no entry before it")
        later = entries[entries > exit_time]
        until = later[0] if later.size else time[-1]
        lock = math.nan
        for rise in rises[(rises > exit_time) & (rises < until)]:
            if inside(rise):
                lock = rise
                break
            false_flags += 1
            fall = falls[falls > rise]
            high_until = min(fall[0] if fall.size else until, until)
            edges = reference[(reference > rise) & (reference < high_until)]
            lock = next((edge for edge in edges if inside(edge)), math.nan)
            if not math.isnan(lock):
                break
        found.append(lock - exit_time)
    return exits, np.array(found), false_flags


# =============================================================================
# Bench
# =============================================================================

def bench_run(bench):
    ctx = bench.ctx

    # Block measurements
    ring = ring_fit(bench, FIRST_BAND.get(ringbench.process(ctx), 4))
    bench.report("band", ring.band)
    bench.report("lock_vd_mv", ring.lock_vd * 1e3)
    bench.report("kvco_ghz_per_v", (ring.coefficients[1] + 2 * ring.coefficients[2] * ring.lock_vd) / 1e9)
    bench.report("ring_restart_ns", ring.restart_tau * 1e9)
    bias_tau = bias_restart(bench)
    bench.report("bias_restart_ns", bias_tau * 1e9)
    # Two first-order stages are taken as one with the sum of their times.
    restart_tau = ring.restart_tau + bias_tau
    bench.report("restart_tau_ns", restart_tau * 1e9)
    icp_up, icp_dn = pump_currents(bench, ring.lock_vd)
    bench.report("icp_up_ua", icp_up * 1e6)
    bench.report("icp_dn_ua", icp_dn * 1e6)
    bench.report("icp_mismatch_pct", 100 * (icp_up - icp_dn) / ((icp_up + icp_dn) / 2))
    # The model's pump carries the charge per ps of phase error that the
    # detector and pump give at the lock point with all eight slices on, lag
    # and lead, not the static currents above, which leave out the detector's
    # edges and the switches' charge.
    gain, gain_cpu = pump_gain(ctx, ring.lock_vd)
    bench.cpu += gain_cpu
    bench.report("charge_lag_fc_per_ps", gain.lag * 1e3, 4)
    bench.report("charge_lead_fc_per_ps", gain.lead * 1e3, 4)
    ton, window = detector(bench)
    bench.report("reset_time_ps", ton * 1e12)
    bench.report("window_ps", window * 1e12)
    leak = hold_leakage(bench, ring.lock_vd)
    bench.report("hold_leak_na", leak * 1e9)
    # Loop gain from the measured gains and the lpf netlist's values at the
    # corner, with the detector's sampling delay: the gain that the relock run
    # below closes.
    network = Filter.from_netlist(ctx.netlist_text, ctx.params)
    kvco = ring.coefficients[1] + 2 * ring.coefficients[2] * ring.lock_vd
    fc, margin = crossover(gain.icp, kvco, DIVIDE, network, FREF)
    bench.report("fc_mhz", fc / 1e6)
    bench.report("phase_margin_deg", margin)
    bench.report("hold_drift_mv", 2 * leak * STANDBY / network.held_capacitance * 1e3)
    bench.report("blocks_cpu_s", bench.cpu)

    # Fit
    # Only the chosen band is measured. The others keep their default curves
    # scaled by the measured band's offset, so that the search still finds it.
    defaults = default_curves()
    scale = ring.coefficients[0] / defaults[ring.band][0]
    curves = {band: (f0 * scale, kvco * scale, k2 * scale) for band, (f0, kvco, k2) in defaults.items()}
    curves[ring.band] = tuple(float(value) for value in ring.coefficients)
    bench.report("ring_hold_delay_ps", RESTART_DELAY * 1e12)
    top = model.Top(curves=curves, restart_tau=restart_tau, restart_delay=RESTART_DELAY, outdiv=DIVIDE,
                    icp_up=gain.lag, icp_dn=gain.lead, ileak=leak, vcm=ctx.vdd / 2, ton=ton, window=window)

    # Relock with the logic in d_cosim
    library = cosim_library(bench)
    spans = standby_schedule()
    phases = exit_phases([leave for _, leave in spans])
    worst, worst_at, started = -math.inf, None, bench.cpu
    simulated, false_total, unlocked = 0.0, 0, []
    for modulus in RELOCK_MODULI:
        time, columns = relock_run(bench, top, library, modulus, spans)
        simulated += time[-1] - time[0]
        relocks, false_flags = relock_figures(bench, time, columns, modulus, spans, window)
        false_total += false_flags
        for phase, relock in zip(phases, relocks):
            figure = RELOCK_WINDOW if math.isnan(relock) else relock
            if math.isnan(relock):
                unlocked.append(f"M = {modulus} at {phase:.0f} deg")
            if figure > worst:
                worst, worst_at = figure, (modulus, phase)
    bench.report("relock_run_ns_per_cpu_s", simulated * 1e9 / (bench.cpu - started))
    bench.report("false_lock_flags", false_total)
    if unlocked:
        # No lock within the window after some exit. The window is printed
        # as a lower bound, so the row fails on a figure rather than going
        # unjudged.
        print(f"model bench: no lock within {RELOCK_WINDOW * 1e9:.0f} ns of standby exit at "
              f"{', '.join(unlocked)}", file=sys.stderr)
    bench.report("relocked", int(not unlocked))
    bench.report("relock_ns", worst * 1e9)
    bench.report("relock_worst_m", worst_at[0])
    bench.report("relock_worst_phase_deg", worst_at[1], 4)
    bench.report("cpu_s", bench.cpu)


def relock_figures(bench, time, columns, modulus, spans, window):
    """Relock after each exit of one run, with the run's own figures printed."""
    level = bench.ctx.vdd / 2
    entry, first_exit = spans[0]

    # A loop that never locks before standby still gets its relock figures,
    # so that its row fails on a figure rather than on an abort.
    locked_before = measure.crossings(time, columns["locked"], level, "rise")
    locked_first = bool(np.any(locked_before < entry))
    if not locked_first:
        print(f"model bench: the loop was not locked before standby at {entry * 1e6:g} us, M = {modulus}",
              file=sys.stderr)
    bench.report(f"locked_before_standby_m{modulus}", int(locked_first))
    reference = measure.crossings(time, columns["ref_clk"], level)
    divided = measure.crossings(time, columns["div_out"], level)
    held = columns["xtop.vp"] - columns["xtop.vn"]

    # A preset after an exit means the logic took a full start-up, not a wake.
    presets = measure.crossings(time, columns["preset"], level, "rise")
    bench.report(f"exit_full_startups_m{modulus}", int(np.sum(presets > first_exit)))
    bench.report(f"standby_drift_mv_m{modulus}",
                 (np.interp(first_exit, time, held) - np.interp(entry + 100e-9, time, held)) * 1e3)
    _, relocks, false_flags = relock_times(time, columns["standby"], columns["locked"], reference, divided,
                                           window, bench.ctx.vdd)
    if relocks.size != len(spans):
        raise BenchError(f"M = {modulus}: {relocks.size} standby exits found against {len(spans)} planned")
    finite = relocks[np.isfinite(relocks)]
    bench.report(f"relock_m{modulus}_ns", float(np.max(finite)) * 1e9 if finite.size == relocks.size
                 else RELOCK_WINDOW * 1e9)
    return relocks, false_flags


def default_curves():
    """The band curves that clewlock_model.spice holds as its defaults."""
    text = model.TOP.read_text().replace("\n+", " ")
    curves = {}
    for band in range(model.BANDS):
        values = []
        for name in ("f0", "kvco", "k2"):
            found = re.search(rf"\b{name}_{band}=([-+0-9.eE]+)", text)
            if not found:
                raise BenchError(f"clewlock_model.spice holds no default {name}_{band}")
            values.append(float(found.group(1)))
        curves[band] = tuple(values)
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block fits and relock after standby")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        bench = Bench(context(args.corner, "model"))
        bench_run(bench)
    except (BenchError, sim.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
