# =============================================================================
# pumpbench.py  detector and pump bench at one corner
# =============================================================================

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from clewlock import measure, sim
from clewlock.loopbench import ROOT, BenchError, context, fit_band, solve_vd, tuning_run

FREF = 250e6
PERIOD = 1 / FREF
TARGET = 16 * FREF
FIRST_EDGE = 1e-9
WINDOW = 0.2
MISMATCH = "15m"
SEEDS = tuple(range(1, 21))
JOBS = 2

# The kit's inverters stop the run with timestep too small at 10 ps here.
STEP = "5p"

# Cycle plan
# Each run steps the divided clock through these offsets, one reference
# cycle each (positive: the divided clock lags). None drops the divided edge.
PLAN = (
    ("cleared", 0.0),
    ("zero", 0.0),
    ("lag", 25e-12),
    ("lead", -25e-12),
    ("late", 60e-12),
    ("early", -60e-12),
    ("missing", None),
    ("recovery", 0.0),
)
CHARGE_CYCLES = ("lead", "zero", "lag")
UNFLAGGED = ("zero", "lag", "lead")
FLAGGED = ("cleared", "late", "early", "missing")


@dataclass
class PumpRun:
    label: str
    vd: float
    offset_ps: float
    lag_fc_per_ps: float
    lead_fc_per_ps: float
    ripple: complex
    false_flags: int
    missed_flags: int
    leak: float
    cpu: float


# =============================================================================
# Decks
# =============================================================================

def cycle_start(index):
    return FIRST_EDGE + index * PERIOD


STOP = cycle_start(len(PLAN) - 1) + 1.2e-9


def clock_pwl(vdd, offsets, edge=20e-12):
    """Rising edges at each reference cycle plus its offset, 50% duty."""
    points = [(0.0, 0.0)]
    for index, offset in enumerate(offsets):
        if offset is None:
            continue
        rise = cycle_start(index) + offset - edge / 2
        points += [(rise, 0.0), (rise + edge, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + edge, 0.0)]
    return " ".join(f"{t:.7e} {v:g}" for t, v in points)


def pump_instance(hold="hold", preset="preset"):
    return (f"xcp up upb dn dnb en en en en en en en en {hold} {preset} cpp cpn "
            "ibias_cp ibias_amp vcm vdd vss cp")


LOCKDET = "xlock up dn ref lock_clear slip vdd vss lockdet"


def running_controls():
    clear_end = cycle_start(0) + PERIOD / 2
    return f"""* The detector is cleared through the first cycle and the lock detector only
* until just before it, so that it must flag the missing pulses. The pump is
* held through the first cycle too, so the charge is measured from the first
* cycle after a hold release.
vclear clear 0 pwl(0 {{vdd}} {clear_end:.4e} {{vdd}} {clear_end + 20e-12:.4e} 0)
vlock lock_clear 0 pwl(0 {{vdd}} {FIRST_EDGE - 0.5e-9:.4e} {{vdd}} {FIRST_EDGE - 0.48e-9:.4e} 0)
vhold hold 0 pwl(0 0 0.3n 0 0.32n {{vdd}} {clear_end:.4e} {{vdd}} {clear_end + 20e-12:.4e} 0)
vpreset preset 0 0"""


HELD_CONTROLS = """* Held and cleared, as in standby
vclear clear 0 {vdd}
vlock lock_clear 0 {vdd}
vhold hold 0 {vdd}
vpreset preset 0 0"""


