"""The sleep rail from the model's parts: footer, settled rail by Kirchhoff's law, settling from VSS."""
import numpy as np
from scipy import integrate

from rfmeas import rail as rail_sweep

COLUMNS = 16
SETTLE_BAND = 5e-3  # V below the settled rail that counts as settled


class Footer:
    """Footer current over the rail: 16 slices at code 0 plus code times one unit (binary weights by design:
    every group is a whole number of unit fingers, so group A is eight units, not an eight-times-wider unit)."""

    def __init__(self, volts, slice_off, unit, columns=COLUMNS):
        self.volts, (self.code0, self.unit) = rail_sweep.checked(volts, np.asarray(slice_off) * columns, unit)

    def current(self, code, volts=None):
        if not 0 <= code <= 255 or int(code) != code:
            raise ValueError(f"code {code!r} is outside 0 to 255")
        total = self.code0 + int(code) * self.unit
        return total if volts is None else np.interp(volts, self.volts, total)


class Rail:
    """The rail at one supply: the array's and replica's push (sampled on the footer's rail grid), the
    footer, and the rail capacitance. push(volts) and capacitance(volts) are functions of the rail."""

    def __init__(self, footer, push, capacitance, loss):
        self.footer, self.loss = footer, float(loss)
        self.volts = footer.volts
        self.push = np.asarray(push(self.volts), float)
        self.capacitance = capacitance
        if self.push.shape != self.volts.shape or not np.all(np.isfinite(self.push)):
            raise ValueError("the push must give one finite value per rail point")

    def net(self, code):
        return self.push - self.footer.current(code)

    def settled(self, code):
        """Settled rail at code (Kirchhoff's law at the rail), or None where the push still wins at the top."""
        net = self.net(code)
        try:
            return rail_sweep.settled_rail(self.volts, net)
        except ValueError:
            if net[0] <= 0:
                raise
            return None

    def time_to(self, code, target, limit):
        """Time for the rail to rise from VSS to target at code (C dV/dt = push - footer); inf if it does not
        get there within limit seconds."""
        net = self.net(code)
        if target <= 0:
            return 0.0

        def slope(_, volts):
            return [np.interp(volts[0], self.volts, net) / self.capacitance(volts[0])]

        def reached(_, volts):
            return volts[0] - target
        reached.terminal, reached.direction = True, 1
        done = integrate.solve_ivp(slope, (0.0, limit), [0.0], method="LSODA", events=reached, rtol=1e-6,
                                   atol=1e-7, first_step=1e-12)
        if done.status == -1:
            raise ValueError(f"the rail integration failed at code {code}: {done.message}")
        return float(done.t_events[0][0]) if len(done.t_events[0]) else np.inf

    def settle_time(self, code, limit=10.0):
        level = self.settled(code)
        if level is None:
            raise ValueError(f"the rail does not settle at code {code}")
        return self.time_to(code, level - SETTLE_BAND, limit)

    def held(self, code, wait):
        """What a trial of wait seconds sees: the replica holds if its rail settles below the loss rail, or
        has not reached it when the trial wakes."""
        level = self.settled(code)
        if level is not None and level < self.loss:
            return True
        return self.time_to(code, self.loss, wait) > wait


def step_error(modelled, composed, first=2):
    """Largest difference between the model's and the transistors' rail step from one code to the next, over
    the steps into codes first and up where both settle. The model takes every code as that many units, so a
    clamp group of the wrong weight shows as a step of its own; a common offset of the two rails cancels."""
    if len(modelled) != len(composed) or not 1 <= first < len(modelled):
        raise ValueError(f"{len(modelled)} model rails, {len(composed)} transistor rails, steps from code {first}")
    steps = [abs((modelled[code] - modelled[code - 1]) - (composed[code] - composed[code - 1]))
             for code in range(first, len(modelled))
             if None not in (modelled[code], modelled[code - 1], composed[code], composed[code - 1])]
    if 2 * len(steps) < len(modelled) - first:
        raise ValueError(f"only {len(steps)} code steps from code {first} settle in both the model and the transistors")
    return max(steps)
