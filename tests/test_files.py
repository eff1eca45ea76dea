import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES
from snowlark import rf
from snowlark.files import DataError, read_sweep, read_touchstone

ROOT = Path(__file__).parent.parent


def pad_lines():
    return (CASES / "pad_pi.s2p").read_text().splitlines(keepends=True)


def data_index(lines):
    return [index for index, line in enumerate(lines) if line.strip() and line.lstrip()[0] not in "!#"]


def cut_last_line(lines):
    return "".join(lines).rstrip()[:-20]


def short_last_line(lines):
    rows = data_index(lines)
    lines[rows[-1]] = " ".join(lines[rows[-1]].split()[:7]) + "\n"
    return "".join(lines)


def stop_at_30ghz(lines):
    return "".join(line for index, line in enumerate(lines)
                   if index not in data_index(lines) or float(line.split()[0]) <= 30e9)


def one_band_point(lines):
    keep = []
    for index, line in enumerate(lines):
        if index in data_index(lines) and 9.5e9 <= float(line.split()[0]) <= 10.5e9 and "1.000000e+10" not in line:
            continue
        keep.append(line)
    return "".join(keep)


def text_in_column(lines):
    rows = data_index(lines)
    lines[rows[50]] = lines[rows[50]].replace("4.324324e-01", "4.3243x4e-01", 1)
    return "".join(lines)


def nan_value(lines):
    rows = data_index(lines)
    lines[rows[50]] = lines[rows[50]].replace("4.324324e-01", "nan", 1)
    return "".join(lines)


def no_header(lines):
    return "".join(line for line in lines if not line.startswith("#"))


def extra_column(lines):
    rows = data_index(lines)
    lines[rows[10]] = lines[rows[10]].rstrip() + " 0.0\n"
    return "".join(lines)


def not_increasing(lines):
    rows = data_index(lines)
    lines[rows[20]], lines[rows[21]] = lines[rows[21]], lines[rows[20]]
    return "".join(lines)


def repeated_frequency(lines):
    rows = data_index(lines)
    lines[rows[21]] = lines[rows[20]]
    return "".join(lines)


def other_reference(lines):
    return "".join(lines).replace("R 50", "R 75")


def empty(lines):
    return ""


BROKEN_S2P = [cut_last_line, short_last_line, stop_at_30ghz, one_band_point, text_in_column, nan_value,
              no_header, extra_column, not_increasing, repeated_frequency, other_reference, empty]


@pytest.mark.parametrize("damage", BROKEN_S2P, ids=lambda damage: damage.__name__)
def test_broken_s2p(damage, tmp_path, run_post):
    path = tmp_path / "sp.s2p"
    path.write_text(damage(pad_lines()))
    with pytest.raises(DataError):
        rf.sp_figures(*read_touchstone(path))

    code, figures, message = run_post("sp", tmp_path)
    assert code != 0
    assert figures == {}
    assert "sp.s2p" in message


@pytest.mark.parametrize("damage", [cut_last_line, text_in_column, not_increasing],
                         ids=lambda damage: damage.__name__)
def test_broken_mux(damage, tmp_path, run_post):
    for state in range(3):
        (tmp_path / f"mux{state}.s2p").write_text("".join(pad_lines()))
    assert run_post("mux", tmp_path)[:2] == (0, {"s21_shift_db": 0.0})

    (tmp_path / "mux2.s2p").write_text(damage(pad_lines()))
    code, figures, message = run_post("mux", tmp_path)
    assert code != 0 and figures == {} and "mux2.s2p" in message


def test_missing_mux(tmp_path, run_post):
    (tmp_path / "mux0.s2p").write_text("".join(pad_lines()))
    assert run_post("mux", tmp_path)[0] != 0


def noise_lines():
    return (CASES / "pad_noise_290.txt").read_text().splitlines(keepends=True)


def table_cut(lines):
    return "".join(lines)[:-12]


def replace_field(lines, text):
    fields = lines[2].split()
    fields[1] = text
    lines[2] = " ".join(fields) + "\n"
    return "".join(lines)


def table_text(lines):
    return replace_field(lines, "1.3783x353e-09")


def table_nan(lines):
    return replace_field(lines, "-nan")


def table_no_header(lines):
    return "".join(lines[1:])


def table_columns(lines):
    lines[3] = lines[3].rstrip() + " 1.0e-9\n"
    return "".join(lines)


def table_order(lines):
    lines[1], lines[2] = lines[2], lines[1]
    return "".join(lines)


def table_names(lines):
    lines[0] = lines[0].replace("inoise_spectrum", "onoise_total")
    return "".join(lines)


BROKEN_TABLE = [table_cut, table_text, table_nan, table_no_header, table_columns, table_order, table_names]


@pytest.mark.parametrize("damage", BROKEN_TABLE, ids=lambda damage: damage.__name__)
def test_broken_noise(damage, tmp_path, run_post):
    path = tmp_path / "noise.txt"
    path.write_text(damage(noise_lines()))
    if damage is not table_names:
        with pytest.raises(DataError):
            read_sweep(path, 3, "frequency")

    code, figures, message = run_post("noise", tmp_path)
    assert code != 0 and figures == {} and "noise.txt" in message


def test_noise_outside_sweep(tmp_path, run_post):
    (tmp_path / "noise.txt").write_text("".join(noise_lines()))
    code, figures, message = run_post("noise", tmp_path, "--f0", "12e9")
    assert code != 0 and figures == {} and "outside" in message


@pytest.mark.parametrize("damage", [table_cut, table_text, table_nan, table_no_header, table_columns, table_order],
                         ids=lambda damage: damage.__name__)
def test_broken_cut(damage, tmp_path, run_post):
    (tmp_path / "sp.s2p").write_text("".join(pad_lines()))
    lines = (CASES / "tank_amp_cut.txt").read_text().splitlines(keepends=True)
    (tmp_path / "cut.txt").write_text(damage(lines))
    code, figures, message = run_post("sp", tmp_path)
    assert code != 0 and figures == {} and "cut.txt" in message


@pytest.mark.parametrize("damage", [table_cut, table_text, table_nan, table_no_header, table_columns, table_order],
                         ids=lambda damage: damage.__name__)
def test_broken_tone(damage, tmp_path, run_post):
    lines = (CASES / "rc_tone.txt").read_text().splitlines(keepends=True)
    (tmp_path / "tone.txt").write_text(damage(lines))
    code, figures, message = run_post("tone", tmp_path)
    assert code != 0 and figures == {} and "tone.txt" in message


def test_missing_files(tmp_path, run_post):
    for kind in ("sp", "mux", "noise", "tone", "startup"):
        code, figures, message = run_post(kind, tmp_path)
        assert code != 0 and figures == {} and message
    code, figures, message = run_post("function", tmp_path, "--burst", "1e-9:2e-9")
    assert code != 0 and figures == {}


def module(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "snowlark.post", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_module_under_signoff(tmp_path):
    (tmp_path / "sp.s2p").write_text("".join(pad_lines()))
    result = module(tmp_path, "sp")
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert sorted(names) == ["delta_max", "f_peak_ghz", "k_min", "s11_max_db", "s21_10g_db", "s21_min_db", "s22_max_db"]
    for line in result.stdout.splitlines():
        float(line.split(" = ")[1])

    (tmp_path / "sp.s2p").write_text(cut_last_line(pad_lines()))
    result = module(tmp_path, "sp")
    assert result.returncode != 0 and result.stdout == "" and "truncated" in result.stderr
