import math
import warnings
from pathlib import Path

import numpy as np
import skrf


class DataError(ValueError):
    pass


FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def _lines(path):
    path = Path(path)
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise DataError(f"{path.name}: file is empty")

    # ngspice ends every row with a newline, so a missing one means the file was cut short
    if not text.endswith("\n"):
        raise DataError(f"{path.name}: last line has no newline, the file is truncated")
    return text.splitlines()


def _numbers(path, number, fields, count):
    if len(fields) != count:
        raise DataError(f"{Path(path).name} line {number}: {len(fields)} columns, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise DataError(f"{Path(path).name} line {number}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise DataError(f"{Path(path).name} line {number}: non-finite value in {' '.join(fields)!r}")
    return values


def _increasing(path, values, name):
    if len(values) < 2:
        raise DataError(f"{Path(path).name}: {len(values)} rows, at least 2 are needed")
    if np.any(np.diff(values) <= 0):
        row = int(np.argmax(np.diff(values) <= 0)) + 2
        raise DataError(f"{Path(path).name}: {name} does not increase at data row {row}")


def read_network(path):
    """Two-port Touchstone v1 file as a scikit-rf Network, after checks that scikit-rf does not make.

    scikit-rf 2.3 reads without complaint a file with no option line (as GHz), a nan, a 75 ohm reference,
    and a sweep whose frequency steps back, of which it keeps only the rows before the step. Every row is
    therefore checked here first, and the Network must then hold the same sweep.
    """
    frequency = _check_touchstone(path)
    try:
        # a warning about the data fails the read, but the library's own deprecation notices do not
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            warnings.simplefilter("ignore", DeprecationWarning)
            warnings.simplefilter("ignore", PendingDeprecationWarning)
            network = skrf.Network(str(path))
    except Exception as error:
        raise DataError(f"{Path(path).name}: scikit-rf cannot read it ({error})") from None

    if network.nports != 2:
        raise DataError(f"{Path(path).name}: scikit-rf reads {network.nports} ports, 2 expected")
    if network.f.shape != frequency.shape or not np.allclose(network.f, frequency, rtol=1e-12, atol=0):
        raise DataError(f"{Path(path).name}: scikit-rf reads {len(network.f)} frequencies, "
                        f"the file holds {len(frequency)} rows")
    if not np.all(network.z0 == 50):
        raise DataError(f"{Path(path).name}: scikit-rf reads a reference other than 50 ohm")
    return network


def read_touchstone(path):
    """Two-port Touchstone v1 file, returned as frequency in Hz and S of shape (n, 2, 2)."""
    network = read_network(path)
    return network.f, network.s


def _check_touchstone(path):
    unit = None
    rows = []
    for number, line in enumerate(_lines(path), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if unit is not None or rows:
                raise DataError(f"{Path(path).name} line {number}: option line out of place")
            unit = _touchstone_options(path, line)
            continue
        if unit is None:
            raise DataError(f"{Path(path).name}: data before the option line (# Hz S RI R 50)")
        rows.append(_numbers(path, number, line.split(), 9))

    if unit is None:
        raise DataError(f"{Path(path).name}: no option line (# Hz S RI R 50)")
    frequency = np.array(rows, dtype=float).reshape(-1, 9)[:, 0] * unit
    _increasing(path, frequency, "frequency")
    return frequency


def _touchstone_options(path, line):
    tokens = line[1:].lower().split()
    unit, parameter, reference = 1e9, "s", 50.0
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in FREQUENCY_UNITS:
            unit = FREQUENCY_UNITS[token]
        elif token in ("s", "y", "z", "h", "g"):
            parameter = token
        elif token == "r" and index + 1 < len(tokens):
            index += 1
            try:
                reference = float(tokens[index])
            except ValueError:
                raise DataError(f"{Path(path).name}: bad reference resistance in {line!r}") from None
        elif token not in ("ri", "ma", "db"):
            raise DataError(f"{Path(path).name}: unknown option {token!r} in {line!r}")
        index += 1

    if parameter != "s":
        raise DataError(f"{Path(path).name}: holds {parameter.upper()} parameters, S expected")
    if reference != 50.0:
        raise DataError(f"{Path(path).name}: reference is {reference:g} ohm, 50 ohm expected (let Rbase = 50)")
    return unit


def read_wrdata(path, columns):
    """Table written by ngspice wrdata with wr_vecnames, as its header names and an (n, columns) array."""
    names = None
    rows = []
    for number, line in enumerate(_lines(path), start=1):
        fields = line.split()
        if not fields:
            continue
        if names is None:
            try:
                float(fields[0])
            except ValueError:
                names = [field.lower() for field in fields]
                if len(names) != columns:
                    raise DataError(f"{Path(path).name}: header has {len(names)} names, expected {columns} "
                                    "(wr_singlescale set?)")
                continue
            raise DataError(f"{Path(path).name}: no header of vector names (set wr_vecnames)")
        rows.append(_numbers(path, number, fields, columns))

    if names is None:
        raise DataError(f"{Path(path).name}: no header of vector names (set wr_vecnames)")
    if not rows:
        raise DataError(f"{Path(path).name}: no data rows")
    return names, np.array(rows, dtype=float)


def read_sweep(path, columns, scale):
    """wrdata table whose first column is a sweep scale that must increase."""
    names, data = read_wrdata(path, columns)
    if names[0] != scale:
        raise DataError(f"{Path(path).name}: first column is {names[0]!r}, expected {scale!r}")
    _increasing(path, data[:, 0], scale)
    return names, data
