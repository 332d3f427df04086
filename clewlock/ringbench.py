# =============================================================================
# ringbench.py  ring range, gain, quadrature, bias restart and pump balance
# =============================================================================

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

from clewlock import measure, pumpbench, sim
from clewlock.loopbench import SLICES, BenchError, Context, band_code, context, wave_commands

ROOT = sim.ROOT

# Plan
BANDS      = 16
WINDOW     = (-0.2, 0.2)
SPAN       = (2.0e9, 4.0e9)
TARGET     = 4.0e9
GAIN_STEP  = 0.05
MISMATCH   = 15e-3
SEEDS      = tuple(range(1, 21))
PHY_LOAD   = "20f"

# Maximum steps
# The ff decks stop with timestep too small at the bias enable at 2.5 ps, and
# the tt decks at 5 ps, so ff runs at FAST_STEP. A run at another corner
# that stops so is run again once at FAST_STEP.
STEP       = 2.5e-12
FAST_STEP  = 1e-12

# Run timing
# Every run starts from uic at the held standby point with the V-to-I on. The
# ring gives its first edge within 0.2 ns, and a mismatch seed's period
# settles within 0.3% in three periods as its bias moves to its own point.
# A full control step settles in about 0.4 ns and a period, a band step
# within half a period. Each tap drives a div2, whose state makes alternate
# periods differ by about 0.3%, so the gain levels hold two whole periods.
# The band edges are read from half periods between complementary taps.
START_SETTLE     = 0.2e-9
START_PERIODS    = 3.0
CONTROL_SETTLE   = 0.4e-9
CONTROL_PERIODS  = 1.0
BAND_PERIODS     = 0.4
EDGE_PERIODS     = 0.8
GAIN_PERIODS     = 2.3
DIVIDER_PERIODS  = 4.6
GAIN_RUNS        = 3
CURVE_POWER      = 0.6
ATTEMPTS         = 3

# Quadrature runs
# Each seed is measured over the last two whole cycles of clk0, within 2% of
# 4.0 GHz. At the nominal lock point seeds ran from 2.3 to 5.2 GHz at tt, and
# their curves moved along the control as well as in frequency, so each seed
# gets its own band and control in up to TUNE_RUNS runs.
QUADRATURE_PERIODS = 3.1
QUADRATURE_CYCLES  = 2
TUNE_RUNS          = 7
TUNE_TOLERANCE     = 0.02

# Bias restart and check
BIAS_TOLERANCE    = 5e-3
RESTART_STOP      = 16e-9
RESTART_AT        = 0.5e-9
RESTART_TOLERANCE = 0.02

# Period guesses
# Band 0 at +0.2 V, the ratio of band 15 to band 0 and the fine range, as
# measured at each process corner. They only time the levels, and a level
# that runs short is run again longer.
GUESSES = {
    "tt": (0.138e-9, 4.0, 1.86),
    "ss": (0.185e-9, 5.1, 1.47),
    "ff": (0.111e-9, 3.2, 2.3),
}

# Stage nodes in standby, as the ring's holds leave them
HELD = {"s0p": 1, "s0n": 0, "s1p": 0, "s1n": 1, "s2p": 1, "s2n": 0, "s3p": 0, "s3n": 1}

# Relative bank capacitance of bits 0 to 3
BANK_WEIGHTS = (5.2, 9.0, 18.0, 45.0)

# Pump balance
# Each charge is taken in a run of its own, held at one common mode from its
# operating point. The class-B return and the replica servos move for tens
# of nanoseconds after a step of the held outputs, and levels stepped in one
# run put the zero at ss nearly twice as far above VCM as runs from their own
# operating points did. The search steps away from VCM through
# BALANCE_REACH until the charge changes sign and then closes on the zero by
# false position. A run has one settling cycle and one measured cycle.
BALANCE_CONTROLS  = (("high", WINDOW[1]), ("zero", 0.0), ("low", WINDOW[0]))
BALANCE_REACH     = (0.01, 0.03, 0.1, 0.2, 0.3)
BALANCE_TOLERANCE = 1e-3
BALANCE_REFINE    = 2
BALANCE_SETTLE    = 1
BALANCE_VECTORS   = ["i(vheldp)", "i(vheldn)", "v(vcm)"]
CHANNELS         = (2.0e9, 2.5e9, 3.0e9, 3.5e9, 4.0e9)


class ShortRun(BenchError):
    """Levels that held too few edges, with the longest tap period that each did show."""

    def __init__(self, message, seen):
        super().__init__(message)
        self.seen = seen


# =============================================================================
# Decks
# =============================================================================

class DeadRing(BenchError):
    """A ring whose taps do not move in a level's window: a design failure, not a short run."""


class Unreached(BenchError):
    """A mismatch seed that no band and control tunes to 4.0 GHz: a design failure of that seed."""


def parent_ports(name, path):
    """Port names of a hand-written parent, from its .subckt line."""
    text = (ROOT / path).read_text().replace("\n+", " ")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not found:
        raise BenchError(f"{path} defines no subcircuit {name}")
    return [word for word in found.group(1).split() if "=" not in word]