def circuit(ctx, controls=None):
    """Detector, lock detector, pump with its bias, filter and V-to-I, as in the top."""
    offsets = [offset for _, offset in PLAN]
    controls = controls or running_controls()
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
.option rshunt=1e10
* Clocks through kit inverters, the divided one at the counter's drive
vref ref_src 0 pwl({clock_pwl(ctx.vdd, [0.0] * len(PLAN))})
vdiv div_src 0 pwl({clock_pwl(ctx.vdd, offsets)})
rref ref_src ref_in 100
rdiv div_src div_in 100
xra vss vdd ref_in ref_n INVx2_ASAP7_75t_L
xrb vss vdd ref_n ref INVx2_ASAP7_75t_L
xda vss vdd div_in div_n INVx1_ASAP7_75t_L
xdb vss vdd div_n div INVx1_ASAP7_75t_L
{controls}
xpfd ref div clear up upb dn dnb vdd vss pfd
{LOCKDET}
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias
{pump_instance()}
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


def lock_deck(ctx, vcm, vd, wave, seed, step):
    body = circuit(ctx) + filter_ic(vcm, vd) + f"""
* Each run starts from its own operating point, with the filter held at the
* lock point while it is found.
.tran 1p {STOP:.4e} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} {" ".join(VECTORS)}
.endc
"""
    return deck(ctx, "clewlock pump, detector cycles at the lock point", body, seed)


# =============================================================================
# Measurements
# =============================================================================

def lock_cycles(ctx, label, vcm, vd, seed=None):
    """One run of the cycle plan and one held operating point: charges, slopes, ripple, verdicts, leakage."""
    wave = ctx.folder / f"lock_{label}.txt"
    _, cpu = ctx.run(f"lock_{label}", lock_deck(ctx, vcm, vd, wave, seed, STEP))
    run = analyse(ctx, label, vd, wave, cpu)
    run.leak, _, more = hold_leak(ctx, label, vcm, vd, seed)
    run.cpu += more
    return run


def hold_leak(ctx, label, vcm, vd, seed=None):
    """Differential current into the held filter at the hold's operating point (A), and VCM."""
    wave = ctx.folder / f"hold_{label}.txt"
    body = circuit(ctx, controls=HELD_CONTROLS) + filter_ic(vcm, vd) + f"""
* The run starts held from its operating point, so the currents into the
* filter at its first points are the hold leakage itself.
.tran 1p 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} i(vmp) i(vmn) v(vcm)
.endc
"""
    _, cpu = ctx.run(f"hold_{label}", deck(ctx, "clewlock pump, hold leakage", body, seed))
    time, columns = measure.read_wrdata(wave, ["i(vmp)", "i(vmn)", "v(vcm)"])
    # The first point carries the step from the operating point's clamp.
    if time.size < 4:
        raise BenchError(f"the hold run {label} wrote {time.size} points")
    leak = float(np.mean(columns["i(vmp)"][1:4] - columns["i(vmn)"][1:4]))
    return leak, float(columns["v(vcm)"][0]), cpu


def analyse(ctx, label, vd, wave, cpu=0.0):
    """Figures of one run of the cycle plan from its waveform file."""
    time, columns = measure.read_wrdata(wave, VECTORS)
    cycles = {name: index for index, (name, _) in enumerate(PLAN)}
    check_bias(label, time, columns, cycle_start(cycles["zero"]), cycle_start(cycles["late"]) - 1e-9)
    differential = (columns["i(vmp)"] - columns["i(vmn)"]) / 2
    charges, offsets = [], []
    for name in CHARGE_CYCLES:
        index = cycles[name]
        start = cycle_start(index) - 1e-9
        charges.append(measure.window_charge(time, differential, start, start + PERIOD))
        offsets.append(PLAN[index][1])
    zero, slopes = measure.zero_charge_offset(offsets, charges)
    control = columns["v(vp)"] - columns["v(vn)"]
    ripples = {name: measure.fundamental(time, control, cycle_start(cycles[name]) - 1e-9, PERIOD)
               for name in CHARGE_CYCLES}
    verdicts = lock_verdicts(ctx, time, columns["v(slip)"])
    return PumpRun(label, vd, zero * 1e12, slopes[1] * 1e3, slopes[0] * 1e3, interpolate_ripple(ripples, zero),
                   sum(verdicts[name] for name in UNFLAGGED), sum(1 - verdicts[name] for name in FLAGGED), 0.0, cpu)


