# =============================================================================
# pumpbench.py  detector and pump bench at one corner
# =============================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields

import numpy as np

from clewlock import measure, sim
from clewlock.loopbench import (ROOT, SLICES, BenchError, Context, bias_point, choose_band, context,
                                cpu_seconds, first_band, fit_band, next_band, slice_enables,
                                solve_vd, tuning_run)

FREF       = 250e6
PERIOD     = 1 / FREF
TARGET     = 16 * FREF
FIRST_EDGE = 1e-9
WINDOW     = 0.2
MISMATCH   = "15m"
SEEDS      = tuple(range(1, 21))
JOBS       = 2

# Time steps
# A step of 10 ps or more that meets a switching edge stops the kit's cells
# with timestep too small, and at ff so does 5 ps. A bench step guard bounds
# the step to EDGE_STEP for RISE_SPAN after each rising clock edge, for
# HOLD_SPAN while the replica servos recover from a hold and for EDGE_SPAN
# after any other source edge. Between edges the step grows to IDLE_STEP.
# The slow corner switches later after each edge, so its spans are longer.
IDLE_STEP  = 100e-12
EDGE_STEP  = {"tt": 5e-12, "ss": 5e-12, "ff": 2.5e-12}
RISE_SPAN  = {"tt": 250e-12, "ss": 350e-12, "ff": 250e-12}
EDGE_SPAN  = {"tt": 100e-12, "ss": 200e-12, "ff": 100e-12}
HOLD_SPAN  = 1e-9
CLOCK_EDGE = 20e-12

# Node shunt
# At ff (-40 C) the operating points of the lock detector and of the ring's
# bias fail with a 10 Gohm shunt and converge with 1 Gohm. Its 0.2 nA across
# a 0.2 V control is under 0.01 ps of phase error. A run whose operating
# point still fails (seed 18 at ff), or that stops with timestep too small
# (seed 11 at tt with six slices, at the reference input), is run again with
# 100 Mohm, under 0.1 ps.
RSHUNT = "1e9"
RSHUNT_RETRY = "1e8"

# Tuning run for the oscillator gain
TUNING_STOP  = 6.5e-9
TUNING_TRIES = 4

# Control step between the two nominal solutions that every guess is drawn through
GUESS_STEP = 0.05

# Cycle offsets
LAG  = 25e-12
LATE = 60e-12


# =============================================================================
# Cycle plans
# =============================================================================

@dataclass(frozen=True)
class Plan:
    name: str
    cycles: tuple
    held: bool
    judged: bool


# Each run steps the divided clock through these offsets, one reference cycle
# each (positive: the divided clock lags). None drops the divided edge. The
# nominal run starts held and cleared, as after standby, so its first charge
# cycle is the first after a hold release.
NOMINAL = Plan("nominal", (("cleared", 0.0), ("zero", 0.0), ("lag", LAG), ("lead", -LAG), ("late", LATE),
                           ("early", -LATE), ("missing", None), ("recovery", 0.0)), held=True, judged=True)
SEEDED  = Plan("seeded", NOMINAL.cycles[1:], held=False, judged=True)
EDGE    = Plan("edge", (("zero", 0.0), ("lag", LAG), ("lead", -LAG)), held=False, judged=False)

CHARGE_CYCLES = ("lead", "zero", "lag")
UNFLAGGED     = ("zero", "lag", "lead")
FLAGGED       = ("cleared", "late", "early", "missing")


def cycle_start(index):
    return FIRST_EDGE + index * PERIOD


def cycle_index(plan, name):
    for index, (cycle, _) in enumerate(plan.cycles):
        if cycle == name:
            return index
    raise BenchError(f"plan {plan.name} has no cycle {name}")


def verdict_time(index):
    """Where slip holds the verdict on cycle index, a quarter into the cycle after it."""
    return cycle_start(index + 1) + PERIOD / 4


def charge_window(index):
    start = cycle_start(index) - 1e-9
    return start, start + PERIOD


def plan_stop(plan):
    ends = [charge_window(cycle_index(plan, name))[1] for name in CHARGE_CYCLES]
    if plan.judged:
        ends += [verdict_time(index) for index, (name, _) in enumerate(plan.cycles) if name in UNFLAGGED + FLAGGED]
    return max(ends) + 0.2e-9