def instance(name, cell, path, nets):
    """An instance of a parent, wired by port name, so an added port fails loudly."""
    ports = parent_ports(cell, path)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell} has ports that this bench does not drive: {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def deck(ctx, title, body, parents=("spice/ring.spice",), mismatch=0.0, seed=1, nodesets=""):
    """Header, cells, parents and kit cells the cells lack, then the body."""
    parents_text = "\n".join((ROOT / path).read_text() for path in parents)
    used = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", parents_text + body)))
    netlist_text = Path(ctx.netlist).read_text()
    lacking = [name for name in used if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", netlist_text)]
    kit_file = ctx.folder / "kit.spice"
    kit_file.write_text(sim.kit_cells(lacking) if lacking else "* no kit cells needed\n")
    return "\n".join([title, own_seed(ctx.header), ".param cwire=0.15f", f".param mismatch={mismatch:g}",
                      f".option seed={seed}", ".option method=trap", ".option rshunt=1e10",
                      f'.include "{ctx.netlist}"', f'.include "{kit_file}"',
                      *[f'.include "{ROOT / path}"' for path in parents], nodesets, body, ".end", ""])


def own_seed(header):
    """The header without its seed, so that each mismatch run sets its own.

    Under signoff the header is an include, which is read and copied here.
    ngspice warns of a second seed option and keeps one of them, so only one
    may stand in a deck.
    """
    found = re.fullmatch(r'\s*\.include\s+"?([^"\n]+)"?\s*', header)
    text = Path(found.group(1)).read_text() if found else header
    return re.sub(r"(?im)^(\s*\.options?\b.*?)\bseed\s*=\s*\S+", r"\1", text)


def oscillator(bits, control, outbufs=False, vdd=0.7, clamp=False):
    """Bias, V-to-I, ring and the loads that the top hangs on the taps, with run high.

    With clamp, sources hold the stage nodes at their standby state, for the
    operating point that every run starts from. Without them the ring runs
    from its first step.
    """
    start = ["vrun run 0 {vdd}"]
    if clamp:
        start += [f"vclamp{node} xring.{node} 0 {vdd * level:g}" for node, level in HELD.items()]
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "ven bias_en 0 {vdd}",
        "vgate gate_en 0 {vdd}",
        *start,
        bits,
        control,
        "xbias bias_en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias",
        "xv2i vp vn run ibias_v2i starve_p starve_n vdd vss v2i",
        "xring starve_p starve_n b0 b1 b2 b3 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring",
        "* Pump bias inputs, from the pump's own reference diodes",
        "npcp ibias_cp ibias_cp vdd vdd pmos_lvt l=40n nfin=8",
        "nnamp ibias_amp ibias_amp vss vss nmos_lvt l=20n nfin=4",
        "* Tap loads of the top",
        "xdiv2 ph0 run half half_b vdd vss div2",
        "xgate0 ph0 gate_en gated0 vdd vss outgate",
        "xgate1 ph2 gate_en gated1 vdd vss outgate",
        "xgate2 ph4 gate_en gated2 vdd vss outgate",
        "xgate3 ph6 gate_en gated3 vdd vss outgate",
    ]
    if outbufs:
        for index in range(4):
            lines += [f"xbuf{index} gated{index} clk{index} vdd vss outbuf", f"cphy{index} clk{index} vss {PHY_LOAD}"]
    return "\n".join(lines)


def static_bits(band):
    return "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(band_code(band)))


def stepped_bits(bands, starts, edge=20e-12):
    """Band code sources that step to each band at its level's start."""
    lines = []
    for bit in range(4):
        values = [band_code(band)[bit] for band in bands]
        pairs = [(0.0, values[0])]
        for start, before, after in zip(starts[1:], values, values[1:]):
            if before != after:
                pairs += [(start, before), (start + edge, after)]
        text = " ".join(f"{time:.6e} {'{vdd}' if value else 0}" for time, value in pairs)
        lines.append(f"vb{bit} b{bit} 0 pwl({text})")
    return "\n".join(lines)


def differential(pairs, vcm, common=None):
    """vp and vn about VCM, each side half the differential control.

    VCM is the bias block's own, from its enabled operating point. At ff,
    sides that followed v(vcm) through controlled sources stopped the run
    with timestep too small at vp. Given common, a function of the control,
    the sides are placed about its common mode in place of VCM.
    """
    middle = common or (lambda vd: vcm)
    sides = []
    for name, sign in (("vp", 1), ("vn", -1)):
        text = " ".join(f"{time:.6e} {middle(vd) + sign * vd / 2:.6f}" for time, vd in pairs)
        sides.append(f"vcontrol{name[-1]} {name} 0 pwl({text})")
    return "\n".join(sides)


# =============================================================================
# Standby operating point
# =============================================================================

@dataclass
class Standby:
    voltages: dict

    def nodesets(self, outbufs=False):
        """Nodeset lines for a deck, without the nets of loads that it lacks."""
        lines = []
        for name, value in self.voltages.items():
            if not outbufs and name.startswith(("xbuf", "clk", "cphy")):
                continue
            lines.append(f".nodeset v({name})={value:.6g}")
        return "\n".join(lines)

    def presets(self, outbufs=False):
        """.ic lines for every node, supplies and enables included, for a run from uic."""
        return "\n".join(line.replace(".nodeset", ".ic") for line in self.nodesets(outbufs).splitlines())


def standby_point(ctx):
    """Node voltages of the oscillator held at its standby state with the V-to-I on.

    Sources hold the stage nodes, so the point has one answer. It is found
    first with the typical models, where it converges in about 5 s, and
    scaled to the corner's supply, then at the corner from that guess. Every
    run starts from it with uic, because mismatch seeds found their own
    operating points only through gmin and source stepping, at about 30 s
    each at tt.
    """
    listing = ctx.folder / "standby_point.txt"
    pdk = os.environ.get("PDK_ROOT", "")
    typical = "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", ".temp 25", ".param vdd=0.7",
                         ".param res_scale=1", ".param cap_scale=1"]) + "\n"
    guess = Standby({})
    for header, vdd, scale in ((typical, 0.7, ctx.vdd / 0.7), (ctx.header, ctx.vdd, 1.0)):
        body = "\n".join([oscillator(static_bits(0), differential([(0.0, 0.0)], ctx.vcm / scale), True, vdd, True),
                          ".control", "op", f"print all > {listing}", ".endc"])
        own = Context(ctx.corner, ctx.vdd, ctx.params, ctx.folder, header, ctx.netlist)
        listing.unlink(missing_ok=True)
        ctx.run("standby_point", deck(own, "clewlock ring standby point", body, nodesets=guess.nodesets(True)))
        voltages = {}
        for line in listing.read_text().splitlines():
            found = re.match(r"\s*([\w.\[\]]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if found:
                voltages[found.group(1).lower()] = float(found.group(2)) * scale
        if len(voltages) < 200:
            raise BenchError(f"the standby point {listing} holds {len(voltages)} node voltages")
        guess = Standby(voltages)
    return guess


# =============================================================================
# Levels
# =============================================================================

@dataclass
class Level:
    band: int
    vd: float
    periods: float = GAIN_PERIODS
    halves: bool = False


@dataclass
class Sweep:
    levels: list
    frequencies: np.ndarray
    windows: list
    cpu: float
    divider_ratio: float = float("nan")
    quadrature: np.ndarray = field(default_factory=lambda: np.zeros((0, 4)))


def process(ctx):
    if os.environ.get("SIGNOFF_PROCESS"):
        return os.environ["SIGNOFF_PROCESS"].lower()
    found = re.search(r"7nm_(\w\w)\.pm", own_seed(ctx.header), re.I)
    if found:
        return found.group(1).lower()
    table = sim.corners()
    if ctx.corner not in table:
        raise BenchError(f"the process of corner {ctx.corner} can't be found")
    return table[ctx.corner]["process"]


def bank_share(band):
    return sum(weight for bit, weight in zip(band_code(band), BANK_WEIGHTS) if bit) / sum(BANK_WEIGHTS)


def guess(ctx, band, vd):
    """Expected period of a band at a control point, from the corner's guesses."""
    fastest, ratio, fine = GUESSES.get(process(ctx), GUESSES["tt"])
    return fastest * (1 + bank_share(band) * (ratio - 1)) * fine ** ((WINDOW[1] - vd) / (WINDOW[1] - WINDOW[0]))


def schedule(levels, periods):
    """Start, end of settling and end of each level."""
    windows, time = [], 0.0
    for index, (level, period) in enumerate(zip(levels, periods)):
        if index == 0:
            settle = START_SETTLE + START_PERIODS * period
        else:
            before = levels[index - 1]
            settle = 0.0
            if level.vd != before.vd:
                settle = max(settle, CONTROL_SETTLE + CONTROL_PERIODS * period)
            if level.band != before.band:
                settle = max(settle, BAND_PERIODS * period)
        windows.append((time, time + settle, time + settle + level.periods * period))
        time += settle + level.periods * period
    return windows


def control_pwl(levels, windows, edge=50e-12):
    pairs = [(0.0, levels[0].vd)]
    for index in range(1, len(levels)):
        if levels[index].vd != levels[index - 1].vd:
            start = windows[index][0]
            pairs += [(start, levels[index - 1].vd), (start + edge, levels[index].vd)]
    pairs.append((windows[-1][2], levels[-1].vd))
    return pairs


def sweep(ctx, name, levels, periods, standby, outbufs=False, mismatch=0.0, seed=1, step=STEP, common=None):
    """One run through the levels in turn, from uic at the standby point."""
    windows = schedule(levels, periods)
    taps = [f"v(ph{index})" for index in range(8)]
    clocks = [f"v(clk{index})" for index in range(4)] if outbufs else []
    vectors = taps + clocks + ["v(vcm)", "v(half)"]
    wave = ctx.folder / f"{name}.txt"
    bits = stepped_bits([level.band for level in levels], [window[0] for window in windows])
    control = differential(control_pwl(levels, windows), ctx.vcm, common)
    body = "\n".join([oscillator(bits, control, outbufs, ctx.vdd),
                      f".tran {step:.3e} {windows[-1][2]:.6e} uic",
                      wave_commands(wave, vectors)])
    title = f"clewlock ring {name}, mismatch {mismatch * 1e3:g} mV, seed {seed}"
    _, cpu = ctx.run(name, deck(ctx, title, body, mismatch=mismatch, seed=seed,
                                nodesets=standby.presets(outbufs)))
    times, columns = measure.read_wrdata(wave, vectors)
    check_bias(ctx, times, columns["v(vcm)"], windows[0][1], name)
    edges = [measure.crossings(times, columns[tap], ctx.vdd / 2) for tap in taps]
    # The taps move once at release as stage 0 flips, so a latched ring is
    # judged from the end of each level's settling, where a running ring has
    # every tap rising within a period.
    for index, (_, settled, stop) in enumerate(windows):
        if not any(np.any((rising >= settled) & (rising <= stop)) for rising in edges):
            raise DeadRing(f"{name}: the ring does not oscillate: no tap rises in level {index} (band "
                           f"{levels[index].band}, {levels[index].vd:+.3f} V) between {settled:.4g} and {stop:.4g} s")
    frequencies, seen, short = [], {}, []
    for index, (start, settled, stop) in enumerate(windows):
        try:
            measured = measure.half_period_frequency if levels[index].halves else measure.tap_frequency
            frequencies.append(measured(edges, settled, stop))
        except measure.MeasureError as error:
            frequencies.append(0.0)
            short.append(f"level {index} (band {levels[index].band}, {levels[index].vd:+.3f} V): {error}")
            gaps = np.concatenate([np.diff(rising[(rising >= start) & (rising <= stop)]) for rising in edges])
            seen[index] = float(gaps.max()) if gaps.size else 2 * (stop - start)
    if short:
        raise ShortRun(f"{name}: {short[0]}", seen)
    result = Sweep(levels, np.array(frequencies), windows, cpu)
    if outbufs:
        _, settled, stop = windows[-1]
        found = [measure.crossings(times, columns[clock], ctx.vdd / 2) for clock in clocks]
        found = [rising[(rising >= settled) & (rising <= stop)] for rising in found]
        rows = measure.quadrature_errors(found) if found[0].size >= 2 else np.zeros((0, 4))
        if rows.shape[0] < QUADRATURE_CYCLES:
            raise ShortRun(f"{name}: {rows.shape[0]} whole cycles of clk0 measured, {QUADRATURE_CYCLES} needed",
                           {len(levels) - 1: 1 / frequencies[-1]})
        result.quadrature = rows[-QUADRATURE_CYCLES:]
    top = int(np.argmin(periods))
    _, settled, stop = windows[top]
    half = measure.crossings(times, columns["v(half)"], ctx.vdd / 2)
    half = half[(half >= settled) & (half <= stop)]
    ring = edges[0][(edges[0] >= settled) & (edges[0] <= stop)]
    if half.size >= 2:
        result.divider_ratio = float(np.sum((ring > half[0]) & (ring <= half[-1])) / (half.size - 1))
    return result


def sweep_tries(ctx, name, levels, standby, outbufs=False, mismatch=0.0, seed=1, periods=None, common=None):
    """A sweep, run again with longer levels wherever a level ran short."""
    periods = periods or [guess(ctx, level.band, level.vd) for level in levels]
    step = FAST_STEP if process(ctx) == "ff" else STEP
    for _ in range(ATTEMPTS):
        try:
            return sweep(ctx, name, levels, periods, standby, outbufs, mismatch, seed, step, common)
        except sim.SimulationError as error:
            if "too small" not in str(error) or step == FAST_STEP:
                raise
            print(f"ring bench: {name}: {error}; run again at a {FAST_STEP * 1e12:g} ps step", file=sys.stderr)
            step = FAST_STEP
        except ShortRun as error:
            print(f"ring bench: {error}, run again with longer levels", file=sys.stderr)
            periods = [max(period * 1.4, error.seen[index] * 1.15) if index in error.seen else period
                       for index, period in enumerate(periods)]
    raise BenchError(f"{name}: a level still ran short after {ATTEMPTS} runs")


def check_bias(ctx, times, vcm, at, what):
    """VCM within 5 mV of the bias block's enabled operating point before the first measured level."""
    value = float(np.interp(at, times, vcm))
    if abs(value - ctx.vcm) > BIAS_TOLERANCE:
        raise BenchError(f"{what}: VCM is {value:.4f} V at {at * 1e9:.2f} ns against {ctx.vcm:.4f} V at its "
                         "operating point")


# =============================================================================
# Coverage and gain
# =============================================================================

def both_edges(bands):
    """Every band at the top of the window, then back down at the bottom, so the control steps once.

    The first level of band 0 is long enough for the div2 check at the top.
    """
    levels = [Level(band, vd, EDGE_PERIODS, halves=True)
              for vd, order in ((WINDOW[1], bands), (WINDOW[0], bands[::-1])) for band in order]
    if bands[0] == 0:
        levels[0] = Level(0, WINDOW[1], DIVIDER_PERIODS)
    return levels


def coverage(ctx, standby, jobs=1, common=None, prefix="bands"):
    """Lowest and highest frequency of every band, from two runs of eight bands each."""
    halves = [range(0, BANDS // 2), range(BANDS // 2, BANDS)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(lambda half: sweep_tries(ctx, f"{prefix}_{half[0]}_{half[-1]}", both_edges(list(half)),
                                                      standby, common=common),
                             halves))
    ranges = {}
    for run in runs:
        for level, frequency in zip(run.levels, run.frequencies):
            low, high = ranges.get(level.band, (np.inf, 0.0))
            ranges[level.band] = (min(low, frequency), max(high, frequency))
    return ranges, runs


