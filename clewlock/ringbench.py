# =============================================================================
# ringbench.py  ring range, gain, quadrature and bias restart
# =============================================================================

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from clewlock import measure, sim
from clewlock.loopbench import BenchError, Context, band_code, context, wave_commands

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
# At ff the ring decks stopped with timestep too small at 1.5 and 2.5 ps, so
# ff runs at 1 ps. At tt a 5 ps step stopped at the bias enable.
STEP       = 2.5e-12
FAST_STEP  = 1e-12

# Run timing
# run rises at RUN_AT. The V-to-I restarts from standby with it, and the ring
# gives its first edge about 0.8 ns later and runs within 0.3% after two more
# periods. A control step settles in about two periods, a band step in one.
RUN_AT          = 0.05e-9
START_SETTLE    = 1.2e-9
START_PERIODS   = 2.0
CONTROL_SETTLE  = 0.25e-9
CONTROL_PERIODS = 1.5
BAND_PERIODS    = 1.0
LEVEL_PERIODS   = 1.4
GAIN_PERIODS    = 2.3
ATTEMPTS        = 3

# Quadrature runs
# Each seed starts from standby and is measured over the last cycles of clk0.
QUADRATURE_PERIODS = 2.5
QUADRATURE_CYCLES  = 2

# Bias restart
RESTART_STOP      = 16e-9
RESTART_AT        = 0.5e-9
RESTART_TOLERANCE = 0.02

# Period guesses
# Band 0 at +0.2 V, the ratio of band 15 to band 0 and the fine range, as
# measured at each process corner. They only time the levels, and a level
# that runs short is run again longer.
GUESSES = {
    "tt": (0.165e-9, 3.4, 1.65),
    "ss": (0.195e-9, 3.3, 1.40),
    "ff": (0.135e-9, 3.5, 1.95),
}

# Relative bank capacitance of bits 0 to 3
BANK_WEIGHTS = (5.2, 6.1, 14.1, 32.0)


class ShortRun(BenchError):
    """Levels that held too few edges, with the longest tap period that each did show."""

    def __init__(self, message, seen):
        super().__init__(message)
        self.seen = seen


# =============================================================================
# Decks
# =============================================================================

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


def oscillator(bits, control, outbufs=False):
    """Bias, V-to-I, ring and the loads that the top hangs on the taps.

    run steps in 20 ps, as from the logic. The ring starts from its standby
    state, from which it finds an operating point.
    """
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "ven bias_en 0 {vdd}",
        "vgate gate_en 0 {vdd}",
        f"vrun run 0 pwl(0 0 {RUN_AT:.4e} 0 {RUN_AT + 20e-12:.4e} {{vdd}})",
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


def differential(levels):
    """vp and vn about the bias's own VCM, each side half the differential control."""
    return "\n".join([f"vcontrol vd 0 pwl({levels})",
                      "evp vp 0 vol='v(vcm) + v(vd)/2'",
                      "evn vn 0 vol='v(vcm) - v(vd)/2'"])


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


