# =============================================================================
# logicbench.py  self-checking bench of clewlock_ctrl around the model
# =============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from clewlock import measure, sim

ROOT = sim.ROOT
RTL = ["rtl/clewlock_ctrl.sv", "rtl/clewlock_sync.sv", "rtl/clewlock_count.sv", "rtl/clewlock_lor.sv"]
RESET_TEST = "tests/logic/reset_test.sv"
COSIM = ROOT / "build" / "cosim" / "clewlock_ctrl.so"
MODEL = ROOT / "model" / "clewlock_model.spice"
MODEL_NAME = "clewlock_model"
MODEL_OSDI = ["ring_model.osdi", "stepguard.osdi", "edgeguard.osdi"]

# Loop plan and rules of the logic
FREF = 250e6
EDGE = 20e-12
GATE_PERIODS = 8
WAKE_CYCLES = 8
CHANNEL_WINDOW = 2.5e-6   # write of M to lock on the new channel, 2.13 us at most
# The first divided edge after a wake is late by the ring's restart delay, the
# bridges and the held control's error. A counter one clock off would put it
# two ring cycles (500 ps) out.
WAKE_ALIGN = 100e-12
LOCK_CYCLES = 16
WINDOW = 40e-12
WINDOW_EDGE = 0.2
KVCO_RATIO = 0.875     # tt gain over the zero-control frequency, per volt
HELD_DRIFT = 6e-3      # 0.5% of 4.0 GHz at the typical gain of 3.4 GHz/V

# Register map
CTRL, BAND, PUMP, STATUS, COUNT = range(5)
STATE_TRACK, STATE_STANDBY = 6, 8

# First band of the search for each M, as the logic's band plan has it
START_BAND = {8: 1, 7: 3, 6: 5, 5: 7, 4: 9}

# Ring curves at tt, f = f0 + kvco * vd, bands in falling order of frequency
TT_F0 = [4.600e9, 4.209e9, 3.851e9, 3.524e9, 3.224e9, 2.950e9, 2.700e9, 2.470e9,
         2.260e9, 2.068e9, 1.892e9, 1.731e9, 1.584e9, 1.450e9, 1.326e9, 1.214e9]
TT_KVCO = [0.875 * f for f in TT_F0]

# Digital vectors of the d_cosim instance, most significant bit first
INPUTS = ([f"d_wdata{bit}" for bit in range(7, -1, -1)] + [f"d_addr{bit}" for bit in range(3, -1, -1)]
          + ["d_we", "d_wedge", "d_dn", "d_slip", "d_standby", "d_rst", "d_div", "d_ref"])
OUTPUTS = ([f"d_rdata{bit}" for bit in range(7, -1, -1)]
           + ["d_ref_lost", "d_locked", "d_v2i", "d_bias"]
           + [f"d_en{bit}" for bit in range(7, -1, -1)]
           + ["d_restart", "d_clear", "d_preset", "d_hold", "d_run"]
           + [f"d_m{bit}" for bit in range(2, -1, -1)] + [f"d_band{bit}" for bit in range(3, -1, -1)])


class BenchError(RuntimeError):
    pass


# =============================================================================
# Waveforms
# =============================================================================

@dataclass
class Trace:
    """One digital signal as its change times and the value from each on."""
    times: np.ndarray
    values: np.ndarray

    def at(self, when):
        index = np.searchsorted(self.times, when, side="right") - 1
        return int(self.values[index]) if index >= 0 else 0

    def edges(self, rising=True, start=0.0, stop=math.inf):
        wanted = 1 if rising else 0
        chosen = (self.values == wanted) & (self.times >= start) & (self.times < stop)
        if self.times.size:
            chosen[0] &= self.times[0] > 0
        return self.times[chosen]

    def first(self, value, start=0.0, stop=math.inf):
        """First time from start on at which the signal holds value, or None."""
        if self.at(start) == value:
            return start
        found = self.times[(self.values == value) & (self.times > start) & (self.times < stop)]
        return float(found[0]) if found.size else None

    def high_anywhere(self, start, stop):
        return self.at(start) == 1 or bool(np.any((self.values == 1) & (self.times > start) & (self.times < stop)))


