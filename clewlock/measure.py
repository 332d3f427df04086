# =============================================================================
# measure.py  frequency, phase error, settling and power
# =============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# Waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines to be a waveform")
    head = [word.lower() for word in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a line that is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(head):
        raise MeasureError(f"{path}: {len(head)} names but rows of another width")
    columns = {name: rows[:, index] for index, name in enumerate(head)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(head)})")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: columns[name.lower()] for name in names}


# Edges and frequency

def crossings(time, value, level, edge="rise"):
    """Times at which value passes level, interpolated, on rising or falling edges."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge}")
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0):
    """Mean frequency over whole cycles between rising crossings after start."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


# Phase error

def phase_errors(reference, divided):
    """For each reference edge, the divided edge nearest to it minus the reference edge.

    Positive means the divided clock lags, which is when the detector pumps up.
    A reference edge with no divided edge within half a period is an error,
    because the loop has then slipped a cycle.
    """
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < 2 or divided.size < 2:
        raise MeasureError("phase error needs two reference edges and two divided edges or more")
    period = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(divided, reference), 1, divided.size - 1)
    before, after = divided[index - 1], divided[index]
    nearest = np.where(np.abs(before - reference) < np.abs(after - reference), before, after)
    error = nearest - reference
    if np.any(np.abs(error) > period / 2):
        first = int(np.argmax(np.abs(error) > period / 2))
        raise MeasureError(f"no divided edge within half a period of the reference edge at {reference[first]:.6g} s")
    return error


def settling(times, errors, tolerance, cycles, start=0.0):
    """Time after start from which every later error stays within tolerance.

    The hold must last cycles samples or more to the end of the record. Returns
    None when the error never settles so.
    """
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasureError("settling needs matching times and errors")
    if cycles < 1 or tolerance <= 0:
        raise MeasureError("settling needs a positive tolerance and one cycle or more")
    keep = times >= start
    times, errors = times[keep], errors[keep]
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if times.size - first < cycles:
        return None
    return times[first] - start


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is not a number")
    return max(values, key=abs)


# Detector and pump

def pulses(time, value, level):
    """Start times and widths of the high pulses that both start and end inside the record."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size == 0:
        raise MeasureError("no rising edge, so no pulse to measure")
    ends = np.searchsorted(falls, rises)
    keep = ends < falls.size
    if not keep.any():
        raise MeasureError("no pulse ends inside the record")
    return rises[keep], falls[ends[keep]] - rises[keep]


def charge(time, current, start, stop):
    """Charge carried by a current between start and stop."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("charge needs matching time and current arrays")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the charge window must lie inside the record and end after it starts")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def charge_per_phase(phases, charges):
    """Charge per second of phase error on the lagging and the leading side.

    phases and charges hold one value a reference cycle: the divided edge
    minus the reference edge, and the charge pumped into the output in that
    cycle. The median cycle and those within 2 ps of it are the zero point,
    so zero cycles must outnumber each side. Both slopes are positive for a
    pump of the right sense.
    """
    phases, charges = np.asarray(phases, float), np.asarray(charges, float)
    if phases.shape != charges.shape or phases.size < 3:
        raise MeasureError("charge per phase needs a phase and a charge for three cycles or more")
    if np.any(~np.isfinite(phases)) or np.any(~np.isfinite(charges)):
        raise MeasureError("a phase or a charge is not a number")
    zero = np.abs(phases - np.median(phases)) <= 2e-12
    lag = ~zero & (phases > phases[zero].mean())
    lead = ~zero & (phases < phases[zero].mean())
    if not lag.any() or not lead.any():
        raise MeasureError("charge per phase needs a lagging, a leading and a zero cycle")
    origin_phase, origin_charge = phases[zero].mean(), charges[zero].mean()
    lag_slope = (charges[lag].mean() - origin_charge) / (phases[lag].mean() - origin_phase)
    lead_slope = (origin_charge - charges[lead].mean()) / (origin_phase - phases[lead].mean())
    return float(lag_slope), float(lead_slope)


# Phase-step response

