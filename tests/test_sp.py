import numpy as np
import pytest
import skrf

from conftest import copy_case, write_s2p
from snowlark import rf
from snowlark.files import DataError, read_touchstone


def abcd_to_s(a, b, c, d, z0=50.0):
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator]])


def pi_pad():
    # shunt 100 ohm, series 50 ohm, shunt 200 ohm, as in pad_pi.sp
    shunt_in = np.array([[1, 0], [1 / 100, 1]])
    series = np.array([[1, 50], [0, 1]])
    shunt_out = np.array([[1, 0], [1 / 200, 1]])
    return abcd_to_s(*(shunt_in @ series @ shunt_out).ravel())


def test_pad_reads_as_computed(cases):
    frequency, s = read_touchstone(cases / "pad_pi.s2p")
    expected = pi_pad()
    assert np.allclose(expected, [[-1 / 37, 16 / 37], [16 / 37, 3 / 37]])
    assert np.allclose(s, expected, atol=1e-6)
    assert frequency[0] == pytest.approx(0.1e9) and frequency[-1] == pytest.approx(40e9)


def test_pad_k_and_delta(cases, tmp_path, run_post):
    s11, s21, s12, s22 = -1 / 37, 16 / 37, 16 / 37, 3 / 37
    delta = abs(s11 * s22 - s12 * s21)
    k = (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * s12 * s21)
    assert delta == pytest.approx(259 / 1369)

    copy_case("pad_pi.s2p", tmp_path, "sp.s2p")
    code, figures, _ = run_post("sp", tmp_path)
    assert code == 0
    assert figures["k_min"] == pytest.approx(k, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-5)
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(16 / 37), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(1 / 37), abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(3 / 37), abs=1e-3)
    assert "loop_max" not in figures and "encirclements" not in figures


def test_k_agrees_with_skrf(cases):
    network = skrf.Network(str(cases / "tank_amp.s2p"))
    frequency, s = read_touchstone(cases / "tank_amp.s2p")
    assert np.allclose(frequency, network.f)
    assert np.allclose(s, network.s)
    assert np.allclose(rf.rollett_k(s), network.stability)
    assert rf.sp_figures(frequency, s)["k_min"] == pytest.approx(network.stability.min())