def first_estimates(ranges, target=TARGET):
    """Bands that reach target, each with a first guess of the control that gives it.

    The V-to-I's current bends over at the top of the window, and at tt and
    ss the frequency over the window followed its share of the window to the
    power CURVE_POWER.
    """
    found = {}
    for band, (low, high) in ranges.items():
        if low <= target <= high:
            share = ((target - low) / (high - low)) ** (1 / CURVE_POWER)
            found[band] = WINDOW[0] + share * (WINDOW[1] - WINDOW[0])
    if not found:
        raise BenchError(f"no band reaches {target / 1e9:g} GHz inside the window")
    return found


def gain(ctx, band, vd, standby):
    """Frequency at three control points about vd, in one run."""
    low = min(max(vd - GAIN_STEP, WINDOW[0]), WINDOW[1] - 2 * GAIN_STEP)
    levels = [Level(band, point) for point in (low, low + GAIN_STEP, low + 2 * GAIN_STEP)]
    return sweep_tries(ctx, f"gain_{band}_{round(vd * 1e3):+d}mv", levels, standby)


def lock_gain(ctx, ranges, standby, target=TARGET):
    """Band that reaches target nearest mid-window, with the control and gain there.

    A run whose answer lies outside its points is run again about the
    answer, and a band that needs over 0.1 V is tried against its neighbour
    on the side of the target.
    """
    estimates = first_estimates(ranges, target)
    band = min(estimates, key=lambda key: abs(estimates[key]))
    vd, tried = estimates[band], {}
    for _ in range(GAIN_RUNS):
        run = gain(ctx, band, vd, standby)
        points = [level.vd for level in run.levels]
        found, slope = measure.gain_at(points, run.frequencies, target, WINDOW)
        if not min(points) - GAIN_STEP / 2 <= found <= max(points) + GAIN_STEP / 2:
            vd = found
            continue
        tried[band] = (found, slope)
        neighbour = band + 1 if found < 0 else band - 1
        if abs(found) <= 0.1 or neighbour in tried or neighbour not in estimates:
            break
        vd = estimates[neighbour] + found - estimates[band]
        band = neighbour
    if not tried:
        raise BenchError(f"no gain run of {GAIN_RUNS} found {target / 1e9:g} GHz inside its own control points")
    band = min(tried, key=lambda key: abs(tried[key][0]))
    return band, *tried[band]


