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
