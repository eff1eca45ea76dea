import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from snowlark import model
from snowlark.files import DataError
from snowlark.model import F0, OFFSET

SOURCES = [(50, 0), (100, 0), (25, 0), (50, 40), (50, -40)]
STEP = 0.01
SWEEP = 0.03

# series source reactance at f0: a fixed 0.2 pF with a variable inductor keeps every inductor positive
SOURCE_CAP = 0.2e-12


def read_values(path, names):
    """Scalars printed by ngspice as 'name = value', one a line; every name must be there and finite."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path.name}: missing, the simulation did not write it")
    values = {}
    for number, line in enumerate(path.read_text(encoding="ascii", errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise DataError(f"{path.name} line {number}: not 'name = value': {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise DataError(f"{path.name} line {number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DataError(f"{path.name} line {number}: non-finite value in {line.strip()!r}")
        values[match[1].lower()] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise DataError(f"{path.name}: no {', '.join(missing)}")
    return values


def read_sweep_values(path, names):
    """ngspice print of vectors over a sweep: 'Index sweep name...' tables, returned as arrays by name."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path.name}: missing, the simulation did not write it")
    columns, rows = None, {}
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        fields = line.split()
        if not fields or set(line.strip()) <= {"-"}:
            continue
        if fields[0].lower() == "index":
            columns = [field.lower() for field in fields]
            continue
        if columns is None or not fields[0].isdigit():
            continue
        if len(fields) != len(columns):
            raise DataError(f"{path.name}: row {fields[0]} has {len(fields)} fields, expected {len(columns)}")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise DataError(f"{path.name}: not a number in row {fields[0]}") from None
        for name, value in zip(columns[1:], numbers):
            rows.setdefault(name, {})[int(fields[0])] = value
    data = {}
    for name in names:
        if name.lower() not in rows:
            raise DataError(f"{path.name}: no column {name}")
        column = rows[name.lower()]
        if sorted(column) != list(range(len(column))):
            raise DataError(f"{path.name}: rows of {name} are not complete")
        data[name] = np.array([column[index] for index in range(len(column))])
        if not np.all(np.isfinite(data[name])):
            raise DataError(f"{path.name}: non-finite value in {name}")
    if len({len(value) for value in data.values()}) != 1:
        raise DataError(f"{path.name}: columns of unequal length")
    return data


def circuit_values(root):
    """Inductor and return values of the whole circuit, as the cells give them."""
    text = (root / "cells/snowlark.sp").read_text()
    inductors = {}
    for name in ("lg", "le", "lc1", "lc2", "lo"):
        match = re.search(rf"^x{name} \S+ \S+ ind_q10 l=(\S+)( law=\S+)?( qs=\S+)?\s*$", text, re.M)
        if not match:
            raise DataError(f"cells/snowlark.sp: no inductor x{name}")
        inductors[name] = match[1]
    for name in ("lret1", "lret2"):
        match = re.search(rf"^{name} \S+ \S+ (\S+)\s*$", text, re.M)
        if not match:
            raise DataError(f"cells/snowlark.sp: no return inductance {name}")
        inductors[name] = match[1]
    return inductors


def run(deck, folder, log):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M) or "simulation(s) aborted" in text:
        raise DataError(f"ngspice {deck} failed (exit {result.returncode}), see {log}")


def header(title):
    # lret's default comes first, so that the header's value from --at wins
    return "\n".join([
        title,
        ".param lret=1 pad=1",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
    ])


def header_params():
    """The header's .param lines, to be stated again after an include that sets defaults of its own, since
    ngspice keeps the last value of a parameter."""
    path = Path(os.environ["SIGNOFF_HEADER"])
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    return "\n".join(line for line in text.splitlines() if line.lower().startswith(".param "))


