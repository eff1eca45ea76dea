from dataclasses import dataclass, field

import numpy as np
import skrf

from snowlark.files import DataError
from snowlark.rf import db, dbm

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
KELVIN = 273.15
Z0 = 50.0
F0 = 10e9
OFFSET = 10e6
UNITS = 20

# npn13G2 model card: activation energies, temperature exponents and ideality of the collector and
# base-emitter currents, and the temperature exponent of the forward transit time
EA = 1.056
XIS = 2.30
NF = 1.018
EAIE = 1.056
XII = 3.30
NEI = 1.066
TF_EXPONENT = 0.7
PC = 0.558

# kit resistors, first and second order coefficients about 27 C
RPPD_TC = (170e-6, 0.4e-6)
RSIL_TC = (3100e-6, 0.3e-6)
TNOM = 27.0

TEMPERATURES = np.linspace(-40, 125, 12)
RAILS = np.linspace(0.45, 0.65, 5)


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def resistor_ratio(celsius, reference, coefficients):
    """R(celsius) / R(reference) for a resistor with the given temperature coefficients."""
    first, second = coefficients

    def scale(value):
        delta = value - TNOM
        return 1 + first * delta + second * delta ** 2

    return scale(celsius) / scale(reference)


def junction_potential(celsius, reference, potential=PC):
    """Built-in potential of a junction at celsius, from its value at the reference (ni^2 goes as T^3 exp(-EA/kT))."""
    ratio = (celsius + KELVIN) / (reference + KELVIN)
    return potential * ratio - 3 * thermal_voltage(celsius) * np.log(ratio) + EA * (1 - ratio)


def noise_figure(inoise, resistance):
    """Noise factor from the input-referred noise density of a silent source resistor."""
    return 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * resistance)


# one stage unit as a hybrid pi


def hybrid_pi(gm, gpi, cpi, cmu, go, omega=2 * np.pi * F0):
    return np.array([[gpi + 1j * omega * (cpi + cmu), -1j * omega * cmu],
                     [gm - 1j * omega * cmu, go + 1j * omega * cmu]])


def hybrid_parameters(admittance, omega=2 * np.pi * F0):
    """gm, gpi, cpi, cmu and go read from a unit's common-emitter Y at one frequency."""
    (y11, y12), (y21, y22) = admittance
    return {"gm": (y21 - y12).real, "gpi": (y11 + y12).real, "cpi": (y11 + y12).imag / omega,
            "cmu": -y12.imag / omega, "go": (y22 + y12).real}


@dataclass
class Unit:
    """Hybrid pi of one unit at the stage's bias, with its slopes against VBC and its forward transit time."""

    nominal: dict
    slopes: dict
    transit: float

    @classmethod
    def fit(cls, admittances, step):
        """From the unit's Y at the bias, with VBE and VCE raised together by step, and with VCE lowered by step."""
        nominal, raised, saturated = (hybrid_parameters(admittance) for admittance in admittances)
        if raised["gm"] <= nominal["gm"]:
            raise DataError("unit gm does not rise with VBE, the unit data are not at one bias")
        transit = (raised["cpi"] - nominal["cpi"]) / (raised["gm"] - nominal["gm"])
        slopes = {name: (saturated[name] - nominal[name]) / step for name in nominal}
        return cls(nominal, slopes, transit)

    def parameters(self, current_ratio, celsius, reference, vbe, vbe_nominal, vbc_shift, junction_shift):
        """Hybrid pi with gm following Ic / VT, gpi the base-emitter current, tf its own temperature law,
        cmu the base-collector depletion against its built-in potential and the rest the saturation."""
        thermal, thermal_nominal = thermal_voltage(celsius), thermal_voltage(reference)
        ratio = (celsius + KELVIN) / (reference + KELVIN)
        gm = self.nominal["gm"] * current_ratio * thermal_nominal / thermal
        base = (XII * np.log(ratio) - EAIE * (1 / thermal - 1 / thermal_nominal)
                + vbe / thermal - vbe_nominal / thermal_nominal) / NEI
        transit = self.transit * ratio ** TF_EXPONENT
        values = {
            "gm": gm + self.slopes["gm"] * vbc_shift,
            "gpi": self.nominal["gpi"] * np.exp(base) * thermal_nominal / thermal + self.slopes["gpi"] * vbc_shift,
            "cpi": self.nominal["cpi"] + transit * gm - self.transit * self.nominal["gm"] + self.slopes["cpi"] * vbc_shift,
            "cmu": self.nominal["cmu"] + self.slopes["cmu"] * junction_shift,
            "go": self.nominal["go"] + self.slopes["go"] * vbc_shift,
        }
        return values