def step_response(reference, errors, step_at, baseline_cycles=4):
    """Phase error after a step, less the locked error before it, one value a reference cycle.

    The locked error is the mean of the last baseline_cycles cycles before
    step_at. The response starts at the first reference edge at or after step_at.
    """
    reference, errors = np.asarray(reference, float), np.asarray(errors, float)
    if reference.shape != errors.shape:
        raise MeasureError("a step response needs one error for each reference edge")
    before = errors[reference < step_at]
    after = errors[reference >= step_at]
    if before.size < baseline_cycles or after.size < 2:
        raise MeasureError(f"a step response needs {baseline_cycles} cycles before the step and two after it, "
                           f"not {before.size} and {after.size}")
    return after - before[-baseline_cycles:].mean()


def agreement(first, second, step):
    """Largest difference between two step responses, as a percentage of the step.

    Both responses hold one value a reference cycle from the first stepped
    edge, and are compared over the cycles that both hold.
    """
    first, second = np.asarray(first, float), np.asarray(second, float)
    if step == 0:
        raise MeasureError("the step must not be zero")
    cycles = min(first.size, second.size)
    if cycles < 10:
        raise MeasureError(f"the responses share {cycles} cycles, too few to compare")
    difference = first[:cycles] - second[:cycles]
    if np.any(~np.isfinite(difference)):
        raise MeasureError("a response holds a value that is not a number")
    return 100 * float(np.max(np.abs(difference))) / abs(step)


# Power

