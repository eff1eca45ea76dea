from pathlib import Path

import numpy as np
import pytest

from conftest import copy_case, write_table
from snowlark import waves
from snowlark.files import DataError

F0 = 10e9


def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 4e-12, int(2 * stop / 2.25e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1e-12], stop)


def test_tone_amplitude_uneven_steps():
    time = uneven_time(3e-9)
    value = 0.25 * np.sin(2 * np.pi * F0 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 3 * F0 * time) + 0.1
    assert waves.tone_amplitude(time, value, F0, 1e-9, 2.9e-9) == pytest.approx(0.25, rel=1e-4)


def test_window_rounds_down_to_whole_periods():
    time = uneven_time(3e-9)
    value = 0.25 * np.cos(2 * np.pi * F0 * time)
    assert waves.whole_periods(1e-9, 2.95e-9, F0)[1:] == (pytest.approx(2.9e-9), 19)
    assert waves.whole_periods(1e-9, 3e-9, F0)[2] == 20

    # a window of 19.5 periods with no rounding would leak into the bin
    assert waves.tone_amplitude(time, value, F0, 1e-9, 2.95e-9) == pytest.approx(0.25, rel=1e-4)
    with pytest.raises(DataError):
        waves.tone_amplitude(time, value, F0, 1e-9, 1.05e-9)
    with pytest.raises(DataError):
        waves.tone_amplitude(time, value, F0, 1e-9, 3.5e-9)


def test_transducer_gain_is_against_half_the_emf():
    time = uneven_time(3e-9)
    emf = 0.2 * np.sin(2 * np.pi * F0 * time)
    out = 0.5 * np.sin(2 * np.pi * F0 * time - 1.0)
    gain = waves.transducer_gain_db(time, emf, out, F0, 1e-9, 3e-9)
    assert gain == pytest.approx(20 * np.log10(5.0), abs=1e-4)


def test_rc_tone_matches_ac(cases, tmp_path, run_post):
    # the ac analysis of rc_tone.sp gives -1.31016 dB into the matched load
    copy_case("rc_tone.txt", tmp_path, "tone.txt")
    code, figures, message = run_post("tone", tmp_path)
    assert code == 0 and message == ""
    assert figures["gain_db"] == pytest.approx(-1.31016, abs=0.01)

    code, figures, message = run_post("tone", tmp_path, "--start", "1e-9", "--stop", "2.95e-9")
    assert code == 0 and "19 whole periods" in message
    assert figures["gain_db"] == pytest.approx(-1.31016, abs=0.01)


