import argparse
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from snowlark import rf, waves
from snowlark.files import DataError, read_sweep, read_touchstone, read_wrdata


@contextmanager
def about(name):
    try:
        yield
    except DataError as error:
        if str(error).startswith(name):
            raise
        raise DataError(f"{name}: {error}") from None


def post_sp(folder, arguments):
    frequency, s = read_touchstone(folder / "sp.s2p")
    with about("sp.s2p"):
        figures = rf.sp_figures(frequency, s)

    cut = folder / "cut.txt"
    if cut.exists():
        names, data = read_sweep(cut, 5, "frequency")
        if names[1:] != ["s_3_3", "s_3_3", "s_4_4", "s_4_4"]:
            raise DataError(f"cut.txt: columns {' '.join(names)}, expected frequency and complex s_3_3 and s_4_4")
        s33 = data[:, 1] + 1j * data[:, 2]
        s44 = data[:, 3] + 1j * data[:, 4]
        with about("cut.txt"):
            figures.update(rf.cut_figures(s33, s44))
    return figures


def post_mux(folder, arguments):
    sweeps = [read_touchstone(folder / f"mux{state}.s2p") for state in range(3)]
    with about("mux0.s2p to mux2.s2p"):
        return {"s21_shift_db": rf.s21_shift_db(sweeps, arguments.f0)}


def read_noise(path):
    """Frequency and input-referred noise density from the noise table that ngspice wrote."""
    names, data = read_sweep(path, 3, "frequency")
    if "inoise_spectrum" not in names:
        raise DataError(f"{Path(path).name}: no inoise_spectrum among {' '.join(names)}")
    inoise = data[:, names.index("inoise_spectrum")]
    if np.any(inoise <= 0):
        raise DataError(f"{Path(path).name}: inoise_spectrum is not positive everywhere")
    return data[:, 0], inoise


def post_noise(folder, arguments):
    frequency, inoise = read_noise(folder / "noise.txt")
    with about("noise.txt"):
        power = rf.at_frequency(frequency, inoise ** 2, arguments.f0)
    return {"nf_db": rf.noise_figure_db(np.sqrt(power), arguments.rs, arguments.noiseless_source)}


def read_transient(path):
    names, data = read_sweep(path, 3, "time")
    return data[:, 0], data[:, 1], data[:, 2]


def post_tone(folder, arguments):
    time, emf, out = read_transient(folder / "tone.txt")
    stop = time[-1] if arguments.stop is None else arguments.stop
    start = stop - 2e-9 if arguments.start is None else arguments.start
    with about("tone.txt"):
        waves.window_note(start, stop, arguments.f0)
        return {"gain_db": waves.transducer_gain_db(time, emf, out, arguments.f0, start, stop)}


def post_twotone(folder, arguments):
    time, emf, out = read_transient(folder / "twotone.txt")
    low, high = arguments.f0, arguments.f0 + arguments.spacing
    with about("twotone.txt"):
        source = waves.tone_amplitude(time, emf, low, arguments.start, arguments.stop)
        if source == 0:
            raise DataError("the source has no component at the first tone")
        fundamental = [waves.tone_amplitude(time, out, frequency, arguments.start, arguments.stop)
                       for frequency in (low, high)]
        products = [waves.tone_amplitude(time, out, frequency, arguments.start, arguments.stop)
                    for frequency in (2 * low - high, 2 * high - low)]

    # available power of a tone from 50 ohm, output powers into the 50 ohm load
    pin = rf.dbm(_watts(source / 2))
    pout = rf.dbm(_watts(min(fundamental)))
    im3 = rf.dbm(_watts(max(products)))
    return {"pin_dbm": pin, "pout_dbm": pout, "im3_dbm": im3, "iip3_dbm": pin + (pout - im3) / 2}


def _watts(amplitude, resistance=50):
    return amplitude ** 2 / (2 * resistance)


def post_function(folder, arguments):
    if not arguments.burst:
        raise DataError("no --burst T1:T2 given")
    time, emf, out = read_transient(folder / "function.txt")

    figures = {}
    for number, (start, stop) in enumerate(arguments.burst, start=1):
        with about(f"function.txt, burst {number}"):
            waves.window_note(start, stop, arguments.f0)
            figures[f"gain_b{number}_db"] = waves.transducer_gain_db(time, emf, out, arguments.f0, start, stop)
    figures["gain_db"] = min(figures.values())
    figures["points"] = len(time)
    return figures


def post_startup(folder, arguments):
    time, first, second = read_transient(folder / "startup.txt")

    names, data = read_wrdata(folder / "startup_op.txt", _column_count(folder / "startup_op.txt"))
    intended = []
    for name in ("i1op", "i2op"):
        if name not in names:
            raise DataError(f"startup_op.txt: no {name} among {' '.join(names)}")
        intended.append(data[-1, names.index(name)])

    with about("startup.txt"):
        settled = waves.settle_time(time, [first, second], intended, arguments.ramp)
    return {"settle_us": settled * 1e6}


# test_sel[1:0] codes that select a stage, and the stage
SELECTED = {"01": 1, "10": 2}