# =============================================================================
# Pump balance
# =============================================================================

@dataclass
class LockCommonMode:
    label: str
    vd: float
    cm: float
    charge_at_vcm: float


def bands_holding(ranges, frequency):
    """Bands whose range contains frequency, in band order."""
    if not ranges:
        raise BenchError("no band ranges")
    try:
        frequency = float(frequency)
    except (TypeError, ValueError):
        raise BenchError(f"the channel {frequency!r} is not a frequency") from None
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"the channel {frequency:g} Hz is not a frequency")
    found = []
    for band, pair in sorted(ranges.items()):
        low, high = measure.checked_range(band, pair)
        if low <= frequency <= high:
            found.append(band)
    return found


def balance_deck(ctx, vd, cm, wave):
    """Detector, bias and the nominal pump with its outputs held about cm, from the operating point."""
    release = pumpbench.FIRST_EDGE - 0.5e-9
    clocks = [0.0] * (BALANCE_SETTLE + 1)
    stop = pumpbench.charge_window(BALANCE_SETTLE)[1] + 0.1e-9
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "ven en 0 {vdd}",
        f".option rshunt={pumpbench.RSHUNT}",
        pumpbench.clock_inputs(ctx.vdd, clocks),
        f"vclear clear 0 {pumpbench.falling_pwl(release)}",
        "xpfd ref div clear up upb dn dnb vdd vss pfd",
        "xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias",
        pumpbench.pump_instance(hold="vss", preset="vss", slices=SLICES),
        "* Outputs held, loaded by the V-to-I",
        f"vheldp cpp 0 {cm + vd / 2:.6f}",
        f"vheldn cpn 0 {cm - vd / 2:.6f}",
        "xv2i cpp cpn en ibias_v2i starve_p starve_n vdd vss v2i",
        pumpbench.edge_guard(ctx, clocks, clocks, [(release, None)]),
        f".tran 1p {stop:.4e} 0 {pumpbench.IDLE_STEP:.3e}",
        pumpbench.wave_control(wave, BALANCE_VECTORS)])
    return pumpbench.deck(ctx, f"clewlock pump balance at {vd * 1e3:+.0f} mV, {cm:.4f} V", body)