def interpolate_ripple(ripples, zero):
    """Ripple phasor at the zero-charge offset, between the cycles either side of it."""
    side = "lag" if zero >= 0 else "lead"
    share = min(zero / dict(PLAN)[side], 1.0)
    return ripples["zero"] + share * (ripples[side] - ripples["zero"])


def lock_verdicts(ctx, time, slip):
    """The lock detector's verdict on each judged cycle of the plan, read a quarter into the next."""
    level = ctx.vdd / 2
    if sample(time, slip, FIRST_EDGE - 0.6e-9) < level:
        raise BenchError("slip was low while the lock detector was cleared")
    verdicts = {}
    for index, (name, _) in enumerate(PLAN):
        if name not in UNFLAGGED + FLAGGED:
            continue
        value = sample(time, slip, cycle_start(index + 1) + PERIOD / 4)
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

    The servo gates dip by about 4 mV as the hold is released and recover
    within a nanosecond, inside the first charge cycle's window.
    """
    for name, limit in (("v(vcm)", 2e-3), ("v(ibias_cp)", 3e-3), ("v(xcp.gate_p)", 3e-3), ("v(xcp.gate_n)", 3e-3)):
        first, last = sample(time, columns[name], start), sample(time, columns[name], stop)
        if abs(last - first) > limit:
            raise BenchError(f"run {label}: {name} moved from {first:.4f} to {last:.4f} V across the measured cycles")


def charge_per_ps(ctx, vd=0.0):
    """Charge per ps of phase error at the corner, lag and lead (fC/ps), from one nominal run."""
    _, vcm, _ = hold_leak(ctx, "vcm", ctx.vdd / 2, vd)
    run = lock_cycles(ctx, "charge", vcm, vd)
    return run.lag_fc_per_ps, run.lead_fc_per_ps


def hold_leak_na(ctx, vd=0.0, seeds=SEEDS, jobs=JOBS):
    """Worst differential leakage into the held filter over the nominal run and the seeds (nA)."""
    _, vcm, _ = hold_leak(ctx, "vcm", ctx.vdd / 2, vd)
    cases = [("leak_nominal", None)] + [(f"leak_seed{seed}", seed) for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        leaks = list(pool.map(lambda case: hold_leak(ctx, case[0], vcm, vd, case[1])[0], cases))
    return worst_magnitude(leaks) * 1e9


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
.option rshunt=1e10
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
# Oscillator gain at 4.0 GHz
# =============================================================================

def oscillator_gain(ctx, first_band, tries=3):
    """Band, lock point, KVCO at 4.0 GHz and whether the ring reaches it, from short tuning runs.

    The runs step toward the target. Where no band tried reaches 4.0 GHz
    inside the window, the nearest band is used at the window edge, and the
    last value returned is 0 so that the bench says so.
    """
    band, cpu, nearest = first_band, 0.0, None
    for _ in range(tries):
        try:
            vd, frequency, seconds = tuning_run(ctx, band, stop=8e-9)
        except sim.SimulationError as error:
            # At ff the kit's cells need a 1 ps step where 2.5 ps stops the run.
            if "Timestep too small" not in str(error):
                raise
            vd, frequency, seconds = tuning_run(ctx, band, stop=8e-9, step=1e-12)
        cpu += seconds
        coefficients = fit_band(vd, frequency)
        if frequency.min() <= TARGET <= frequency.max():
            lock = solve_vd(coefficients, TARGET)
            if abs(lock) <= WINDOW:
                return band, lock, coefficients[1] + 2 * coefficients[2] * lock, cpu, 1
        miss = min(abs(frequency.max() - TARGET), abs(frequency.min() - TARGET))
        if nearest is None or miss < nearest[0]:
            edge = WINDOW if frequency.max() < TARGET else -WINDOW
            nearest = (miss, band, edge, coefficients[1] + 2 * coefficients[2] * edge)
        step = 1 if np.median(frequency) > TARGET else -1
        if not 0 <= band + step <= 15:
            break
        band += step
    _, band, edge, kvco = nearest
    return band, edge, kvco, cpu, 0


# =============================================================================
# Main
# =============================================================================

def bench(ctx, seeds=SEEDS, jobs=JOBS):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    band, vd, kvco, _, reached = oscillator_gain(ctx, int(os.environ.get("CLEWLOCK_FIRST_BAND", "2")))
    ctx.report("ring_reaches_target", reached)
    ctx.report("band", band)
    ctx.report("lock_vd_mv", vd * 1e3)
    ctx.report("kvco_ghz_per_v", kvco / 1e9)

    _, vcm, _ = hold_leak(ctx, "vcm", ctx.vdd / 2, vd)
    ctx.report("vcm_v", vcm)

    # Nominal at the lock point and the window edge, then the seeds at the lock point
    cases = [("nominal", vcm, vd, None), ("edge", vcm, WINDOW, None)]
    cases += [(f"seed{seed}", vcm, vd, seed) for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda case: lock_cycles(ctx, *case), cases))
    for run in runs:
        print(f"# {run.label:9s} vd {run.vd * 1e3:7.1f} mV  offset {run.offset_ps:7.2f} ps  "
              f"lag {run.lag_fc_per_ps:.4f}  lead {run.lead_fc_per_ps:.4f} fC/ps  "
              f"ripple {abs(run.ripple) * 1e6:7.2f} uV  leak {run.leak * 1e9:7.3f} nA  "
              f"flags {run.false_flags}/{run.missed_flags}", flush=True)
    nominal = runs[0]
    at_lock = [run for run in runs if run.vd == vd]
    seeded_runs = [run for run in runs if run.label.startswith("seed")]
    ctx.report("mismatch_sigma_mv", float(MISMATCH.rstrip("m")))
    ctx.report("seeds", len(seeds))
    ctx.report("charge_lag_fc_per_ps", nominal.lag_fc_per_ps)
    ctx.report("charge_lead_fc_per_ps", nominal.lead_fc_per_ps)
    ctx.report("nominal_phase_error_ps", nominal.offset_ps)
    ctx.report("edge_phase_error_ps", runs[1].offset_ps)
    ctx.report("static_phase_error_ps", worst_magnitude(run.offset_ps for run in runs))
    if len({round(run.offset_ps, 6) for run in seeded_runs}) < len(seeded_runs):
        raise BenchError("two seeds gave the same phase error, so the seed did not reach the mismatch")
    if len(seeded_runs) >= 2:
        ctx.report("seed_phase_error_sigma_ps", float(np.std([run.offset_ps for run in seeded_runs], ddof=1)))
        icp = [(run.lag_fc_per_ps + run.lead_fc_per_ps) / 2 for run in seeded_runs]
        ctx.report("icp_sigma_pct", measure.spread_pct(icp))
    ripple = max(abs(run.ripple) for run in at_lock)
    ctx.report("ripple_uv", ripple * 1e6)
    ctx.report("spur_dbc", measure.spur_dbc(kvco, ripple, FREF))
    ctx.report("lockdet_false_flags", sum(run.false_flags for run in runs))
    ctx.report("lockdet_missed_flags", sum(run.missed_flags for run in runs))
    ctx.report("hold_leak_na", worst_magnitude(run.leak for run in at_lock) * 1e9)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    ctx.report("cpu_s", (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime))


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector and pump bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="how many of the fixed seeds to run")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--preset", action="store_true", help="run the preset start-up cases, then stop")
    args = parser.parse_args(argv)
    try:
        ctx = context(args.corner, "pump")
        if args.preset:
            preset_bench(ctx)
        else:
            bench(ctx, SEEDS[:args.seeds], args.jobs)
    except (BenchError, sim.SimulationError, measure.MeasureError) as error:
        print(f"pump bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