def whole_deck(root):
    return header("snowlark s21 at 10 GHz, whole circuit") + f"""
.include {root}/cells/snowlark_core.sp
.include {root}/cells/snowlark.sp
.include {root}/benches/dut.inc
{header_params()}

vsel0 sel0_drv 0 dc 0
rsel0 sel0_drv test_sel0 100
vsel1 sel1_drv 0 dc 0
rsel1 sel1_drv test_sel1 100
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 1 {F0:g} {F0:g}
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
print s21_re s21_im > whole.txt
.endc
.end
"""


def block_deck(root, values):
    """Both stages cut at the interstage, the bias block feeding them as in the circuit."""
    return header("snowlark stages at their operating point, bias block in place") + f"""
.include {root}/cells/ind_q10.sp

{_stages(values, root)}

vvbias vbias_pad 0 dc {{vbias}}
rgrid_vbias vbias_pad vbias_grid 0.5
lgrid_vbias vbias_grid vbias 0.3n
xbias vbias bias1_a bias2_b 0 bias

.control
op
{_op_prints()}
let line1 = v(bias1_a)
let line2 = v(bias2_b)
print line1 line2 >> op.txt
.endc
.end
"""


def _stages(values, root):
    rails = []
    for copy in ("a", "b"):
        rails.append(f"""vvcc_{copy} vcc_pad_{copy} 0 dc {{vdd}}
rgrid_vcc_{copy} vcc_pad_{copy} vcc_grid_{copy} 0.5
lgrid_vcc_{copy} vcc_grid_{copy} vcc_{copy} 0.3n
vselect_{copy} select_{copy} 0 dc 0
rselect1_{copy} select_{copy} en1_{copy} 100
rselect2_{copy} select_{copy} en2_{copy} 100
vforce_{copy} force_pad_{copy} 0 dc {{vdd}}
rforce_{copy} force_pad_{copy} test_out_{copy} 1""")
    return f".include {root}/benches/pads.inc\n\n" + "\n\n".join(rails) + f"""

* stage 1 with its input match, port 2 at its collector
xstage1 rf_in_a gate_a base_a col1_a emit1_a sup1_a vcc_a bias1_a test_out_a en1_a 0 lna_stage1
xlg_a gate_a base_a ind_q10 l={values['lg']}
lret1_a emit1_a le_top_a {values['lret1']}
xle_a le_top_a 0 ind_q10 l={values['le']}
xlc1_a col1_a sup1_a ind_q10 l={values['lc1']}
xesd_a rf_in_a vcc_a 0 rf_esd
xpad_a rf_in_a 0 rf_pad
vin_a src_a 0 dc 0 ac 0
rsource_a src_a srcr_a 50 noisy=0
lsource_a srcr_a srcl_a 1e-18
csource_a srcl_a rf_in_a 1
cblock_a col1_a out_a 10n
rload_a out_a 0 50 noisy=0

* stage 2 from port 1 at its input to its output match
xstage2 in_b col2_b emit2_b out2_b out_b sup2_b vcc_b bias2_b test_out_b en2_b 0 lna_stage2
lret2_b emit2_b 0 {values['lret2']}
xlc2_b col2_b sup2_b ind_q10 l={values['lc2']}
xlo_b out2_b out_b ind_q10 l={values['lo']}
xesd_b out_b vcc_b 0 rf_esd
xpad_b out_b 0 rf_pad
vin_b src_b 0 dc 0 ac 0
rsource_b src_b srcr_b 50 noisy=0
lsource_b srcr_b srcl_b 1e-18
csource_b srcl_b in_b 1
rload_b out_b 0 50 noisy=0
"""


NODES = {
    "a": {"base": "xstage1.base_q", "emit": "xstage1.emit_dc", "col": "col1_a", "damp": "xstage1.damp",
          "in": "rf_in_a", "out": "out_a", "inductor": "l.xlc1_a.l1#branch"},
    "b": {"base": "xstage2.base", "emit": "xstage2.emit_dc", "col": "col2_b", "damp": "xstage2.damp",
          "in": "in_b", "out": "out_b", "inductor": "l.xlc2_b.l1#branch"},
}


