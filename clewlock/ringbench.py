# =============================================================================
# ringbench.py  ring range, gain, quadrature and bias restart
# =============================================================================

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clewlock import measure, sim
from clewlock.loopbench import BenchError, Context, band_code, context, wave_commands

ROOT = sim.ROOT

# Plan
POINTS = (-0.2, -0.1, 0.0, 0.1, 0.2)
SPAN = (2.0e9, 4.0e9)
TARGET = 4.0e9
MISMATCH = 15e-3
SEEDS = tuple(range(1, 21))
PHY_LOAD = "20f"

# Run lengths
# The ring runs steadily about 1.4 ns after run rises at ss. A control step
# needs about 0.35 ns, one period, before the frequency stays within 0.3%.
# Every tap drives a div2, whose state makes alternate periods differ by
# about 0.3%, so each level holds two whole periods or more.
STEP = 2.5e-12
# At ff the ring decks stopped with timestep too small at 1.5 and 2.5 ps
# steps, at node run, vp or the bias enable, so ff runs at 1 ps.
FAST_STEP = 1e-12
RUN_AT = 0.05e-9
START_SETTLE = 1.5e-9
LEVEL_SETTLE = 0.35e-9
LEVEL_PERIODS = 2.3
DIVIDER_PERIODS = 4.6
QUADRATURE_SETTLE = 2.0e-9
QUADRATURE_CYCLES = 2
RESTART_STOP = 30e-9
RESTART_AT = 0.5e-9
RESTART_TOLERANCE = 0.02
ATTEMPTS = 3

# Relative bank capacitance of bits 0 to 3. Used only to size the run of each
# band from the two end bands, and every run checks that it held enough cycles.
BANK_WEIGHTS = (0.29, 0.34, 0.79, 1.79)


class ShortRun(BenchError):
    """A level that held too few cycles, with the periods that the run did show."""

    def __init__(self, message, periods, levels):
        super().__init__(message)
        self.periods = periods
        self.levels = levels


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


def oscillator(band, control, outbufs=False, counter=False):
    """Bias, V-to-I, ring and the loads that the top hangs on the taps.

    run steps in 20 ps, as from the logic. The ring starts from its standby
    state, from which it finds an operating point.
    """
    bits = "\n".join(f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(band_code(band)))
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
    if counter:
        nets = {"clk": "half", "m0": "vdd", "m1": "vdd", "m2": "vdd", "restart": "vss", "div": "div",
                "vdd": "vdd", "vss": "vss"}
        lines.append(instance("xcount", "counter", "spice/counter.spice", nets))
    return "\n".join(lines)


def differential(name, levels):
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

    def nodesets(self, outbufs=False, counter=False):
        """Nodeset lines for a deck, without the nets of loads that it lacks."""
        lines = []
        for name, value in self.voltages.items():
            if not outbufs and (name.startswith(("xbuf", "clk", "cphy")) or name.startswith("gated")):
                continue
            if not counter and (name.startswith("xcount") or name == "div"):
                continue
            lines.append(f".nodeset v({name})={value:.6g}")
        return "\n".join(lines)


def standby_point(ctx):
    """Node voltages of the oscillator in standby, given to every run as nodesets.

    Without them the operating point takes about 18 s of gmin and source
    stepping at tt, and fails at ff. The point is found once with the typical
    models, where it converges, and scaled to the corner's supply. The
    corner's own models are tried only if that fails.
    """
    listing = ctx.folder / "standby_point.txt"
    body = "\n".join([oscillator(0, differential("control", "0 0"), outbufs=True, counter=True),
                      ".control", "op", f"print all > {listing}", ".endc"])
    pdk = os.environ.get("PDK_ROOT", "")
    typical = "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", ".temp 25", ".param vdd=0.7",
                         ".param res_scale=1", ".param cap_scale=1"]) + "\n"
    cpu = 0.0
    for header, scale in ((typical, ctx.vdd / 0.7), (ctx.header, 1.0)):
        own = Context(ctx.corner, ctx.vdd, ctx.params, ctx.folder, header, ctx.netlist)
        listing.unlink(missing_ok=True)
        try:
            _, used = ctx.run("standby_point", deck(own, "clewlock ring standby point", body,
                                                     parents=("spice/ring.spice", "spice/counter.spice")))
            cpu += used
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
        return Standby(voltages), cpu
    raise BenchError("no operating point of the oscillator in standby, at the corner or at typical")


