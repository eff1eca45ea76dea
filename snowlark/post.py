import argparse
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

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


def post_noise(folder, arguments):
    names, data = read_sweep(folder / "noise.txt", 3, "frequency")
    if "inoise_spectrum" not in names:
        raise DataError(f"noise.txt: no inoise_spectrum among {' '.join(names)}")
    inoise = data[:, names.index("inoise_spectrum")]
    if np.any(inoise <= 0):
        raise DataError("noise.txt: inoise_spectrum is not positive everywhere")
    with about("noise.txt"):
        power = rf.at_frequency(data[:, 0], inoise ** 2, arguments.f0)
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
    pin = 10 * np.log10((source / 2) ** 2 / (2 * 50) / 1e-3)
    pout = 10 * np.log10(min(fundamental) ** 2 / (2 * 50) / 1e-3)
    im3 = 10 * np.log10(max(products) ** 2 / (2 * 50) / 1e-3)
    return {"pin_dbm": pin, "pout_dbm": pout, "im3_dbm": im3, "iip3_dbm": pin + (pout - im3) / 2}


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


def _column_count(path):
    # an operating point written without wr_singlescale repeats its scale before each vector
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        if line.split():
            return len(line.split())
    return 0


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
