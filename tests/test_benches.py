import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def values(text, pattern):
    """Element name against value, for every line that the pattern matches."""
    found = {}
    for line in text.splitlines():
        match = re.match(pattern, line.strip())
        if match:
            found[match[1]] = match[2]
    return found


def inductors(text, prefix):
    return values(text, rf"^x{prefix}(lg|le|lc1|lc2|lo) .* ind_q10 l=(\S+)( law=\S+)?$")


def test_interstage_cut_copies_the_inductors():
    top = inductors((ROOT / "cells/snowlark.sp").read_text(), "")
    cut = inductors((ROOT / "benches/sp.sp").read_text(), "cut_")
    assert set(top) == {"lg", "le", "lc1", "lc2", "lo"}
    assert cut == top


def returns(text, name):
    return values(text, rf"^{name}([12]) \S+ \S+ (\S+)$")


def test_interstage_cut_copies_the_returns():
    top = returns((ROOT / "cells/snowlark.sp").read_text(), "lret")
    assert set(top) == {"1", "2"}
    assert returns((ROOT / "benches/sp.sp").read_text(), "lcut_ret") == top


def test_stage_benches_copy_the_inductors_and_returns():
    top = (ROOT / "cells/snowlark.sp").read_text()
    stages = (ROOT / "benches/stages.inc").read_text()
    assert inductors(stages, "") == inductors(top, "")
    assert returns(stages, "lret") == returns(top, "lret")


def test_interstage_cut_copies_the_output_shunt():
    core = re.search(r"^xcsh rf_out gnd cap_cmim (.*)$", (ROOT / "cells/snowlark_core.sp").read_text(), re.M)
    cut = re.search(r"^xcut_csh cut_out 0 cap_cmim (.*)$", (ROOT / "benches/sp.sp").read_text(), re.M)
    assert core and cut
    assert core[1] == cut[1]


def test_no_multiplier_on_own_subcircuits():
    own = set()
    for cell in (ROOT / "cells").glob("*.sp"):
        own.update(re.findall(r"^\.subckt (\S+)", cell.read_text(), re.M))
    for cell in (ROOT / "cells").glob("*.sp"):
        for line in cell.read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                assert not (names[-1] in own and any(word.lower().startswith("m=") for word in words)), line
