import numpy as np
import pytest

from conftest import copy_case, write_table
from snowlark import rf
from snowlark.files import DataError


def resonant_loop(peak, frequency, centre=10e9, quality=3.0):
    # second-order band-pass, a circle from 0 through peak and back to 0
    x = 1j * frequency / (centre * quality)
    return peak * x / (1 - (frequency / centre) ** 2 + x)


FREQUENCY = np.linspace(0.1e9, 40e9, 400)


def test_unstable_loop_encircles():
    assert rf.encirclements(resonant_loop(1.5, FREQUENCY)) == 2


def test_stable_loop_does_not():
    assert rf.encirclements(resonant_loop(0.9, FREQUENCY)) == 0


def test_loop_around_origin_only():
    loop = 0.8 * np.exp(-2j * np.pi * FREQUENCY / 8e9)
    assert rf.encirclements(loop) == 0


def test_coarse_sweep_fails():
    with pytest.raises(DataError):
        rf.encirclements(resonant_loop(1.5, np.linspace(0.1e9, 40e9, 5), quality=30))


def test_cut_figures(tmp_path, run_post):
    copy_case("pad_pi.s2p", tmp_path, "sp.s2p")
    s33 = np.sqrt(1.5) * np.sqrt(resonant_loop(1.0, FREQUENCY) + 0j)
    s44 = np.sqrt(1.5) * np.sqrt(resonant_loop(1.0, FREQUENCY) + 0j)
    write_table(tmp_path / "cut.txt", ["frequency", "s_3_3", "s_3_3", "s_4_4", "s_4_4"],
                [FREQUENCY, s33.real, s33.imag, s44.real, s44.imag])
    code, figures, _ = run_post("sp", tmp_path)
    assert code == 0
    assert figures["encirclements"] == 2
    assert figures["loop_max"] == pytest.approx(np.max(np.abs(resonant_loop(1.5, FREQUENCY))), rel=1e-6)


def test_passive_cut_from_ngspice(tmp_path, run_post):
    copy_case("tank_amp.s2p", tmp_path, "sp.s2p")
    copy_case("tank_amp_cut.txt", tmp_path, "cut.txt")
    code, figures, _ = run_post("sp", tmp_path)
    assert code == 0
    assert figures["encirclements"] == 0
    assert 0 < figures["loop_max"] < 1