def standby_point(ctx):
    """Node voltages of the oscillator in standby, given to every run as nodesets.

    Without them each run's operating point takes about 18 s of gmin and
    source stepping at tt, and fails at ff. The point is found once at the
    corner. Where that fails, it is found with the typical models and scaled
    to the corner's supply.
    """
    listing = ctx.folder / "standby_point.txt"
    body = "\n".join([oscillator(static_bits(0), differential("0 0"), outbufs=True),
                      ".control", "op", f"print all > {listing}", ".endc"])
    pdk = os.environ.get("PDK_ROOT", "")
    typical = "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", ".temp 25", ".param vdd=0.7",
                         ".param res_scale=1", ".param cap_scale=1"]) + "\n"
    for header, scale in ((ctx.header, 1.0), (typical, ctx.vdd / 0.7)):
        own = Context(ctx.corner, ctx.vdd, ctx.params, ctx.folder, header, ctx.netlist)
        listing.unlink(missing_ok=True)
        try:
            ctx.run("standby_point", deck(own, "clewlock ring standby point", body))
        except sim.SimulationError as error:
            print(f"ring bench: standby point: {error}", file=sys.stderr)
            continue
        voltages = {}
        for line in listing.read_text().splitlines():
            found = re.match(r"\s*([\w.\[\]]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if found and found.group(1) not in ("vdd", "vss"):
                voltages[found.group(1).lower()] = float(found.group(2)) * scale
        if len(voltages) < 200:
            raise BenchError(f"the standby point {listing} holds {len(voltages)} node voltages")
        return Standby(voltages)
    raise BenchError("no operating point of the oscillator in standby, at the corner or at typical")


# =============================================================================
# Levels
# =============================================================================

@dataclass
class Level:
    band: int
    vd: float
    periods: float = LEVEL_PERIODS


@dataclass
class Sweep:
    levels: list
    frequencies: np.ndarray
    windows: list
    cpu: float
    divider_ratio: float = float("nan")
    quadrature: np.ndarray = field(default_factory=lambda: np.zeros((0, 4)))


def step(ctx):
    return FAST_STEP if process(ctx) == "ff" else STEP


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
            settle = RUN_AT + START_SETTLE + START_PERIODS * period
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
    return " ".join(f"{time:.6e} {value:g}" for time, value in pairs)


def sweep(ctx, name, levels, periods, standby, outbufs=False, mismatch=0.0, seed=1):
    """One run through the levels in turn. Each level's frequency comes from the taps' periods."""
    windows = schedule(levels, periods)
    taps = [f"v(ph{index})" for index in range(8)]
    clocks = [f"v(clk{index})" for index in range(4)] if outbufs else []
    vectors = taps + clocks + ["v(vcm)", "v(half)"]
    wave = ctx.folder / f"{name}.txt"
    bits = stepped_bits([level.band for level in levels], [window[0] for window in windows])
    body = "\n".join([oscillator(bits, differential(control_pwl(levels, windows)), outbufs),
                      f".tran {step(ctx):.3e} {windows[-1][2]:.6e}",
                      wave_commands(wave, vectors)])
    title = f"clewlock ring {name}, mismatch {mismatch * 1e3:g} mV, seed {seed}"
    _, cpu = ctx.run(name, deck(ctx, title, body, mismatch=mismatch, seed=seed,
                                nodesets=standby.nodesets(outbufs)))
    times, columns = measure.read_wrdata(wave, vectors)
    check_bias(ctx, times, columns["v(vcm)"], windows[0][1], name)
    edges = [measure.crossings(times, columns[tap], ctx.vdd / 2) for tap in taps]
    frequencies, seen, short = [], {}, []
    for index, (start, settled, stop) in enumerate(windows):
        try:
            frequencies.append(measure.tap_frequency(edges, settled, stop))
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
        rows = measure.quadrature_errors([rising[(rising >= settled) & (rising <= stop)] for rising in found])
        if rows.shape[0] < QUADRATURE_CYCLES:
            raise BenchError(f"{name}: {rows.shape[0]} whole cycles of clk0 measured, {QUADRATURE_CYCLES} needed")
        result.quadrature = rows[-QUADRATURE_CYCLES:]
    top = int(np.argmin([guess_period for guess_period in periods]))
    _, settled, stop = windows[top]
    half = measure.crossings(times, columns["v(half)"], ctx.vdd / 2)
    half = half[(half >= settled) & (half <= stop)]
    ring = edges[0][(edges[0] >= settled) & (edges[0] <= stop)]
    if half.size >= 2:
        result.divider_ratio = float(np.sum((ring > half[0]) & (ring <= half[-1])) / (half.size - 1))
    return result


def sweep_tries(ctx, name, levels, standby, outbufs=False, mismatch=0.0, seed=1):
    """A sweep, run again with longer levels wherever a level ran short."""
    periods = [guess(ctx, level.band, level.vd) for level in levels]
    cpu = 0.0
    for _ in range(ATTEMPTS):
        try:
            result = sweep(ctx, name, levels, periods, standby, outbufs, mismatch, seed)
            result.cpu += cpu
            return result
        except ShortRun as error:
            print(f"ring bench: {error}, run again with longer levels", file=sys.stderr)
            periods = [max(period * 1.4, error.seen[index] * 1.15) if index in error.seen else period
                       for index, period in enumerate(periods)]
    raise BenchError(f"{name}: a level still ran short after {ATTEMPTS} runs")


def check_bias(ctx, times, vcm, at, what):
    """VCM at its operating value, vdd/2, before the first measured level."""
    value = float(np.interp(at, times, vcm))
    if abs(value - ctx.vdd / 2) > 0.02 * ctx.vdd:
        raise BenchError(f"{what}: VCM is {value:.4f} V at {at * 1e9:.2f} ns, not near vdd/2")


# =============================================================================
# Coverage and gain
# =============================================================================

def both_edges(bands):
    """Every band at the top of the window, then back down at the bottom, so the control steps once."""
    return [Level(band, WINDOW[1]) for band in bands] + [Level(band, WINDOW[0]) for band in reversed(bands)]


def coverage(ctx, standby, jobs=1):
    """Lowest and highest frequency of every band, from two runs of eight bands each."""
    halves = [range(0, BANDS // 2), range(BANDS // 2, BANDS)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(lambda half: sweep_tries(ctx, f"bands_{half[0]}_{half[-1]}", both_edges(list(half)), standby),
                             halves))
    ranges = {}
    for run in runs:
        for level, frequency in zip(run.levels, run.frequencies):
            low, high = ranges.get(level.band, (np.inf, 0.0))
            ranges[level.band] = (min(low, frequency), max(high, frequency))
    return ranges, runs


def gain_band(ranges, target=TARGET):
    """Band whose straight line between the window edges reaches target nearest mid-window."""
    best = None
    for band, (low, high) in ranges.items():
        if not low <= target <= high:
            continue
        vd = WINDOW[0] + (target - low) / (high - low) * (WINDOW[1] - WINDOW[0])
        if best is None or abs(vd) < abs(best[1]):
            best = (band, vd)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e9:g} GHz inside the window")
    return best


