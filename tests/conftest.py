import shutil
from pathlib import Path

import numpy as np
import pytest

from snowlark import post

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_post(capsys):
    def run(kind, folder, *options):
        code = post.main([kind, "--dir", str(folder), *options])
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, captured.err

    return run


def write_s2p(path, frequency, s):
    lines = ["! two-port written by the tests", "# Hz S RI R 50"]
    for f, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(" ".join([f"{f:.9e}"] + [f"{v.real:.9e} {v.imag:.9e}" for v in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def copy_case(case, folder, name):
    shutil.copy(CASES / case, Path(folder) / name)