def power(time, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop (current into the circuit positive)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if stop <= start:
        raise MeasureError("the power window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the power window lies outside the record")
    grid = np.linspace(start, stop, 20001)
    return vdd * float(np.trapezoid(np.interp(grid, time, current), grid)) / (stop - start)


# =============================================================================
# Pump: charge per cycle, zero-charge phase, spur
# =============================================================================

def window_charge(time, current, start, stop):
    """Charge of a current between start and stop, on the simulator's own points."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("a charge needs matching time and current arrays of two points or more")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the charge window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def zero_charge_offset(offsets, charges):
    """Phase offset at which the net charge per cycle crosses zero, and the slopes each side of it.

    The charge is taken as piecewise linear between the measured offsets. A
    zero beyond the outer offsets is reached along the outer segment. The
    charge must rise with the offset, as it does when a lagging divided clock
    pumps up.
    """
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise MeasureError("the zero-charge offset needs two offsets or more, each with its charge")
    if np.any(~np.isfinite(charges)) or np.any(~np.isfinite(offsets)):
        raise MeasureError("an offset or a charge is not a number")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("the offsets must differ")
    slopes = np.diff(charges) / np.diff(offsets)
    if np.any(slopes <= 0):
        raise MeasureError("the net charge does not rise with the phase offset")
    segment = int(np.clip(np.searchsorted(charges, 0.0) - 1, 0, slopes.size - 1))
    zero = offsets[segment] - charges[segment] / slopes[segment]
    return float(zero), slopes


def fundamental(time, value, start, period):
    """Complex amplitude (peak) of the first harmonic of one period, its linear trend removed."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    stop = start + period
    if period <= 0 or start < time[0] or stop > time[-1]:
        raise MeasureError("the period to analyse lies outside the record")
    grid = np.linspace(start, stop, 4097)
    wave = np.interp(grid, time, value)
    wave = wave - (wave[0] + (wave[-1] - wave[0]) * (grid - start) / period)
    turn = np.exp(-2j * np.pi * (grid - start) / period)
    return complex(2 / period * np.trapezoid(wave * turn, grid))


def spur_dbc(kvco, amplitude, fref):
    """Reference spur of a ripple of peak amplitude on the control, by narrow-band FM."""
    if kvco <= 0 or fref <= 0:
        raise MeasureError("the spur needs a positive oscillator gain and reference frequency")
    if amplitude <= 0:
        raise MeasureError("the ripple amplitude must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def spread_pct(values):
    """Sample standard deviation as a percentage of the mean."""
    values = np.asarray(list(values), float)
    if values.size < 2 or np.any(~np.isfinite(values)):
        raise MeasureError("a spread needs two finite values or more")
    mean = float(np.mean(values))
    if mean == 0:
        raise MeasureError("a spread of values whose mean is zero")
    return 100 * float(np.std(values, ddof=1)) / abs(mean)


# =============================================================================
# Ring: band coverage and quadrature
# =============================================================================

def band_range(frequencies):
    """Lowest and highest frequency that a band reaches over its control points."""
    values = np.asarray(frequencies, float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("a band needs two control points or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a band frequency is not a positive number")
    return float(values.min()), float(values.max())


def checked_range(band, pair):
    """A band's (lowest, highest) frequency as two floats, which must rise."""
    try:
        lowest, highest = (float(value) for value in pair)
    except (TypeError, ValueError):
        raise MeasureError(f"band {band}: a range is a pair of numbers") from None
    if not (math.isfinite(lowest) and math.isfinite(highest)) or not 0 < lowest < highest:
        raise MeasureError(f"band {band}: range {lowest:g} to {highest:g} is not a rising pair of frequencies")
    return lowest, highest


def bands_covering(ranges, low, high, resolution=1e6):
    """Fewest adjacent bands that reach any one frequency from low to high.

    ranges maps a band code to its (lowest, highest) frequency. Bands are taken
    in order of their middle frequency, which is the order of the band search,
    and only a run of neighbours in that order counts at each frequency.
    """
    if not ranges:
        raise MeasureError("no band ranges")
    if not 0 < low < high:
        raise MeasureError("the covered span needs 0 < low < high")
    table = []
    for band, pair in ranges.items():
        lowest, highest = checked_range(band, pair)
        table.append((lowest + highest, lowest, highest))
    table.sort()
    lows = np.array([row[1] for row in table])
    highs = np.array([row[2] for row in table])

    # Every band edge inside the span, and a grid between them
    grid = np.arange(low, high, resolution)
    edges = np.concatenate([lows, highs, np.nextafter(lows, 0), np.nextafter(highs, np.inf)])
    probe = np.unique(np.concatenate([grid, [high], edges[(edges >= low) & (edges <= high)]]))

    inside = (probe[:, None] >= lows[None, :]) & (probe[:, None] <= highs[None, :])
    fewest = len(table)
    for row in inside:
        run, longest = 0, 0
        for covered in row:
            run = run + 1 if covered else 0
            longest = max(longest, run)
        fewest = min(fewest, longest)
    return fewest


def quadrature_errors(edges):
    """Spacing errors in degrees of four phases, one row of four a cycle of the first phase.

    edges holds the rising-edge times of clk0, clk90, clk180 and clk270. Each
    row gives the spacings clk0 to clk90, clk90 to clk180, clk180 to clk270 and
    clk270 to the next clk0, less 90 degrees. A positive error is a spacing
    longer than a quarter period.
    """
    if len(edges) != 4:
        raise MeasureError(f"quadrature needs four phases, not {len(edges)}")
    phases = [np.asarray(times, float) for times in edges]
    for index, times in enumerate(phases):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise MeasureError(f"phase {index}: edge times must be finite and rising")
    first = phases[0]
    if first.size < 2:
        raise MeasureError("quadrature needs two edges of clk0 or more")
    rows = []
    for start, stop in zip(first[:-1], first[1:]):
        picked = [start]
        for index, times in enumerate(phases[1:], 1):
            within = times[(times > start) & (times < stop)]
            if within.size != 1:
                raise MeasureError(f"phase {index} has {within.size} edges in the clk0 cycle from {start:.6g} s")
            picked.append(float(within[0]))
        picked.append(stop)
        rows.append(360.0 * np.diff(picked) / (stop - start) - 90.0)
    return np.array(rows)


def quadrature_error(edges, cycles=None):
    """The worst spacing error in degrees, with its sign, over the last cycles of clk0."""
    rows = quadrature_errors(edges)
    if cycles is not None:
        if cycles < 1:
            raise MeasureError("quadrature needs one cycle or more")
        if rows.shape[0] < cycles:
            raise MeasureError(f"quadrature asked for {cycles} cycles and the record holds {rows.shape[0]}")
        rows = rows[-cycles:]
    return worst(rows.ravel())


def taps_inside(edges, start, stop):
    """Each tap's rising edges inside the window, after checking that every tap's edges are finite and rising."""
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    inside = []
    for index, times in enumerate(edges):
        times = np.asarray(times, float)
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise MeasureError(f"tap {index}: edge times must be finite and rising")
        inside.append(times[(times >= start) & (times <= stop)])
    return inside


def tap_frequency(edges, start, stop):
    """Ring frequency from the rising edges of its taps between start and stop.

    Each tap that has two edges or more inside the window gives its mean
    period over whole cycles, and the periods of those taps are averaged.
    """
    if len(edges) == 0:
        raise MeasureError("no taps")
    periods = []
    for inside in taps_inside(edges, start, stop):
        if inside.size >= 2:
            periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    if not periods:
        raise MeasureError(f"no tap has two rising edges between {start:.6g} and {stop:.6g} s")
    return 1 / float(np.mean(periods))


def paired_frequency(edges):
    """Frequency over the most whole pairs of periods that end at the last edge.

    Alternate ring periods differ where one tap drives a divider, so an odd
    count of periods leans towards the period counted twice.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a row of times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must rise in time")
    periods = (edges.size - 1) // 2 * 2
    if periods < 2:
        raise MeasureError(f"{edges.size} edges give no whole pair of periods")
    return periods / float(edges[-1] - edges[-1 - periods])


def gain_at(points, frequencies, target, window=None):
    """Control at which a tuning curve reaches target, and the curve's slope there.

    Two points give a straight line, three or more a least-squares parabola.
    The curve must rise with the control, and the control found must lie
    inside window when one is given.
    """
    points, frequencies = np.asarray(points, float), np.asarray(frequencies, float)
    if points.ndim != 1 or points.shape != frequencies.shape or points.size < 2:
        raise MeasureError("a gain needs two control points or more, each with one frequency")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(frequencies))) or np.any(frequencies <= 0):
        raise MeasureError("a control point or a frequency is not a positive number")
    if np.unique(points).size != points.size:
        raise MeasureError("the control points must differ")
    degree = 1 if points.size == 2 else 2
    c0, c1, *rest = np.polynomial.polynomial.polyfit(points, frequencies, degree)
    c2 = rest[0] if rest else 0.0
    if abs(c2) * np.ptp(points) < 1e-9 * abs(c1):
        roots = [(target - c0) / c1] if c1 else []
    else:
        roots = [root.real for root in np.roots([c2, c1, c0 - target]) if abs(root.imag) < 1e-12]
    rising = [root for root in roots if c1 + 2 * c2 * root > 0]
    if window is not None:
        rising = [root for root in rising if window[0] <= root <= window[1]]
    if not rising:
        raise MeasureError(f"the curve does not rise through {target:.6g} inside the control range")
    vd = min(rising, key=lambda root: abs(root - np.mean(points)))
    return float(vd), float(c1 + 2 * c2 * vd)


def half_period_frequency(edges, start, stop):
    """Ring frequency from half periods between complementary taps inside a window.

    edges holds the rising edges of the eight taps in phase order, so tap k+4
    is the complement of tap k and rises half a period after it. Every tap
    edge in the window that is followed by its complement's edge inside the
    window gives a half period. The half periods must agree within 10%.
    """
    if len(edges) != 8:
        raise MeasureError(f"half periods need eight taps, not {len(edges)}")
    taps = taps_inside(edges, start, stop)
    halves = []
    for index, times in enumerate(taps):
        complement = taps[(index + 4) % 8]
        for time in times:
            later = complement[complement > time]
            if later.size:
                halves.append(later[0] - time)
    if not halves:
        raise MeasureError(f"no tap and its complement both rise between {start:.6g} and {stop:.6g} s")
    halves = np.array(halves)
    if np.ptp(halves) > 0.1 * np.median(halves):
        raise MeasureError(f"half periods from {halves.min():.4g} to {halves.max():.4g} s disagree")
    return 1 / (2 * float(np.mean(halves)))