def read_vcd(path):
    """Traces of a VCD file of one-bit signals, as ngspice's eprvcd writes it."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such VCD file")
    codes, changes, scale, now, body = {}, {}, None, 0.0, False
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    words = path.read_text().split()
    index = 0
    while index < len(words):
        word = words[index]
        if word == "$timescale":
            text = ""
            index += 1
            while words[index] != "$end":
                text += words[index]
                index += 1
            found = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", text)
            if not found:
                raise BenchError(f"{path}: timescale {text} not understood")
            scale = int(found.group(1)) * units[found.group(2)]
        elif word == "$var":
            if index + 5 >= len(words) or words[index + 2] != "1":
                raise BenchError(f"{path}: only one-bit signals are read")
            codes[words[index + 3]] = words[index + 4]
            changes[words[index + 4]] = []
            index += 5
        elif word == "$enddefinitions":
            body = True
        elif body and word.startswith("#"):
            if scale is None:
                raise BenchError(f"{path}: no timescale before the first time")
            now = int(word[1:]) * scale
        elif body and word[0] in "01xXzZ" and word[1:] in codes:
            value = {"0": 0, "1": 1}.get(word[0], -1)
            changes[codes[word[1:]]].append((now, value))
        elif body and not word.startswith("$"):
            raise BenchError(f"{path}: unexpected word {word}")
        index += 1
    if not body or not codes:
        raise BenchError(f"{path}: no signals")
    traces = {}
    for name, points in changes.items():
        times = np.array([point[0] for point in points], float)
        values = np.array([point[1] for point in points], int)
        traces[name] = Trace(times, values)
    return traces


def bus(traces, stem, width, when):
    return sum(traces[f"{stem}{bit}"].at(when) << bit for bit in range(width))


def phase_errors(reference, divided):
    """Each divided rising edge against the nearest reference rising edge, in seconds."""
    if reference.size == 0 or divided.size == 0:
        return np.array([])
    index = np.clip(np.searchsorted(reference, divided), 1, reference.size - 1)
    before, after = reference[index - 1], reference[index]
    nearest = np.where(divided - before < after - divided, before, after)
    return divided - nearest


# =============================================================================
# Stimulus
# =============================================================================

@dataclass
class Stimulus:
    stop: float
    period: float = 1 / FREF
    start: float = 2e-9
    gaps: list = field(default_factory=list)      # (last edge kept before, resume at, shift)
    writes: list = field(default_factory=list)    # (time, address, data)
    reads: list = field(default_factory=list)     # (time, address)
    standby: list = field(default_factory=list)   # (from, to)
    window_edge: list = field(default_factory=list)  # (from, to)
    # The window comparator senses C1, because the pump's current through
    # R1 lifts the output far past the edge in every acquisition.
    comparator: bool = False
    steps: list = field(default_factory=list)     # (time, new period)
    params: dict = field(default_factory=dict)
    # From this time on the V-to-I gets no enable, so a ring stopped then
    # stays stopped.
    dead_from: float = None

    def reference_edges(self):
        edges, when, shift, period = [], self.start, 0.0, self.period
        gaps, steps = sorted(self.gaps), sorted(self.steps)
        while when + shift < self.stop:
            if steps and when >= steps[0][0]:
                period = steps.pop(0)[1]
            edge = when + shift
            inside = [gap for gap in gaps if gap[0] < edge < gap[1]]
            if inside:
                # The reference resumes on its grid as shifted so far, and
                # the gap's own shift applies from there on.
                gap = inside[0]
                resume = gap[1] - shift
                shift += gap[2]
                when = resume + (self.period - (resume - self.start) % self.period) % self.period
                gaps.remove(gap)
                continue
            edges.append(edge)
            when += period
        return np.array(edges)

    def write_edges(self):
        """Each write moved onto the first reference edge after its time."""
        return [(self.place(when), address, data) for when, address, data in self.writes]

    def read_edges(self):
        """Each read moved onto the first reference edge after its time."""
        return [(self.place(when), address) for when, address in self.reads]

    def place(self, when):
        edges = self.reference_edges()
        later = edges[edges > when + self.period / 2]
        if later.size == 0:
            raise BenchError(f"no reference edge after the access at {when * 1e9:.0f} ns")
        return float(later[0])

    def foreign_reads(self):
        """Spans in which reg_rdata holds a register other than STATUS."""
        accesses = [(when, address) for when, address, _ in self.write_edges()] + self.read_edges()
        return [(when, when + 1.25 * self.period) for when, address in accesses if address != STATUS]


def pwl(points):
    return " ".join(f"{when:.6e} {value:g}" for when, value in points)


def merged(intervals, edge=EDGE):
    """Intervals joined where they touch, so that no ramp runs back in time."""
    joined = []
    for start, stop in sorted(intervals):
        if joined and start <= joined[-1][1] + 2 * edge:
            joined[-1] = (joined[-1][0], max(joined[-1][1], stop))
        else:
            joined.append((start, stop))
    return joined


def level_pwl(intervals, vdd, edge=EDGE):
    points = [(0.0, 0.0)]
    for start, stop in merged(intervals, edge):
        points += [(start - edge / 2, 0.0), (start + edge / 2, vdd),
                   (stop - edge / 2, vdd), (stop + edge / 2, 0.0)]
    return pwl(points)


def reference_pwl(edges, period, vdd):
    """Square wave with a rising edge at each of edges, high for half its own period."""
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        own = edges[index + 1] - edge if index + 1 < len(edges) else period
        half = (own if own < 1.5 * period else period) / 2
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                   (edge + half - EDGE / 2, vdd), (edge + half + EDGE / 2, 0.0)]
    return pwl(points)


# =============================================================================
# Deck
# =============================================================================

@dataclass
class Context:
    folder: Path
    header: str
    netlist: str
    vdd: float
    osdi: list
    cpu: float = 0.0
    simulated: float = 0.0
    figures: dict = field(default_factory=dict)
    startup: "Run" = None
    chained: dict = field(default_factory=dict)

    def deck(self, title, stimulus):
        vdd = self.vdd
        period = stimulus.period
        edges = stimulus.reference_edges()
        writes = stimulus.write_edges()
        half = period / 2

        # Register port
        # Each access is held for one reference edge. Between accesses the
        # address rests on STATUS, so reg_rdata carries the state and the
        # flags, cal_fail among them.
        write_windows = [(when - half, when + half) for when, _, _ in writes]
        accesses = [(when, address) for when, address, _ in writes] + stimulus.read_edges()
        bit_windows = {f"addr{bit}": [] for bit in range(4)} | {f"wdata{bit}": [] for bit in range(8)}
        resting, since = [], 1e-9
        for when, _ in sorted(accesses):
            resting.append((since, when - half))
            since = when + half
        resting.append((since, stimulus.stop + period))
        for bit in range(4):
            if STATUS >> bit & 1:
                bit_windows[f"addr{bit}"] += [(start, stop) for start, stop in resting if stop > start]
        for when, address in accesses:
            for bit in range(4):
                if address >> bit & 1:
                    bit_windows[f"addr{bit}"].append((when - half, when + half))
        for when, address, data in writes:
            for bit in range(8):
                if data >> bit & 1:
                    bit_windows[f"wdata{bit}"].append((when - half, when + half))
        sources = [f"vref ref_clk 0 pwl({reference_pwl(edges, period, vdd)})",
                   f"vrst rst 0 pwl(0 0 5n 0 {5e-9 + EDGE:.4e} {vdd})",
                   f"vstandby standby 0 pwl({level_pwl(stimulus.standby, vdd)})",
                   f"vwe we 0 pwl({level_pwl(write_windows, vdd)})",
                   (f"bwindow window_edge 0 V = '{vdd} * (abs(v(xtop.xlpf.zp) - v(xtop.xlpf.zn)) > {WINDOW_EDGE})'"
                    if stimulus.comparator else
                    f"vwindow window_edge 0 pwl({level_pwl(stimulus.window_edge, vdd)})"),
                   "vzero zero 0 0"]
        sources += [f"v{name} {name} 0 pwl({level_pwl(windows, vdd)})" for name, windows in bit_windows.items()]

        model_params = " ".join(f"{name}={value:.6g}" for name, value in stimulus.params.items())
        inputs = ("ref_clk div_out rst standby slip dn_out window_edge we addr0 addr1 addr2 addr3 "
                  + " ".join(f"wdata{bit}" for bit in range(8)))
        digital_in = ("d_ref d_div d_rst d_standby d_slip d_dn d_wedge d_we d_addr0 d_addr1 d_addr2 d_addr3 "
                      + " ".join(f"d_wdata{bit}" for bit in range(8)))
        controls = ("band0 band1 band2 band3 m0 m1 m2 run hold preset pfd_clear restart "
                    + " ".join(f"en{bit}" for bit in range(8)) + " bias_en v2i_en gate_en0 gate_en1 gate_en2 gate_en3")
        v2i = "d_v2i_live" if stimulus.dead_from is not None else "d_v2i"
        digital_controls = ("d_band0 d_band1 d_band2 d_band3 d_m0 d_m1 d_m2 d_run d_hold d_preset d_clear "
                            "d_restart " + " ".join(f"d_en{bit}" for bit in range(8))
                            + f" d_bias {v2i} d_locked d_locked d_locked d_locked")
        dead = ""
        if stimulus.dead_from is not None:
            dead = "\n".join([
                "* Dead ring",
                f"valive alive 0 pwl({level_pwl([(1e-9, stimulus.dead_from)], vdd)})",
                "aalive [alive] [d_alive] to_logic",
                "adead [d_v2i d_alive] d_v2i_live dead_and",
                ".model dead_and d_and(rise_delay=1p fall_delay=1p input_load=1e-15)"])
        recorded = ["d_ref", "d_div", "d_slip", "d_dn", "d_clk0", "d_standby", "d_we", *OUTPUTS]
        vcd = self.folder / f"{title}.vcd"
        wave = self.folder / f"{title}.txt"
        osdi = "\n".join(f"pre_osdi {path}" for path in self.osdi)
        return f"""clewlock logic bench, {title}
{self.header}
.param cwire=0.15f
.param mismatch=0
* Gear, because trap rings on the model's integrated phase and edge-slope
* nodes and can stall the step near a reference edge.
.option method=gear
.include "{self.netlist}"
.include "{MODEL}"

* Supplies and bench inputs
vdd vdd 0 {vdd}
vss vss 0 0
{chr(10).join(sources)}

* Bridges
* Every bridge and the co-simulated logic take 1 ps, so that no delay of
* their own defaults to 1 ns.
.model to_logic adc_bridge(in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd:.4g} input_load=1e-15
+                           t_rise=10p t_fall=10p)
.model logic d_cosim simulation="{COSIM}" delay=1p
abench [{inputs} clk0] [{digital_in} d_clk0] to_logic
alogic [{" ".join(INPUTS)}] [{" ".join(OUTPUTS)}] logic
acontrols [{digital_controls}] [{controls}] to_analog
{dead}

* Behavioural top
xtop ref_clk {controls} clk0 clk90 clk180 clk270 div_out slip dn_out vdd vss {MODEL_NAME} {model_params}

* Only the filter's nodes are kept, which saves about an eighth of the CPU.
.save v(xtop.vp) v(xtop.vn) v(xtop.xlpf.zp) v(xtop.xlpf.zn)

