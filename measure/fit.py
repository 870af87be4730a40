"""Model parameter fits."""

import math

import numpy as np

# 10% to 90% of a tanh step spans 2 atanh(0.8) of its width
TANH_SPAN = 2 * math.atanh(0.8)


class FitError(Exception):
    pass


def _arrays(x, y, what, minimum=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError(f"{what}: the two columns differ in length")
    if len(x) < minimum:
        raise FitError(f"{what}: {len(x)} points, at least {minimum} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{what}: a point is not a number")
    return x, y


def line(x, y, what="line"):
    """Least-squares straight line y = intercept + slope * x."""
    x, y = _arrays(x, y, what)
    if np.ptp(x) <= 0:
        raise FitError(f"{what}: every point has the same abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def clamp_line(current, voltage, what="clamp I-V"):
    """On-voltage and on-resistance of V = v_on + r_on * I."""
    v_on, r_on = line(current, voltage, what)
    if not r_on > 0:
        raise FitError(f"{what}: the voltage does not rise with current, slope {r_on:.4g} ohm")
    if not v_on > 0:
        raise FitError(f"{what}: the on-voltage {v_on:.4g} V is not positive")
    return v_on, r_on


def time_constant(time, values, high=0.8, low=0.2, what="decay"):
    """Time constant of a decay towards zero, fitted in log between two shares of its first value."""
    time, values = _arrays(time, values, what, minimum=3)
    if np.any(np.diff(time) <= 0):
        raise FitError(f"{what}: time does not increase")
    first = values[0]
    if not first > 0:
        raise FitError(f"{what}: the first value {first:.4g} is not positive")
    inside = (values <= high * first) & (values >= low * first)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"{what}: fewer than 3 points between {low:.0%} and {high:.0%} of the first value")
    last = np.nonzero(inside)[0][-1]
    if np.any(values[: last + 1] <= 0):
        raise FitError(f"{what}: the record crosses zero before it decays to {low:.0%}")
    _, slope = line(time[inside], np.log(values[inside]), what)
    if not slope < 0:
        raise FitError(f"{what}: the record does not decay")
    return -1 / slope


def crossing(x, y, level, what="crossing"):
    """First abscissa where y passes through level, by linear interpolation."""
    x, y = _arrays(x, y, what)
    side = np.sign(y - level)
    changes = np.nonzero(side[:-1] * side[1:] <= 0)[0]
    changes = [i for i in changes if side[i] != 0 or side[i + 1] != 0]
    if not changes:
        raise FitError(f"{what}: never passes through {level:.4g}")
    i = changes[0]
    if y[i + 1] == y[i]:
        return float(x[i])
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def rise_time_constant(time, values, what="rise"):
    """Time constant of a first-order rise from values[0] to values[-1], from its 10% and 90% points."""
    time, values = _arrays(time, values, what, minimum=3)
    start, end = values[0], values[-1]
    if not end > start:
        raise FitError(f"{what}: the record does not rise")

    def at(share):
        return crossing(time, values, start + share * (end - start), what)

    return (at(0.9) - at(0.1)) / math.log(9)


def step(x, y, what="step"):
    """Centre and tanh width of a step from y[0] to y[-1] along x."""
    x, y = _arrays(x, y, what, minimum=3)
    start, end = y[0], y[-1]
    if start == end:
        raise FitError(f"{what}: the record does not step")

    def at(share):
        return crossing(x, y, start + share * (end - start), what)

    centre = at(0.5)
    width = abs(at(0.9) - at(0.1)) / TANH_SPAN
    if not width > 0:
        raise FitError(f"{what}: the step has no width")
    return centre, width


def hold_diode(gate, trigger, resistance, what="latch diode"):
    """Offset and slope resistance of a diode from the gate into a resistor on the trigger node.

    The trigger node follows slope * (gate - offset), and slope = resistance / (resistance + r_hold).
    """
    intercept, slope = line(gate, trigger, what)
    if not 0 < slope < 1:
        raise FitError(f"{what}: the trigger node follows the gate with slope {slope:.4g}, outside 0 to 1")
    offset = -intercept / slope
    if not offset > 0:
        raise FitError(f"{what}: the offset {offset:.4g} V is not positive")
    return offset, resistance * (1 / slope - 1)


def drive_threshold(rail_low, tau_low, rail_high, tau_high, what="stage drive"):
    """Threshold of a stage whose drive goes as (rail / 2 - threshold) squared, from its time constants at two rails."""
    if not (tau_low > 0 and tau_high > 0 and rail_low < rail_high):
        raise FitError(f"{what}: needs positive time constants at a low and a high rail")
    ratio = math.sqrt(tau_high / tau_low)
    if not ratio < 1:
        raise FitError(f"{what}: the stage is no slower at {rail_low:.3g} V than at {rail_high:.3g} V")
    return (rail_low / 2 - ratio * rail_high / 2) / (1 - ratio)


def time_constant_at(rail, rail_high, tau_high, threshold, what="stage drive"):
    """Time constant at another rail of a stage whose drive goes as (rail / 2 - threshold) squared."""
    if not rail / 2 > threshold:
        raise FitError(f"{what}: half of {rail:.3g} V is below the threshold {threshold:.3g} V")
    return tau_high * ((rail_high / 2 - threshold) / (rail / 2 - threshold)) ** 2
