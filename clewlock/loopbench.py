# =============================================================================
# loopbench.py  closed-loop bench of clewlock at one corner
# =============================================================================
"""Closed loop at one corner, from block measurements to lock on transistors.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR), or by hand with --corner. Every figure is printed as
"name = value" and names its run in the datasheet.
"""

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from clewlock import measure, sim
from clewlock.loopgain import Filter, crossover

ROOT = sim.ROOT
PARENTS = ["spice/cp.spice", "spice/ring.spice", "spice/counter.spice", "spice/clewlock.spice"]

# Loop plan
FREF = 250e6
DIVIDE = 16
TARGET = FREF * DIVIDE
VCM = 0.35
PHASE_STEP = 100e-12
TOLERANCE = 1e-12
HOLD_CYCLES = 10
LIMIT_MINUTES = 30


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
    figures: dict = field(default_factory=dict)
    plots: str = ""

    def deck(self, title, body, kit=()):
        """A whole deck: header, cells, parents, kit cells that the cells lack, then the body."""
        parents_text = "\n".join((ROOT / path).read_text() for path in PARENTS)
        used = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", parents_text + body)) | set(kit))
        lacking = [name for name in used
                   if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", self.netlist_text)]
        kit_file = self.folder / "kit.spice"
        kit_file.write_text(sim.kit_cells(lacking) if lacking else "* no kit cells needed\n")
        parents = [f'.include "{ROOT / path}"' for path in PARENTS]
        return "\n".join([title, self.header, ".param cwire=0.15f", ".param mismatch=0",
                          ".option method=trap",
                          f'.include "{self.netlist}"', f'.include "{kit_file}"', *parents, body, ".end", ""])

    @property
    def netlist_text(self):
        return Path(self.netlist).read_text()

    def run(self, name, deck):
        """Run a deck and return its log and the CPU seconds that ngspice took."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = sim.run(deck, self.folder, name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    def report(self, name, value, digits=6):
        self.figures[name] = value
        print(f"{name} = {value:.{digits}g}", flush=True)


def context(corner_name, purpose="loop"):
    """From signoff's environment if it is set, else for a run by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set, though SIGNOFF_HEADER is")
        header = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
        corner = os.environ["SIGNOFF_CORNER"]
        params = {key: float(os.environ.get(f"SIGNOFF_{key.upper()}", 1.0)) for key in ("res_scale", "cap_scale")}
        folder = Path(os.environ["SIGNOFF_DIR"])
        return Context(corner, float(os.environ["SIGNOFF_VDD"]), params, folder, header, os.environ["SIGNOFF_NETLIST"])
    table = sim.corners()
    if corner_name not in table:
        raise BenchError(f"no corner named {corner_name}; the corners are {', '.join(table)}")
    folder = ROOT / "build" / "run" / purpose / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    cells = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not cells:
        raise BenchError("build/netlist holds no cell; run make netlist")
    netlist = folder / "cells.spice"
    text = "\n".join(path.read_text() for path in cells)
    used = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", text)))
    netlist.write_text(text + "\n" + sim.kit_cells(used))
    corner = table[corner_name]
    header = sim.header(corner_name).replace(".param cwire=0.15f\n", "").replace(".param mismatch=0\n", "")
    return Context(corner_name, corner["vdd"], dict(corner.get("params", {})), folder, header, str(netlist))


# =============================================================================
# Waveforms
# =============================================================================

def wave_commands(path, vectors):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata {path} {' '.join(vectors)}", ".endc"])


def read_wave(path, vectors):
    return measure.read_wrdata(path, vectors)


def reference_pwl(vdd, start, stop, shift_at=None, shift=0.0, edge=25e-12):
    """Reference clock from start, with its edges delayed by shift from shift_at on."""
    points, period, edge_time = [(0.0, 0.0)], 1 / FREF, start
    while edge_time < stop:
        offset = shift if shift_at is not None and edge_time >= shift_at else 0.0
        rise = edge_time + offset - edge / 2
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        edge_time += period
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


# =============================================================================
# Block measurements at the corner
# =============================================================================

def band_code(band):
    return [(band >> bit) & 1 for bit in range(4)]


def tuning_run(ctx, band, low=-0.15, high=0.15, stop=12e-9, step=2.5e-12):
    """Ring and V-to-I with the real bias and tap loads, control ramped across the window."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(band_code(band)))
    wave = ctx.folder / f"tuning_{band}.txt"
    body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
* The ring starts from its standby state, and the dynamic divider nodes need
* a shunt to find an operating point.
vrun run 0 pwl(0 0 0.2n 0 0.22n {{vdd}})
.option rshunt=1e10
{bits}
* The control ramps slowly, so the ring follows it cycle by cycle.
vcontrol vd 0 pwl(0 {low} 3n {low} {stop * 0.95:.4e} {high})
evp vp 0 vol='{VCM} + v(vd)/2'
evn vn 0 vol='{VCM} - v(vd)/2'
vbias bias_en 0 {{vdd}}
xbias bias_en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
xv2i vp vn run ibias_v2i starve_p starve_n vdd vss v2i
xring starve_p starve_n b0 b1 b2 b3 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring
* Tap loads as in the top
xdiv2 ph0 run half half_b vdd vss div2
xg0 ph0 run g0 vdd vss outgate
xg1 ph2 run g1 vdd vss outgate
xg2 ph4 run g2 vdd vss outgate
xg3 ph6 run g3 vdd vss outgate
.tran {step:.3e} {stop:.4e}
{wave_commands(wave, ['v(ph0)', 'v(vd)'])}
"""
    log, cpu = ctx.run(f"tuning_{band}", ctx.deck(f"clewlock ring tuning, band {band}", body))
    times, columns = read_wave(wave, ["v(ph0)", "v(vd)"])
    edges = measure.crossings(times, columns["v(ph0)"], ctx.vdd / 2)
    edges = edges[edges > 3.5e-9]
    if edges.size < 12:
        raise BenchError(f"band {band}: the ring gave {edges.size} cycles after start-up at {ctx.corner}")
    middle = (edges[1:] + edges[:-1]) / 2
    return np.interp(middle, times, columns["v(vd)"]), 1 / np.diff(edges), cpu


@dataclass
class Tuning:
    band: int
    coefficients: np.ndarray  # f = c0 + c1 vd + c2 vd^2
    lock_vd: float
    kvco: float


def fit_band(vd, freq):
    coefficients = np.polynomial.polynomial.polyfit(vd, freq, 2)
    return coefficients


def solve_vd(coefficients, target):
    c0, c1, c2 = coefficients
    if abs(c2) < 1e-3 * abs(c1):
        return (target - c0) / c1
    roots = np.roots([c2, c1, c0 - target])
    real = [root.real for root in roots if abs(root.imag) < 1e-12]
    if not real:
        raise BenchError("the tuning curve never reaches the target")
    return min(real, key=abs)


def choose_band(ctx, first_band):
    """The band whose fitted curve reaches the target nearest mid-window."""
    tried, band, best = {}, first_band, None
    for _ in range(6):
        vd, freq, _ = tuning_run(ctx, band)
        coefficients = fit_band(vd, freq)
        tried[band] = coefficients
        middle = coefficients[0]
        if freq.min() <= TARGET <= freq.max():
            lock = solve_vd(coefficients, TARGET)
            if best is None or abs(lock) < abs(best.lock_vd):
                best = Tuning(band, coefficients, lock, coefficients[1] + 2 * coefficients[2] * lock)
            if abs(lock) < 0.05:
                break
        step = 1 if middle > TARGET else -1
        band += step
        if band in tried or not 0 <= band <= 15:
            break
    if best is None:
        raise BenchError(f"no band tried ({', '.join(map(str, tried))}) reaches {TARGET / 1e9:g} GHz at {ctx.corner}")
    return best


def pump_drive(up, dn):
    """Static up and dn for the pump's drivers, through kit inverters as from the detector."""
    return "\n".join([f"xiup vss vdd {up} up_n INVx2_ASAP7_75t_L",
                      "xiup2 vss vdd up_n up INVx2_ASAP7_75t_L",
                      "xiupb vss vdd up upb INVx2_ASAP7_75t_L",
                      f"xidn vss vdd {dn} dn_n INVx2_ASAP7_75t_L",
                      "xidn2 vss vdd dn_n dn INVx2_ASAP7_75t_L",
                      "xidnb vss vdd dn dnb INVx2_ASAP7_75t_L"])


def pump_current(ctx, vd=0.0):
    """Icp of each direction, from the currents into the held outputs."""
    results = {}
    for case, (up, dn) in {"none": (0, 0), "up": (1, 0), "dn": (0, 1)}.items():
        body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vhold hold 0 0
.option rshunt=1e10
vup upin 0 {{{up}*vdd}}
vdn dnin 0 {{{dn}*vdd}}
{pump_drive("upin", "dnin")}
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
xcp up upb dn dnb en en en en en en en en hold cpp cpn ibias_cp ibias_amp vcm vdd vss cp
* The outputs are held at the control point to read the pump's current.
vheldp cpp 0 {VCM + vd / 2}
vheldn cpn 0 {VCM - vd / 2}
.tran 1p 3n
.meas tran held_p avg i(vheldp) from=2n to=3n
.meas tran held_n avg i(vheldn) from=2n to=3n
"""
        log, _ = ctx.run(f"pump_{case}", ctx.deck(f"clewlock pump current, {case}", body))
        found = sim.values(log)
        for name in ("held_p", "held_n"):
            if name not in found:
                raise BenchError(f"pump run {case}: no measure {name}")
        results[case] = (found["held_p"], found["held_n"])
    # Current out of the pump into an output flows into the holding source.
    up = results["up"][0] - results["none"][0]
    dn = -(results["dn"][0] - results["none"][0])
    return up, dn


def bias_point(ctx, vd):
    """Node voltages of bias, pump and V-to-I at the control point, pump idle.

    The settling run, with the oscillator source beside the transistors,
    finds no operating point, and its bias loop needs about 100 ns to start
    from zero. It starts from uic with these voltages instead.
    """
    listing = ctx.folder / "bias_point.txt"
    body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vhold hold 0 0
.option rshunt=1e10
vidle idle 0 0
{pump_drive("idle", "idle")}
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
xcp up upb dn dnb en en en en en en en en hold cpp cpn ibias_cp ibias_amp vcm vdd vss cp
xv2i vp vn en ibias_v2i starve_p starve_n vdd vss v2i
* The filter nodes are held at the control point.
vheldp cpp 0 {VCM + vd / 2}
vheldn cpn 0 {VCM - vd / 2}
vctlp vp 0 {VCM + vd / 2}
vctln vn 0 {VCM - vd / 2}
.control
op
print all > {listing}
.endc
"""
    ctx.run("bias_point", ctx.deck("clewlock bias point", body))
    points = {}
    for line in listing.read_text().splitlines():
        found = re.match(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found and "#" not in found.group(1):
            points[found.group(1).lower()] = float(found.group(2))
    wanted = [name for name in points if name.split(".")[0] in ("xbias", "xcp", "xv2i")
              or name in ("up", "upb", "dn", "dnb", "ibias_cp", "ibias_amp", "ibias_v2i", "vcm", "starve_p", "starve_n")]
    if "xbias.pg" not in points or len(wanted) < 50:
        raise BenchError(f"the bias point listing {listing} holds {len(wanted)} of the nodes it needs")
    return {name: points[name] for name in wanted}


def ic_lines(points, prefix=""):
    return "\n".join(f".ic v({prefix}{name})={value:.6g}" for name, value in points.items())


# =============================================================================
# Settling with the behavioural oscillator and divider
# =============================================================================

def settling_run(ctx, tuning, points, stop=500e-9, step_at=40e-9):
    """Transistor detector, pump, bias, filter and V-to-I, with the oscillator and divider behavioural."""
    vd = tuning.lock_vd
    c0, c1, c2 = tuning.coefficients
    # The run starts from uic with the pump held and the detector cleared
    # while the bias settles. The divided output starts low and its second
    # rising edge meets the first reference edge after the release.
    first_edge = 1.25 * DIVIDE / float(np.polynomial.polynomial.polyval(vd, tuning.coefficients))
    release = first_edge - 1e-9
    wave = ctx.folder / "settling.txt"
    body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vhold hold 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)
vref ref_src 0 pwl({reference_pwl(ctx.vdd, first_edge, stop, step_at, PHASE_STEP)})
* Reference through the top's input buffer
xrefa vss vdd ref_src ref_n INVx2_ASAP7_75t_L
xrefb vss vdd ref_n ref INVx2_ASAP7_75t_L
xpfd ref div hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb en en en en en en en en hold cpp cpn ibias_cp ibias_amp vcm vdd vss cp
xlpf cpp cpn vp vn vss lpf
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
xv2i vp vn en ibias_v2i starve_p starve_n vdd vss v2i
* Behavioural oscillator and divider fitted to this corner's ring bench
nvco vp vn ring div_raw vss vcomodel
* The start phase is written as a number, because a .param in this model
* card failed the operating point.
.model vcomodel vco f0={c0:.6e} kvco={c1:.6e} k2={c2:.6e} ndiv={DIVIDE} phase={start_phase(tuning, vd, first_edge):.9f} vdd={{vdd}}
xdiva vss vdd div_raw div_n INVx1_ASAP7_75t_L
xdivb vss vdd div_n div INVx1_ASAP7_75t_L
.ic v(cpp)={VCM + vd / 2} v(cpn)={VCM - vd / 2} v(vp)={VCM + vd / 2} v(vn)={VCM - vd / 2}
+ v(xlpf.zp)={VCM + vd / 2} v(xlpf.zn)={VCM - vd / 2}
{ic_lines(points)}
* The step is held to 5 ps. With 10 ps or more the kit's inverters failed to
* converge on their edges next to the fast oscillator source.
.tran 2.5p {stop:.4e} 0 5p uic
{wave_commands(wave, ['v(ref)', 'v(div)', 'v(vp)', 'v(vn)'])}
"""
    log, cpu = ctx.run("settling", ctx.deck("clewlock settling, behavioural oscillator", body))
    times, columns = read_wave(wave, ["v(ref)", "v(div)", "v(vp)", "v(vn)"])
    reference = measure.crossings(times, columns["v(ref)"], ctx.vdd / 2)
    divided = measure.crossings(times, columns["v(div)"], ctx.vdd / 2)
    errors = measure.phase_errors(reference, divided)
    return reference, errors, (times, columns["v(vp)"] - columns["v(vn)"]), cpu


def start_phase(tuning, vd, first_edge):
    """Start phase (in ring cycles over N) that puts a divided edge on the first reference edge."""
    c0 = tuning.coefficients[0]
    # The model's phase runs at f0 plus the excess from vd, both from t = 0.
    frequency = c0 + tuning.coefficients[1] * vd + tuning.coefficients[2] * vd * vd
    cycles = (c0 * first_edge + (frequency - c0) * first_edge) / DIVIDE
    return math.ceil(cycles) - cycles


def settle_figures(reference, errors, step_at):
    final = float(np.mean(errors[-HOLD_CYCLES:]))
    settle = measure.settling(reference, errors - final, TOLERANCE, HOLD_CYCLES, start=step_at)
    return final, settle


# =============================================================================
# Whole transistor deck
# =============================================================================

def top_deck(ctx, band, vd, stop, ref_start=None, ref_offset=0.0, hold_until=1e-9):
    """The whole IP on transistors, with its control ports driven as the logic would hold them."""
    bits = "\n".join(f"vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(band_code(band)))
    # M - 1 = 7 selects M = 8, so N = 16.
    modulus = "\n".join(f"vm{bit} m{bit} 0 {{vdd}}" for bit in range(3))
    if ref_start is None:
        reference = "vref ref_clk 0 0"
    else:
        reference = f"vref ref_src 0 pwl({reference_pwl(ctx.vdd, ref_start + ref_offset, stop)})\n" \
                    f"rref ref_src ref_clk 50"
    hold = (f"vhold hold 0 pwl(0 {{vdd}} {hold_until:.4e} {{vdd}} {hold_until + 20e-12:.4e} 0)\n"
            f"vclear pfd_clear 0 pwl(0 {{vdd}} {hold_until:.4e} {{vdd}} {hold_until + 20e-12:.4e} 0)")
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
* The ring starts from its standby state, with the pump held and the
* detector cleared, as after a standby exit. Held so, the deck finds its
* operating point. The dynamic divider nodes need a shunt for it.
vrun run 0 pwl(0 0 0.2n 0 0.22n {{vdd}})
ven en 0 {{vdd}}
.option rshunt=1e10
{bits}
{modulus}
{hold}
vrestart restart 0 pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
{reference}
xip ref_clk band0 band1 band2 band3 m0 m1 m2 run hold pfd_clear restart
+ en en en en en en en en en en en en en
+ clk0 clk90 clk180 clk270 div_out vdd vss clewlock
* PHY loads
cload0 clk0 0 20f
cload1 clk90 0 20f
cload2 clk180 0 20f
cload3 clk270 0 20f
.ic v(xip.cpp)={VCM + vd / 2} v(xip.cpn)={VCM - vd / 2} v(xip.vp)={VCM + vd / 2} v(xip.vn)={VCM - vd / 2}
+ v(xip.xlpf.zp)={VCM + vd / 2} v(xip.xlpf.zn)={VCM - vd / 2}
.tran 2.5p {stop:.4e}
"""


def whole_cost(ctx, band, vd):
    """CPU seconds of 2 ns of the whole deck."""
    body = top_deck(ctx, band, vd, 2e-9) + wave_commands(ctx.folder / "whole_2ns.txt", ["v(xip.div)", "v(xip.ph0)"])
    _, cpu = ctx.run("whole_2ns", ctx.deck("clewlock whole deck, 2 ns", body))
    return cpu


def whole_in_lock(ctx, band, vd, offset=30e-12, cycles=HOLD_CYCLES):
    """Ten reference cycles on transistors, started in lock with the reference leading by offset."""
    # Pass 1: pump held and detector cleared, to find where the divided edges fall.
    hold_until = 8e-9
    probe = ctx.folder / "whole_probe.txt"
    body = top_deck(ctx, band, vd, hold_until, hold_until=hold_until) + wave_commands(probe, ["v(xip.div)", "v(xip.ph0)"])
    _, cpu_probe = ctx.run("whole_probe", ctx.deck("clewlock whole deck, divided edges", body))
    times, columns = read_wave(probe, ["v(xip.div)", "v(xip.ph0)"])
    divided = measure.crossings(times, columns["v(xip.div)"], ctx.vdd / 2)
    if divided.size < 2:
        raise BenchError(f"the whole deck gave {divided.size} divided edges in {hold_until * 1e9:g} ns")
    period = divided[-1] - divided[-2]
    next_edge = divided[-1] + period * math.ceil((hold_until + 0.5e-9 - divided[-1]) / period)
    # Pass 2: the same until the hold ends, then the reference leads the next divided edge.
    stop = next_edge + cycles / FREF + 1e-9
    wave = ctx.folder / "whole.txt"
    vectors = ["v(xip.ref)", "v(xip.div)", "v(xip.ph0)", "v(xip.vp)", "v(xip.vn)", "i(vdd)"]
    body = top_deck(ctx, band, vd, stop, ref_start=next_edge - offset - 60e-12, hold_until=hold_until)
    body += wave_commands(wave, vectors)
    _, cpu = ctx.run("whole", ctx.deck("clewlock whole deck, ten cycles in lock", body))
    times, columns = read_wave(wave, vectors)
    return times, columns, cpu + cpu_probe, next_edge


def lock_evidence(ctx, times, columns, start):
    reference = measure.crossings(times, columns["v(xip.ref)"], ctx.vdd / 2)
    divided = measure.crossings(times, columns["v(xip.div)"], ctx.vdd / 2)
    ring = measure.crossings(times, columns["v(xip.ph0)"], ctx.vdd / 2)
    reference = reference[reference > start - 1e-9]
    divided = divided[divided > start - 2e-9]
    counts = [int(np.sum((ring > a) & (ring <= b))) for a, b in zip(divided[:-1], divided[1:])]
    errors = measure.phase_errors(reference[:-1], divided)
    control = columns["v(xip.vp)"] - columns["v(xip.vn)"]
    # Change of the control across each detector pulse.
    before = np.interp(reference[:-1] - 0.2e-9, times, control)
    after = np.interp(reference[:-1] + 1.0e-9, times, control)
    return counts, errors, after - before


# =============================================================================
# Main
# =============================================================================

def first_band(ctx):
    """A starting guess for the band search, from the ring bench at typical."""
    return int(os.environ.get("CLEWLOCK_FIRST_BAND", "2"))


def bench(ctx):
    # Cost of the whole deck first, since it decides the settling run
    cost = whole_cost(ctx, first_band(ctx), 0.0)
    ctx.report("whole_2ns_cpu_s", cost)
    settle_guess = 300e-9
    projected = cost * settle_guess / 2e-9 / 60
    ctx.report("whole_settling_cpu_min", projected)
    if projected <= LIMIT_MINUTES:
        raise BenchError("the whole deck would settle within the limit; the direct settling run is not written yet")

    # Block measurements
    tuning = choose_band(ctx, first_band(ctx))
    ctx.report("band", tuning.band)
    ctx.report("lock_vd_mv", tuning.lock_vd * 1e3)
    ctx.report("kvco_ghz_per_v", tuning.kvco / 1e9)
    icp_up, icp_dn = pump_current(ctx, tuning.lock_vd)
    ctx.report("icp_up_ua", icp_up * 1e6)
    ctx.report("icp_dn_ua", icp_dn * 1e6)
    icp = (icp_up + icp_dn) / 2

    # Loop gain with the detector's sampling delay
    network = Filter().scaled(ctx.params.get("res_scale", 1.0), ctx.params.get("cap_scale", 1.0))
    fc, margin = crossover(icp, tuning.kvco, DIVIDE, network, FREF)
    ctx.report("fc_mhz", fc / 1e6)
    ctx.report("phase_margin_deg", margin)

    # Settling run, behavioural oscillator and divider
    step_at = 40e-9
    points = bias_point(ctx, tuning.lock_vd)
    reference, errors, (times, control), cpu = settling_run(ctx, tuning, points, step_at=step_at)
    final, settle = settle_figures(reference, errors, step_at)
    if ctx.plots:
        from clewlock import plots
        plots.lock_transient(reference, errors, times, control, step_at, Path(ctx.plots) / "lock_transient.png",
                             f"100 ps reference step at {ctx.corner}, loop bench settling run\n"
                             "detector, pump, filter and V-to-I schematic, oscillator and divider behavioural")
    ctx.report("settling_cpu_s", cpu)
    ctx.report("final_phase_error_ps", final * 1e12)
    ctx.report("settle_ns", settle * 1e9 if settle is not None else -1)
    settled = settle is not None

    # Ten cycles on transistors, started in lock
    times, columns, cpu, start = whole_in_lock(ctx, tuning.band, tuning.lock_vd)
    ctx.report("whole_cpu_s", cpu)
    counts, pulse_errors, moves = lock_evidence(ctx, times, columns, start)
    count_right = len(counts) >= HOLD_CYCLES - 1 and all(count == DIVIDE for count in counts)
    ctx.report("ring_cycles_per_division", min(counts) if counts else 0)
    # A lagging divided edge must raise the control, a leading one lower it.
    signed = [(error, move) for error, move in zip(pulse_errors, moves) if abs(error) > 3e-12]
    sign_right = bool(signed) and all(np.sign(error) == np.sign(move) for error, move in signed)
    ctx.report("correction_sign_right", int(sign_right))
    ctx.report("cycles_judged", len(signed))
    ctx.report("power_mw", measure.power(times, -columns["i(vdd)"], ctx.vdd, start, times[-1]) * 1e3)
    ctx.report("locked", int(settled and count_right and sign_right))


def tuning_sweep(ctx, folder, jobs):
    """Every band across the control window, for the datasheet's tuning curves."""
    from concurrent.futures import ThreadPoolExecutor

    from clewlock import plots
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
    except (BenchError, sim.SimulationError, measure.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