def post_select(folder, arguments):
    names, data = read_sweep(folder / "select.txt", 4, "time")
    if names[1:] != ["pin", "stage1", "stage2"]:
        raise DataError(f"select.txt: columns {' '.join(names)}, expected time pin stage1 stage2")
    if not arguments.code:
        raise DataError("no --code T=CODE given")
    time, columns = data[:, 0], dict(zip(names[1:], data[:, 1:].T))
    edges = sorted(arguments.code)
    if len({code for _, code in edges}) < len(edges):
        raise DataError("a code is given twice")
    ends = [edge for edge, _ in edges[1:]] + [time[-1]]

    figures, settling, previous = {}, {}, None
    for (edge, code), end in zip(edges, ends):
        if not time[0] < edge < end - arguments.read:
            raise DataError(f"select.txt: code {code} from {edge:g} to {end:g} s leaves no {arguments.read:g} s "
                            "reading window inside the data")
        readings = {name: _average(time, values, end - arguments.read, end) for name, values in columns.items()}
        figures[f"pin_{code}_ua"] = readings["pin"] * 1e6
        figures[f"stage1_{code}_ma"] = readings["stage1"] * 1e3
        figures[f"stage2_{code}_ma"] = readings["stage2"] * 1e3
        if code in SELECTED:
            stage = SELECTED[code]
            figures[f"err{stage}_pct"] = 100 * (20 * readings["pin"] / readings[f"stage{stage}"] - 1)

        # an off code settles against the reading that it leaves, since its own is leakage
        scale = readings["pin"] if code in SELECTED else previous
        if scale is not None:
            first = max(np.searchsorted(time, edge) - 1, 0)
            last = np.searchsorted(time, end, side="right")
            for name, tolerance in (("settle", arguments.tolerance), ("fine", arguments.fine)):
                with about(f"select.txt, code {code}"):
                    settling.setdefault(name, {})[code] = 1e6 * waves.settle_within(
                        time[first:last], columns["pin"][first:last], edge, readings["pin"], tolerance * abs(scale))
        previous = readings["pin"] if code in SELECTED else None

    if not settling:
        raise DataError("select.txt: no code change that settles against a reading")
    for name, times in settling.items():
        figures.update({f"{name}_{code}_us": value for code, value in times.items()})
        figures[f"{name}_us"] = max(times.values())
    return figures


def _average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise DataError(f"fewer than 2 points from {start:g} to {stop:g} s")
    return trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def _column_count(path):
    # an operating point written without wr_singlescale repeats its scale before each vector
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        if line.split():
            return len(line.split())
    return 0


def select_code(text):
    moment, _, code = text.partition("=")
    if code not in ("00", "01", "10", "11"):
        raise argparse.ArgumentTypeError(f"{text!r} is not T=CODE with CODE one of 00, 01, 10, 11")
    try:
        return float(moment), code
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not T=CODE") from None


def burst(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not T1:T2") from None
    if stop <= start:
        raise argparse.ArgumentTypeError(f"burst {text!r} ends before it starts")
    return start, stop


KINDS = {
    "sp": post_sp,
    "mux": post_mux,
    "noise": post_noise,
    "tone": post_tone,
    "function": post_function,
    "twotone": post_twotone,
    "startup": post_startup,
    "select": post_select,
}


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")

    top = argparse.ArgumentParser(prog="python3 -m snowlark.post",
                                  description="Prints a bench's figures from the files that its deck wrote.")
    kinds = top.add_subparsers(dest="kind", required=True)
    kinds.add_parser("sp", parents=[common], help="sp.s2p and cut.txt")
    kinds.add_parser("mux", parents=[common], help="mux0.s2p to mux2.s2p").add_argument("--f0", type=float,
                                                                                        default=10e9)
    noise = kinds.add_parser("noise", parents=[common], help="noise.txt")
    noise.add_argument("--f0", type=float, default=10e9)
    noise.add_argument("--rs", type=float, default=50.0)
    noise.add_argument("--noiseless-source", action="store_true",
                       help="the deck's source resistor has noisy=0, so its 290 K noise is added here")
    tone = kinds.add_parser("tone", parents=[common], help="tone.txt")
    tone.add_argument("--f0", type=float, default=10e9)
    tone.add_argument("--start", type=float)
    tone.add_argument("--stop", type=float)
    twotone = kinds.add_parser("twotone", parents=[common], help="twotone.txt")
    twotone.add_argument("--f0", type=float, default=10e9)
    twotone.add_argument("--spacing", type=float, default=100e6)
    twotone.add_argument("--start", type=float, required=True)
    twotone.add_argument("--stop", type=float, required=True)
    function = kinds.add_parser("function", parents=[common], help="function.txt")
    function.add_argument("--f0", type=float, default=10e9)
    function.add_argument("--burst", type=burst, action="append", default=[])
    kinds.add_parser("startup", parents=[common], help="startup.txt and startup_op.txt").add_argument(
        "--ramp", type=float, default=10e-6)
    select = kinds.add_parser("select", parents=[common], help="select.txt")
    select.add_argument("--code", type=select_code, action="append", default=[],
                        help="T=CODE: test_sel[1:0] changes to CODE at T seconds; each code once")
    select.add_argument("--read", type=float, default=0.5e-6, help="reading window at the end of each code (s)")
    select.add_argument("--tolerance", type=float, default=0.01, help="settle_* figures")
    select.add_argument("--fine", type=float, default=0.001, help="fine_* figures, a tighter tolerance")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"snowlark.post {arguments.kind}: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = KINDS[arguments.kind](Path(folder), arguments)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise DataError(f"{name} is {value}")
    except (DataError, OSError) as error:
        print(f"snowlark.post {arguments.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {float(value):.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
