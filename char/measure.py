"""Delay, slew, charge and energy from waveforms, measured the way signoff measures them."""

import numpy as np

from char.spice import CharError

DELAY, LOWER, UPPER = 0.5, 0.2, 0.8


def ramp_length(slew):
    """A straight ramp whose 20 to 80 % part lasts slew."""
    return slew / (UPPER - LOWER)


def crossings(time, volts, level, rising):
    """Every time the wave passes level in the given direction, by linear interpolation."""
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def one_crossing(time, volts, level, rising, what):
    found = crossings(time, volts, level, rising)
    if len(found) != 1:
        raise CharError(f"{what} crosses {level:.4g} V {len(found)} times, not once")
    return float(found[0])


def edge(time, input_volts, output_volts, vdd, input_rising, output_rising, what):
    """(delay, slew) of one output edge: 50 % of the input to 50 % of the output, and the output's 20 to 80 % time."""
    start = one_crossing(time, input_volts, DELAY * vdd, input_rising, f"the input of {what}")
    middle = one_crossing(time, output_volts, DELAY * vdd, output_rising, f"the output of {what}")
    return middle - start, transition(time, output_volts, vdd, output_rising, f"the output of {what}")


def transition(time, volts, vdd, rising, what):
    """The 20 to 80 % time of one edge."""
    lower = one_crossing(time, volts, LOWER * vdd, rising, what)
    upper = one_crossing(time, volts, UPPER * vdd, rising, what)
    return abs(upper - lower)


def charge(time, amperes):
    """What a source delivered over the window, less its standing current at the window's end."""
    moving = amperes - amperes[-1]
    return float(np.sum((moving[1:] + moving[:-1]) / 2 * np.diff(time)))


def internal_energy(supplied, returned, vdd, load):
    """The energy of one edge beyond leakage and the load's share.

    supplied is the charge that VDD delivered and returned the charge that VSS took in. Their mean energy less half
    of C V2 leaves each edge its own short-circuit and inner energy, and a rise plus a fall sums to what the supply
    gave less C V2.
    """
    return vdd * (supplied + returned) / 2 - load * vdd ** 2 / 2


def breakpoint_index(times, at, what):
    """The index of the time point that ngspice put on a breakpoint of a source."""
    found = int(np.argmin(np.abs(times - at)))
    if abs(times[found] - at) > 1e-15:
        raise CharError(f"{what} has no time point at the breakpoint {at:.6g} s")
    return found


def slower(point):
    """The larger of an output's rise and fall transition at one table point."""
    return max(point["rise"][1], point["fall"][1])


def settled(volts, level, vdd, what):
    if abs(volts[-1] - level) > 0.002 * vdd:
        raise CharError(f"{what} ends at {volts[-1]:.4g} V, short of {level:.4g} V: the window is too short to settle")


def bracket(loads, slews, target):
    """The load at which slew reaches target, by linear interpolation between the two loads that bracket it.

    loads must rise and slews grow with load. Returns None when target lies outside the slews.
    """
    loads, slews = np.asarray(loads, float), np.asarray(slews, float)
    if len(loads) < 2 or len(loads) != len(slews) or (np.diff(loads) <= 0).any():
        raise CharError("a load search needs two or more rising loads, one slew each")
    if (np.diff(slews) <= 0).any():
        raise CharError("the output slew does not grow with the load")
    if not slews[0] <= target <= slews[-1]:
        return None
    at = min(int(np.searchsorted(slews, target)), len(slews) - 1)
    at = max(at, 1)
    low, high = at - 1, at
    return float(loads[low] + (loads[high] - loads[low]) * (target - slews[low]) / (slews[high] - slews[low]))


def estimate(loads, slews, target):
    """A first guess at the load for target: interpolated inside the slews, else carried on from the nearest two."""
    found = bracket(loads, slews, target)
    if found is not None:
        return found
    loads, slews = np.asarray(loads, float), np.asarray(slews, float)
    pair = slice(-2, None) if target > slews[-1] else slice(0, 2)
    (l0, l1), (s0, s1) = loads[pair], slews[pair]
    guess = l0 + (l1 - l0) * (target - s0) / (s1 - s0)
    if guess <= 0:
        raise CharError(f"no load gives a slew of {target:.4g} s: even the lightest gives {slews[0]:.4g} s")
    return float(guess)


def nearest(values, target):
    """The index of the value nearest target; a tie goes to the smaller value."""
    values = list(values)
    if not values:
        raise CharError("nothing to choose from")
    return min(range(len(values)), key=lambda at: (abs(values[at] - target), values[at]))