@dataclass
class PumpRun:
    label: str
    vd: float
    seed: object
    offset_ps: float
    lag_fc_per_ps: float
    lead_fc_per_ps: float
    ripple: complex
    verdicts: dict
    cpu: float

    @property
    def icp(self):
        """Mean of the lag and lead charge per second of phase error (A)."""
        return (self.lag_fc_per_ps + self.lead_fc_per_ps) / 2 * 1e-3

    def flags(self, names):
        return sum(self.verdicts[name] for name in names if name in self.verdicts)

    def judged(self, names):
        return sum(1 for name in names if name in self.verdicts)


# =============================================================================
# Stimulus
# =============================================================================

def clock_edges(offsets, edge=CLOCK_EDGE):
    """Start of each rising and falling ramp, one reference cycle each, 50% duty."""
    rises = [cycle_start(index) + offset - edge / 2 for index, offset in enumerate(offsets) if offset is not None]
    return rises, [rise + PERIOD / 2 for rise in rises]


def clock_pwl(vdd, offsets, edge=CLOCK_EDGE):
    """Rising edges at each reference cycle plus its offset, 50% duty."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(*clock_edges(offsets, edge)):
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{t:.7e} {v:g}" for t, v in points)


def falling_pwl(switch, edge=CLOCK_EDGE):
    """High until switch, then low."""
    return f"pwl(0 {{vdd}} {switch:.7e} {{vdd}} {switch + edge:.7e} 0)"


def controls(plan):
    """Clear, lock-detector clear, hold and preset sources, and a (time, span) step bound for each switch.

    The detector is cleared up to its first judged edge and the lock
    detector only until just before it, so the cleared cycle of a held run
    must be flagged. A held run also holds the pump through that cycle. A
    span of None takes the corner's EDGE_SPAN.
    """
    lock_release = FIRST_EDGE - 0.5e-9
    lines = [f"vlock lock_clear 0 {falling_pwl(lock_release)}", "vpreset preset 0 0"]
    switching = [(lock_release, None)]
    if plan.held:
        release = cycle_start(0) + PERIOD / 2
        lines += [f"vclear clear 0 {falling_pwl(release)}",
                  f"vhold hold 0 pwl(0 0 0.3n 0 0.32n {{vdd}} {release:.7e} {{vdd}} {release + CLOCK_EDGE:.7e} 0)"]
        switching += [(0.3e-9, None), (release, HOLD_SPAN)]
    else:
        lines += [f"vclear clear 0 {falling_pwl(lock_release)}", "vhold hold 0 0"]
    return "\n".join(lines), switching


HELD_CONTROLS = """* Held and cleared, as in standby
vclear clear 0 {vdd}
vlock lock_clear 0 {vdd}
vhold hold 0 {vdd}
vpreset preset 0 0"""


def guard_pwl(vdd, windows, edge=CLOCK_EDGE):
    """A bench node at half supply over each (start, span) window, 0 elsewhere.

    Each window opens on the ramp of the source edge that starts it and
    falls slowly to its close, so it adds only one breakpoint of its own.
    """
    merged = []
    for start, span in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], start + span)
        else:
            merged.append([start, start + span])
    points = [(0.0, 0.0)]
    for start, stop in merged:
        points += [(start, 0.0), (start + edge, vdd / 2), (stop, 0.0)]
    return " ".join(f"{t:.7e} {v:g}" for t, v in points)


def step_guard(ctx, plan):
    """The step bound over every edge of the run's sources."""
    _, switching = controls(plan)
    return edge_guard(ctx, [0.0] * len(plan.cycles), [offset for _, offset in plan.cycles], switching)


def edge_guard(ctx, reference, divided, switching):
    """The step bound over both clocks' edges and each (time, span) switch of other sources."""
    reference_rises, reference_falls = clock_edges(reference)
    divided_rises, divided_falls = clock_edges(divided)
    windows = [(time, RISE_SPAN[ctx.corner]) for time in reference_rises + divided_rises]
    windows += [(time, EDGE_SPAN[ctx.corner]) for time in reference_falls + divided_falls]
    windows += [(time, span or EDGE_SPAN[ctx.corner]) for time, span in switching]
    return "\n".join([f"vguard guard 0 pwl({guard_pwl(ctx.vdd, windows)})",
                      "Nguard guard guard vss bench_guard",
                      f".model bench_guard stepguard(vdd={{vdd}} step={edge_step(ctx.corner):.3e})"])