def test_function_bursts(tmp_path, run_post):
    time = uneven_time(6e-9)
    gain = np.select([time < 2e-9, time < 4e-9], [2.0, 5.0], 3.0)
    emf = 0.02 * np.sin(2 * np.pi * F0 * time)
    out = gain * emf / 2
    write_table(tmp_path / "function.txt", ["time", "v(emf)", "v(out)"], [time, emf, out])

    code, figures, _ = run_post("function", tmp_path, "--burst", "0.5e-9:1.9e-9", "--burst", "2.5e-9:3.9e-9",
                                "--burst", "4.5e-9:5.9e-9")
    assert code == 0
    assert figures["gain_b1_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert figures["gain_b2_db"] == pytest.approx(20 * np.log10(5), abs=1e-3)
    assert figures["gain_b3_db"] == pytest.approx(20 * np.log10(3), abs=1e-3)
    assert figures["gain_db"] == figures["gain_b1_db"]
    assert figures["points"] == len(time)

    code, figures, _ = run_post("function", tmp_path)
    assert code != 0 and figures == {}


RAMP = 10e-6


def startup_case(folder, time, first, second, intended=(1e-3, 5e-4)):
    write_table(folder / "startup.txt", ["time", "i1", "i2"], [time, first, second])
    write_table(folder / "startup_op.txt", ["a", "i1op", "i2op"], [[1.0], [intended[0]], [intended[1]]])


def test_settle_known_answer(tmp_path, run_post):
    # i1 reaches 95% at ramp + 3 tau, i2 is within from the start
    tau = 0.4e-6
    time = np.linspace(0, 20e-6, 4001)
    first = 1e-3 * np.where(time < RAMP, time / RAMP * 0.5, 1 - 0.5 * np.exp(-(time - RAMP) / tau))
    second = np.full_like(time, 5.1e-4)
    startup_case(tmp_path, time, first, second)

    expected = tau * np.log(0.5 / 0.05)
    assert waves.settle_time(time, [first, second], [1e-3, 5e-4], RAMP) == pytest.approx(expected, rel=1e-3)
    code, figures, _ = run_post("startup", tmp_path, "--ramp", "10e-6")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(expected * 1e6, rel=1e-3)


def test_settle_takes_the_later_current_and_last_entry():
    time = np.linspace(0, 20e-6, 2001)
    first = np.full_like(time, 1e-3)
    first[(time > 11e-6) & (time < 12e-6)] = 1.2e-3
    second = 5e-4 * np.minimum(1, time / 10.5e-6)
    settled = waves.settle_time(time, [first, second], [1e-3, 5e-4], RAMP)
    assert settled == pytest.approx(2e-6, abs=0.02e-6)
    assert waves.settle_time(time, [second, first], [5e-4, 1e-3], RAMP) == settled


def test_settle_zero_when_within_at_ramp_end():
    time = np.linspace(0, 20e-6, 201)
    current = np.full_like(time, 1.02e-3)
    assert waves.settle_time(time, [current, current / 2], [1e-3, 5e-4], RAMP) == 0


def test_never_started(tmp_path, run_post):
    time = np.linspace(0, 20e-6, 201)
    leakage = np.full_like(time, 2e-9)
    with pytest.raises(DataError, match="never started"):
        waves.settle_time(time, [leakage, leakage], [2e-9, 2e-9], RAMP)

    startup_case(tmp_path, time, leakage, leakage, intended=(2e-9, 2e-9))
    code, figures, message = run_post("startup", tmp_path)
    assert code != 0 and figures == {} and "never started" in message


def test_final_value_off(tmp_path, run_post):
    time = np.linspace(0, 20e-6, 201)
    first = np.full_like(time, 1.1e-3)
    second = np.full_like(time, 5e-4)
    with pytest.raises(DataError):
        waves.settle_time(time, [first, second], [1e-3, 5e-4], RAMP)

    startup_case(tmp_path, time, first, second)
    code, figures, message = run_post("startup", tmp_path)
    assert code != 0 and figures == {} and "current 1" in message


def test_operating_point_as_ngspice_writes_it(cases, tmp_path, run_post):
    time = np.linspace(0, 20e-6, 201)
    copy_case("divider_op.txt", tmp_path, "startup_op.txt")
    write_table(tmp_path / "startup.txt", ["time", "i1", "i2"],
                [time, np.full_like(time, 1e-3), np.full_like(time, 5e-4)])
    code, figures, _ = run_post("startup", tmp_path)
    assert code == 0 and figures == {"settle_us": 0}


def twotone_case(folder, swap=False):
    time = np.linspace(0, 12e-9, 4801)
    amplitude, gain, product = 0.01, 5.0, 0.02
    emf = amplitude * (np.sin(2 * np.pi * 10e9 * time) + np.sin(2 * np.pi * 10.1e9 * time))
    lower, upper = (product, product / 4) if not swap else (product / 4, product)
    out = (gain * amplitude / 2 * (np.sin(2 * np.pi * 10e9 * time) + np.sin(2 * np.pi * 10.1e9 * time))
           + lower * np.sin(2 * np.pi * 9.9e9 * time) + upper * np.cos(2 * np.pi * 10.2e9 * time))
    write_table(Path(folder) / "twotone.txt", ["time", "v(emf)", "v(rf_out)"], [time, emf, out])


@pytest.mark.parametrize("swap", [False, True])
def test_twotone_intercept(swap, tmp_path, run_post):
    twotone_case(tmp_path, swap)
    code, figures, _ = run_post("twotone", tmp_path, "--start", "2e-9", "--stop", "12e-9")
    assert code == 0
    # 5 mV of available tone, 25 mV out, 20 mV of the larger product, each across 50 ohm
    pin = 10 * np.log10(0.005 ** 2 / 100 / 1e-3)
    pout = 10 * np.log10(0.025 ** 2 / 100 / 1e-3)
    im3 = 10 * np.log10(0.02 ** 2 / 100 / 1e-3)
    assert figures["pin_dbm"] == pytest.approx(pin, abs=0.01)
    assert figures["im3_dbm"] == pytest.approx(im3, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(pin + (pout - im3) / 2, abs=0.01)


def test_twotone_truncated(tmp_path, run_post):
    twotone_case(tmp_path)
    text = (tmp_path / "twotone.txt").read_text()
    (tmp_path / "twotone.txt").write_text(text[: len(text) // 2])
    code, _, _ = run_post("twotone", tmp_path, "--start", "2e-9", "--stop", "12e-9")
    assert code != 0