_STANDBY = {}


def cached_standby(ctx):
    """The standby point of this corner's folder, found on first use."""
    key = str(ctx.folder)
    if key not in _STANDBY:
        _STANDBY[key] = standby_point(ctx)[0]
    return _STANDBY[key]


# =============================================================================
# Tuning
# =============================================================================

@dataclass
class Tuning:
    band: int
    points: tuple
    frequencies: np.ndarray
    cpu: float
    divider_ratio: float = float("nan")

    @property
    def range(self):
        return measure.band_range(self.frequencies)

    def coefficients(self):
        return np.polynomial.polynomial.polyfit(self.points, self.frequencies, 2)


def schedule(points, periods, divider=False):
    """Start and end of each static level, from a guess of the period at each."""
    windows, time = [], RUN_AT
    for index, period in enumerate(periods):
        settle = START_SETTLE if index == 0 else LEVEL_SETTLE
        length = (DIVIDER_PERIODS if divider and index == len(periods) - 1 else LEVEL_PERIODS) * period
        windows.append((time, time + settle, time + settle + length))
        time += settle + length
    return windows


def staircase(points, windows, edge=100e-12):
    pairs = [(0.0, points[0])]
    for index, (start, _, _) in enumerate(windows[1:], 1):
        pairs += [(start, points[index - 1]), (start + edge, points[index])]
    pairs.append((windows[-1][2], points[-1]))
    return " ".join(f"{time:.6e} {value:g}" for time, value in pairs)


def step(ctx):
    process = os_process(ctx)
    return FAST_STEP if process == "ff" else STEP


def os_process(ctx):
    if os.environ.get("SIGNOFF_PROCESS"):
        return os.environ["SIGNOFF_PROCESS"].lower()
    found = re.search(r"7nm_(\w\w)\.pm", ctx.header)
    if found:
        return found.group(1).lower()
    table = sim.corners()
    if ctx.corner not in table:
        raise BenchError(f"the process of corner {ctx.corner} can't be found")
    return table[ctx.corner]["process"]


def tuning(ctx, band, points=POINTS, periods=None, divider=False, standby=None):
    """Ring frequency of one band at each control point, each held static in turn.

    periods is a guess of the period at each point, from which the levels are
    timed. A level that holds less than a whole period of every tap raises
    ShortRun. With divider, the real div2 and counter are checked at the last
    point and their ratio is kept.
    """
    periods = list(periods) if periods is not None else [1 / 1.2e9] * len(points)
    windows = schedule(points, periods, divider)
    taps = [f"v(ph{index})" for index in range(8)]
    vectors = taps + ["v(vcm)", "v(half)"]
    wave = ctx.folder / f"tuning_{band}.txt"
    body = "\n".join([oscillator(band, differential("control", staircase(points, windows)), counter=divider),
                      f".tran {step(ctx):.3e} {windows[-1][2]:.6e}",
                      wave_commands(wave, vectors)])
    standby = standby or cached_standby(ctx)
    nodesets = standby.nodesets(counter=divider)
    log, cpu = ctx.run(f"tuning_{band}", deck(ctx, f"clewlock ring tuning, band {band}", body,
                                              parents=("spice/ring.spice", "spice/counter.spice"), nodesets=nodesets))
    times, columns = measure.read_wrdata(wave, vectors)
    check_bias(ctx, times, columns["v(vcm)"], windows[0][1], f"band {band}")
    edges = [measure.crossings(times, columns[tap], ctx.vdd / 2) for tap in taps]
    frequencies, short = [], []
    for index, (_, start, stop) in enumerate(windows):
        periods_seen = []
        for tap, rising in enumerate(edges):
            inside = rising[(rising >= start) & (rising <= stop)]
            if inside.size < 3:
                short.append((index, f"{points[index]:+.2f} V: tap {tap} gave {inside.size} edges "
                                     f"in {(stop - start) * 1e9:.3f} ns"))
                break
            whole = (inside.size - 1) // 2 * 2
            periods_seen.append((inside[whole] - inside[0]) / whole)
        frequencies.append(1 / float(np.mean(periods_seen)) if len(periods_seen) == len(edges) else 0.0)
    if short:
        # A level's own edges give its period, else its length is a lower bound.
        seen = []
        for index, (_, start, stop) in enumerate(windows):
            gaps = [np.diff(rising[(rising >= windows[index][0]) & (rising <= stop)]) for rising in edges]
            gaps = np.concatenate([gap for gap in gaps if gap.size] or [np.zeros(0)])
            seen.append(float(gaps.max()) if gaps.size else 2 * (stop - start))
        raise ShortRun(f"band {band}, {short[0][1]}", seen, {index for index, _ in short})
    result = Tuning(band, tuple(points), np.array(frequencies), cpu)
    if divider:
        _, start, stop = windows[-1]
        half = measure.crossings(times, columns["v(half)"], ctx.vdd / 2)
        half = half[(half >= start) & (half <= stop)]
        ring = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
        if half.size < 2:
            result.divider_ratio = 0.0
        else:
            counted = np.sum((ring > half[0]) & (ring <= half[-1]))
            result.divider_ratio = float(counted / (half.size - 1))
    return result


