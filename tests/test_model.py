import numpy as np
import pytest

from snowlark import model, modelbench
from snowlark.files import DataError

VT = 0.025
IC = 2.4e-3
OMEGA = 2 * np.pi * model.F0


def exponential_series(current=IC, thermal=VT):
    return current / thermal, current / (2 * thermal ** 2), current / (6 * thermal ** 3)


# single degenerated stage with a memoryless feedback resistor


def test_gain_of_degenerated_stage():
    # gm into a load with an emitter resistor gives gm R / (1 + gm Re)
    gm, emitter, load = 0.1, 10.0, 200.0
    voltage = 1 / (1 + gm * emitter)
    current = gm * voltage
    assert current * load == pytest.approx(gm * load / (1 + gm * emitter), rel=1e-12)
    # the same from the substitution of the device into a network of the emitter resistor alone
    network = np.array([[emitter, emitter], [emitter, emitter + load]])
    device = np.array([[0, 0], [gm, 0]])
    loaded = model.substitute(network, device)
    # current drawn beside the collector current leaves VBE = -Re i / (1 + gm Re)
    assert -loaded[0, 1] == pytest.approx(-emitter / (1 + gm * emitter), rel=1e-9)


@pytest.mark.parametrize("emitter", [0.0, 5.0, 20.0])
def test_intercept_of_degenerated_stage(emitter):
    g1, g2, g3 = exponential_series()
    closed = emitter / (1 + g1 * emitter)
    source = 50.0
    transfer = 1 / (1 + g1 * emitter)
    watts = model.intercept_watts(g1, g2, g3, closed, closed, closed, transfer, complex(source))

    # closed form: G1 = g1 / L and G3 = (g3 L - 2 g2^2 Re) / L^5 with L = 1 + g1 Re, emf^2 = 4/3 |G1 / G3|
    loop = 1 + g1 * emitter
    emf = 4 / 3 * g1 * loop ** 4 / abs(g3 * loop - 2 * g2 ** 2 * emitter)
    assert watts == pytest.approx(emf / (8 * source), rel=1e-9)


def test_undegenerated_intercept_is_the_textbook_one():
    # an exponential device alone has its input intercept at 2 sqrt(2) VT of peak vbe, -19.03 dBm from 50 ohm at 25 mV
    g1, g2, g3 = exponential_series()
    watts = model.intercept_watts(g1, g2, g3, 0, 0, 0, 1.0, complex(50))
    assert np.sqrt(8 * 50 * watts) == pytest.approx(np.sqrt(8) * VT, rel=1e-9)
    assert 10 * np.log10(watts / 1e-3) == pytest.approx(-19.03, abs=0.01)


def test_degeneration_raises_the_intercept():
    g1, g2, g3 = exponential_series()
    bare = model.intercept_watts(g1, g2, g3, 0, 0, 0, 1.0, complex(50))
    closed = 10 / (1 + g1 * 10)
    degenerated = model.intercept_watts(g1, g2, g3, closed, closed, closed, 1 / (1 + g1 * 10), complex(50))
    assert degenerated > 10 * bare


def test_power_series_from_an_exponential():
    vbe = np.linspace(0.75, 0.85, 101)
    ic = 1e-15 * np.exp(vbe / VT)
    g1, g2, g3 = model.fit_power_series(vbe, ic, 0.8)
    current = 1e-15 * np.exp(0.8 / VT)
    assert (g1, g2, g3) == pytest.approx(exponential_series(current), rel=1e-3)


def test_power_series_needs_points_about_the_bias():
    vbe = np.linspace(0.6, 0.7, 11)
    with pytest.raises(DataError):
        model.fit_power_series(vbe, np.exp(vbe / VT), 0.8)


def test_power_series_rejects_a_garbled_sweep():
    vbe = np.linspace(0.78, 0.82, 41)
    vbe[20] = vbe[19]
    with pytest.raises(DataError):
        model.fit_power_series(vbe, np.exp(vbe / VT), 0.8)


# noise parameters


def noise_factors(sources, minimum, resistance, optimum):
    admittance = 1 / np.asarray(sources)
    return minimum + resistance / admittance.real * np.abs(admittance - optimum) ** 2


def test_noise_parameters_recovered():
    sources = [complex(*source) for source in modelbench.SOURCES]
    optimum = 0.015 - 0.004j
    factors = noise_factors(sources, 1.6, 30.0, optimum)
    minimum, resistance, found = model.noise_parameters(sources, factors)
    assert minimum == pytest.approx(1.6, rel=1e-9)
    assert resistance == pytest.approx(30.0, rel=1e-9)
    assert found == pytest.approx(optimum, rel=1e-9)


def test_noise_parameters_of_a_garbled_set_fail():
    sources = [complex(*source) for source in modelbench.SOURCES]
    factors = noise_factors(sources, 1.6, 30.0, 0.015 - 0.004j)
    factors[3] *= 1.5
    with pytest.raises(DataError):
        model.noise_parameters(sources, factors)
    with pytest.raises(DataError):
        model.noise_parameters(sources[:3], factors[:3])


def test_noise_figure_of_a_silent_source():
    inoise = np.sqrt(4 * model.BOLTZMANN * model.T0 * 50)
    assert model.noise_figure(inoise, 50) == pytest.approx(2.0, rel=1e-12)


# network substitution and physics