def balance_charge(ctx, name, vd, cm):
    """Net charge into both held outputs over the measured cycle (C)."""
    wave = ctx.folder / f"{name}.txt"
    sim.run_with_shunt_retry(ctx, name, balance_deck(ctx, vd, cm, wave), pumpbench.RSHUNT_RETRY,
                             ("Transient op failed", "initial timepoint", "Timestep too small"),
                             f"{name}: the run stopped before its end")
    times, columns = measure.read_wrdata(wave, BALANCE_VECTORS)
    start, stop = pumpbench.charge_window(BALANCE_SETTLE)
    check_bias(ctx, times, columns["v(vcm)"], start, name)
    return measure.window_charge(times, columns["i(vheldp)"] + columns["i(vheldn)"], start, stop)


def balance_search(charge, start, reach=BALANCE_REACH, tolerance=BALANCE_TOLERANCE, refine=BALANCE_REFINE):
    """Common mode at which charge(cm), the net charge a cycle, falls through zero, and the charge at start.

    A positive charge drives the common mode up, so the search steps away
    from start in the direction of the charge until its sign changes. It
    then closes on the zero by false position, halving the weight of an end
    that is kept twice, and interpolates between the last two ends.
    """
    if not (math.isfinite(start) and reach and all(step > 0 for step in reach)
            and all(later > earlier for earlier, later in zip(reach, reach[1:]))):
        raise BenchError("the balance search needs a start and rising positive steps")
    def sample(cm):
        value = float(charge(cm))
        if not math.isfinite(value):
            raise BenchError(f"the charge at {cm:.4f} V is not a number")
        return value

    first = sample(start)
    if first == 0:
        return start, first
    direction = 1.0 if first > 0 else -1.0
    low, low_charge = start, first
    for step in reach:
        high = start + direction * step
        high_charge = sample(high)
        if high_charge == 0:
            return high, first
        if (high_charge > 0) != (first > 0):
            break
        low, low_charge = high, high_charge
    else:
        side = "above" if first > 0 else "below"
        raise BenchError(f"the net charge a cycle does not change sign {side} {start:.4f} V within "
                         f"{reach[-1] * 1e3:g} mV")
    for _ in range(refine):
        if abs(high - low) <= tolerance:
            break
        middle = high - high_charge * (high - low) / (high_charge - low_charge)
        middle_charge = sample(middle)
        if middle_charge == 0:
            return middle, first
        if (middle_charge > 0) != (high_charge > 0):
            low, low_charge = high, high_charge
        else:
            low_charge /= 2
        high, high_charge = middle, middle_charge
    return high - high_charge * (high - low) / (high_charge - low_charge), first