def _op_prints():
    lines = []
    for copy, nodes in NODES.items():
        lines.append(f"let vbe_{copy} = v({nodes['base']}) - v({nodes['emit']})")
        lines.append(f"let vce_{copy} = v({nodes['col']}) - v({nodes['emit']})")
        lines.append(f"let vemit_{copy} = v({nodes['emit']})")
        lines.append(f"let vcol_{copy} = v({nodes['col']})")
        lines.append(f"let ic_{copy} = -{nodes['inductor']}")
        lines.append(f"print vbe_{copy} vce_{copy} vemit_{copy} vcol_{copy} ic_{copy} >> op.txt")
    return "\n".join(lines)


def rsil_sizes(netlist):
    """w and l of each stage's tank damping rsil, from the netlist that is simulated."""
    sizes = {}
    text = Path(netlist).read_text()
    for copy, cell in (("a", "lna_stage1"), ("b", "lna_stage2")):
        body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise DataError(f"netlist: no subcircuit {cell}")
        found = [line for line in body[0].splitlines()
                 if re.search(r"\srsil\s", line) and {"col", "damp"} <= set(line.split()[1:3])]
        if len(found) != 1:
            raise DataError(f"netlist: {len(found)} rsil from col to damp in {cell}, expected 1")
        width = re.search(r"\bw=(\S+)", found[0])
        length = re.search(r"\bl=(\S+)", found[0])
        if not (width and length):
            raise DataError(f"netlist: no w or l on {found[0]!r}")
        sizes[copy] = f"w={width[1]} l={length[1]}"
    return sizes


PORTS = ["1", "2", "a", "b", "c"]
INJECTIONS = [("1", F0), ("2", F0), ("a", F0), ("b", F0), ("c", F0), ("b", OFFSET), ("b", 2 * F0)]


def _port_voltages(copy):
    nodes = NODES[copy]
    return {
        "1": f"v({nodes['in']})",
        "2": f"v({nodes['out']})",
        "a": f"v({nodes['base']}) - v({nodes['emit']})",
        "b": f"v({nodes['col']}) - v({nodes['emit']})",
        "c": f"v({nodes['col']}) - v({nodes['damp']})",
    }


def _injectors(copy):
    nodes = NODES[copy]
    return {
        "1": f"0 {nodes['in']}",
        "2": f"0 {nodes['out']}",
        "a": f"{nodes['emit']} {nodes['base']}",
        "b": f"{nodes['emit']} {nodes['col']}",
        "c": f"{nodes['damp']} {nodes['col']}",
    }


def source_elements(reactance):
    """Series inductor and capacitor that give the reactance at f0 with positive values."""
    omega = 2 * np.pi * F0
    if reactance == 0:
        return 1e-18, 1.0
    return (reactance + 1 / (omega * SOURCE_CAP)) / omega, SOURCE_CAP