def test_substitution_of_a_shunt_resistor():
    # a 50 ohm port with 100 ohm added across it reads 33.3 ohm
    assert model.substitute(np.array([[50.0]]), np.array([[0.01]]))[0, 0] == pytest.approx(100 / 3)


def test_hybrid_pi_round_trip():
    values = {"gm": 0.08, "gpi": 3e-4, "cpi": 1.2e-13, "cmu": 4e-14, "go": 2e-5}
    assert model.hybrid_parameters(model.hybrid_pi(**values)) == pytest.approx(values, rel=1e-9)


def test_resistor_ratio_and_potential():
    assert model.resistor_ratio(127, 27, (1e-3, 0)) == pytest.approx(1.1 / 1.0)
    assert model.resistor_ratio(27, 127, (1e-3, 0)) == pytest.approx(1.0 / 1.1)
    assert model.junction_potential(27, 27) == pytest.approx(model.PC)
    assert model.junction_potential(125, 27) < model.PC < model.junction_potential(-40, 27)


# the model's worst values over the range


class Fixed(model.Amplifier):
    def __init__(self, gains):
        self.gains = gains
        self.celsius, self.rail = 27, 0.5

    def at(self, celsius=None, rail=None):
        celsius = self.celsius if celsius is None else celsius
        gain, noise, intercept = self.gains.get(celsius, (20, 3, -15))
        return {"s21_db": gain, "nf_db": noise, "iip3_dbm": intercept,
                "iip3_stage1_dbm": -5, "iip3_stage2_dbm": -8, "gain1_db": 10}


@pytest.mark.parametrize("order", [[-40, 125], [125, -40]])
def test_range_worst_values_in_both_orders(order):
    values = {-40: (14.0, 2.0, -12.0), 125: (16.0, 4.0, -18.0)}
    amplifier = Fixed({celsius: values[celsius] for celsius in order})
    figures = amplifier.figures(10 ** (20 / 20))
    assert figures["s21_range_min_db"] == 14.0
    assert figures["nf_range_max_db"] == 4.0
    assert figures["iip3_range_min_dbm"] == -18.0
    assert figures["s21_err_db"] == pytest.approx(0.0)


def test_error_sign_is_absolute():
    figures = Fixed({}).figures(10 ** (21 / 20))
    assert figures["s21_err_db"] == pytest.approx(1.0)


# block results as ngspice prints them


def test_values_read(tmp_path):
    (tmp_path / "op.txt").write_text("vbe_a = 7.9673757806e-01\nic_a = 2.43e-03\n")
    assert modelbench.read_values(tmp_path / "op.txt", ["vbe_a", "ic_a"]) == {"vbe_a": 0.79673757806, "ic_a": 2.43e-3}


@pytest.mark.parametrize("text", ["vbe_a = 7.96e-01\n", "vbe_a = 7.9x6e-01\nic_a = 1\n", "vbe_a = nan\nic_a = 1\n",
                                  "vbe_a 0.79\nic_a = 1\n", ""])
def test_missing_or_garbled_values_fail(text, tmp_path):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(DataError):
        modelbench.read_values(tmp_path / "op.txt", ["vbe_a", "ic_a"])


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(DataError):
        modelbench.read_values(tmp_path / "noise.txt", ["noise_a0"])


SWEEP = """          title
--------------------------------------------------------------------------------
Index   v-sweep         vbe             ic
--------------------------------------------------------------------------------
0\t7.90e-01\t7.59e-01\t6.68e-04
1\t7.92e-01\t7.60e-01\t6.91e-04

Index   v-sweep         vbe             ic
--------------------------------------------------------------------------------
2\t7.94e-01\t7.61e-01\t7.14e-04
"""


def test_sweep_read_across_pages(tmp_path):
    (tmp_path / "sweep_a.txt").write_text(SWEEP)
    data = modelbench.read_sweep_values(tmp_path / "sweep_a.txt", ["vbe", "ic"])
    assert list(data["ic"]) == [6.68e-4, 6.91e-4, 7.14e-4]


@pytest.mark.parametrize("damage", [lambda text: text.replace("1\t7.92e-01\t7.60e-01\t6.91e-04\n", ""),
                                    lambda text: text.replace("6.91e-04", "6.9z1e-04"),
                                    lambda text: text.replace("\t7.14e-04", ""),
                                    lambda text: text.replace("ic\n", "id\n")])
def test_garbled_sweep_fails(damage, tmp_path):
    (tmp_path / "sweep_a.txt").write_text(damage(SWEEP))
    with pytest.raises(DataError):
        modelbench.read_sweep_values(tmp_path / "sweep_a.txt", ["vbe", "ic"])


def test_stage_fit_rejects_a_missing_feedback_point():
    with pytest.raises(DataError):
        model.Stage.fit(impedance=np.eye(5), feedback={model.F0: 0}, units=[np.eye(2)] * 3, step=0.01, rsil=90,
                        sources=[50, 100, 25, 50 + 40j, 50 - 40j], noise_figures=[1.5] * 5,
                        vbe=np.linspace(0.78, 0.82, 41), ic=np.exp(np.linspace(0.78, 0.82, 41) / VT),
                        op={"vbe": 0.8, "vce": 0.38, "vemit": 0.1, "vcol": 0.48, "ic": IC})


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) != 0


def test_circuit_values_need_every_inductor(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/snowlark.sp").write_text("xlg gate base ind_q10 l=1.42n\n")
    with pytest.raises(DataError):
        modelbench.circuit_values(tmp_path)