def check_bias(ctx, times, vcm, at, what):
    """VCM at its operating value, vdd/2, before the first measured level."""
    value = float(np.interp(at, times, vcm))
    if abs(value - ctx.vdd / 2) > 0.02 * ctx.vdd:
        raise BenchError(f"{what}: VCM is {value:.4f} V at {at * 1e9:.2f} ns, not near vdd/2")


def tuning_tries(ctx, band, periods, divider=False, standby=None):
    """Tuning of one band, with longer levels whenever a level ran short."""
    cpu = 0.0
    for _ in range(ATTEMPTS):
        try:
            result = tuning(ctx, band, POINTS, periods, divider, standby)
            result.cpu += cpu
            return result
        except ShortRun as error:
            print(f"ring bench: {error}, run again with longer levels", file=sys.stderr)
            periods = [max(period * 1.3, seen * 1.15) if index in error.levels else period
                       for index, (period, seen) in enumerate(zip(periods, error.periods))]
    raise BenchError(f"band {band}: every level still ran short after {ATTEMPTS} runs")


def bank_share(band):
    return sum(weight for bit, weight in zip(band_code(band), BANK_WEIGHTS) if bit) / sum(BANK_WEIGHTS)


def every_band(ctx, standby, jobs=1):
    """All sixteen bands. The end bands come first, and their periods time the rest."""
    slow = tuning_tries(ctx, 15, [1 / 1.2e9] * len(POINTS), standby=standby)
    fast = tuning_tries(ctx, 0, list(1 / slow.frequencies), divider=True, standby=standby)
    low, high = 1 / fast.frequencies, 1 / slow.frequencies

    def one(band):
        guess = low + (high - low) * bank_share(band)
        return tuning_tries(ctx, band, list(np.minimum(guess * 1.25, high)), standby=standby)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        middle = list(pool.map(one, range(1, 15)))
    return {result.band: result for result in [fast, *middle, slow]}


def kvco_at(tunings, target=TARGET):
    """Band whose curve reaches target nearest mid-window, its control and gain there."""
    best = None
    for result in tunings.values():
        lowest, highest = result.range
        if not lowest <= target <= highest:
            continue
        c0, c1, c2 = result.coefficients()
        roots = np.roots([c2, c1, c0 - target]) if abs(c2) > 1e-6 * abs(c1) else np.array([(target - c0) / c1])
        real = [root.real for root in roots if abs(root.imag) < 1e-9 and min(POINTS) <= root.real <= max(POINTS)]
        if not real:
            continue
        vd = min(real, key=abs)
        if best is None or abs(vd) < abs(best[1]):
            best = (result.band, vd, c1 + 2 * c2 * vd)
    return best