# noise parameters


def noise_parameters(sources, factors):
    """Fmin, Rn and Yopt from noise factors at several source impedances.

    F Gs = Fmin Gs + Rn |Ys|^2 - 2 Rn (Gs Gopt + Bs Bopt) + Rn |Yopt|^2 is linear in four unknowns.
    """
    admittance = 1 / np.asarray(sources, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if len(admittance) < 4 or len(admittance) != len(factors):
        raise DataError(f"{len(factors)} noise factors for {len(admittance)} sources, at least 4 of each needed")
    if np.any(factors < 1):
        raise DataError("a noise factor below 1")
    conductance, susceptance = admittance.real, admittance.imag
    rows = np.column_stack([conductance, np.abs(admittance) ** 2, susceptance, np.ones_like(conductance)])
    (a, b, c, d), *_ = np.linalg.lstsq(rows, factors * conductance, rcond=None)
    if b <= 0:
        raise DataError(f"noise resistance {b:.3g} ohm is not positive")
    optimum_b = -c / (2 * b)
    square = d / b - optimum_b ** 2
    if square <= 0:
        raise DataError("the noise data give no real optimum source conductance")
    optimum = np.sqrt(square) + 1j * optimum_b
    minimum = a + 2 * b * optimum.real

    fitted = minimum + b / conductance * np.abs(admittance - optimum) ** 2
    if np.max(np.abs(fitted - factors)) > 0.02 * np.max(factors):
        raise DataError("the noise factors do not fit one set of noise parameters")
    return minimum, b, optimum


def fit_power_series(vbe, ic, centre, window=0.015, degree=5):
    """g1, g2, g3 of Ic about centre, from the points of a dc sweep within the window."""
    inside = np.abs(vbe - centre) <= window
    if np.count_nonzero(inside) < degree + 3:
        raise DataError(f"{np.count_nonzero(inside)} sweep points within {window * 1e3:g} mV of the bias, "
                        f"at least {degree + 3} needed")
    if np.any(np.diff(vbe[inside]) <= 0):
        raise DataError("VBE of the dc sweep does not rise with the sweep")
    coefficients = np.polynomial.polynomial.polyfit(vbe[inside] - centre, ic[inside], degree)
    return coefficients[1], coefficients[2], coefficients[3]


def substitute(impedance, added):
    """Impedance matrix of a network after the admittance matrix added is connected across its ports."""
    return np.linalg.solve(np.eye(len(impedance)) + impedance @ added, impedance)


def intercept_watts(g1, g2, g3, closed, feedback_offset, feedback_double, transfer, source):
    """Input IP3 of a degenerated stage from the power series of its Ic against its VBE.

    closed is the VBE that a current drawn beside the collector current leaves (so it holds the degeneration
    and the device's own feedback), at the tone, the tone spacing and twice the tone. transfer is VBE against
    the source emf and source is the source impedance.
    """
    epsilon = 2 / 3 * feedback_offset + 1 / 3 * feedback_double
    third = g3 - 2 * g2 ** 2 * epsilon
    if third == 0:
        raise DataError("the third-order term cancels, so IP3 is unbounded")
    amplitude = 4 / 3 * g1 / (abs(third) * abs(1 - g1 * closed))
    return amplitude / abs(transfer) ** 2 / (8 * source.real)


@dataclass
class Stage:
    """One stage between its ports, at the corner where its block data were taken."""

    impedance: np.ndarray
    feedback: dict
    unit: Unit
    rsil: float
    noise: tuple
    series: tuple
    op: dict
    extra: dict = field(default_factory=dict)

    @classmethod
    def fit(cls, impedance, feedback, units, step, rsil, sources, noise_figures, vbe, ic, op):
        impedance = np.asarray(impedance, dtype=complex)
        if impedance.shape != (5, 5) or not np.all(np.isfinite(impedance)):
            raise DataError("stage impedance matrix is not a finite 5 by 5")
        for frequency in (OFFSET, F0, 2 * F0):
            if frequency not in feedback:
                raise DataError(f"no emitter feedback at {frequency / 1e9:g} GHz")
        if rsil <= 0:
            raise DataError(f"rsil of {rsil:g} ohm")
        if op["ic"] <= 0:
            raise DataError(f"stage current {op['ic']:g} A")
        return cls(impedance, dict(feedback), Unit.fit(units, step), rsil,
                   noise_parameters(sources, noise_figures), fit_power_series(vbe, ic, op["vbe"]), dict(op))

    def state(self, celsius, rail, reference, reference_rail):
        """Stage current, VBE and saturation at another temperature and collector rail.

        The forward base-collector junction injects as exp(VBC / VT) against a saturation current that moves
        with temperature as the base-emitter one does, so at a given current the saturation terms follow
        VCE / VT. The shift is given as the VBC change that the same VCE / VT would be at the reference.
        """
        thermal = thermal_voltage(celsius)
        ratio = (celsius + KELVIN) / (reference + KELVIN)
        current = ratio / resistor_ratio(celsius, reference, RPPD_TC)
        vbe = (self.op["vbe"] * ratio + NF * thermal * np.log(current) - XIS * thermal * np.log(ratio)
               + EA * (1 - ratio))
        emitter = self.op["vemit"] * ratio
        collector = rail - (reference_rail - self.op["vcol"]) * current
        vce = collector - emitter
        junction = (vbe + emitter - collector) - (self.op["vbe"] + self.op["vemit"] - self.op["vcol"])
        junction -= junction_potential(celsius, reference) - PC
        return current, vbe, self.op["vce"] - vce / ratio, junction

    def network(self, celsius, rail, reference, reference_rail):
        """Port impedance matrix with the device and the tank damping moved to the new temperature and rail."""
        current, vbe, vbc_shift, junction_shift = self.state(celsius, rail, reference, reference_rail)
        moved = self.unit.parameters(current, celsius, reference, vbe, self.op["vbe"], vbc_shift, junction_shift)
        nominal = self.unit.nominal
        added = np.zeros((5, 5), dtype=complex)
        added[2:4, 2:4] = UNITS * (hybrid_pi(**moved) - hybrid_pi(**nominal))
        added[4, 4] = 1 / (self.rsil * resistor_ratio(celsius, reference, RSIL_TC)) - 1 / self.rsil
        return substitute(self.impedance, added), current

    def s_parameters(self, impedance):
        return 2 / Z0 * impedance[:2, :2] - np.eye(2)

    def power_series(self, current, celsius, reference):
        thermal = thermal_voltage(celsius) / thermal_voltage(reference)
        g1, g2, g3 = self.series
        return g1 * current / thermal, g2 * current / thermal ** 2, g3 * current / thermal ** 3

    def closed_feedback(self, frequency, g1):
        """Emitter feedback at a new g1, from the one measured with the device at its own bias."""
        measured = self.feedback[frequency]
        open_loop = measured / (1 - self.series[0] * measured)
        return open_loop / (1 + g1 * open_loop)

    def intercept(self, impedance, current, celsius, reference, source=Z0):
        """Input IP3 in watts of available power from a source of the given impedance at port 1."""
        if source != Z0:
            added = np.zeros((5, 5), dtype=complex)
            added[0, 0] = 1 / source - 1 / Z0
            impedance = substitute(impedance, added)
        g1, g2, g3 = self.power_series(current, celsius, reference)
        transfer = impedance[2, 0] / source
        return intercept_watts(g1, g2, g3, self.closed_feedback(F0, g1), self.closed_feedback(OFFSET, g1),
                               self.closed_feedback(2 * F0, g1), transfer, complex(source))

    def noisy(self, s, celsius, reference):
        """scikit-rf two-port at f0 with noise temperatures scaled by the absolute temperature."""
        minimum, resistance, optimum = self.noise
        ratio = (celsius + KELVIN) / (reference + KELVIN)
        frequency = skrf.Frequency.from_f([F0], unit="hz")
        network = skrf.Network(frequency=frequency, s=s[None], z0=Z0)
        optimum_z = 1 / optimum
        gamma = (optimum_z - Z0) / (optimum_z + Z0)
        network.set_noise_a(frequency, nfmin_db=np.array([db(1 + (minimum - 1) * ratio, power=True)]),
                            gamma_opt=np.array([gamma]), rn=np.array([resistance * ratio]))
        return network


class Amplifier:
    """Both stages in cascade at a temperature and collector rail, from block data of one corner."""

    def __init__(self, stages, celsius, rail):
        if len(stages) != 2:
            raise DataError(f"{len(stages)} stages, expected 2")
        self.stages = stages
        self.celsius = celsius
        self.rail = rail

    def at(self, celsius=None, rail=None):
        celsius = self.celsius if celsius is None else celsius
        rail = self.rail if rail is None else rail
        first, second = self.stages
        impedance1, current1 = first.network(celsius, rail, self.celsius, self.rail)
        impedance2, current2 = second.network(celsius, rail, self.celsius, self.rail)
        s1, s2 = first.s_parameters(impedance1), second.s_parameters(impedance2)

        cascade = first.noisy(s1, celsius, self.celsius) ** second.noisy(s2, celsius, self.celsius)
        s21 = cascade.s[0, 1, 0]

        # stage 2 is driven from stage 1's output impedance, and stage 1's available gain refers it to the input
        output = Z0 * (1 + s1[1, 1]) / (1 - s1[1, 1])
        if output.real <= 0:
            raise DataError("stage 1 output resistance is not positive, its available gain is undefined")
        gain1 = abs(s1[1, 0]) ** 2 / (1 - abs(s1[1, 1]) ** 2)
        intercept1 = first.intercept(impedance1, current1, celsius, self.celsius)
        intercept2 = second.intercept(impedance2, current2, celsius, self.celsius, source=output)
        intercept = 1 / (1 / intercept1 + gain1 / intercept2)
        return {
            "s21_db": db(s21),
            "nf_db": db(cascade.nf(Z0)[0], power=True),
            "iip3_dbm": dbm(intercept),
            "iip3_stage1_dbm": dbm(intercept1),
            "iip3_stage2_dbm": dbm(intercept2),
            "gain1_db": db(gain1, power=True),
        }

    def sweep(self, temperatures=TEMPERATURES, rails=RAILS):
        return {(celsius, rail): self.at(celsius, rail) for celsius in temperatures for rail in rails}

    def figures(self, whole):
        nominal = self.at()
        sweep = self.sweep()
        lowest = min(sweep.values(), key=lambda point: point["s21_db"])
        return {
            "s21_db": nominal["s21_db"],
            "s21_whole_db": db(whole),
            "s21_err_db": abs(nominal["s21_db"] - db(whole)),
            "nf_db": nominal["nf_db"],
            "iip3_dbm": nominal["iip3_dbm"],
            "iip3_stage1_dbm": nominal["iip3_stage1_dbm"],
            "iip3_stage2_dbm": nominal["iip3_stage2_dbm"],
            "s21_range_min_db": lowest["s21_db"],
            "nf_range_max_db": max(point["nf_db"] for point in sweep.values()),
            "iip3_range_min_dbm": min(point["iip3_dbm"] for point in sweep.values()),
        }

    def to_dict(self):
        def plain(value):
            if isinstance(value, (complex, np.complexfloating)):
                return [value.real, value.imag]
            if isinstance(value, np.ndarray):
                return [plain(item) for item in value.tolist()]
            if isinstance(value, (list, tuple)):
                return [plain(item) for item in value]
            if isinstance(value, dict):
                return {str(key): plain(item) for key, item in value.items()}
            return float(value) if isinstance(value, (np.floating, float, int)) else value

        return {"celsius": self.celsius, "rail": self.rail,
                "stages": [{"impedance": plain(stage.impedance), "feedback": plain(stage.feedback),
                            "unit": {"nominal": plain(stage.unit.nominal), "slopes": plain(stage.unit.slopes),
                                     "transit": stage.unit.transit},
                            "rsil": stage.rsil, "noise": plain(stage.noise), "series": plain(stage.series),
                            "op": plain(stage.op)} for stage in self.stages]}

    @classmethod
    def from_dict(cls, data):
        def number(value):
            return complex(*value) if isinstance(value, list) else value

        stages = []
        for item in data["stages"]:
            impedance = np.array([[number(value) for value in row] for row in item["impedance"]])
            feedback = {float(key): number(value) for key, value in item["feedback"].items()}
            unit = Unit(item["unit"]["nominal"], item["unit"]["slopes"], item["unit"]["transit"])
            minimum, resistance, optimum = item["noise"]
            stages.append(Stage(impedance, feedback, unit, item["rsil"], (minimum, resistance, number(optimum)),
                                tuple(item["series"]), item["op"]))
        return cls(stages, data["celsius"], data["rail"])