* The ring's, the reference's and the pump's edges bound the step by
* themselves. A 500 ps ceiling in place of 200 ps moved the filter by under
* 0.1 mV in a start-up at M = 4 and saved a third of its CPU.
.control
{osdi}
tran 1n {stimulus.stop:.6e} 0 500p uic
eprvcd {" ".join(recorded)} > {vcd}
linearize v(xtop.vp) v(xtop.vn) v(xtop.xlpf.zp) v(xtop.xlpf.zn)
set wr_singlescale
set wr_vecnames
wrdata {wave} v(xtop.vp) v(xtop.vn) v(xtop.xlpf.zp) v(xtop.xlpf.zn)
.endc
.end
"""

    def run(self, title, stimulus):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        sim.run(self.deck(title, stimulus), self.folder, title)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.simulated += stimulus.stop
        traces = read_vcd(self.folder / f"{title}.vcd")
        missing = [name for name in ["d_ref", "d_div", "d_clk0", *OUTPUTS] if name not in traces]
        if missing:
            raise BenchError(f"{title}: the VCD lacks {', '.join(missing)}")
        names = ["v(xtop.vp)", "v(xtop.vn)", "v(xtop.xlpf.zp)", "v(xtop.xlpf.zn)"]
        times, columns = measure.read_wrdata(self.folder / f"{title}.txt", names)
        return Run(title, stimulus, traces, times, columns["v(xtop.vp)"] - columns["v(xtop.vn)"],
                   columns["v(xtop.xlpf.zp)"] - columns["v(xtop.xlpf.zn)"])


@dataclass
class Run:
    title: str
    stimulus: Stimulus
    traces: dict
    times: np.ndarray
    control: np.ndarray
    integral: np.ndarray = None   # across C1, as the window comparator sees it

    def __getitem__(self, name):
        if name == "cal_fail":
            return self.status_bit(2)
        # locked is the output gates' enable.
        if name == "gate":
            return self.traces["d_locked"]
        return self.traces[f"d_{name}"]

    def status_bit(self, bit):
        """A STATUS bit from reg_rdata, held over each read of another register."""
        trace = self.traces[f"d_rdata{bit}"]
        spans = self.stimulus.foreign_reads()
        points = [(when, value) for when, value in zip(trace.times, trace.values)
                  if not any(start <= when < stop for start, stop in spans)]
        points += [(stop, trace.at(stop)) for _, stop in spans]
        points.sort()
        return Trace(np.array([point[0] for point in points], float),
                     np.array([point[1] for point in points], int))

    def band(self, when):
        return bus(self.traces, "d_band", 4, when)

    def m(self, when):
        return bus(self.traces, "d_m", 3, when) + 1

    def rdata(self, when):
        return bus(self.traces, "d_rdata", 8, when)

    def vd(self, when):
        return float(np.interp(when, self.times, self.control))

    def references(self, start=0.0, stop=math.inf):
        return self["ref"].edges(True, start, stop)

    def divided(self, start=0.0, stop=math.inf):
        return self["div"].edges(True, start, stop)

    def clock_pulses(self, start, stop):
        return self["clk0"].edges(True, start, stop).size


# =============================================================================
# Checks
# =============================================================================

class Checks:
    def __init__(self, case):
        self.case = case
        self.failed = []
        self.count = 0

    def expect(self, name, passed, detail=""):
        self.count += 1
        if not passed:
            self.failed.append(f"{self.case}: {name}" + (f" ({detail})" if detail else ""))
        return passed


def best_band(f0, target):
    """Band whose free-running count over 64 reference cycles lies nearest 64."""
    counts = [64 * f / target for f in f0]
    return int(np.argmin([abs(count - 64) for count in counts])), counts


def expect_lock(checks, run, start, stop, divide, label="lock", period=None):
    """locked rises in the span, and only with the loop in lock at the reference rate."""
    rise = run["locked"].first(1, start, stop)
    if not checks.expect(f"{label}: locked rises", rise is not None,
                         f"no rise between {start * 1e9:.0f} and {stop * 1e9:.0f} ns"):
        return None
    period = period or run.stimulus.period
    divided = run.divided(rise - LOCK_CYCLES * period, rise)
    errors = phase_errors(run.references(rise - (LOCK_CYCLES + 2) * period, rise + period), divided)
    worst = float(np.max(np.abs(errors))) if errors.size else math.inf
    checks.expect(f"{label}: phase inside the window over the qualification", worst < WINDOW + 20e-12,
                  f"worst {worst * 1e12:.0f} ps")
    if divided.size > 2:
        rate = (divided.size - 1) / (divided[-1] - divided[0])
        checks.expect(f"{label}: divided clock at the reference rate", abs(rate * period - 1) < 2e-3,
                      f"{rate / 1e6:.2f} MHz")
    checks.expect(f"{label}: divide ratio", run.m(rise) * 2 == divide, f"N {run.m(rise) * 2}")
    gate = run["gate"].first(1, start, stop)
    checks.expect(f"{label}: output released at lock, not before", gate is not None and abs(gate - rise) < 1e-9,
                  f"gate at {gate}")
    first_pulse = run["clk0"].edges(True, start, stop)
    checks.expect(f"{label}: no output pulse before release",
                  first_pulse.size == 0 or first_pulse[0] >= rise, "")
    return rise


def expect_gated(checks, run, start, stop, label):
    checks.expect(f"{label}: output gated", not run["gate"].high_anywhere(start, stop))
    checks.expect(f"{label}: no output pulse", run.clock_pulses(start, stop) == 0,
                  f"{run.clock_pulses(start, stop)} pulses")
    checks.expect(f"{label}: locked low", not run["locked"].high_anywhere(start, stop))


def expect_cleared_in_hold(checks, run, start, stop, label):
    """pfd_clear is high at every moment at which hold is high."""
    hold, clear = run["hold"], run["clear"]
    times = np.concatenate(([start], hold.times, clear.times))
    times = times[(times >= start) & (times < stop)]
    stale = [when for when in times if hold.at(when) == 1 and clear.at(when) == 0]
    checks.expect(f"{label}: PFD cleared whenever the pump is held", not stale,
                  f"{len(stale)} spans, first at {stale[0] * 1e9:.1f} ns" if stale else "")


def expect_wake_release(checks, run, exit_time, label, stop=None):
    """The held ring and the counter released together on a rising reference edge after the wake."""
    period = run.stimulus.period
    stop = stop or exit_time + 200e-9
    woken = run["bias"].first(1, exit_time, stop)
    release = run["run"].first(1, exit_time, stop)
    if not checks.expect(f"{label}: bias on and ring released after exit", woken is not None and release is not None):
        return None
    checks.expect(f"{label}: V-to-I on with the bias, ring still held",
                  run["v2i"].first(1, exit_time, stop) == woken and run["run"].at(woken + 1e-12) == 0)
    checks.expect(f"{label}: ring held for the bias wake time", release - woken >= (WAKE_CYCLES - 0.5) * period,
                  f"{(release - woken) / period:.2f} periods")
    references = run.references(release - period, release + 1e-12)
    edge = float(references[-1]) if references.size else -math.inf
    checks.expect(f"{label}: release on a rising reference edge", 0 <= release - edge < 5e-12,
                  f"{(release - edge) * 1e12:.0f} ps after the edge")
    restart = run["restart"].first(0, woken, stop)
    checks.expect(f"{label}: counter restart released with the ring",
                  restart is not None and abs(restart - release) < 1e-12,
                  f"{(restart - release) * 1e12:.0f} ps" if restart is not None else "never")
    checks.expect(f"{label}: no divided edge while held", run.divided(exit_time, release).size == 0)
    divided = run.divided(release, release + 3 * period)
    if not checks.expect(f"{label}: divided edge after the release", divided.size > 0):
        return release
    first = float(divided[0])
    checks.expect(f"{label}: first divided edge one reference cycle after the release",
                  abs(first - edge - period) < WAKE_ALIGN, f"{(first - edge - period) * 1e12:.0f} ps")
    clear = run["clear"].first(0, release, first)
    hold = run["hold"].first(0, release, first)
    checks.expect(f"{label}: PFD clear and pump hold released before the first divided edge",
                  clear is not None and hold is not None and clear > release,
                  f"clear at {(clear - release) * 1e12:.0f} ps" if clear is not None else "clear held")
    return release


def search_end(run, start, stop):
    """Time at which preset falls after start, which ends a band search."""
    return run["preset"].first(0, start, stop)


# =============================================================================
# Cases
# =============================================================================

def channel_curves(shift=1.0):
    # The outputs carry the divided phase, which is all that the gating
    # checks need and keeps the time step long.
    params = {"outdiv": 16}
    for band, (f0, kvco) in enumerate(zip(TT_F0, TT_KVCO)):
        params[f"f0_{band}"] = f0 * shift
        params[f"kvco_{band}"] = kvco * shift
    return params


def ctrl_word(m, standby=0, enable=1):
    return (m << 4) | (standby << 1) | enable


def case_startup(ctx, m):
    """Start-up from reset on one channel, M written while the filter is preset."""
    name = f"startup_m{m}"
    checks = Checks(name)
    stimulus = Stimulus(stop=2.45e-6, params=channel_curves())
    if m != 8:
        stimulus.writes.append((100e-9, CTRL, ctrl_word(m)))
    run = ctx.run(name, stimulus)
    target = 2 * m * FREF
    expected, counts = best_band(TT_F0, target)
    end = search_end(run, 200e-9, stimulus.stop)
    if checks.expect("band search ends", end is not None):
        band = run.band(end)
        near = sorted(range(16), key=lambda b: abs(counts[b] - 64))[:2]
        checks.expect("best band chosen", band == expected or (band in near and
                      abs(abs(counts[band] - 64) - abs(counts[expected] - 64)) < 1.5),
                      f"band {band}, expected {expected}")
        checks.expect("no calibration failure", run["cal_fail"].at(stimulus.stop) == 0)
        checks.expect("filter preset to zero differential", abs(run.vd(end - 5e-9)) < 5e-3,
                      f"{run.vd(end - 5e-9) * 1e3:.1f} mV")
        expect_lock(checks, run, end, stimulus.stop, 2 * m)
        # Direction of the search from the band of the plan
        start = START_BAND[m]
        bands = [run.band(when) for when in run["band0"].times[run["band0"].times > 200e-9]]
        # A start band within one count of 64 may end the search at once.
        if counts[start] > 65:
            checks.expect("search from above steps to slower bands", max(bands, default=start) > start,
                          f"bands {bands}")
        elif counts[start] < 63:
            checks.expect("search from below steps to faster bands", min(bands, default=start) < start,
                          f"bands {bands}")
    return checks, run


def case_calibration_failure(ctx, name, period, m):
    """A reference outside every band: cal_fail set and the output gated."""
    checks = Checks(name)
    stimulus = Stimulus(stop=0, period=period, params=channel_curves(), comparator=True)
    steps = 2 if m == 8 else 7
    # An end band within reach of its count is closed on, so cal_fail
    # comes after the other band and one more search. The seven steps of
    # the low reference take fewer cycles than this bound.
    stimulus.stop = (3 * 256 + 2 * steps * 90 + 3 * 64 + 100 - (240 if m == 4 else 0)) * period
    if m != 8:
        stimulus.writes.append((20 * period, CTRL, ctrl_word(m)))
    run = ctx.run(name, stimulus)
    fail = run["cal_fail"].first(1, 0, stimulus.stop)
    flagged = checks.expect("cal_fail set", fail is not None)
    expect_gated(checks, run, 0, stimulus.stop, "whole run")
    if flagged:
        checks.expect("band at the end of the range", run.band(fail) in (0, 15), f"band {run.band(fail)}")
        checks.expect("cal_fail held", run["cal_fail"].at(stimulus.stop) == 1)
        checks.expect("no reference loss flagged while searching",
                      not run["ref_lost"].high_anywhere(0, stimulus.stop))
    return checks, run, flagged and not checks.failed


def main_run(ctx, chain=True):
    """Lock at 4.0 GHz, then reference loss, standby, writes and channel changes in turn."""
    name = "sequence_m8"
    checks = Checks(name)
    wake = Checks("wake_release")
    period = 1 / FREF
    stimulus = Stimulus(stop=0, params=channel_curves())
    plan = {}
    when = 3.0e-6
    # Reference loss and return in phase
    plan["loss"] = when
    stimulus.gaps.append((when, when + 200e-9, 0.0))
    when += 1.2e-6
    # Reference loss and return 2 ns out of phase
    plan["loss_shift"] = when
    stimulus.gaps.append((when, when + 200e-9, 2e-9))
    when += 1.4e-6
    # Standby from lock
    plan["standby"] = when
    stimulus.standby.append((when, when + 1.0e-6))
    when += 1.8e-6
    # Standby by register with M unchanged
    plan["standby_write"] = when
    stimulus.writes.append((when, CTRL, ctrl_word(8, standby=1)))
    stimulus.writes.append((when + 0.6e-6, CTRL, ctrl_word(8)))
    when += 1.5e-6
    # Illegal M, then a status read
    plan["illegal"] = when
    stimulus.writes.append((when, CTRL, ctrl_word(9)))
    stimulus.writes.append((when + 20 * period, PUMP, 0xff))
    when += 0.4e-6
    # Channel change to 2.0 GHz and back
    plan["down"] = when
    stimulus.writes.append((when, CTRL, ctrl_word(4)))
    when += CHANNEL_WINDOW
    plan["up"] = when
    stimulus.writes.append((when, CTRL, ctrl_word(8)))
    when += CHANNEL_WINDOW
    # Cases of their own, from the lock on the way back to 4.0 GHz
    if chain:
        gap, when = missing_edges_events(stimulus, when)
        ctx.chained["missing_edges"] = (gap, when)
        base, when = when, lost_standby_events(stimulus, when)
        ctx.chained["lost_standby"] = (base, when)
        base, when = when, dead_ring_events(stimulus, when)
        ctx.chained["dead_ring"] = (base, when)
    stimulus.stop = when
    run = ctx.run(name, stimulus)
    ctx.startup = run

    # Start-up
    first = expect_lock(checks, run, 0, plan["loss"], 16, "start-up")
    expect_cleared_in_hold(checks, run, 0, stimulus.stop, "whole run")

    # Loss and return, in phase and out of phase
    for key, label in (("loss", "reference loss"), ("loss_shift", "reference loss, 2 ns out of phase")):
        start = plan[key]
        refs = run.references(0, start + period)
        last = refs[refs < start][-1]
        gated = run["gate"].first(0, last, start + 200e-9)
        lost = run["ref_lost"].first(1, last, start + 200e-9)
        checks.expect(f"{label}: ref_lost set", lost is not None)
        checks.expect(f"{label}: gated within {GATE_PERIODS} periods",
                      gated is not None and gated - last <= GATE_PERIODS * period,
                      f"{(gated - last) / period:.2f} periods" if gated else "never")
        if gated is not None:
            worst = max(ctx.figures.get("gating_periods", 0.0), (gated - last) / period)
            ctx.figures["gating_periods"] = worst
        checks.expect(f"{label}: locked cleared with the gate",
                      run["locked"].first(0, last, start + 200e-9) is not None and
                      gated is not None and run["locked"].first(0, last, start + 200e-9) <= gated + 1e-12)
        drift = abs(run.vd(start + 190e-9) - run.vd(last))
        checks.expect(f"{label}: control held", drift < HELD_DRIFT, f"{drift * 1e3:.1f} mV")
        divided = run.divided(last + 2 * period, start + 190e-9)
        if divided.size > 3:
            rate = (divided.size - 1) / (divided[-1] - divided[0])
            checks.expect(f"{label}: ring kept its frequency", abs(rate * period - 1) < 0.01,
                          f"{rate / 1e6:.1f} MHz")
        back = start + 200e-9
        checks.expect(f"{label}: no search after return", not run["preset"].high_anywhere(back, back + 1e-6))
        rise = expect_lock(checks, run, back, back + 1.0e-6, 16, f"{label}: relock")
        if rise is not None:
            checks.expect(f"{label}: fresh qualification", rise - back >= LOCK_CYCLES * period,
                          f"{(rise - back) * 1e9:.0f} ns")
        if key == "loss":
            ctx.figures["relock_reference_ns"] = (rise - back) * 1e9 if rise else math.nan

    # Standby entry and exit from lock
    start, stop = plan["standby"], plan["standby"] + 1.0e-6
    expect_gated(checks, run, start + 20e-9, stop, "standby")
    checks.expect("standby: ring stopped", run["run"].at(start + 50e-9) == 0 and
                  run.divided(start + 50e-9, stop).size == 0)
    checks.expect("standby: bias off, pump held, PFD cleared",
                  run["bias"].at(start + 50e-9) == 0 and run["hold"].at(start + 50e-9) == 1
                  and run["clear"].at(start + 50e-9) == 1)
    band = run.band(start - 10e-9)
    checks.expect("standby: band kept", run.band(stop - 10e-9) == band and run.band(stop + 500e-9) == band)
    checks.expect("standby: no search on exit", not run["preset"].high_anywhere(stop, stop + 600e-9))
    drift = abs(run.vd(stop) - run.vd(start))
    checks.expect("standby: held control", drift < HELD_DRIFT, f"{drift * 1e3:.1f} mV")
    checks.expect("standby: V-to-I off", run["v2i"].at(start + 50e-9) == 0)
    expect_wake_release(wake, run, stop, "standby exit")
    rise = expect_lock(checks, run, stop, stop + 0.8e-6, 16, "standby exit")
    if rise is not None:
        ctx.figures["relock_standby_ns"] = (rise - stop) * 1e9
        checks.expect("standby exit: relock within 400 ns", rise - stop <= 400e-9, f"{(rise - stop) * 1e9:.0f} ns")

    # Standby by register, M unchanged
    start = plan["standby_write"]
    written = [when for when, address, _ in stimulus.write_edges() if when >= start - period][:2]
    checks.expect("standby write, M unchanged: no preset", not run["preset"].high_anywhere(start, start + 1.5e-6))
    checks.expect("standby write, M unchanged: standby entered", run["run"].first(0, start, written[1]) is not None)
    expect_wake_release(wake, run, written[1], "standby write, M unchanged")
    expect_lock(checks, run, written[1], written[1] + 0.8e-6, 16, "standby write, M unchanged")

    # Illegal M
    start = plan["illegal"]
    checks.expect("illegal M: loop untouched", run["locked"].at(start - 10e-9) == 1 and
                  not run["preset"].high_anywhere(start, start + 0.3e-6) and
                  run["locked"].first(0, start, start + 0.3e-6) is None)
    checks.expect("illegal M: M kept", run.m(start + 0.3e-6) == 8)

    # Channel change down and up
    for key, m, window in (("down", 4, CHANNEL_WINDOW), ("up", 8, CHANNEL_WINDOW)):
        start = plan[key]
        label = f"channel change to {2 * m * FREF / 1e9:.1f} GHz"
        edge = [when for when, address, data in stimulus.write_edges() if when >= start - period][0]
        gate_off = run["gate"].first(0, edge, edge + 20e-9)
        checks.expect(f"{label}: output gated at the write", gate_off is not None and gate_off - edge < 3 * period)
        checks.expect(f"{label}: pump held and preset", run["hold"].at(edge + 20e-9) == 1
                      and run["preset"].at(edge + 20e-9) == 1)
        checks.expect(f"{label}: counter restarted with the new M", run["restart"].at(edge + 20e-9) == 1
                      and run.m(edge + 20e-9) == m)
        end = search_end(run, edge + 20e-9, start + window)
        if checks.expect(f"{label}: search ends", end is not None):
            expected, _ = best_band(TT_F0, 2 * m * FREF)
            checks.expect(f"{label}: band", abs(run.band(end) - expected) <= 1, f"band {run.band(end)}")
            expect_lock(checks, run, end, start + window, 2 * m, label)
    return [checks, wake], run, plan


def status_run(ctx):
    """Register reads: STATUS after an illegal M, and the reset values."""
    name = "registers"
    checks = Checks(name)
    period = 1 / FREF
    stimulus = Stimulus(stop=900e-9, params=channel_curves())
    stimulus.writes += [(40e-9, STATUS, 0), (200e-9, CTRL, ctrl_word(3)), (240e-9, STATUS, 0),
                        (400e-9, CTRL, ctrl_word(7)), (440e-9, STATUS, 0), (600e-9, CTRL, 0)]
    stimulus.reads += [(480e-9, CTRL), (520e-9, PUMP), (560e-9, BAND), (640e-9, STATUS)]
    run = ctx.run(name, stimulus)
    placed = stimulus.write_edges()
    reads = stimulus.read_edges()

    def read(index):
        return run.rdata(placed[index][0] + 0.5 * period)

    def read_back(index):
        return run.rdata(reads[index][0] + 0.5 * period)

    # The filter preset runs through the whole case, so STATUS holds S_POWER.
    checks.expect("STATUS after reset", read(0) == 0x10, f"{read(0):#04x}")
    checks.expect("illegal M flagged", read(2) == 0x18, f"{read(2):#04x}")
    checks.expect("legal M clears the flag", read(4) == 0x10, f"{read(4):#04x}")
    checks.expect("CTRL read back", read_back(0) == ctrl_word(7), f"{read_back(0):#04x}")
    checks.expect("PUMP read back", read_back(1) == 0xff, f"{read_back(1):#04x}")
    checks.expect("BAND read back", read_back(2) == 0x08, f"{read_back(2):#04x}")
    checks.expect("M of 0 flagged", read_back(3) == 0x18, f"{read_back(3):#04x}")
    checks.expect("legal M taken in a search", run.m(placed[3][0] + 20e-9) == 7)
    checks.expect("M of 0 ignored", run["bias"].at(stimulus.stop) == 1 and run.m(stimulus.stop) == 7)
    checks.expect("all slices on", all(run[f"en{bit}"].at(stimulus.stop) == 1 for bit in range(8)))
    return checks, run


def standby_search_run(ctx):
    """Standby entered mid-search, then a new M written in standby."""
    name = "standby_search"
    checks = Checks(name)
    stimulus = Stimulus(stop=7.4e-6, params=channel_curves())
    stimulus.standby += [(1.2e-6, 1.6e-6), (4.3e-6, 5.0e-6)]
    stimulus.writes.append((4.6e-6, CTRL, ctrl_word(6)))
    run = ctx.run(name, stimulus)
    period = stimulus.period

    # Mid-search
    checks.expect("mid-search: search under way at entry", run["preset"].at(1.2e-6 - 10e-9) == 1
                  and run["restart"].at(1.2e-6 - 10e-9) == 0)
    expect_gated(checks, run, 1.22e-6, 1.6e-6, "mid-search standby")
    checks.expect("mid-search: ring stopped", run.divided(1.25e-6, 1.6e-6).size == 0)
    restart = run["preset"].first(1, 1.6e-6, 1.7e-6)
    checks.expect("mid-search: full start-up on exit", restart is not None)
    end = search_end(run, 1.7e-6, 4.3e-6)
    if checks.expect("mid-search: preset held for the whole start-up",
                     end is not None and end - 1.6e-6 >= 256 * period):
        expected, _ = best_band(TT_F0, 16 * FREF)
        checks.expect("mid-search: band", abs(run.band(end) - expected) <= 1, f"band {run.band(end)}")
        expect_lock(checks, run, end, 4.3e-6, 16, "mid-search: lock after exit")

    # New M in standby
    checks.expect("new M in standby: M stored, counter untouched", run.m(4.9e-6) == 8)
    checks.expect("new M in standby: ring stays stopped", run.divided(4.35e-6, 5.0e-6).size == 0)
    restart = run["preset"].first(1, 5.0e-6, 5.1e-6)
    checks.expect("new M in standby: full start-up on exit", restart is not None)
    end = search_end(run, 5.1e-6, stimulus.stop)
    if checks.expect("new M in standby: search ends", end is not None):
        expected, _ = best_band(TT_F0, 12 * FREF)
        checks.expect("new M in standby: band", abs(run.band(end) - expected) <= 1, f"band {run.band(end)}")
        expect_lock(checks, run, end, stimulus.stop, 12, "new M in standby: lock")
    return checks, run


# The next three cases run at the end of the sequence run where there is
# one, which saves each its own start-up, and on their own otherwise.

def next_edge(stimulus, when):
    """First reference edge at or after when, gaps and shifts included."""
    stop = stimulus.stop
    stimulus.stop = when + 3 * stimulus.period
    edges = stimulus.reference_edges()
    stimulus.stop = stop
    later = edges[edges >= when]
    if later.size == 0:
        raise BenchError(f"no reference edge after {when * 1e9:.0f} ns")
    return float(later[0])


def lost_standby_events(stimulus, base):
    """Reference lost at base for 600 ns, standby requested 150 ns later until base + 1 us."""
    stimulus.gaps.append((base, base + 0.6e-6, 0.0))
    stimulus.standby.append((base + 0.15e-6, base + 1.0e-6))
    return base + 1.6e-6


def lost_standby_checks(run, base, stop):
    checks = Checks("lost_standby")
    request, back, leave = base + 0.15e-6, base + 0.6e-6, base + 1.0e-6
    expect_lock(checks, run, 0, base, 16, "start-up")
    checks.expect("reference lost before the request", run["ref_lost"].at(request) == 1)
    stopped = run["run"].first(0, request, back)
    checks.expect("standby carried out without the reference", stopped is not None and stopped < request + 60e-9,
                  f"run falls at {stopped * 1e9:.0f} ns" if stopped else "run stays high")
    checks.expect("bias off and PFD cleared without the reference",
                  run["bias"].at(base + 0.3e-6) == 0 and run["clear"].at(base + 0.3e-6) == 1
                  and run["hold"].at(base + 0.3e-6) == 1)
    checks.expect("ring stopped without the reference", run.divided(base + 0.25e-6, back).size == 0)
    expect_gated(checks, run, base + 0.1e-6, leave, "loss and standby")
    checks.expect("standby wins when the reference returns",
                  run.divided(back, leave).size == 0 and run["run"].at(leave - 0.1e-6) == 0)
    checks.expect("ref_lost cleared in standby", run["ref_lost"].at(leave - 0.1e-6) == 0)
    checks.expect("no search on exit", not run["preset"].high_anywhere(leave, stop))
    expect_wake_release(checks, run, leave, "exit")
    rise = expect_lock(checks, run, leave, stop, 16, "exit")
    if rise is not None:
        checks.expect("exit: relock within 400 ns", rise - leave <= 400e-9, f"{(rise - leave) * 1e9:.0f} ns")
    return checks


def chained_case(ctx, name, events, checks, base):
    """A case judged on the sequence run where it was chained on, else on a run of its own from base."""
    if name in ctx.chained:
        return checks(ctx.startup, *ctx.chained[name]), ctx.startup
    stimulus = Stimulus(stop=0, params=channel_curves())
    stimulus.stop = events(stimulus, base)
    run = ctx.run(name, stimulus)
    return checks(run, base, stimulus.stop), run


def lost_standby_run(ctx):
    """Reference lost, standby requested, reference back with standby still requested."""
    return chained_case(ctx, "lost_standby", lost_standby_events, lost_standby_checks, 3.0e-6)


def dead_ring_events(stimulus, base):
    """Standby from base for 200 ns, with the V-to-I's enable lost from base + 100 ns."""
    stimulus.standby.append((base, base + 0.2e-6))
    stimulus.dead_from = base + 0.1e-6
    return base + 2.4e-6