def gain(ctx, band, vd, standby):
    """Frequency at three control points about vd, the last held longest, in one run."""
    low = min(max(vd - GAIN_STEP, WINDOW[0]), WINDOW[1] - 2 * GAIN_STEP)
    points = (low, low + 2 * GAIN_STEP, low + GAIN_STEP)
    levels = [Level(band, point, GAIN_PERIODS) for point in points]
    return sweep_tries(ctx, f"gain_{band}", levels, standby)


# =============================================================================
# Quadrature
# =============================================================================

def quadrature(ctx, band, vd, seed, standby, mismatch=MISMATCH):
    """Spacing errors of clk0 to clk270 through outgate, outbuf and the PHY load, one mismatch seed."""
    levels = [Level(band, vd, QUADRATURE_PERIODS)]
    run = sweep_tries(ctx, f"quadrature_{seed}" if mismatch else "quadrature_nominal", levels, standby,
                      outbufs=True, mismatch=mismatch, seed=seed)
    return run.quadrature, run.frequencies[0], run.cpu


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


def bench(ctx, jobs=1, seeds=SEEDS, quick=False, ranges_only=False):
    start = cpu_seconds()

    # Bias restart
    restart, above, enabled = bias_restart(ctx)
    ctx.report("bias_restart_ns", restart * 1e9, 4)
    ctx.report("bias_above_supply_mv", above * 1e3, 3)
    ctx.report("ibias_v2i_ua", enabled["i(vmv2i)"] * 1e6, 4)

    # Coverage from every band's window edges
    standby = standby_point(ctx)
    ranges, runs = coverage(ctx, standby, jobs)
    for band in sorted(ranges):
        ctx.report(f"band{band}_low_ghz", ranges[band][0] / 1e9, 5)
        ctx.report(f"band{band}_high_ghz", ranges[band][1] / 1e9, 5)
    ctx.report("bands_covering", measure.bands_covering(ranges, *SPAN), 3)
    ctx.report("fine_range_min", min(high / low for low, high in ranges.values()), 4)
    ctx.report("div2_ratio_top", runs[0].divider_ratio, 4)
    if ranges_only:
        ctx.report("cpu_s", cpu_seconds() - start, 4)
        return

    # Gain at 4.0 GHz
    band, _ = gain_band(ranges)
    run = gain(ctx, band, gain_band(ranges)[1], standby)
    vd, kvco = measure.gain_at([level.vd for level in run.levels], run.frequencies, TARGET, WINDOW)
    ctx.report("band", band, 3)
    ctx.report("lock_vd_mv", vd * 1e3, 4)
    ctx.report("kvco_ghz_per_v", kvco / 1e9, 4)

    # Quadrature, nominal and over the seeds
    nominal, frequency, _ = quadrature(ctx, band, vd, 1, standby, mismatch=0.0)
    ctx.report("quadrature_ghz", frequency / 1e9, 5)
    ctx.report("quadrature_systematic_deg", abs(measure.worst(nominal.ravel())), 4)
    if not quick:
        print(f"ring bench: mismatch {MISMATCH * 1e3:g} mV sigma on every device, seeds "
              f"{' '.join(map(str, seeds))}", flush=True)
        ctx.report("mismatch_sigma_mv", MISMATCH * 1e3, 3)
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            rows = list(pool.map(lambda seed: quadrature(ctx, band, vd, seed, standby)[0], seeds))
        worst_by_seed = [measure.worst(seed_rows.ravel()) for seed_rows in rows]
        for seed, value in zip(seeds, worst_by_seed):
            print(f"quadrature_seed{seed}_deg = {value:.4f}")
        spacing = np.concatenate([seed_rows.ravel() for seed_rows in rows])
        ctx.report("quadrature_sigma_deg", float(np.std(spacing)), 4)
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
    parser.add_argument("--ranges", action="store_true", help="bias restart and band ranges only")
    parser.add_argument("--crossing", nargs=5, metavar=("NAME", "PROCESS", "VDD", "TEMP", "SCALE"),
                        help="a crossing by hand, with res_scale and cap_scale both at SCALE")
    args = parser.parse_args(argv)
    try:
        if args.crossing:
            name, process_name, vdd, temp, scale = args.crossing
            ctx = crossing(name, process_name, float(vdd), float(temp), float(scale))
        else:
            ctx = context(args.corner, "ring")
        bench(ctx, args.jobs, quick=args.quick, ranges_only=args.ranges)
    except (BenchError, sim.SimulationError, measure.MeasureError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
