import sys

import numpy as np
from scipy.interpolate import CubicSpline

from snowlark.files import DataError
from snowlark.rf import db

POINTS_PER_PERIOD = 64


def whole_periods(start, stop, f0):
    """Window from start holding a whole number of periods, rounded down."""
    periods = int(np.floor((stop - start) * f0 * (1 + 1e-9)))
    if periods < 1:
        raise DataError(f"window {start:g} to {stop:g} s holds less than one period of {f0:g} Hz")
    return start, start + periods / f0, periods


def tone_amplitude(time, value, f0, start, stop):
    """Amplitude of the f0 component over the window, from one DFT bin on a uniform grid."""
    if start < time[0] or stop > time[-1] or start >= stop:
        raise DataError(f"window {start:g} to {stop:g} s is not inside the data, {time[0]:g} to {time[-1]:g} s")
    start, stop, periods = whole_periods(start, stop, f0)

    # resample onto a uniform grid, at least as fine as the simulator's own steps
    inside = (time >= start) & (time <= stop)
    count = max(POINTS_PER_PERIOD * periods, 2 * np.count_nonzero(inside))
    grid = start + (stop - start) * np.arange(count) / count
    first = max(np.searchsorted(time, start) - 2, 0)
    last = min(np.searchsorted(time, stop) + 2, len(time))
    samples = CubicSpline(time[first:last], value[first:last])(grid)

    return abs(2 / count * np.sum(samples * np.exp(-2j * np.pi * f0 * grid)))


def transducer_gain_db(time, emf, out, f0, start, stop):
    """Gain into a matched load: output against the available source voltage, half the open-circuit one."""
    source = tone_amplitude(time, emf, f0, start, stop)
    if source == 0:
        raise DataError("the source voltage has no component at the tone frequency")
    return db(tone_amplitude(time, out, f0, start, stop) / (source / 2))


def window_note(start, stop, f0):
    trimmed_start, trimmed_stop, periods = whole_periods(start, stop, f0)
    if trimmed_stop < stop * (1 - 1e-12):
        print(f"note: window {start:g} to {stop:g} s cut to {periods} whole periods, ending at {trimmed_stop:g} s",
              file=sys.stderr)


def settle_time(time, currents, intended, ramp, tolerance=0.05, floor=1e-6):
    """Time after the ramp's end from which every current stays within the tolerance of its intended value."""
    if time[-1] <= ramp:
        raise DataError(f"the transient ends at {time[-1]:g} s, before the ramp ends at {ramp:g} s")

    settled = 0.0
    for index, (current, target) in enumerate(zip(currents, intended), start=1):
        if abs(target) < floor:
            raise DataError(f"intended current {index} is {target:.3g} A, below {floor:g} A: the core never started")
        if abs(current[-1] - target) > tolerance * abs(target):
            raise DataError(f"current {index} ends at {current[-1]:.4g} A, more than {tolerance:.0%} "
                            f"from its intended {target:.4g} A")
        settled = max(settled, settle_within(time, current, ramp, target, tolerance * abs(target)))
    return settled


def settle_within(time, value, edge, final, band):
    """Time after the edge from which the value stays within band of final up to the end of the data."""
    if not time[0] <= edge < time[-1]:
        raise DataError(f"edge at {edge:g} s is not inside the data, {time[0]:g} to {time[-1]:g} s")
    error = np.abs(value - final) - band
    if error[-1] > 0:
        raise DataError(f"the value ends at {value[-1]:.4g}, more than {band:.3g} from {final:.4g}")

    # errors from the edge on, the value at the edge interpolated
    after = time > edge
    span = np.concatenate([[edge], time[after]])
    error = np.concatenate([[np.interp(edge, time, error)], error[after]])
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0

    # entry between the last sample outside and the next one, found linearly
    last = outside[-1]
    return span[last] + (span[last + 1] - span[last]) * error[last] / (error[last] - error[last + 1]) - edge