def dead_ring_checks(run, base, stop):
    """The ring stays stopped after standby: a full start-up, then cal_fail from its search."""
    checks = Checks("dead_ring")
    period = run.stimulus.period
    entry, leave = base, base + 0.2e-6
    checks.expect("band search done before standby", search_end(run, 200e-9, entry) is not None)
    release = run["run"].first(1, leave, leave + 200e-9)
    if not checks.expect("ring released after the wake", release is not None):
        return checks
    checks.expect("no divided edge after the release", run.divided(release, stop).size == 0)
    again = run["preset"].first(1, release, stop)
    checks.expect("full start-up within 6 reference cycles of the release",
                  again is not None and again - release <= 6 * period,
                  f"after {(again - release) / period:.1f} cycles" if again else "never")
    fail = run["cal_fail"].first(1, 0, stop)
    # The dead ring is not a failed lock, so cal_fail comes only when the
    # search of the new start-up has found no count in any band.
    if checks.expect("cal_fail set", fail is not None) and again is not None:
        checks.expect("cal_fail only after the start-up's search", fail - again >= (256 + 2 * 80) * period,
                      f"after {(fail - again) / period:.0f} cycles")
        checks.expect("cal_fail held", run["cal_fail"].at(stop) == 1)
        checks.expect("no closing after the full start-up", run["hold"].first(0, again, stop) is None)
    expect_gated(checks, run, entry + 20e-9, stop, "standby and after")
    return checks