def nearest_point(tunings, target=TARGET):
    """Band and control point of the nearest measured frequency, for a corner that misses target."""
    band, index = min(((result.band, index) for result in tunings.values() for index in range(len(POINTS))),
                      key=lambda pair: abs(tunings[pair[0]].frequencies[pair[1]] - target))
    return band, POINTS[index]


# =============================================================================
# Quadrature
# =============================================================================

def quadrature(ctx, band, vd, seed, mismatch=MISMATCH, frequency=TARGET, standby=None):
    """Spacing errors of clk0 to clk270 through outgate, outbuf and the PHY load, one mismatch seed."""
    stop = RUN_AT + QUADRATURE_SETTLE + (QUADRATURE_CYCLES + 0.6) / frequency
    vectors = [f"v(clk{index})" for index in range(4)]
    wave = ctx.folder / f"quadrature_{seed}.txt"
    body = "\n".join([oscillator(band, differential("control", f"0 {vd:g}"), outbufs=True),
                      f".tran {step(ctx):.3e} {stop:.6e}",
                      wave_commands(wave, vectors)])
    title = f"clewlock ring quadrature, band {band}, seed {seed}, mismatch {mismatch * 1e3:g} mV"
    standby = standby or cached_standby(ctx)
    nodesets = standby.nodesets(outbufs=True)
    log, cpu = ctx.run(f"quadrature_{seed}", deck(ctx, title, body, mismatch=mismatch, seed=seed, nodesets=nodesets))
    times, columns = measure.read_wrdata(wave, vectors)
    edges = [measure.crossings(times, columns[name], ctx.vdd / 2) for name in vectors]
    edges = [rising[rising > RUN_AT + QUADRATURE_SETTLE - 1 / frequency] for rising in edges]
    rows = measure.quadrature_errors(edges)
    if rows.shape[0] < QUADRATURE_CYCLES:
        raise BenchError(f"seed {seed}: {rows.shape[0]} whole cycles of clk0 after the start, "
                         f"{QUADRATURE_CYCLES} needed")
    rows = rows[-QUADRATURE_CYCLES:]
    return rows, cpu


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
            return float("inf"), highest_node(columns, vectors, ctx.vdd), cpu + cpu_on, enabled
        if outside.size:
            late = max(late, times[outside[-1] + 1] - RESTART_AT)
    return late, highest_node(columns, vectors, ctx.vdd), cpu + cpu_on, enabled


def highest_node(columns, vectors, vdd):
    """Largest excursion of a bias node above the supply, in volts."""
    return max(float(np.max(columns[name])) - vdd for name in vectors if name.startswith("v("))


# =============================================================================
# Bench
# =============================================================================