def small_signal_deck(root, values, op, rsil):
    """Stages held at the bias-line voltages of the block deck, for the injections, noise and dc sweeps."""
    lines = [header("snowlark stage small-signal and noise parameters, dc sweeps"),
             f".include {root}/cells/ind_q10.sp", "", _stages(values, root), "",
             "* bias lines held where the bias block put them",
             f"vline_a bias1_a 0 dc {op['line1']:.9g}",
             f"vline_b bias2_b 0 dc {op['line2']:.9g}", ""]

    lines.append("* one stage unit at the stage's own bias, then with vbe and vce raised together, then vce lowered")
    for copy in NODES:
        points = [(0, 0), (STEP, STEP), (0, -STEP)]
        for index, (dbe, dce) in enumerate(points):
            unit = f"{copy}{index}"
            lines += [f"xunit_{unit} uc_{unit} ub_{unit} ue_{unit} 0 npn13G2 Nx=1",
                      f"vue_{unit} ue_{unit} 0 dc {op['vemit_' + copy]:.9g}",
                      f"vub_{unit} ub_{unit} ue_{unit} dc {op['vbe_' + copy] + dbe:.9g} ac 0",
                      f"vuc_{unit} uc_{unit} ue_{unit} dc {op['vce_' + copy] + dce:.9g} ac 0"]
        lines += [f"xrsil_{copy} rs_{copy} 0 0 rsil {rsil[copy]}", f"vrsil_{copy} rs_{copy} 0 dc 0.05"]
    lines.append("")

    lines.append("* test currents at the ports, the device and the tank damping")
    for copy in NODES:
        for port, nodes in _injectors(copy).items():
            lines.append(f"i{port}_{copy} {nodes} dc 0 ac 0")

    control = [".control", "op"]
    for copy in NODES:
        control.append(f"let rsil_{copy} = 0.05 / -i(vrsil_{copy})")
        control.append(f"print rsil_{copy} >> resistors.txt")

    for run_index, (port, frequency) in enumerate(INJECTIONS):
        for copy in NODES:
            control.append(f"alter @i{port}_{copy}[acmag] = 1")
        units = [(copy, index) for copy in NODES for index in range(3)]
        driven = [f"vu{'b' if port == '1' else 'c'}_{copy}{index}" for copy, index in units]
        if port in ("1", "2") and frequency == F0:
            control += [f"alter @{unit}[acmag] = 1" for unit in driven]
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        names = []
        for copy in NODES:
            for name, expression in _port_voltages(copy).items():
                vector = f"z{run_index}_{copy}_{name}"
                control += [f"let {vector}_re = real({expression})", f"let {vector}_im = imag({expression})"]
                names += [f"{vector}_re", f"{vector}_im"]
        if port in ("1", "2") and frequency == F0:
            for copy, index in units:
                for terminal in ("b", "c"):
                    vector = f"y{port}_{copy}{index}_{terminal}"
                    control += [f"let {vector}_re = real(-i(vu{terminal}_{copy}{index}))",
                                f"let {vector}_im = imag(-i(vu{terminal}_{copy}{index}))"]
                    names += [f"{vector}_re", f"{vector}_im"]
            control += [f"alter @{unit}[acmag] = 0" for unit in driven]
        for chunk in range(0, len(names), 8):
            control.append(f"print {' '.join(names[chunk:chunk + 8])} >> injections.txt")
        for copy in NODES:
            control.append(f"alter @i{port}_{copy}[acmag] = 0")

    for copy in NODES:
        output = NODES[copy]["out"]
        for index, (resistance, reactance) in enumerate(SOURCES):
            inductance, capacitance = source_elements(reactance)
            control += [f"alter rsource_{copy} = {resistance}",
                        f"alter lsource_{copy} = {inductance:.9g}",
                        f"alter csource_{copy} = {capacitance:.9g}",
                        f"noise v({output}) vin_{copy} lin 1 {F0:g} {F0:g}",
                        f"let noise_{copy}{index} = inoise_spectrum",
                        f"print noise_{copy}{index} >> noise.txt"]
        control += [f"alter rsource_{copy} = 50", f"alter lsource_{copy} = 1e-18", f"alter csource_{copy} = 1"]

    for copy, line in (("a", "line1"), ("b", "line2")):
        nodes = NODES[copy]
        centre = op[line]
        control += [f"dc vline_{copy} {centre - SWEEP * 4:.6f} {centre + SWEEP * 4:.6f} 0.002",
                    f"let vbe = v({nodes['base']}) - v({nodes['emit']})",
                    f"let ic = -{nodes['inductor']}",
                    f"print vbe ic > sweep_{copy}.txt"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def complex_values(values, prefix):
    return values[f"{prefix}_re"] + 1j * values[f"{prefix}_im"]


def collect(folder, root):
    """Runs the three decks and gathers the block data of each stage and the whole circuit's S21."""
    values = circuit_values(root)
    netlist = os.environ["SIGNOFF_NETLIST"]

    (folder / "whole.sp").write_text(whole_deck(root))
    run("whole.sp", folder, "whole.log")
    whole = read_values(folder / "whole.txt", ["s21_re", "s21_im"])

    (folder / "blocks.sp").write_text(block_deck(root, values))
    run("blocks.sp", folder, "blocks.log")
    names = [f"{name}_{copy}" for copy in NODES for name in ("vbe", "vce", "vemit", "vcol", "ic")]
    op = read_values(folder / "op.txt", names + ["line1", "line2"])

    (folder / "small.sp").write_text(small_signal_deck(root, values, op, rsil_sizes(netlist)))
    run("small.sp", folder, "small.log")
    resistors = read_values(folder / "resistors.txt", [f"rsil_{copy}" for copy in NODES])
    expected = []
    for run_index, (port, frequency) in enumerate(INJECTIONS):
        expected += [f"z{run_index}_{copy}_{name}_{part}" for copy in NODES for name in PORTS for part in ("re", "im")]
        if port in ("1", "2") and frequency == F0:
            expected += [f"y{port}_{copy}{index}_{terminal}_{part}" for copy in NODES for index in range(3)
                         for terminal in ("b", "c") for part in ("re", "im")]
    injections = read_values(folder / "injections.txt", expected)
    noise = read_values(folder / "noise.txt", [f"noise_{copy}{index}" for copy in NODES for index in range(len(SOURCES))])

    stages = []
    for copy in NODES:
        impedance = np.zeros((5, 5), dtype=complex)
        for column, port in enumerate(PORTS):
            for row, name in enumerate(PORTS):
                impedance[row, column] = complex_values(injections, f"z{column}_{copy}_{name}")
        feedback = {}
        for run_index, (port, frequency) in enumerate(INJECTIONS[5:], start=5):
            feedback[frequency] = complex_values(injections, f"z{run_index}_{copy}_a")
        feedback[F0] = impedance[2, 3]

        units = []
        for index in range(3):
            admittance = np.array([[complex_values(injections, f"y1_{copy}{index}_b"),
                                    complex_values(injections, f"y2_{copy}{index}_b")],
                                   [complex_values(injections, f"y1_{copy}{index}_c"),
                                    complex_values(injections, f"y2_{copy}{index}_c")]])
            units.append(admittance)

        sweep = read_sweep_values(folder / f"sweep_{copy}.txt", ["vbe", "ic"])
        figure = [model.noise_figure(noise[f"noise_{copy}{index}"], resistance)
                  for index, (resistance, reactance) in enumerate(SOURCES)]
        stages.append(model.Stage.fit(
            impedance=impedance, feedback=feedback, units=units, step=STEP,
            rsil=resistors[f"rsil_{copy}"], sources=[complex(*source) for source in SOURCES], noise_figures=figure,
            vbe=sweep["vbe"], ic=sweep["ic"],
            op={name: op[f"{name}_{copy}"] for name in ("vbe", "vce", "vemit", "vcol", "ic")}))
    return complex(whole["s21_re"], whole["s21_im"]), stages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snowlark.modelbench",
                                     description="Model bench: block simulations, the model and its figures.")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    folder = arguments.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if missing or folder is None:
        print(f"snowlark.modelbench: {', '.join(missing) or 'SIGNOFF_DIR'} not set", file=sys.stderr)
        return 2

    root = Path.cwd()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    rail = float(os.environ["SIGNOFF_VDD"])
    try:
        whole, stages = collect(folder, root)
        amplifier = model.Amplifier(stages, temperature, rail)
        (folder / "model.json").write_text(json.dumps(amplifier.to_dict(), indent=1))
        figures = amplifier.figures(whole)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise DataError(f"{name} is {value}")
        (folder / "figures.json").write_text(json.dumps({name: float(value) for name, value in figures.items()}))
    except (DataError, OSError, np.linalg.LinAlgError) as error:
        print(f"snowlark.modelbench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