def dead_ring_run(ctx):
    """The ring stays stopped after standby."""
    return chained_case(ctx, "dead_ring", dead_ring_events, dead_ring_checks, 1.8e-6)


def missing_edges_events(stimulus, when):
    """The three reference edges after when dropped; returns the gap and the run's end."""
    first = next_edge(stimulus, when)
    gap = (first - stimulus.period / 2, first + 2.5 * stimulus.period)
    stimulus.gaps.append((*gap, 0.0))
    return gap, gap[0] + 0.6e-6


def missing_edges_checks(run, gap, stop):
    """Three reference edges missing while locked, the rest in phase."""
    checks = Checks("missing_edges")
    period = run.stimulus.period
    expect_lock(checks, run, 0, gap[0], 16, "start-up")
    expect_cleared_in_hold(checks, run, 0, stop, "whole run")
    before = run.references(0, gap[0])
    grid = before[-1] + period * np.arange(-80, round((stop - before[-1]) / period) + 2)
    missing = grid[(grid > gap[0]) & (grid < gap[1])]
    checks.expect("three reference edges missing",
                  missing.size == 3 and run.references(gap[0], gap[1]).size == 0)
    held = run["hold"].first(1, missing[0], missing[0] + period)
    checks.expect("pump held within a period of the first missing edge", held is not None)

    # Output pulses against the reference as it would have run, gap included
    # clk0 sits at a fixed offset from the reference in lock, so each pulse
    # is judged by its move from that offset.
    def wrapped(times):
        return (times - grid[np.clip(np.searchsorted(grid, times), 0, grid.size - 1)]
                + period / 2) % period - period / 2

    offset = float(np.median(wrapped(run["clk0"].edges(True, gap[0] - 40 * period, gap[0]))))
    pulses = run["clk0"].edges(True, missing[0] - period, stop)
    errors = (wrapped(pulses) - offset + period / 2) % period - period / 2
    bad = pulses[np.abs(errors) >= WINDOW + 20e-12]
    worst = float(np.max(np.abs(errors))) if errors.size else 0.0
    checks.expect("no output pulse with the phase outside the window", bad.size == 0,
                  f"{bad.size} pulses from {bad[0] * 1e9:.0f} to {bad[-1] * 1e9:.0f} ns, "
                  f"worst {worst * 1e12:.0f} ps" if bad.size else "")

    # Relock
    fall = run["locked"].first(0, missing[0], stop)
    if fall is not None:
        expect_lock(checks, run, fall, stop, 16, "relock")
    else:
        last = run.divided(missing[0], stop)[-LOCK_CYCLES:]
        late = float(np.max(np.abs(phase_errors(grid, last)))) if last.size else math.inf
        checks.expect("relock: phase inside the window at the end", late < WINDOW + 20e-12,
                      f"worst {late * 1e12:.0f} ps")
    checks.expect("locked at the end", run["locked"].at(stop) == 1)
    checks.expect("no search", not run["preset"].high_anywhere(gap[0], stop))
    return checks