def bench(ctx, jobs=1, seeds=SEEDS, quick=False):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Bias restart
    restart, above, _, enabled = bias_restart(ctx)
    ctx.report("bias_restart_ns", restart * 1e9, 4)
    ctx.report("bias_above_supply_mv", above * 1e3, 3)
    ctx.report("ibias_v2i_ua", enabled["i(vmv2i)"] * 1e6, 4)
    ctx.report("ibias_cp_ua", enabled["i(vmcp)"] * 1e6, 4)

    # Tuning of every band
    standby = cached_standby(ctx)
    tunings = every_band(ctx, standby, jobs)
    for band in sorted(tunings):
        lowest, highest = tunings[band].range
        ctx.report(f"band{band}_low_ghz", lowest / 1e9, 5)
        ctx.report(f"band{band}_high_ghz", highest / 1e9, 5)
    ranges = {band: result.range for band, result in tunings.items()}
    ctx.report("bands_covering", measure.bands_covering(ranges, *SPAN), 3)
    fine = min(high / low for low, high in ranges.values())
    ctx.report("fine_range_min", fine, 4)
    ctx.report("div2_ratio_top", tunings[0].divider_ratio, 4)
    ctx.report("div2_top_ghz", tunings[0].frequencies[-1] / 1e9, 5)

    # Gain at 4.0 GHz
    found = kvco_at(tunings)
    if found is None:
        band, vd = nearest_point(tunings)
        frequency = float(tunings[band].frequencies[POINTS.index(vd)])
        print(f"ring bench: no band reaches {TARGET / 1e9:g} GHz at {ctx.corner}; quadrature runs at "
              f"{frequency / 1e9:.3f} GHz, band {band}, {vd:+.2f} V", file=sys.stderr)
    else:
        band, vd, kvco = found
        frequency = TARGET
        ctx.report("kvco_ghz_per_v", kvco / 1e9, 4)
    ctx.report("band_4ghz", band, 3)
    ctx.report("lock_vd_mv", vd * 1e3, 4)
    ctx.report("quadrature_frequency_ghz", frequency / 1e9, 4)

    # Quadrature, nominal and over the seeds
    nominal, _ = quadrature(ctx, band, vd, 1, mismatch=0.0, frequency=frequency, standby=standby)
    ctx.report("quadrature_systematic_deg", abs(measure.worst(nominal.ravel())), 4)
    if not quick:
        print(f"ring bench: mismatch {MISMATCH * 1e3:g} mV sigma on every device, seeds "
              f"{' '.join(map(str, seeds))}", flush=True)
        ctx.report("mismatch_sigma_mv", MISMATCH * 1e3, 3)
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            runs = list(pool.map(lambda seed: quadrature(ctx, band, vd, seed, frequency=frequency,
                                                         standby=standby)[0], seeds))
        worst_by_seed = [measure.worst(rows.ravel()) for rows in runs]
        for seed, value in zip(seeds, worst_by_seed):
            print(f"quadrature_seed{seed}_deg = {value:.4f}")
        spacing = np.concatenate([rows.ravel() for rows in runs])
        ctx.report("quadrature_sigma_deg", float(np.std(spacing)), 4)
        ctx.report("quadrature_error_deg", abs(measure.worst(worst_by_seed)), 4)

    stop = resource.getrusage(resource.RUSAGE_CHILDREN)
    ctx.report("cpu_s", (stop.ru_utime + stop.ru_stime) - (start.ru_utime + start.ru_stime), 4)


def crossing(name, process, vdd, temp, scale):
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
    header = "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_{process.upper()}.pm", f".temp {temp:g}",
                        f".param vdd={vdd:g}", f".param res_scale={scale:g}", f".param cap_scale={scale:g}"]) + "\n"
    return Context(name, vdd, {"res_scale": scale, "cap_scale": scale}, folder, header, str(netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--quick", action="store_true", help="leave out the mismatch seeds")
    parser.add_argument("--bands", default="", help="tune only these bands, comma separated, and stop")
    parser.add_argument("--crossing", nargs=5, metavar=("NAME", "PROCESS", "VDD", "TEMP", "SCALE"),
                        help="a crossing by hand, with res_scale and cap_scale both at SCALE")
    args = parser.parse_args(argv)
    try:
        if args.crossing:
            name, process, vdd, temp, scale = args.crossing
            ctx = crossing(name, process, float(vdd), float(temp), float(scale))
        else:
            ctx = context(args.corner, "ring")
        if args.bands:
            bands = [int(band) for band in args.bands.split(",")]
            restart, above, _, _ = bias_restart(ctx)
            ctx.report("bias_restart_ns", restart * 1e9, 4)
            ctx.report("bias_above_supply_mv", above * 1e3, 3)
            standby = cached_standby(ctx)
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                results = list(pool.map(lambda band: tuning_tries(ctx, band, [1 / 1.5e9] * len(POINTS),
                                                                  standby=standby), bands))
            for result in results:
                print(f"band{result.band}_ghz = {' '.join(f'{value / 1e9:.4f}' for value in result.frequencies)}")
            return 0
        bench(ctx, args.jobs, quick=args.quick)
    except (BenchError, sim.SimulationError, measure.MeasureError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