def test_swapped_ports(cases, tmp_path, run_post):
    frequency, s = read_touchstone(cases / "tank_amp.s2p")
    swapped = s[:, ::-1, ::-1]
    band = (frequency >= 9.5e9) & (frequency <= 10.5e9)
    write_s2p(tmp_path / "sp.s2p", frequency, swapped)
    code, figures, _ = run_post("sp", tmp_path)
    assert code == 0

    original = rf.sp_figures(frequency, s)
    assert figures["s21_min_db"] == pytest.approx(np.min(rf.db(s[band, 0, 1])), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(original["s22_max_db"], abs=1e-4)
    assert figures["s22_max_db"] == pytest.approx(original["s11_max_db"], abs=1e-4)
    assert figures["s21_min_db"] < original["s21_min_db"] - 20
    assert figures["k_min"] == pytest.approx(original["k_min"], rel=1e-6)


def dipped(frequency, dips):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1
    s[:, 1, 1] = 0.2
    s[:, 0, 1] = 0.01
    gain = np.full(len(frequency), 12.0)
    for centre, depth in dips:
        gain -= depth * np.exp(-(((frequency - centre) / 0.05e9) ** 2))
    s[:, 1, 0] = -(10 ** (gain / 20))
    s[:, 0, 0] += 0.3 * np.exp(-(((frequency - dips[0][0]) / 0.05e9) ** 2))
    return s


@pytest.mark.parametrize("dips, worst", [
    (((9.7e9, 3.0), (10.3e9, 5.0)), 10.3e9),
    (((9.7e9, 5.0), (10.3e9, 3.0)), 9.7e9),
])
def test_unequal_dips(dips, worst):
    frequency = np.linspace(0.1e9, 40e9, 800)
    frequency = np.sort(np.concatenate([frequency, [9.7e9, 10.3e9]]))
    s = dipped(frequency, dips)
    inband = rf.band(frequency, 9.5e9, 10.5e9)
    value, at = rf.lowest(frequency, rf.db(s[:, 1, 0]), inband)
    assert value == pytest.approx(7.0, abs=1e-9)
    assert at == pytest.approx(worst)
    assert rf.sp_figures(frequency, s)["s21_min_db"] == pytest.approx(7.0, abs=1e-9)
    assert rf.sp_figures(frequency, s)["s11_max_db"] == pytest.approx(rf.db(0.4), abs=1e-9)


def test_band_edges_inclusive():
    frequency = np.array([0.1e9, 9.4e9, 9.5e9, 10.5e9, 10.6e9, 40e9])
    s = np.full((6, 2, 2), 0.1, dtype=complex)
    s[:, 0, 1] = 0.01
    s[:, 1, 0] = [10, 0.1, 4, 3, 0.1, 10]
    assert rf.sp_figures(frequency, s)["s21_min_db"] == pytest.approx(rf.db(3))
    assert rf.sp_figures(frequency, s)["f_peak_ghz"] == pytest.approx(0.1)

    s[:, 1, 0] = [1, 0.1, 4, 3, 0.1, 10]
    assert rf.sp_figures(frequency, s)["f_peak_ghz"] == pytest.approx(40)


def test_s21_at_10_ghz_between_points():
    # 10 GHz lies a quarter of the way from 9.9 to 10.3 GHz, and S21 goes from 4 to -8 there
    frequency = np.array([0.1e9, 9.5e9, 9.9e9, 10.3e9, 10.5e9, 40e9])
    s = np.full((6, 2, 2), 0.1, dtype=complex)
    s[:, 0, 1] = 0.01
    s[:, 1, 0] = [1, 4, 4, -8, -8, 1]
    assert rf.sp_figures(frequency, s)["s21_10g_db"] == pytest.approx(rf.db(1.0))

    s[:, 1, 0] = [1, 4, 4j, 8j, 8j, 1]
    assert rf.sp_figures(frequency, s)["s21_10g_db"] == pytest.approx(rf.db(5.0))


def test_mux_shift(tmp_path, run_post):
    frequency = np.linspace(0.1e9, 40e9, 400)
    gains = {0: 0.0, 1: 0.12, 2: -0.15}
    for state, shift in gains.items():
        s = np.zeros((len(frequency), 2, 2), dtype=complex)
        s[:, 1, 0] = 4 * 10 ** (shift / 20) * np.exp(-1j * frequency / 1e10)
        s[:, 1, 0] *= 1 + 0.1 * (frequency != 10e9) * (state + 1)
        write_s2p(tmp_path / f"mux{state}.s2p", frequency, s)
    code, figures, _ = run_post("mux", tmp_path)
    assert code == 0
    assert figures["s21_shift_db"] == pytest.approx(0.15, abs=1e-6)


def test_mux_shift_between_points(tmp_path, run_post):
    frequency = np.array([0.1e9, 9.9e9, 10.2e9, 40e9])
    for state, (below, above) in enumerate([(1.0, 1.0), (1.0, 1.3), (0.7, 1.0)]):
        s = np.zeros((4, 2, 2), dtype=complex)
        s[:, 1, 0] = [5, below, above * 1j, 5]
        write_s2p(tmp_path / f"mux{state}.s2p", frequency, s)

    # one third of the way from 9.9 to 10.2 GHz, linear in complex S21
    def gain(below, above):
        return rf.db(below + (above * 1j - below) / 3)

    expected = max(abs(gain(1.0, 1.3) - gain(1.0, 1.0)), abs(gain(0.7, 1.0) - gain(1.0, 1.0)))
    code, figures, _ = run_post("mux", tmp_path)
    assert code == 0
    assert figures["s21_shift_db"] == pytest.approx(expected, rel=1e-5)


def rewrite(path, frequency, s, header, columns):
    lines = ["! tank_amp.s2p in another form", header]
    for f, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(" ".join([f"{f / 1e9:.12e}"] + [columns(value) for value in values]))
    path.write_text("\n".join(lines) + "\n")


def test_forms_read_alike(cases, tmp_path):
    frequency, s = read_touchstone(cases / "tank_amp.s2p")
    rewrite(tmp_path / "ma.s2p", frequency, s, "# GHz S MA R 50",
            lambda value: f"{abs(value):.12e} {np.degrees(np.angle(value)):.12e}")
    rewrite(tmp_path / "db.s2p", frequency, s, "# GHz S DB R 50",
            lambda value: f"{rf.db(value):.12e} {np.degrees(np.angle(value)):.12e}")
    for name in ("ma.s2p", "db.s2p"):
        other_frequency, other = read_touchstone(tmp_path / name)
        assert np.allclose(other_frequency, frequency, rtol=1e-11)
        assert np.allclose(other, s, rtol=1e-9, atol=1e-12)


def test_unilateral_point():
    # S12 is zero at 20 GHz, where K keeps the sign of (1 - |S11|^2)(1 - |S22|^2)
    frequency = np.linspace(0.1e9, 40e9, 400)
    s = np.zeros((400, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 0, 1], s[:, 1, 0] = 0.3, 0.2, 0.05, 4.0
    point = np.argmin(np.abs(frequency - 20e9))
    s[point, 0, 1] = 0
    k = (1 - 0.09 - 0.04 + abs(0.06 - 0.2) ** 2) / (2 * 0.05 * 4.0)
    assert rf.sp_figures(frequency, s)["k_min"] == pytest.approx(k)
    assert rf.rollett_k(s)[point] == np.inf

    s[point, 0, 0] = 1.2
    assert rf.rollett_k(s)[point] == -np.inf
    with pytest.raises(DataError, match="1 or more"):
        rf.sp_figures(frequency, s)

    s[:, 0, 1] = 0
    s[point, 0, 0] = 0.3
    with pytest.raises(DataError, match="whole sweep"):
        rf.sp_figures(frequency, s)