def missing_edges_run(ctx):
    """Three reference edges missing while locked."""
    if "missing_edges" in ctx.chained:
        return missing_edges_checks(ctx.startup, *ctx.chained["missing_edges"]), ctx.startup
    stimulus = Stimulus(stop=0, params=channel_curves())
    gap, stimulus.stop = missing_edges_events(stimulus, 3.0e-6)
    run = ctx.run("missing_edges", stimulus)
    return missing_edges_checks(run, gap, stimulus.stop), run


def standby_at_lock_run(ctx):
    """Standby requested in the reference cycle that ends with lock declared."""
    name = "standby_at_lock"
    checks = Checks(name)
    period = 1 / FREF

    # A first run to the start-up lock finds the declaring edge. The second
    # run is the same up to the request, so lock is declared on that edge.
    # The sequence run, where there is one, starts up exactly as the probe
    # would, so it serves as the probe.
    probe = ctx.startup or ctx.run(f"{name}_probe", Stimulus(stop=2.6e-6, params=channel_curves()))
    rise = probe["locked"].first(1, 0, probe.stimulus.stop)
    if not checks.expect("probe: locked rises", rise is not None):
        return checks, probe
    edge = float(probe.references(0, rise + 1e-12)[-1])
    request = edge - 1.5e-9
    leave = request + 0.4e-6
    stimulus = Stimulus(stop=leave + 0.5e-6, params=channel_curves())
    stimulus.standby.append((request, leave))
    run = ctx.run(name, stimulus)

    # locked itself is cleared by the request at once, so the declaration
    # is read from STATUS, one reference edge after it, in both runs.
    declared = run.status_bit(0).first(1, 0, leave)
    reported = probe.status_bit(0).first(1, 0, probe.stimulus.stop)
    checks.expect("lock declared on the edge after the request",
                  declared is not None and reported is not None and abs(declared - reported) < 1e-9,
                  f"at {declared * 1e9:.1f} ns, probe {reported * 1e9:.1f} ns" if declared and reported else "never")
    checks.expect("output never released before the exit", not run["gate"].high_anywhere(0, leave))
    checks.expect("no output pulse before the exit", run.clock_pulses(0, leave) == 0,
                  f"{run.clock_pulses(0, leave)} pulses")
    cleared = run["locked"].first(0, edge, leave)
    checks.expect("locked cleared within 3 periods of the request",
                  cleared is not None and cleared - request <= 3 * period,
                  f"after {(cleared - request) / period:.2f} periods" if cleared else "never")
    checks.expect("standby entered", run["run"].at(request + 50e-9) == 0 and run["hold"].at(request + 50e-9) == 1
                  and run["clear"].at(request + 50e-9) == 1)
    checks.expect("STATUS in standby", run.rdata(leave - 10e-9) == 0x80, f"{run.rdata(leave - 10e-9):#04x}")
    expect_cleared_in_hold(checks, run, 0, stimulus.stop, "whole run")
    again = expect_lock(checks, run, leave, stimulus.stop, 16, "exit")
    if again is not None:
        checks.expect("exit: relock within 400 ns", again - leave <= 400e-9, f"{(again - leave) * 1e9:.0f} ns")
        status = run.rdata(again + 2.5 * period)
        checks.expect("STATUS in lock", status == 0x61, f"{status:#04x}")
    return checks, run