def edge_step(corner):
    if not all(corner in table for table in (EDGE_STEP, RISE_SPAN, EDGE_SPAN)):
        raise BenchError(f"no edge step for corner {corner}")
    return EDGE_STEP[corner]


# =============================================================================
# Decks
# =============================================================================

class ShuntedContext(Context):
    """The loop bench's context, whose decks end with the bench's node shunt.

    The ring's tuning deck sets its own 10 Gohm shunt, and the last option
    read is the one that holds, so the shunt goes after the body.
    """

    def deck(self, title, body, kit=(), klu=False):
        return super().deck(title, f"{body}\n.option rshunt={RSHUNT}", kit, klu)


def shunted(ctx):
    return ShuntedContext(**{field.name: getattr(ctx, field.name) for field in fields(ctx)})


LOCKDET = "xlock up dn ref lock_clear slip vdd vss lockdet"

SOURCE_NODES = {"vdd", "vss", "en", "ref_src", "div_src", "clear", "lock_clear", "hold", "preset", "guard"}


def pump_instance(hold="hold", preset="preset", slices=SLICES):
    enables = " ".join(slice_enables(slices).values())
    return (f"xcp up upb dn dnb {enables} {hold} {preset} cpp cpn "
            "ibias_cp ibias_amp vcm vdd vss cp")


def clock_inputs(vdd, offsets):
    """Reference and divided clocks, one reference cycle each, as the detector gets them."""
    return f"""* Clocks through kit inverters, the divided one at the counter's drive
vref ref_src 0 pwl({clock_pwl(vdd, [0.0] * len(offsets))})
vdiv div_src 0 pwl({clock_pwl(vdd, offsets)})
rref ref_src ref_in 100
rdiv div_src div_in 100
xra vss vdd ref_in ref_n INVx2_ASAP7_75t_L
xrb vss vdd ref_n ref INVx2_ASAP7_75t_L
xda vss vdd div_in div_n INVx1_ASAP7_75t_L
xdb vss vdd div_n div INVx1_ASAP7_75t_L"""


def circuit(ctx, plan, controls_text=None):
    """Detector, lock detector, pump with its bias, filter and V-to-I, as in the top."""
    offsets = [offset for _, offset in plan.cycles]
    controls_text = controls_text or controls(plan)[0]
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
.option rshunt={RSHUNT}
{clock_inputs(ctx.vdd, offsets)}
{controls_text}
xpfd ref div clear up upb dn dnb vdd vss pfd
{LOCKDET}
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
{pump_instance(slices=ctx.slices)}
vmp cpp inp 0
vmn cpn inn 0
xlpf inp inn vp vn vss lpf
xv2i vp vn en ibias_v2i starve_p starve_n vdd vss v2i
"""


def filter_ic(vcm, vd):
    high, low = vcm + vd / 2, vcm - vd / 2
    return "\n".join([f".ic v(inp)={high:.6f} v(xlpf.zp)={high:.6f} v(vp)={high:.6f} v(cpp)={high:.6f}",
                      f".ic v(inn)={low:.6f} v(xlpf.zn)={low:.6f} v(vn)={low:.6f} v(cpn)={low:.6f}"])


def deck(ctx, title, body, seed=None):
    """Header, cells, the pump parent and the kit cells, with mismatch drawn from seed if one is given."""
    kit = ctx.folder / "pump_kit.spice"
    if not kit.exists():
        parent = (ROOT / "spice" / "cp.spice").read_text()
        used = sorted(set(re.findall(r"\b([A-Za-z0-9]+_ASAP7_75t_L)\b", body + parent)))
        lacking = [name for name in used
                   if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", ctx.netlist_text)]
        kit.write_text(sim.kit_cells(lacking) if lacking else "* no kit cells needed\n")
    # ngspice keeps the first seed option it reads, so the run's own seed goes
    # ahead of the header's.
    seed_line = f".option seed={seed}" if seed is not None else "* nominal devices"
    mismatch = f".param mismatch={MISMATCH}" if seed is not None else ".param mismatch=0"
    return "\n".join([title, seed_line, ctx.header, ".param cwire=0.15f", mismatch, ".option method=trap",
                      f'.include "{ctx.netlist}"', f'.include "{kit}"', f'.include "{ROOT / "spice" / "cp.spice"}"',
                      body, ".end", ""])


VECTORS = ["i(vmp)", "i(vmn)", "v(vp)", "v(vn)", "v(slip)", "v(vcm)", "v(ibias_cp)", "v(xcp.gate_p)", "v(xcp.gate_n)"]


def wave_control(wave, vectors):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata {wave} {' '.join(vectors)}", ".endc"])


def initial_solution(log):
    """Node voltages of the log's initial transient solution, branch currents left out."""
    _, found, rest = log.partition("Initial Transient Solution")
    if not found:
        raise BenchError("the log holds no initial transient solution")
    lines = rest.splitlines()
    ruled = [index for index, line in enumerate(lines) if line.split()[:1] == ["----"]]
    if not ruled:
        raise BenchError("the initial solution has no table of nodes")
    nodes = {}
    for line in lines[ruled[0] + 1:]:
        words = line.split()
        if not words:
            if nodes:
                break
            continue
        if len(words) != 2:
            break
        try:
            nodes[words[0].lower()] = float(words[1])
        except ValueError:
            raise BenchError(f"an unreadable line in the initial solution: {line.strip()}") from None
    if "vcm" not in nodes or "xcp.gate_n" not in nodes:
        raise BenchError("the initial solution lacks the pump's bias nodes")
    return {name: value for name, value in nodes.items() if "#" not in name}


