"""Subthreshold current of one sg13_lv device, and its fit to block-run sweeps."""
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

BOLTZMANN_Q = 8.617333262e-5  # k/q in V/K
KELVIN = 273.15
PHI = 0.8  # surface potential 2 phi_F in the body term, held fixed
MOBILITY_EXPONENT = 0.5  # i0 follows vT^2 T^-1.5


def thermal_voltage(celsius):
    return BOLTZMANN_Q * (celsius + KELVIN)


@dataclass(frozen=True)
class Device:
    """Parameters of one device size; voltages are magnitudes referred to the source (PMOS as NMOS)."""
    i0: float     # A at Vgs = Vth, tnom, no DIBL
    vth: float    # V at tnom and Vsb = 0
    kappa: float  # dVth/dT, V/K
    n: float      # slope factor
    dibl: float   # V of Vth per V of Vds
    gamma: float  # body factor, V^0.5
    tnom: float   # C

    def threshold(self, vsb, celsius):
        vsb = np.asarray(vsb, float)
        return self.vth + self.kappa * (celsius - self.tnom) + self.gamma * (np.sqrt(PHI + vsb) - math.sqrt(PHI))

    def current(self, vgs, vds, vsb, celsius):
        """Drain current. Below threshold it is i0 exp((Vgs - Vth + dibl Vds) / n vT) (1 - exp(-Vds / vT)).

        The exponential is taken through ln^2(1 + e^(x/2)), which comes within e^(x/2) of it far below
        threshold (1% at Vgs = 0 for the cell's devices) and grows as x^2 / 4 above, so a cell's on device
        at a few hundred millivolts of supply stays bounded."""
        vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
        thermal = thermal_voltage(celsius)
        scale = ((celsius + KELVIN) / (self.tnom + KELVIN)) ** MOBILITY_EXPONENT
        x = (vgs - self.threshold(vsb, celsius) + self.dibl * vds) / (self.n * thermal)
        inversion = np.logaddexp(0, x / 2) ** 2
        return self.i0 * scale * inversion * (-np.expm1(-vds / thermal))


@dataclass(frozen=True)
class Gate:
    """Gate tunnelling current of one device, fitted as ln Ig = a + b V + c V^2 over |Vgc| (empirical)."""
    a: float
    b: float
    c: float
    low: float  # V below which the fit is not used and the current counts as zero

    def current(self, volts):
        volts = np.abs(np.asarray(volts, float))
        return np.where(volts < self.low, 0.0, np.exp(self.a + self.b * volts + self.c * volts ** 2))


def checked_samples(vgs, vds, vsb, celsius, current):
    arrays = [np.asarray(values, float).ravel() for values in (vgs, vds, vsb, celsius, current)]
    if len({len(values) for values in arrays}) != 1 or len(arrays[0]) < 8:
        raise ValueError("a device fit needs at least 8 samples, one value of each kind per sample")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("a device sample holds a value that is not finite")
    if np.any(arrays[4] <= 0):
        raise ValueError("a device sample has a current that is not positive")
    if len(np.unique(arrays[3])) < 2 or len(np.unique(arrays[2])) < 2 or len(np.unique(arrays[1])) < 3:
        raise ValueError("the samples must span two temperatures, two body biases and three drain voltages")
    return arrays


def fit(vgs, vds, vsb, celsius, current, tnom):
    """Device parameters that best fit ln(current) over the samples (least squares)."""
    vgs, vds, vsb, celsius, current = checked_samples(vgs, vds, vsb, celsius, current)

    def build(p):
        return Device(math.exp(p[0]), p[1], p[2], p[3], p[4], p[5], tnom)

    def residual(p):
        return np.log(build(p).current(vgs, vds, vsb, celsius)) - np.log(current)

    start = [math.log(1e-7), 0.4, -1e-3, 1.4, 0.05, 0.2]
    bounds = ([math.log(1e-15), -0.2, -5e-3, 1.0, 0.0, 0.0], [math.log(1e-2), 1.2, 2e-3, 3.0, 0.5, 1.5])
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale=[1, 0.1, 1e-3, 0.1, 0.02, 0.1])
    if not result.success:
        raise ValueError(f"the device fit did not converge: {result.message}")
    return build(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_gate(volts, current, low=0.3):
    volts, current = np.abs(np.asarray(volts, float)), np.asarray(current, float)
    used = volts >= low
    if volts.shape != current.shape or np.count_nonzero(used) < 4:
        raise ValueError(f"a gate fit needs at least 4 samples at or above {low} V")
    if not (np.all(np.isfinite(current[used])) and np.all(current[used] > 0)):
        raise ValueError("a gate sample has a current that is not positive and finite")
    c, b, a = np.polyfit(volts[used], np.log(current[used]), 2)
    return Gate(float(a), float(b), float(c), low)