def pinned_run(ctx):
    """A ring that peaks 1% below 4.0 GHz in the band that the search picks."""
    name = "ring_pinned_slow"
    checks = Checks(name)
    target = 16 * FREF
    params = channel_curves()
    params |= {"f0_1": 0.97 * target, "kvco_1": 0.4 * target, "k2_1": -2.0 * target}
    stimulus = Stimulus(stop=3.0e-6, params=params)
    run = ctx.run(name, stimulus)
    end = search_end(run, 200e-9, stimulus.stop)
    if checks.expect("search ends", end is not None):
        checks.expect("pinned band chosen", run.band(end) == 1, f"band {run.band(end)}")
        close = run["hold"].first(0, end, stimulus.stop)
        checks.expect("loop closed", close is not None)
        expect_gated(checks, run, end, stimulus.stop, "pinned ring")
        if close is not None:
            checks.expect("slips flagged after the loop closes",
                          run["slip"].high_anywhere(close + 100e-9, stimulus.stop))
    return checks, run


def fast_ring_run(ctx, offset):
    """The chosen band 12% fast, with the reference started at a swept phase."""
    name = f"fast_ring_{round(offset * 1e12)}ps"
    checks = Checks(name)
    target = 16 * FREF
    params = channel_curves() | {"f0_1": 1.12 * target, "kvco_1": 0.875 * 1.12 * target,
                                 "f0_2": 0.8 * target, "kvco_2": 0.875 * 0.8 * target}
    stimulus = Stimulus(stop=2.6e-6, start=2e-9 + offset, params=params)
    run = ctx.run(name, stimulus)
    end = search_end(run, 200e-9, stimulus.stop)
    if checks.expect("search ends", end is not None):
        checks.expect("12% fast band chosen", run.band(end) == 1, f"band {run.band(end)}")
        close = run["hold"].first(0, end, stimulus.stop)
        rise = expect_lock(checks, run, end, stimulus.stop, 16)
        if close is not None:
            stop = rise if rise is not None else stimulus.stop
            checks.expect("no pump hold during acquisition",
                          run["hold"].first(1, close, stop) is None)
            checks.expect("no reference loss during acquisition",
                          not run["ref_lost"].high_anywhere(close, stop))
    return checks, run



def lock_loss_run(ctx):
    """The reference steps 25% up out of the band's reach, then the control reaches a window edge."""
    name = "lock_loss"
    checks = Checks(name)
    step_at, edge_at = 2.6e-6, 5.6e-6
    period = 1 / FREF
    faster = period / 1.25
    # Band 2 peaks at 4.3 GHz, because the model's curves have no window of
    # their own and a linear band would reach 5.0 GHz at 0.34 V.
    params = channel_curves() | {"k2_2": -6.3e9}
    stimulus = Stimulus(stop=7.6e-6, params=params)
    stimulus.steps.append((step_at, faster))
    stimulus.window_edge.append((edge_at, edge_at + 20e-9))
    run = ctx.run(name, stimulus)

    expect_lock(checks, run, 0, step_at, 16, "start-up")
    fall = run["locked"].first(0, step_at, step_at + 400e-9)
    if checks.expect("locked falls after the step", fall is not None):
        again = run["preset"].first(1, fall, edge_at)
        checks.expect("no new search within 256 reference cycles",
                      again is None or again - fall >= 250 * faster,
                      f"after {(again - fall) / faster:.0f} cycles" if again else "")
        if checks.expect("new search from preset once 256 cycles pass",
                         again is not None and again - fall <= 270 * faster,
                         f"after {(again - fall) / faster:.0f} cycles" if again else "never"):
            end = search_end(run, again, edge_at)
            if checks.expect("search ends", end is not None):
                expected, _ = best_band(TT_F0, 16 / faster)
                checks.expect("band for the new reference", run.band(end) == expected, f"band {run.band(end)}")
                checks.expect("no calibration failure", run["cal_fail"].at(end + 10e-9) == 0)
                expect_lock(checks, run, end, edge_at, 16, "relock", faster)

    # Window edge
    checks.expect("locked before the window edge", run["locked"].at(edge_at) == 1)
    again = run["preset"].first(1, edge_at, edge_at + 100e-9)
    checks.expect("window edge: search from preset", again is not None)
    checks.expect("window edge: output gated at once", run["gate"].first(0, edge_at, edge_at + 20e-9) is not None)
    end = search_end(run, edge_at + 20e-9, stimulus.stop)
    if checks.expect("window edge: search ends", end is not None):
        expect_lock(checks, run, end, stimulus.stop, 16, "window edge: relock", faster)
    return checks, run


def closings(run, start, stop):
    """Band at each fall of hold, which closes the loop."""
    return [run.band(when + 1e-9) for when in run["hold"].edges(False, start, stop)]


def linear_band(f0):
    return {"f0": f0, "kvco": KVCO_RATIO * f0}


def curve_params(bands):
    params = channel_curves()
    for band, curve in bands.items():
        params[f"f0_{band}"] = curve["f0"]
        params[f"kvco_{band}"] = curve["kvco"]
    return params


def expect_cal_fail_after_retries(checks, run, stop, bands):
    """cal_fail after exactly the closings in bands, then nothing more."""
    fail = run["cal_fail"].first(1, 0, stop)
    closed = closings(run, 200e-9, fail if fail is not None else stop)
    checks.expect("cal_fail set", fail is not None)
    checks.expect("closings: chosen band, other band, chosen band again", closed == bands, f"bands {closed}")
    checks.expect("other band tried exactly once", closed.count(bands[1]) == 1, f"bands {closed}")
    expect_gated(checks, run, 0, stop, "whole run")
    if fail is not None:
        checks.expect("cal_fail held", run["cal_fail"].at(stop) == 1)
        checks.expect("no closing after cal_fail", run["hold"].first(0, fail, stop) is None)
        checks.expect("filter preset after cal_fail", run["preset"].at(fail + 20e-9) == 1
                      and not run["preset"].first(0, fail + 20e-9, stop))
    return fail


def band_gap_run(ctx):
    """Band 1 tops out at 3.96 GHz and band 0 starts at 4.04 GHz, so 4.0 GHz lies in a gap."""
    name = "band_gap"
    checks = Checks(name)
    top = 3.96e9 / (1 + KVCO_RATIO * WINDOW_EDGE)
    bottom = 4.04e9 / (1 - KVCO_RATIO * WINDOW_EDGE)
    params = curve_params({1: linear_band(top), 0: linear_band(bottom)})
    stimulus = Stimulus(stop=5.8e-6, params=params, comparator=True)
    run = ctx.run(name, stimulus)
    end = search_end(run, 200e-9, stimulus.stop)
    if checks.expect("search ends", end is not None):
        checks.expect("band below the gap chosen", run.band(end) == 1, f"band {run.band(end)}")
    expect_cal_fail_after_retries(checks, run, stimulus.stop, [1, 0, 1])
    return checks, run


def band0_reach_run(ctx, name, control, inside):
    """A reference that band 0 reaches at the given control, or just fails to."""
    checks = Checks(name)
    target = TT_F0[0] * (1 + KVCO_RATIO * control)
    period = 16 / target
    stimulus = Stimulus(stop=2.8e-6 if inside else 4.5e-6, period=period, params=channel_curves(),
                        comparator=True)
    run = ctx.run(name, stimulus)
    count = 64 * TT_F0[0] / target
    end = search_end(run, 200e-9, stimulus.stop)
    if checks.expect("search ends", end is not None):
        checks.expect("band 0 chosen", run.band(end) == 0, f"band {run.band(end)}")
        checks.expect("not refused from its count", run["cal_fail"].at(end + 10e-9) == 0,
                      f"count {count:.1f}")
    if inside:
        checks.expect("no calibration failure", not run["cal_fail"].high_anywhere(0, stimulus.stop))
        rise = expect_lock(checks, run, end or 0, stimulus.stop, 16, period=period)
        if rise is not None:
            checks.expect("locked in band 0", run.band(rise) == 0, f"band {run.band(rise)}")
            checks.expect("control near its expected value", abs(run.vd(rise) - control) < 0.01,
                          f"{run.vd(rise) * 1e3:.0f} mV")
    else:
        expect_cal_fail_after_retries(checks, run, stimulus.stop, [0, 1, 0])
    return checks, run


