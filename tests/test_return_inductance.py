import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import return_inductance  # noqa: E402

STACK = "CONDUCTOR Metal3 {THICKNESS=0.490}\nCONDUCTOR Metal4 {THICKNESS=0.490}\nCONDUCTOR Metal5 {THICKNESS=0.490}\n"


def test_bar_of_180_um():
    # 2e-7 * 180e-6 * (ln(360 / 7) + 0.5 + 0.2235 * 7 / 180) = 160.16 pH
    assert return_inductance.bar_inductance(180e-6, 5e-6, 2e-6) == pytest.approx(160.16e-12, rel=1e-3)


def test_equal_straps_in_parallel():
    assert return_inductance.parallel([40e-12] * 4) == pytest.approx(10e-12, rel=1e-12)


@pytest.mark.parametrize("floorplan", [None, "sizes = {\n", "pitch = 7.5\n",
                                       "def return_segments(name):\n    return [('a', [('Metal9', 1, 10, 1)])]\n"])
def test_bad_floorplan_fails(tmp_path, capsys, floorplan):
    path = tmp_path / "floorplan.py"
    if floorplan is not None:
        path.write_text(floorplan)
    (tmp_path / "stack.itf").write_text(STACK)
    assert return_inductance.main(["--floorplan", str(path), "--stack", str(tmp_path / "stack.itf")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "return_inductance.py:" in captured.err


def test_missing_stack_fails(tmp_path, capsys):
    assert return_inductance.main(["--stack", str(tmp_path / "none.itf")]) == 1
    assert "none.itf" in capsys.readouterr().err


def test_netlist_holds_the_estimates():
    result = subprocess.run([sys.executable, str(ROOT / "scripts/return_inductance.py")], capture_output=True,
                            text=True, env=os.environ)
    assert result.returncode == 0, result.stderr
    totals = dict(re.findall(r"^lna_stage([12])\s+total\s+([\d.]+)$", result.stdout, re.M))
    netlist = dict(re.findall(r"^lret([12]) \S+ \S+ \{lret\*([\d.]+)p\}$", (ROOT / "cells/snowlark.sp").read_text(), re.M))
    assert set(totals) == {"1", "2"}
    assert netlist == totals
    le = re.search(r"^xle \S+ \S+ ind_q10 l=\{[\d.]+n-([\d.]+)p\}", (ROOT / "cells/snowlark.sp").read_text(), re.M)
    assert le and le[1] == totals["1"]