def nodeset(solution):
    """Every node of the bench's own and the IP's cells as a starting guess.

    The nominal operating point needs source stepping (about 30 s), and a
    guess from it lets every later run converge in a few iterations. The
    kit cells' inner parasitic nodes and the sourced nodes are left out.
    """
    lines = [f".nodeset v({name})={value:.6g}" for name, value in sorted(solution.items())
             if "%" not in name and name not in SOURCE_NODES]
    return "\n".join(lines)


def extrapolated(first, second, vd):
    """Node voltages at control vd, linear through two solutions given as (vd, nodes)."""
    (low, low_nodes), (high, high_nodes) = first, second
    if high == low:
        raise BenchError("two solutions at one control point give no slope")
    share = (vd - low) / (high - low)
    return {name: value + share * (high_nodes[name] - value) for name, value in low_nodes.items()
            if name in high_nodes}


def operating_point(ctx, vcm, vd, guess=""):
    """The nominal initial solution of the running bench at a control point.

    At ff this operating point converges or not with the last digits of the
    preset (three of seven presets 0.3 mV apart failed, with either return),
    so a failed one is found again with the retry shunt, as the runs are.
    """
    body = circuit(ctx, SEEDED) + filter_ic(vcm, vd) + guess + """
.tran 1p 2p
.control
run
.endc
"""
    name = f"operating_point_{round(vd * 1e3)}mv"
    log, cpu, _ = sim.run_with_shunt_retry(ctx, name, deck(ctx, "clewlock pump, operating point", body), RSHUNT_RETRY,
                                           ("Transient op failed", "initial timepoint"),
                                           f"{name}: no operating point")
    return initial_solution(log), cpu


def lock_deck(ctx, plan, vcm, vd, wave, seed, guess):
    body = "\n".join([circuit(ctx, plan), filter_ic(vcm, vd), step_guard(ctx, plan), guess,
                      f".tran 1p {plan_stop(plan):.4e} 0 {IDLE_STEP:.3e}", wave_control(wave, VECTORS)])
    return deck(ctx, f"clewlock pump, {plan.name} detector cycles", body, seed)


# =============================================================================
# Measurements
# =============================================================================

def lock_run(ctx, plan, label, vcm, vd, seed=None, guess=""):
    """One run of a cycle plan: charges, slopes, ripple and the lock detector's verdicts."""
    wave = ctx.folder / f"lock_{label}.txt"
    text = lock_deck(ctx, plan, vcm, vd, wave, seed, guess)
    _, cpu, _ = sim.run_with_shunt_retry(ctx, f"lock_{label}", text, RSHUNT_RETRY,
                                         ("Transient op failed", "initial timepoint", "Timestep too small"),
                                         f"{label}: the run stopped before its end")
    return analyse(ctx, plan, label, vd, seed, wave, cpu)


