import subprocess

import numpy as np
import pytest

from conftest import copy_case
from snowlark import rf

# a matched pad of loss L with its resistors at T reads F = 1 + (L - 1) T / 290, and this pad has L = 2
PAD_NF_DB = {"290": 10 * np.log10(2), "398": 10 * np.log10(1 + 398 / 290)}


def test_formula():
    k, t0, rs = 1.380649e-23, 290.0, 50.0
    assert rf.noise_figure_db(np.sqrt(4 * k * t0 * rs)) == pytest.approx(0, abs=1e-12)
    assert rf.noise_figure_db(np.sqrt(8 * k * t0 * rs)) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(np.sqrt(8 * k * t0 * 75), rs=75) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("temperature", ["290", "398"])
def test_recorded_pad(temperature, cases, tmp_path, run_post):
    copy_case(f"pad_noise_{temperature}.txt", tmp_path, "noise.txt")
    code, figures, _ = run_post("noise", tmp_path)
    assert code == 0
    assert figures == {"nf_db": pytest.approx(PAD_NF_DB[temperature], abs=0.005)}


def test_rs_option(cases, tmp_path, run_post):
    copy_case("pad_noise_290.txt", tmp_path, "noise.txt")
    code, figures, _ = run_post("noise", tmp_path, "--rs", "100")
    assert figures["nf_db"] == pytest.approx(PAD_NF_DB["290"] - 10 * np.log10(2), abs=0.005)


@pytest.mark.parametrize("celsius, temperature", [("16.85", "290"), ("124.85", "398")])
def test_ngspice_pad(celsius, temperature, cases, tmp_path, run_post):
    deck = (cases / "pad_noise.sp").read_text().replace(".param tpad=16.85", f".param tpad={celsius}")
    (tmp_path / "pad_noise.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "pad_noise.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)

    code, figures, _ = run_post("noise", tmp_path)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(PAD_NF_DB[temperature], abs=0.005)
    assert round(figures["nf_db"], 2) == {"290": 3.01, "398": 3.75}[temperature]



@pytest.mark.parametrize("celsius, temperature", [("16.85", "290"), ("124.85", "398")])
def test_ngspice_pad_noiseless_source(celsius, temperature, cases, tmp_path, run_post):
    # bench at 85 C, pad at its own temperature, source silent
    deck = (cases / "pad_noise.sp").read_text()
    deck = deck.replace(".temp 27", ".temp 85").replace("dtemp={tpad-27}", "dtemp={tpad-85}")
    deck = deck.replace(".param tpad=16.85", f".param tpad={celsius}")
    deck = deck.replace("rs src in 50 dtemp=-10.15", "rs src in 50 noisy=0")
    assert "noisy=0" in deck.split("rl out")[0]
    (tmp_path / "pad_noise.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "pad_noise.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)

    code, figures, _ = run_post("noise", tmp_path, "--noiseless-source")
    assert code == 0
    assert figures["nf_db"] == pytest.approx(PAD_NF_DB[temperature], abs=0.005)