def lock_common_modes(ctx, jobs=1):
    """Common mode of zero net pump charge a cycle at each control point, the searches side by side."""
    pumpbench.check_guard()
    # The pump's step spans are kept by process, so a crossing by hand takes
    # its process's, and a process that has none fails here.
    timing = replace(ctx, corner=process(ctx))
    pumpbench.edge_step(timing.corner)
    # The first deck written writes the kit file that the others share.
    balance_deck(timing, 0.0, ctx.vcm, timing.folder / "balance_kit.txt")

    def search(control):
        label, vd = control
        count = [0]

        def charge(cm):
            count[0] += 1
            return balance_charge(timing, f"balance_{label}_{count[0]}", vd, cm)

        cm, at_vcm = balance_search(charge, ctx.vcm)
        return LockCommonMode(label, vd, cm, at_vcm)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(search, BALANCE_CONTROLS))


# =============================================================================
# Quadrature
# =============================================================================

def quadrature(ctx, band, vd, seed, standby, mismatch=MISMATCH, name=None):
    """Spacing errors of clk0 to clk270 through outgate, outbuf and the PHY load, one mismatch seed."""
    levels = [Level(band, vd, QUADRATURE_PERIODS)]
    name = name or (f"quadrature_{seed}" if mismatch else "quadrature_nominal")
    run = sweep_tries(ctx, name, levels, standby, outbufs=True, mismatch=mismatch, seed=seed, periods=[1 / TARGET])
    return run.quadrature, run.frequencies[0]


@dataclass
class Seed:
    seed: int
    band: int
    vd: float
    frequency: float
    rows: np.ndarray
    runs: int