def drift_run(ctx, name, sign):
    """The loop locks near a window edge, then the reference drifts slowly across it."""
    checks = Checks(name)
    lock_control = 0.19
    near = 16 * FREF / (1 + sign * KVCO_RATIO * lock_control)
    if sign > 0:
        # The drift makes the ring run short of the target, as a hot ring does.
        bands = {1: linear_band(near), 0: linear_band(4.8e9)}
        final, relock_band = 4.2e9, 0
    else:
        bands = {1: linear_band(near), 2: {"f0": 3.1e9, "kvco": 1.5 * 3.1e9}}
        final, relock_band = 3.6e9, 2
    edge = near * (1 + sign * KVCO_RATIO * WINDOW_EDGE)
    period = 1 / FREF

    # Reference ramp
    # The model's curves are fixed for a run, so the reference drifts in
    # their place, which moves the control the same way. The ramp holds the
    # phase lag near 10 ps, and the jump lands in the new search's preset so
    # that the search finds the next band.
    ramp_start, ramp_stop, jump = 2.8e-6, 4.8e-6, 5.0e-6
    ramp_end = 16 * FREF * (1 + 1.25 * (edge / (16 * FREF) - 1))
    stimulus = Stimulus(stop=7.05e-6, params=curve_params(bands), comparator=True)
    when = ramp_start
    while when < ramp_stop:
        share = (when - ramp_start) / (ramp_stop - ramp_start)
        frequency = 16 * FREF + share * (ramp_end - 16 * FREF)
        stimulus.steps.append((when, 16 / frequency))
        when += 4 * period
    stimulus.steps.append((jump, 16 / final))
    run = ctx.run(name, stimulus)

    expect_lock(checks, run, 0, ramp_start, 16, "start-up")
    checks.expect("start-up: band next to the edge", run.band(ramp_start) == 1, f"band {run.band(ramp_start)}")
    beyond = np.nonzero((run.times > ramp_start) & (sign * run.integral > WINDOW_EDGE))[0]
    if not checks.expect("control reaches the window edge", beyond.size > 0):
        return checks, run
    reached = float(run.times[beyond[0]])
    checks.expect("locked when the edge is reached", run["locked"].at(reached) == 1)
    again = run["preset"].first(1, reached, reached + 100e-9)
    checks.expect("search from preset at the edge", again is not None)
    checks.expect("output gated at once", run["gate"].first(0, reached, reached + 20e-9) is not None)
    checks.expect("reference still drifting at the edge", reached < ramp_stop,
                  f"edge at {reached * 1e9:.0f} ns")
    end = search_end(run, reached + 20e-9, stimulus.stop)
    if checks.expect("search ends", end is not None):
        checks.expect("search after the drift", end > jump, f"at {end * 1e9:.0f} ns")
        checks.expect("band for the drifted reference", run.band(end) == relock_band, f"band {run.band(end)}")
        expect_lock(checks, run, end, stimulus.stop, 16, "relock", 16 / final)
        checks.expect("relock in the searched band", closings(run, end - 1e-9, stimulus.stop) == [relock_band],
                      f"closings {closings(run, end - 1e-9, stimulus.stop)}")
    checks.expect("no calibration failure", not run["cal_fail"].high_anywhere(0, stimulus.stop))
    return checks, run


def bench(ctx, only=None):
    results = []
    runs = {
        "sequence_m8": lambda: main_run(ctx)[0],
        "registers": lambda: status_run(ctx)[0],
    }
    for m in (4, 5, 6, 7):
        runs[f"startup_m{m}"] = lambda m=m: case_startup(ctx, m)[0]
    runs["standby_search"] = lambda: standby_search_run(ctx)[0]
    runs["lost_standby"] = lambda: lost_standby_run(ctx)[0]
    runs["dead_ring"] = lambda: dead_ring_run(ctx)[0]
    runs["missing_edges"] = lambda: missing_edges_run(ctx)[0]
    runs["standby_at_lock"] = lambda: standby_at_lock_run(ctx)[0]
    runs["lock_loss"] = lambda: lock_loss_run(ctx)[0]
    runs["ring_pinned_slow"] = lambda: pinned_run(ctx)[0]
    for offset in (0.0, 1.33e-9, 2.67e-9):
        runs[f"fast_ring_{round(offset * 1e12)}ps"] = lambda offset=offset: fast_ring_run(ctx, offset)[0]
    runs["band_gap"] = lambda: band_gap_run(ctx)[0]
    runs["band0_inside"] = lambda: band0_reach_run(ctx, "band0_inside", 0.193, True)[0]
    runs["band0_outside"] = lambda: band0_reach_run(ctx, "band0_outside", 0.21, False)[0]
    runs["drift_hot"] = lambda: drift_run(ctx, "drift_hot", 1)[0]
    runs["drift_cold"] = lambda: drift_run(ctx, "drift_cold", -1)[0]
    for name in runs:
        if only and name not in only:
            continue
        found = runs[name]()
        for checks in found if isinstance(found, list) else [found]:
            results.append(checks)
            print(f"case {checks.case}: {checks.count} checks, {len(checks.failed)} failed", flush=True)
            for line in checks.failed:
                print(f"  failed {line}", flush=True)
    flagged = 0
    for name, period, m in (("calibration_above", 1 / 350e6, 8), ("calibration_below", 1 / 120e6, 4)):
        if only and name not in only:
            continue
        checks, _, ok = case_calibration_failure(ctx, name, period, m)
        results.append(checks)
        flagged += ok
        print(f"case {name}: {checks.count} checks, {len(checks.failed)} failed", flush=True)
        for line in checks.failed:
            print(f"  failed {line}", flush=True)
    return results, flagged


# =============================================================================
# Reset test
# =============================================================================

def reset_test(folder, rtl=None):
    """Run the Icarus reset test and return the unknown output bits it counts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    sources = [str(ROOT / RESET_TEST)] + [str(path) for path in rtl or [ROOT / path for path in RTL]]
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed: {built.stderr.strip()}")
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise BenchError(f"the reset test needs Icarus Verilog: {error}") from None
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    return reset_unknowns(done.stdout, done.returncode)


def reset_unknowns(log, returncode=0):
    found = re.findall(r"^logic\.reset_unknowns = (\d+)$", log, re.M)
    if returncode != 0 or len(found) != 1 or "$finish called" not in log and "checks = " not in log:
        raise BenchError("the reset test ended without its count of unknown outputs")
    return int(found[0])


# =============================================================================
# Context and main
# =============================================================================

def build_cosim():
    """The Verilator library for d_cosim, rebuilt by make when the RTL is newer."""
    done = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not COSIM.exists():
        raise BenchError(f"make cosim failed: {(done.stdout + done.stderr).strip()[-400:]}")


def context():
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set, though SIGNOFF_HEADER is")
        header = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = ROOT / "build" / "run" / "logic"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = str(sim.leaf("lpf"))
        header = sim.header("tt").replace(".param cwire=0.15f\n", "").replace(".param mismatch=0\n", "")
        vdd = sim.corners()["tt"]["vdd"]
    osdi = [ROOT / "build" / "osdi" / name for name in MODEL_OSDI]
    missing = [str(path) for path in osdi if not path.exists()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing; run make osdi")
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return Context(folder, header, netlist, vdd, osdi)


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking bench of clewlock_ctrl around the model")
    parser.add_argument("--only", action="append", default=[], help="run only these cases")
    args = parser.parse_args(argv)
    started = resource.getrusage(resource.RUSAGE_SELF)
    try:
        ctx = context()
        build_cosim()
        unknowns = reset_test(ctx.folder / "reset")
        results, flagged = bench(ctx, set(args.only))
    except (BenchError, sim.SimulationError, measure.MeasureError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
           + children.ru_utime + children.ru_stime)
    failures = [line for checks in results for line in checks.failed]
    for name, value in ctx.figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cases = {len(results)}")
    print(f"checks = {sum(checks.count for checks in results)}")
    print(f"simulated_us = {ctx.simulated * 1e6:.4g}")
    print(f"failures = {len(failures)}")
    print(f"calibration_failures_flagged = {flagged}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
