import numpy as np
import skrf

from snowlark.files import DataError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def db(value, power=False):
    """Decibels of a magnitude, or of a power ratio with power=True."""
    if power:
        return 10 * np.log10(value)
    return 20 * np.log10(np.abs(value))


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def delta(s):
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def two_port(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def rollett_k(s):
    """Rollett K from scikit-rf's stability, of a Network or of S of shape (n, 2, 2)."""
    # K takes no frequency, so bare S gets the sweep index as its frequency
    network = s if isinstance(s, skrf.Network) else two_port(np.arange(1.0, len(s) + 1), s)
    k = network.stability

    # scikit-rf gives inf wherever S12 S21 is zero. The numerator there is (1 - |S11|^2)(1 - |S22|^2), and its
    # sign is kept, so a point with |S11| or |S22| of 1 or more has no finite K.
    s = network.s
    unilateral = np.abs(s[:, 0, 1]) * np.abs(s[:, 1, 0]) == 0
    numerator = (1 - np.abs(s[unilateral, 0, 0]) ** 2) * (1 - np.abs(s[unilateral, 1, 1]) ** 2)
    with np.errstate(invalid="ignore"):
        k[unilateral] = np.sign(numerator) * np.inf
    return k


def band(frequency, low, high, minimum=2):
    """Mask of the sweep points from low to high inclusive."""
    slack = 1e-9 * high
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if np.count_nonzero(inside) < minimum:
        raise DataError(f"{np.count_nonzero(inside)} sweep points from {low / 1e9:g} to {high / 1e9:g} GHz, "
                        f"at least {minimum} needed")
    return inside


def span(frequency, low, high, tolerance=0.01):
    """Mask of a sweep that must reach both low and high within the tolerance."""
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise DataError(f"sweep runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                        f"it must cover {low / 1e9:g} to {high / 1e9:g} GHz")
    return band(frequency, low * (1 - tolerance), high * (1 + tolerance))


def lowest(frequency, values, mask):
    index = np.flatnonzero(mask)[np.argmin(values[mask])]
    return values[index], frequency[index]


def highest(frequency, values, mask):
    index = np.flatnonzero(mask)[np.argmax(values[mask])]
    return values[index], frequency[index]


def at_frequency(frequency, values, target):
    """Value at the target frequency, from the sweep point there or between its two neighbours."""
    exact = np.flatnonzero(np.abs(frequency - target) <= 1e-9 * target)
    if exact.size:
        return values[exact[0]]
    if not frequency[0] < target < frequency[-1]:
        raise DataError(f"{target / 1e9:g} GHz lies outside the sweep")

    # linear in the complex value between the two neighbouring points
    above = np.searchsorted(frequency, target)
    fraction = (target - frequency[above - 1]) / (frequency[above] - frequency[above - 1])
    return values[above - 1] + fraction * (values[above] - values[above - 1])


def sp_figures(frequency, s, band_low=9.5e9, band_high=10.5e9, low=0.1e9, high=40e9):
    whole = span(frequency, low, high)
    inband = band(frequency, band_low, band_high)
    network = two_port(frequency, s)

    k_min, _ = lowest(frequency, rollett_k(network), whole)
    if np.isposinf(k_min):
        raise DataError("Rollett K is undefined because S12 S21 is zero over the whole sweep")
    if not np.isfinite(k_min):
        raise DataError("Rollett K is undefined where S12 S21 is zero and |S11| or |S22| is 1 or more")

    with np.errstate(divide="ignore"):
        decibels = network.s_db

    # scikit-rf 2.3 has no |delta| of its own
    figures = {
        "s21_min_db": lowest(frequency, decibels[:, 1, 0], inband)[0],
        "s11_max_db": highest(frequency, decibels[:, 0, 0], inband)[0],
        "s22_max_db": highest(frequency, decibels[:, 1, 1], inband)[0],
        "k_min": k_min,
        "delta_max": highest(frequency, np.abs(delta(network.s)), whole)[0],
        "f_peak_ghz": highest(frequency, np.abs(s[:, 1, 0]), whole)[1] / 1e9,
        "s21_10g_db": db(at_frequency(frequency, s[:, 1, 0], 10e9)),
    }
    return figures


def encirclements(loop, point=1.0):
    """Clockwise encirclements of the point by the Nyquist plot of a loop sampled at positive frequencies.

    The negative frequencies are the mirror image, so the closed path is the sweep forward and then its
    conjugate backward, with straight closing segments at both ends of the sweep.
    """
    path = np.concatenate([loop, np.conj(loop[::-1]), loop[:1]]) - point
    if np.any(path == 0):
        raise DataError("the loop passes through the point")

    # a closing segment that crosses the real axis right of the point hides where the path goes
    for end in (loop[0], loop[-1]):
        if end.real >= point and end.imag != 0:
            raise DataError(f"the sweep ends at loop = {end:.3g}, right of {point:g}, "
                            "so the encirclement count is undefined; widen the sweep")

    turns = np.angle(path[1:] / path[:-1])
    if np.any(np.abs(turns[: len(loop) - 1]) > np.pi / 2):
        raise DataError("the loop turns more than 90 degrees around the point between two sweep points; "
                        "refine the sweep")
    return -int(round(np.sum(turns) / (2 * np.pi)))


def cut_figures(s33, s44):
    loop = s33 * s44
    return {"loop_max": np.max(np.abs(loop)), "encirclements": encirclements(loop)}


def s21_shift_db(sweeps, target=10e9):
    """Largest change of |S21| in dB at the target frequency, sweeps[0] being the reference."""
    gains = [db(at_frequency(frequency, s[:, 1, 0], target)) for frequency, s in sweeps]
    return max(abs(gain - gains[0]) for gain in gains[1:])


def noise_figure_db(inoise, rs=50.0, noiseless_source=False):
    """Noise figure from the input-referred noise voltage density of a source of resistance rs.

    With a noiseless source resistor the density holds only the added noise, and the source's own
    4 k T0 rs is added here, which holds the source at exactly 290 K whatever the bench temperature.
    """
    source = 4 * BOLTZMANN * T0 * rs
    added = inoise ** 2 if noiseless_source else inoise ** 2 - source
    return db(1 + added / source, power=True)