def nominal_frequency(ranges, band, vd):
    """Frequency of the nominal ring in band at control vd, on the curve of first_estimates."""
    low, high = ranges[band]
    share = (float(np.clip(vd, *WINDOW)) - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    return low + share ** CURVE_POWER * (high - low)


def tuned_quadrature(ctx, seed, ranges, band, vd, kvco, standby):
    """Quadrature of one seed with its own band and control for 4.0 GHz, as the loop would lock it.

    The control moves by the nominal gain at first and by the secant of the
    band's last two runs after that. Where the move would leave the window,
    the seed's frequency over the nominal one at the same band and control
    scales the nominal ranges, and the band that they place nearest
    mid-window is taken, leaving out the bands already run out of window.
    At tt seed 2 ran 30% fast at the lock point but 60% fast at the window's
    low edge, so a scale read at the edge picked a band far too slow; the
    scale is read where the seed was run, and only where that places no band
    is the seed run at the window's edge first.
    """
    rows, frequency = quadrature(ctx, band, vd, seed, standby, name=f"quadrature_{seed}_1")
    history, spent = [(band, vd, frequency)], set()
    for run in range(2, TUNE_RUNS + 1):
        if abs(frequency / TARGET - 1) <= TUNE_TOLERANCE:
            return Seed(seed, band, vd, frequency, rows, run - 1)
        slope = kvco
        same = [(point, found) for key, point, found in history if key == band]
        if len(same) >= 2 and same[-1][0] != same[-2][0]:
            secant = (same[-1][1] - same[-2][1]) / (same[-1][0] - same[-2][0])
            slope = secant if secant > 0 else kvco
        wanted = vd + (TARGET - frequency) / slope
        if WINDOW[0] <= wanted <= WINDOW[1]:
            vd = wanted
        else:
            scale = frequency / nominal_frequency(ranges, band, vd)
            scaled = {key: (low * scale, high * scale) for key, (low, high) in ranges.items()
                      if key not in spent | {band}}
            try:
                estimates = first_estimates(scaled)
            except BenchError as error:
                if vd in WINDOW:
                    raise Unreached(f"seed {seed}: {error}, at {frequency / 1e9:.4f} GHz in band {band} at "
                                    f"{vd * 1e3:+.1f} mV") from error
                vd = float(np.clip(wanted, *WINDOW))
            else:
                spent.add(band)
                band = min(estimates, key=lambda key: abs(estimates[key]))
                vd = estimates[band]
        rows, frequency = quadrature(ctx, band, vd, seed, standby, name=f"quadrature_{seed}_{run}")
        history.append((band, vd, frequency))
    if abs(frequency / TARGET - 1) > TUNE_TOLERANCE:
        raise Unreached(f"seed {seed}: {frequency / 1e9:.4f} GHz after {TUNE_RUNS} runs, band {band} at "
                        f"{vd * 1e3:+.1f} mV")
    return Seed(seed, band, vd, frequency, rows, TUNE_RUNS)


# =============================================================================
# Bias restart
# =============================================================================

def bias_nets(ctx):
    """Every net of the bias subcircuit, ports first."""
    text = Path(ctx.netlist).read_text().replace("\n+", " ")
    found = re.search(r"(?ims)^\.subckt\s+bias\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise BenchError("the netlist holds no bias subcircuit")
    ports = found.group(1).split()
    nets = list(ports)
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        count = 4 if words[0][0] in "NnMm" else 2
        nets.extend(word for word in words[1:1 + count] if "=" not in word)
    return ports, list(dict.fromkeys(net for net in nets if net not in ("vdd", "vss", "0")))


def bias_restart(ctx):
    """Bias from standby to within 2% of every output, loaded by the pump and the V-to-I.

    The run starts from the standby operating point, so every node sits where
    a long standby leaves it. The enabled values come from an operating point.
    """
    ports, nets = bias_nets(ctx)
    internal = [net for net in nets if net not in ports]
    pump_nets = {"up": "vss", "upb": "vdd", "dn": "vss", "dnb": "vdd", "hold": "vdd", "preset": "vss",
                 "outp": "cpp", "outn": "cpn", "ibias_cp": "cp_in", "ibias_amp": "amp_in", "vcm": "vcm",
                 "vdd": "vdd", "vss": "vss", **{f"en{index}": "bias_en" for index in range(8)}}
    common = "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "xbias bias_en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias",
        "vmcp cp_in ibias_cp 0",
        "vmamp amp_in ibias_amp 0",
        "vmv2i v2i_in ibias_v2i 0",
        instance("xcp", "cp", "spice/cp.spice", pump_nets),
        "xlpf cpp cpn filtp filtn vss lpf",
        "* The held filter keeps the control at VCM through standby.",
        "vctlp vp 0 {vdd/2}",
        "vctln vn 0 {vdd/2}",
        "xv2i vp vn bias_en v2i_in starve_p starve_n vdd vss v2i",
    ])
    parents = ("spice/cp.spice",)

    # Enabled operating point
    listing = ctx.folder / "bias_on.txt"
    body = "\n".join([common, "ven bias_en 0 {vdd}", ".control", "op",
                      f"print i(vmcp) i(vmamp) i(vmv2i) v(vcm) > {listing}", ".endc"])
    _, cpu_on = ctx.run("bias_on", deck(ctx, "clewlock bias, enabled operating point", body, parents))
    enabled = {}
    for line in listing.read_text().splitlines():
        found = re.match(r"\s*([\w()]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            enabled[found.group(1).lower()] = float(found.group(2))
    outputs = ["i(vmcp)", "i(vmamp)", "i(vmv2i)", "v(vcm)"]
    if any(name not in enabled for name in outputs):
        raise BenchError(f"the enabled bias point {listing} lacks {', '.join(n for n in outputs if n not in enabled)}")

    # Restart from standby
    wired = dict(zip(ports, ["bias_en", "ibias_cp", "ibias_amp", "ibias_v2i", "vcm", "vdd", "vss"]))
    vectors = outputs + [f"v({wired[net]})" for net in ports if net not in ("vdd", "vss")] \
        + [f"v(xbias.{net})" for net in internal]
    vectors = list(dict.fromkeys(vectors))
    wave = ctx.folder / "bias_restart.txt"
    enable = f"venable enable 0 pwl(0 0 {RESTART_AT:.4e} 0 {RESTART_AT + 20e-12:.4e} {{vdd}})\n" \
             "renable enable bias_en 500"
    body = "\n".join([common, enable, f".tran 5p {RESTART_STOP:.4e} 0 20p", wave_commands(wave, vectors)])
    _, cpu = ctx.run("bias_restart", deck(ctx, "clewlock bias restart from standby", body, parents))
    times, columns = measure.read_wrdata(wave, vectors)
    late = 0.0
    for name in outputs:
        target = enabled[name]
        outside = np.nonzero(np.abs(columns[name] - target) > RESTART_TOLERANCE * abs(target))[0]
        if outside.size and outside[-1] == times.size - 1:
            return float("inf"), highest_node(columns, vectors, ctx.vdd), enabled
        if outside.size:
            late = max(late, times[outside[-1] + 1] - RESTART_AT)
    return late, highest_node(columns, vectors, ctx.vdd), enabled


def highest_node(columns, vectors, vdd):
    """Largest excursion of a bias node above the supply, in volts."""
    return max(float(np.max(columns[name])) - vdd for name in vectors if name.startswith("v("))


# =============================================================================
# Bench
# =============================================================================

def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def report_channels(ctx, ranges, where):
    """Bands that hold each channel, as figures and a line each."""
    for channel in CHANNELS:
        holding = bands_holding(ranges, channel)
        ctx.report(f"bands_holding_{round(channel / 1e6)}mhz", len(holding), 3)
        named = f"bands {' '.join(map(str, holding))}" if holding else "no band"
        print(f"ring bench: {where} {channel / 1e9:.1f} GHz is held by {named}", flush=True)


def bench(ctx, jobs=1, seeds=SEEDS, quick=False, ranges_only=False, bands_only=False):
    start = cpu_seconds()

    # Bias restart
    restart, above, enabled = bias_restart(ctx)
    ctx.report("bias_restart_ns", restart * 1e9, 4)
    ctx.report("bias_above_supply_mv", above * 1e3, 3)
    ctx.report("ibias_v2i_ua", enabled["i(vmv2i)"] * 1e6, 4)
    ctx.vcm = enabled["v(vcm)"]
    ctx.report("vcm_v", ctx.vcm, 4)

    # Coverage from every band's window edges
    standby = standby_point(ctx)
    ranges, runs = coverage(ctx, standby, jobs)
    for band in sorted(ranges):
        ctx.report(f"band{band}_low_ghz", ranges[band][0] / 1e9, 5)
        ctx.report(f"band{band}_high_ghz", ranges[band][1] / 1e9, 5)
    ctx.report("bands_covering", measure.bands_covering(ranges, *SPAN), 3)
    ctx.report("fine_range_min", min(high / low for low, high in ranges.values()), 4)
    ctx.report("div2_ratio_top", runs[0].divider_ratio, 4)
    if bands_only:
        report_channels(ctx, ranges, "about VCM")
        ctx.report("cpu_s", cpu_seconds() - start, 4)
        return

    # Coverage about the pump's common-mode balance
    balance_start = cpu_seconds()
    balances = lock_common_modes(ctx, jobs)
    for result in balances:
        ctx.report(f"pump_cm_charge_{result.label}_fc", result.charge_at_vcm * 1e15, 4)
        ctx.report(f"lock_cm_{result.label}_v", result.cm, 4)
        ctx.report(f"lock_cm_{result.label}_offset_mv", (result.cm - ctx.vcm) * 1e3, 4)
    table = sorted((result.vd, result.cm) for result in balances)

    def common(vd):
        return float(np.interp(vd, [point for point, _ in table], [cm for _, cm in table]))

    locked, _ = coverage(ctx, standby, jobs, common, prefix="lock_bands")
    for band in sorted(locked):
        ctx.report(f"band{band}_lock_cm_low_ghz", locked[band][0] / 1e9, 5)
        ctx.report(f"band{band}_lock_cm_high_ghz", locked[band][1] / 1e9, 5)
    ctx.report("bands_covering_lock_cm", measure.bands_covering(locked, *SPAN), 3)
    report_channels(ctx, locked, "at the lock common mode")
    ctx.report("lock_cm_cpu_s", cpu_seconds() - balance_start, 4)
    if ranges_only:
        ctx.report("cpu_s", cpu_seconds() - start, 4)
        return

    # Gain at 4.0 GHz
    band, vd, kvco = lock_gain(ctx, ranges, standby)
    ctx.report("band", band, 3)
    ctx.report("lock_vd_mv", vd * 1e3, 4)
    ctx.report("kvco_ghz_per_v", kvco / 1e9, 4)

    # Quadrature, nominal and over the seeds
    nominal, frequency = quadrature(ctx, band, vd, 1, standby, mismatch=0.0)
    ctx.report("quadrature_ghz", frequency / 1e9, 5)
    ctx.report("quadrature_systematic_deg", abs(measure.worst(nominal.ravel())), 4)
    if not quick:
        print(f"ring bench: mismatch {MISMATCH * 1e3:g} mV sigma on every device, seeds "
              f"{' '.join(map(str, seeds))}", flush=True)
        ctx.report("mismatch_sigma_mv", MISMATCH * 1e3, 3)
        # A seed that does not oscillate or that no band tunes to 4.0 GHz is
        # a design failure of that seed: it is counted and named, the other
        # seeds run on, and the bench gives no quadrature error over the seeds.
        def one(seed):
            try:
                return tuned_quadrature(ctx, seed, ranges, band, vd, kvco, standby)
            except (DeadRing, Unreached) as error:
                print(f"ring bench: seed {seed}: {error}", flush=True)
                return (seed, isinstance(error, DeadRing))
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            found = list(pool.map(one, seeds))
        dead = [result[0] for result in found if isinstance(result, tuple) and result[1]]
        unreached = [result[0] for result in found if isinstance(result, tuple) and not result[1]]
        found = [result for result in found if not isinstance(result, tuple)]
        ctx.report("dead_seeds", len(dead), 3)
        ctx.report("unreached_seeds", len(unreached), 3)
        worst_by_seed = [measure.worst(result.rows.ravel()) for result in found]
        for result, value in zip(found, worst_by_seed):
            ctx.report(f"quadrature_seed{result.seed}_deg", value, 4)
            print(f"ring bench: seed {result.seed} band {result.band} at {result.vd * 1e3:+.1f} mV, "
                  f"{result.frequency / 1e9:.4f} GHz, {result.runs} runs", flush=True)
        spacing = np.concatenate([result.rows.ravel() for result in found])
        ctx.report("quadrature_sigma_deg", float(np.std(spacing)), 4)
        if dead or unreached:
            # No figure: the worst spacing of a ring that does not run at 4.0 GHz is not defined.
            causes = []
            if dead:
                causes.append(f"seeds {' '.join(map(str, dead))} do not oscillate")
            if unreached:
                causes.append(f"seeds {' '.join(map(str, unreached))} reach no band for {TARGET / 1e9:g} GHz")
            print(f"ring bench: no quadrature_error_deg: {' and '.join(causes)}; worst over the "
                  f"{len(found)} other seeds {abs(measure.worst(worst_by_seed)):.4g} deg", flush=True)
        else:
            ctx.report("quadrature_error_deg", abs(measure.worst(worst_by_seed)), 4)

    ctx.report("cpu_s", cpu_seconds() - start, 4)


def crossing(name, process_name, vdd, temp, scale):
    """A context for a run by hand at a crossing that the corners leave out."""
    folder = ROOT / "build" / "run" / "ring" / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not cells:
        raise BenchError("build/netlist holds no cell; run make netlist")
    text = "\n".join(path.read_text() for path in cells)
    netlist = folder / "cells.spice"
    netlist.write_text(text + "\n" + sim.kit_cells(sorted(set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", text)))))
    pdk = os.environ["PDK_ROOT"]
    header = "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_{process_name.upper()}.pm", f".temp {temp:g}",
                        f".param vdd={vdd:g}", f".param res_scale={scale:g}", f".param cap_scale={scale:g}"]) + "\n"
    return Context(name, vdd, {"res_scale": scale, "cap_scale": scale}, folder, header, str(netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--quick", action="store_true", help="leave out the mismatch seeds")
    parser.add_argument("--ranges", action="store_true", help="bias restart and band ranges only, about VCM and the pump's balance")
    parser.add_argument("--bands", action="store_true", help="bias restart and band ranges about VCM only")
    parser.add_argument("--crossing", nargs=5, metavar=("NAME", "PROCESS", "VDD", "TEMP", "SCALE"),
                        help="a crossing by hand, with res_scale and cap_scale both at SCALE")
    args = parser.parse_args(argv)
    try:
        if args.crossing:
            name, process_name, vdd, temp, scale = args.crossing
            ctx = crossing(name, process_name, float(vdd), float(temp), float(scale))
        else:
            ctx = context(args.corner, "ring")
        bench(ctx, args.jobs, quick=args.quick, ranges_only=args.ranges, bands_only=args.bands)
    except (BenchError, sim.SimulationError, measure.MeasureError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
