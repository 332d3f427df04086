# =============================================================================
# loopgain.py  open-loop gain, crossover and phase margin
# =============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
ELEMENTS = ("R1", "C1", "C2", "R3", "C3")


def spice_value(text, params):
    """A netlist value: a number with its SPICE scale, or a {product} of such numbers and parameters."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    value = 1.0
    for factor in body.split("*"):
        factor = factor.strip()
        if factor in params:
            value *= float(params[factor])
            continue
        found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", factor, re.I)
        if not found:
            raise ValueError(f"the value {text!r} is not a product of numbers and the parameters "
                             f"{', '.join(sorted(params)) or 'none'}")
        value *= float(found.group(1)) * SPICE_SCALE.get((found.group(2) or "").lower(), 1.0)
    return value


@dataclass(frozen=True)
class Filter:
    """One side of the differential filter, in ohms and farads."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    @classmethod
    def from_netlist(cls, text, params, name="lpf"):
        """One side of the filter as the netlist's lpf subcircuit holds it at the corner's parameters.

        The elements are R1, C1, C2, R3 and C3 of each side (P and N), and the
        two sides must agree.
        """
        found = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\b.*?^\.ends", text)
        if not found:
            raise ValueError(f"the netlist holds no subcircuit {name}")
        wanted = {f"{element}{side}" for element in ELEMENTS for side in "PN"}
        elements = {}
        for line in found.group(0).splitlines():
            words = line.split()
            if len(words) >= 4 and words[0].upper() in wanted:
                elements[words[0].upper()] = spice_value(words[3], params)
        sides = []
        for side in "PN":
            missing = [f"{element}{side}" for element in ELEMENTS if f"{element}{side}" not in elements]
            if missing:
                raise ValueError(f"the {name} subcircuit has no {', '.join(missing)}")
            sides.append(cls(*(elements[f"{element}{side}"] for element in ELEMENTS)))
        if sides[0] != sides[1]:
            raise ValueError(f"the two sides of the {name} subcircuit differ: {sides[0]} and {sides[1]}")
        return sides[0]

    @property
    def held_capacitance(self):
        """The capacitance that holds one side's control while the pump is held."""
        return self.c1 + self.c2 + self.c3


def transimpedance(network, s):
    """Control voltage at the V-to-I input per ampere of pump current, one side."""
    first = 1 / (network.r1 + 1 / (s * network.c1)) if network.c1 else 0
    third = 1 / (network.r3 + 1 / (s * network.c3)) if network.c3 else 0
    input_impedance = 1 / (s * network.c2 + first + third)
    return input_impedance / (1 + s * network.r3 * network.c3)


def open_loop(frequency, icp, kvco, divide, network, fref):
    """Loop gain at frequency (Hz).

    icp is the pump current of one side and kvco the oscillator gain per
    differential volt (Hz/V). The pump drives both sides in opposite senses, so
    the differential control is twice one side's. The detector samples once a
    reference period, which is taken as a delay of half that period.
    """
    s = 2j * math.pi * np.asarray(frequency, float)
    delay = np.exp(-s / (2 * fref)) if fref else 1
    return 2 * icp * kvco * transimpedance(network, s) * delay / (s * divide)


def crossover(icp, kvco, divide, network, fref, low=1e3, high=1e10):
    """Unity-gain frequency and phase margin in degrees."""
    if icp <= 0 or kvco <= 0 or divide <= 0:
        raise ValueError("pump current, oscillator gain and division must be positive")

    def excess(log_frequency):
        return math.log(abs(open_loop(math.exp(log_frequency), icp, kvco, divide, network, fref)))

    if excess(math.log(low)) < 0 or excess(math.log(high)) > 0:
        raise ValueError("the loop gain does not cross unity between "
                         f"{low:g} and {high:g} Hz")
    fc = math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-12))
    gain = open_loop(fc, icp, kvco, divide, network, fref)
    margin = 180 + math.degrees(math.atan2(gain.imag, gain.real))
    return fc, (margin + 180) % 360 - 180