def hold_leak(ctx, label, vcm, vd, seed=None, guess=""):
    """Differential current into the held filter at the hold's operating point (A)."""
    wave = ctx.folder / f"hold_{label}.txt"
    body = circuit(ctx, NOMINAL, controls_text=HELD_CONTROLS) + filter_ic(vcm, vd) + f"""
{guess}
* The run starts held from its operating point, so the currents into the
* filter at its first points are the hold leakage itself.
.tran 1p 20p
{wave_control(wave, ["i(vmp)", "i(vmn)"])}
"""
    _, cpu = ctx.run(f"hold_{label}", deck(ctx, "clewlock pump, hold leakage", body, seed))
    time, columns = measure.read_wrdata(wave, ["i(vmp)", "i(vmn)"])
    # The first point carries the step from the operating point's clamp.
    if time.size < 4:
        raise BenchError(f"the hold run {label} wrote {time.size} points")
    return float(np.mean(columns["i(vmp)"][1:4] - columns["i(vmn)"][1:4])), cpu


def analyse(ctx, plan, label, vd, seed, wave, cpu=0.0):
    """Figures of one run of a cycle plan from its waveform file.

    The net differential charge into the filter over a whole reference
    period, from 1 ns before the edge, is taken in the zero, lag and lead
    cycles. Charge against offset is piecewise linear through the three, and
    its zero is the run's static phase error. Its slopes are the charge per
    second of phase error on each side, which is the pump current that the
    loop sees.
    """
    time, columns = measure.read_wrdata(wave, VECTORS)
    indices = {name: cycle_index(plan, name) for name in CHARGE_CYCLES}
    first = cycle_start(indices["zero"])
    last = max(charge_window(index)[1] for index in indices.values())
    check_bias(label, time, columns, first, last)
    differential = (columns["i(vmp)"] - columns["i(vmn)"]) / 2
    charges = [measure.window_charge(time, differential, *charge_window(indices[name])) for name in CHARGE_CYCLES]
    offsets = [plan.cycles[indices[name]][1] for name in CHARGE_CYCLES]
    zero, slopes = measure.zero_charge_offset(offsets, charges)
    control = columns["v(vp)"] - columns["v(vn)"]
    ripples = {name: measure.fundamental(time, control, charge_window(indices[name])[0], PERIOD)
               for name in CHARGE_CYCLES}
    verdicts = lock_verdicts(ctx, plan, time, columns["v(slip)"]) if plan.judged else {}
    return PumpRun(label, vd, seed, zero * 1e12, slopes[1] * 1e3, slopes[0] * 1e3,
                   interpolate_ripple(ripples, zero), verdicts, cpu)


def interpolate_ripple(ripples, zero):
    """Ripple phasor at the zero-charge offset, between the cycles either side of it."""
    side, offset = ("lag", LAG) if zero >= 0 else ("lead", -LAG)
    share = min(zero / offset, 1.0)
    return ripples["zero"] + share * (ripples[side] - ripples["zero"])


def lock_verdicts(ctx, plan, time, slip):
    """The lock detector's verdict on each judged cycle of the plan, 1 for flagged."""
    level = ctx.vdd / 2
    if sample(time, slip, FIRST_EDGE - 0.6e-9) < level:
        raise BenchError("slip was low while the lock detector was cleared")
    verdicts = {}
    for index, (name, _) in enumerate(plan.cycles):
        if name not in UNFLAGGED + FLAGGED:
            continue
        value = sample(time, slip, verdict_time(index))
        if abs(value - level) > 0.3 * ctx.vdd:
            verdicts[name] = int(value > level)
        else:
            raise BenchError(f"slip sat at {value:.3f} V, between the logic levels, after cycle {name}")
    return verdicts


def worst_magnitude(values):
    return abs(measure.worst(values))


def sample(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"no sample at {at:.4g} s in the record")
    return float(np.interp(at, time, value))


def check_bias(label, time, columns, start, stop):
    """The bias and servo nodes must hold their operating values through the charge cycles.

    The servo gates dip by about 4 mV as a hold is released and recover
    within a nanosecond, before the first charge cycle's window.
    """
    for name, limit in (("v(vcm)", 2e-3), ("v(ibias_cp)", 3e-3), ("v(xcp.gate_p)", 3e-3), ("v(xcp.gate_n)", 3e-3)):
        first, last = sample(time, columns[name], start), sample(time, columns[name], stop)
        if abs(last - first) > limit:
            raise BenchError(f"run {label}: {name} moved from {first:.4f} to {last:.4f} V across the measured cycles")


