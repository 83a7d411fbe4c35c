"""The IP's average current over a sleep interval: the rail rising from VSS, a fixed rest and the wake charge."""
import numpy as np
from scipy import integrate

INTERVALS = [1e-3, 10e-3, 100e-3, 1.0]  # s, sleep between samples


def sleep_charge(rail, code, supply, interval):
    """Charge drawn from VDDA by the array and replica over a sleep of interval seconds at code, with the rail
    starting at VSS (the active path held it there) and rising as C dV/dt = push - footer.

    supply(volts) is the array's and replica's current from VDDA at a rail of volts."""
    if not interval > 0:
        raise ValueError(f"a sleep of {interval} s")
    net = rail.net(code)

    def slope(_, state):
        volts = state[0]
        drawn = supply(volts)
        if not np.isfinite(drawn):
            raise ValueError(f"the supply current at a rail of {volts} V is {drawn}")
        return [np.interp(volts, rail.volts, net) / rail.capacitance(volts), drawn]

    # The charge state needs an absolute tolerance far below a nanoamp over a millisecond.
    done = integrate.solve_ivp(slope, (0.0, interval), [0.0, 0.0], method="LSODA", rtol=1e-6,
                               atol=[1e-7, 1e-22], first_step=1e-12)
    if done.status != 0:
        raise ValueError(f"the rail integration failed at code {code}: {done.message}")
    return float(done.y[1, -1])


def average_current(rail, code, supply, interval, rest, wake_charge):
    """Average supply current of the IP over one sleep of interval seconds and the wake after it.

    rest is what does not depend on the rail (periphery, footer driver, the calibration logic), and
    wake_charge the charge drawn from VDD by one sleep entry and wake beyond the leakage."""
    if rest < 0 or wake_charge < 0:
        raise ValueError(f"rest {rest} A and wake charge {wake_charge} C must not be negative")
    return rest + (sleep_charge(rail, code, supply, interval) + wake_charge) / interval


def break_even(saved, wake_charge):
    """Shortest sleep that pays for its wake charge, given the current that sleeping saves over staying awake."""
    if not saved > 0:
        return np.inf
    return wake_charge / saved


def ip_mean(core_asleep, array_settled, array_mean, wake_charge, interval, cal=0.0):
    """The IP's average over one sleep of interval seconds: the core asleep with the array's settled current
    replaced by its mean over the sleep, rf_cal's part asleep, and the wake charge spread over the sleep."""
    if not interval > 0 or min(core_asleep, array_settled, array_mean, wake_charge, cal) < 0:
        raise ValueError("currents, charge and interval must not be negative, and the interval must be positive")
    if array_settled > core_asleep:
        raise ValueError(f"the array's {array_settled} A is more than the whole core's {core_asleep} A")
    return core_asleep - array_settled + array_mean + cal + wake_charge / interval
