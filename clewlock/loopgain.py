# =============================================================================
# loopgain.py  open-loop gain, crossover and phase margin
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass(frozen=True)
class Filter:
    """One side of the differential filter, in ohms and farads."""

    r1: float = 1.2e3
    c1: float = 100e-12
    c2: float = 1.6e-12
    r3: float = 6e3
    c3: float = 0.3e-12

    def scaled(self, res_scale, cap_scale):
        return Filter(self.r1 * res_scale, self.c1 * cap_scale, self.c2 * cap_scale,
                      self.r3 * res_scale, self.c3 * cap_scale)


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