def lockdet_counts(runs):
    """Cases judged and wrong verdicts of the lock detector, by kind of cycle."""
    kinds = {"25ps": ("lag", "lead"), "60ps": ("late", "early"), "missing": ("missing",), "cleared": ("cleared",),
             "zero": ("zero",)}
    counts = {}
    for kind, names in kinds.items():
        judged = sum(run.judged(names) for run in runs)
        flagged = sum(run.flags(names) for run in runs)
        wrong = flagged if set(names) <= set(UNFLAGGED) else judged - flagged
        counts[kind] = (judged, wrong)
    return counts

# =============================================================================
# Preset
# =============================================================================

def preset_run(ctx, label, start_p, start_n, stop=1.2e-6):
    """Both filter sides from the given voltages with the pump held and preset asserted.

    Returns the common-mode error against VCM and the differential at 1 us (V).
    """
    wave = ctx.folder / f"preset_{label}.txt"
    body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vhold hold 0 {{vdd}}
vpreset preset 0 {{vdd}}
vidle idle 0 0
.option rshunt={RSHUNT}
xiup vss vdd idle up_n INVx2_ASAP7_75t_L
xiup2 vss vdd up_n up INVx2_ASAP7_75t_L
xiupb vss vdd up upb INVx2_ASAP7_75t_L
xidn vss vdd idle dn_n INVx2_ASAP7_75t_L
xidn2 vss vdd dn_n dn INVx2_ASAP7_75t_L
xidnb vss vdd dn dnb INVx2_ASAP7_75t_L
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
{pump_instance()}
xlpf cpp cpn vp vn vss lpf
xv2i vp vn en ibias_v2i starve_p starve_n vdd vss v2i
* The filter starts where it was left, every other node at its operating point.
.ic v(cpp)={start_p} v(xlpf.zp)={start_p} v(vp)={start_p}
.ic v(cpn)={start_n} v(xlpf.zn)={start_n} v(vn)={start_n}
.tran 1n {stop:.4e} 0 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(cpp) v(cpn) v(xlpf.zp) v(xlpf.zn) v(vcm)
.endc
"""
    ctx.run(f"preset_{label}", deck(ctx, f"clewlock pump, preset from {label}", body))
    names = ["v(cpp)", "v(cpn)", "v(xlpf.zp)", "v(xlpf.zn)", "v(vcm)"]
    time, columns = measure.read_wrdata(wave, names)
    at = 1e-6
    vcm = sample(time, columns["v(vcm)"], at)
    sides = [sample(time, columns[name], at) for name in names[:4]]
    common = max(abs((sides[0] + sides[1]) / 2 - vcm), abs((sides[2] + sides[3]) / 2 - vcm))
    differential = max(abs(sides[0] - sides[1]), abs(sides[2] - sides[3]))
    return common, differential


def preset_bench(ctx):
    vcm = ctx.vdd / 2
    for label, start_p, start_n in (("discharged", 0.0, 0.0), ("held", vcm + 0.1, vcm - 0.1)):
        common, differential = preset_run(ctx, label, start_p, start_n)
        ctx.report(f"preset_{label}_cm_error_mv", common * 1e3)
        ctx.report(f"preset_{label}_vd_mv", differential * 1e3)


# =============================================================================
# Hold leakage
# =============================================================================

def hold_bench(ctx, seeds=SEEDS, jobs=JOBS):
    """Worst differential leakage into the held filter over the nominal run and the seeds, at the window edge."""
    vcm = bias_point(ctx, 0.0, ctx.vdd / 2, "bias_vcm")["vcm"]
    cases = [("nominal", None)] + [(f"seed{seed}", seed) for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        leaks = list(pool.map(lambda case: hold_leak(ctx, case[0], vcm, WINDOW, case[1])[0], cases))
    ctx.report("hold_leak_nominal_na", leaks[0] * 1e9)
    ctx.report("hold_leak_na", worst_magnitude(leaks) * 1e9)


# =============================================================================
# Oscillator gain at 4.0 GHz
# =============================================================================

def oscillator_gain(ctx, band, tries=TUNING_TRIES):
    """Band, lock point and KVCO at 4.0 GHz, and whether the ring reaches it, from short tuning runs.

    The runs move toward the target as the loop bench's band search does.
    Where no band tried reaches 4.0 GHz inside the window, the nearest band
    is used at the window edge, and the last value returned is 0 so that the
    bench says so.
    """
    tried, nearest = {}, None
    for _ in range(tries):
        # tuning_run takes the 1 ps step at ff, where 2.5 ps stops the kit's cells.
        vd, frequency, _ = tuning_run(ctx, band, stop=TUNING_STOP)
        coefficients = fit_band(vd, frequency)
        tried[band] = coefficients
        if frequency.min() <= TARGET <= frequency.max():
            lock = solve_vd(coefficients, TARGET)
            if abs(lock) <= WINDOW:
                return band, lock, coefficients[1] + 2 * coefficients[2] * lock, 1
        miss = min(abs(frequency.max() - TARGET), abs(frequency.min() - TARGET))
        if nearest is None or miss < nearest[0]:
            edge = WINDOW if frequency.max() < TARGET else -WINDOW
            nearest = (miss, band, edge, coefficients[1] + 2 * coefficients[2] * edge)
        band = next_band(tried, band)
        if band in tried or not 0 <= band <= 15:
            break
    _, band, edge, kvco = nearest
    return band, edge, kvco, 0


# =============================================================================
# Main
# =============================================================================

def check_guard():
    if not (ROOT / "build" / "osdi" / "stepguard.osdi").exists():
        raise BenchError("build/osdi/stepguard.osdi is missing, so the runs have no step bound; run make osdi")


def report_run(run):
    flags = " ".join(f"{name} {value}" for name, value in run.verdicts.items())
    print(f"# {run.label:9s} vd {run.vd * 1e3:7.1f} mV  phase error {run.offset_ps:7.2f} ps  "
          f"lag {run.lag_fc_per_ps:.4f}  lead {run.lead_fc_per_ps:.4f} fC/ps  "
          f"ripple {abs(run.ripple) * 1e6:7.2f} uV  flags {flags or '-'}  cpu {run.cpu:5.1f} s", flush=True)


def bench(ctx, seeds=SEEDS, jobs=JOBS):
    start = cpu_seconds()
    check_guard()
    vcm = bias_point(ctx, 0.0, ctx.vdd / 2, "bias_vcm")["vcm"]
    ctx.vcm = vcm
    ctx.report("vcm_v", vcm)

    # Ring gain in the band that the loop chooses, with every slice on
    try:
        tuning = choose_band(ctx, first_band(ctx.corner), stop=TUNING_STOP)
        band, vd, kvco, reached = tuning.band, tuning.lock_vd, tuning.kvco, 1
    except BenchError as error:
        print(f"# {error}, so the nearest band is taken at the window edge", flush=True)
        band, vd, kvco, reached = oscillator_gain(ctx, first_band(ctx.corner))
    ctx.report("ring_reaches_target", reached)
    ctx.report("band", band)
    ctx.report("lock_vd_mv", vd * 1e3)
    ctx.report("kvco_ghz_per_v", kvco / 1e9)
    ctx.slices = SLICES
    ctx.report("slices", ctx.slices)
    zero_solution = operating_point(ctx, vcm, 0.0)[0]

    # Starting guesses
    # From the guess at 0 V an operating point 0.2 V away needs source
    # stepping, which took over three minutes at tt. A second solution a
    # small step away gives every run a guess drawn through the two.
    near = operating_point(ctx, vcm, GUESS_STEP, nodeset(zero_solution))[0]
    solutions = ((0.0, zero_solution), (GUESS_STEP, near))
    guess = nodeset(extrapolated(*solutions, vd))

    # Nominal run at the lock point, then the window edge and the seeds
    cases = [(NOMINAL, "nominal", vd, None, guess), (EDGE, "edge", WINDOW, None, nodeset(extrapolated(*solutions, WINDOW)))]
    cases += [(SEEDED, f"seed{seed}", vd, seed, guess) for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda case: lock_run(ctx, case[0], case[1], vcm, *case[2:]), cases))
    for run in runs:
        report_run(run)
    nominal, edge = runs[0], runs[1]
    seeded = runs[2:]

    # Phase error
    ctx.report("mismatch_sigma_mv", float(MISMATCH.rstrip("m")))
    ctx.report("seeds", len(seeds))
    if seeds:
        ctx.report("first_seed", seeds[0])
        ctx.report("last_seed", seeds[-1])
    ctx.report("charge_lag_fc_per_ps", nominal.lag_fc_per_ps)
    ctx.report("charge_lead_fc_per_ps", nominal.lead_fc_per_ps)
    ctx.report("nominal_phase_error_ps", nominal.offset_ps)
    ctx.report("edge_phase_error_ps", edge.offset_ps)
    ctx.report("static_phase_error_ps", worst_magnitude(run.offset_ps for run in runs))
    if len({round(run.offset_ps, 6) for run in seeded}) < len(seeded):
        raise BenchError("two seeds gave the same phase error, so the seed did not reach the mismatch")
    if len(seeded) >= 2:
        ctx.report("seed_phase_error_mean_ps", float(np.mean([run.offset_ps for run in seeded])))
        ctx.report("seed_phase_error_sigma_ps", float(np.std([run.offset_ps for run in seeded], ddof=1)))
        ctx.report("icp_mean_ua", float(np.mean([run.icp for run in seeded])) * 1e6)
        ctx.report("icp_spread_pct", measure.spread_pct(run.icp for run in seeded))

    # Spur at the lock point
    ripple = max(abs(run.ripple) for run in runs if run.vd == vd)
    ctx.report("ripple_uv", ripple * 1e6)
    ctx.report("spur_dbc", measure.spur_dbc(kvco, ripple, FREF))

    # Lock detector
    counts = lockdet_counts([nominal] + seeded)
    for kind, (judged, wrong) in counts.items():
        ctx.report(f"lockdet_{kind}_cycles", judged)
        ctx.report(f"lockdet_{kind}_wrong", wrong)
    ctx.report("lockdet_false_flags", counts["zero"][1] + counts["25ps"][1])
    ctx.report("lockdet_missed_flags", counts["60ps"][1] + counts["missing"][1] + counts["cleared"][1])

    ctx.report("cpu_s", cpu_seconds() - start)


# =============================================================================
# Window edges, the short bench
# =============================================================================

EDGE_CONTROLS = (("zero", 0.0), ("high", WINDOW), ("low", -WINDOW))


def edges_bench(ctx, jobs=JOBS):
    """The nominal pump at zero control and at both window edges, with no ring and no seeds.

    It judges the static phase error where the pump's common mode and
    matching are hardest, in a few CPU-minutes, so that a fault in the pump
    shows on a short bench.
    """
    start = cpu_seconds()
    check_guard()
    vcm = bias_point(ctx, 0.0, ctx.vdd / 2, "bias_vcm")["vcm"]
    ctx.vcm = vcm
    ctx.report("vcm_v", vcm)
    zero_solution = operating_point(ctx, vcm, 0.0)[0]
    near = operating_point(ctx, vcm, GUESS_STEP, nodeset(zero_solution))[0]
    solutions = ((0.0, zero_solution), (GUESS_STEP, near))
    cases = [(label, vd, nodeset(extrapolated(*solutions, vd))) for label, vd in EDGE_CONTROLS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda case: lock_run(ctx, EDGE, f"edge_{case[0]}", vcm, case[1], None, case[2]),
                             cases))
    for (label, _, _), run in zip(cases, runs):
        report_run(run)
        ctx.report(f"{label}_phase_error_ps", run.offset_ps)
        ctx.report(f"{label}_charge_lag_fc_per_ps", run.lag_fc_per_ps)
        ctx.report(f"{label}_charge_lead_fc_per_ps", run.lead_fc_per_ps)
    ctx.report("static_phase_error_ps", worst_magnitude(run.offset_ps for run in runs))
    ctx.report("cpu_s", cpu_seconds() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector and pump bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="how many of the fixed seeds to run")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--preset", action="store_true", help="run the preset start-up cases, then stop")
    parser.add_argument("--hold", action="store_true", help="run the hold leakage over the seeds, then stop")
    parser.add_argument("--edges", action="store_true",
                        help="run the nominal pump at zero control and at both window edges, then stop")
    args = parser.parse_args(argv)
    try:
        ctx = shunted(context(args.corner, "pump"))
        if args.preset:
            preset_bench(ctx)
        elif args.hold:
            hold_bench(ctx, SEEDS[:args.seeds], args.jobs)
        elif args.edges:
            edges_bench(ctx, args.jobs)
        else:
            bench(ctx, SEEDS[:args.seeds], args.jobs)
    except (BenchError, sim.SimulationError, measure.MeasureError) as error:
        print(f"pump bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
