import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import write_table
from snowlark import waves
from snowlark.files import DataError

CODES = ["--code", "5e-6=01", "--code", "10e-6=10", "--code", "15e-6=00", "--code", "20e-6=11"]


def sequence(first_tau=20e-9, second_tau=50e-9, off_tau=10e-9):
    # power-up at 00, then 01 (120 uA), 10 (150 uA), 00 and 11 (leakage), 5 us each
    time = np.linspace(0, 25e-6, 25001)
    pin = np.full_like(time, 5e-12)
    on = (time >= 5e-6) & (time < 10e-6)
    pin[on] = 120e-6 * (1 - np.exp(-(time[on] - 5e-6) / first_tau))
    on = (time >= 10e-6) & (time < 15e-6)
    pin[on] = 150e-6 - 30e-6 * np.exp(-(time[on] - 10e-6) / second_tau)
    off = (time >= 15e-6) & (time < 20e-6)
    pin[off] = 5e-12 + 150e-6 * np.exp(-(time[off] - 15e-6) / off_tau)
    return time, pin, np.full_like(time, 2.5e-3), np.full_like(time, 3e-3)


def write_sequence(folder, *columns):
    write_table(folder / "select.txt", ["time", "pin", "stage1", "stage2"], columns)


def test_known_sequence(tmp_path, run_post):
    write_sequence(tmp_path, *sequence())
    code, figures, message = run_post("select", tmp_path, *CODES)
    assert code == 0, message
    assert figures["pin_01_ua"] == pytest.approx(120, rel=1e-6)
    assert figures["pin_10_ua"] == pytest.approx(150, rel=1e-6)
    assert figures["pin_00_ua"] == pytest.approx(5e-6, rel=1e-3)
    assert figures["stage1_01_ma"] == pytest.approx(2.5)

    # 20 times 120 uA against 2.5 mA reads 4% low, 20 times 150 uA against 3 mA reads exactly
    assert figures["err1_pct"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["err2_pct"] == pytest.approx(0.0, abs=1e-6)
    assert "err_00_pct" not in figures and "settle_11_us" not in figures

    # 1% of 120 uA, of 150 uA from 30 uA away, and of 150 uA for the change to 00
    assert figures["settle_01_us"] == pytest.approx(20e-3 * np.log(100), rel=0.01)
    assert figures["settle_10_us"] == pytest.approx(50e-3 * np.log(20), rel=0.01)
    assert figures["settle_00_us"] == pytest.approx(10e-3 * np.log(100), rel=0.01)
    assert figures["fine_01_us"] == pytest.approx(20e-3 * np.log(1000), rel=0.01)
    assert figures["settle_us"] == figures["settle_10_us"]


@pytest.mark.parametrize("first_tau, second_tau", [(20e-9, 80e-9), (80e-9, 20e-9)])
def test_slowest_change_in_both_orders(first_tau, second_tau, tmp_path, run_post):
    write_sequence(tmp_path, *sequence(first_tau, second_tau))
    code, figures, _ = run_post("select", tmp_path, *CODES)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(max(first_tau * np.log(100), second_tau * np.log(20)) * 1e6,
                                                 rel=0.01)
    assert figures["fine_us"] == pytest.approx(max(first_tau * np.log(1000), second_tau * np.log(200)) * 1e6,
                                               rel=0.01)


def test_settle_within_ringing():
    # the ring enters the band near 0.4 us, leaves it again around its 1 us peak and is inside for good
    # where 0.05 exp(-t / 1 us) |cos(pi t / 1 us)| falls to 0.01, between 1 and 1.5 us
    time = np.linspace(0, 10e-6, 10001)
    value = 1 + 0.05 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * time / 2e-6)
    leaves = brentq(lambda t: 0.05 * np.exp(-t) * abs(np.cos(np.pi * t)) - 0.01, 1.0, 1.5) * 1e-6
    assert waves.settle_within(time, value, 0.0, 1.0, 0.01) == pytest.approx(leaves, rel=1e-3)
    assert waves.settle_within(time, value, 2e-6, 1.0, 0.01) == 0


def test_not_settled(tmp_path, run_post):
    time, pin, first, second = sequence()
    pin[(time > 9.8e-6) & (time < 10e-6)] *= 1.1
    write_sequence(tmp_path, time, pin, first, second)
    code, figures, message = run_post("select", tmp_path, *CODES)
    assert code != 0 and figures == {} and "code 01" in message


def test_broken_input(tmp_path, run_post):
    code, figures, message = run_post("select", tmp_path, *CODES)
    assert code != 0 and figures == {} and "select.txt" in message

    write_sequence(tmp_path, *sequence())
    text = (tmp_path / "select.txt").read_text()
    (tmp_path / "select.txt").write_text(text[:-30])
    code, figures, message = run_post("select", tmp_path, *CODES)
    assert code != 0 and figures == {} and "truncated" in message

    lines = text.splitlines(keepends=True)
    lines[7000] = lines[7000].replace("e-", "x-", 1)
    (tmp_path / "select.txt").write_text("".join(lines))
    code, figures, message = run_post("select", tmp_path, *CODES)
    assert code != 0 and figures == {} and "not a number" in message

    (tmp_path / "select.txt").write_text(text.replace("stage1 stage2", "stage2 stage1", 1))
    code, figures, message = run_post("select", tmp_path, *CODES)
    assert code != 0 and figures == {} and "columns" in message


def test_codes_checked(tmp_path, run_post):
    write_sequence(tmp_path, *sequence())
    assert run_post("select", tmp_path)[0] != 0
    assert run_post("select", tmp_path, *CODES[:6], "--code", "20e-6=01")[0] != 0
    assert run_post("select", tmp_path, *CODES[:6], "--code", "24.8e-6=11")[0] != 0
    with pytest.raises(SystemExit):
        run_post("select", tmp_path, "--code", "5e-6=02")
    with pytest.raises(DataError):
        waves.settle_within(np.linspace(0, 1, 11), np.ones(11), 2.0, 1.0, 0.1)
