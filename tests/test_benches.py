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
    return values(text, rf"^x{prefix}(lg|le|lc1|lc2|lo) .* ind_q10 l=(\S+)( law=\S+)?( qs=\S+)?$")


def test_every_inductor_once_in_the_top_level():
    top = inductors((ROOT / "cells/snowlark.sp").read_text(), "")
    assert set(top) == {"lg", "le", "lc1", "lc2", "lo"}


def test_cut_and_stage_benches_take_the_top_level():
    # the interstage cut and the block benches instantiate snowlark_rf, so no inductor, return or
    # shunt value is written twice
    for bench in ("benches/sp.sp", "benches/stages.inc"):
        text = (ROOT / bench).read_text()
        assert re.search(r"^x\S+ .* snowlark_rf$", text, re.M), bench
        assert not re.search(r"ind_q10|^l\S*ret|cap_cmim", text, re.M | re.I), bench


def test_pads_at_both_pins_of_every_copy():
    sp = (ROOT / "benches/sp.sp").read_text()
    dut = (ROOT / "benches/dut.inc").read_text()
    for text, pins in ((dut, ("rf_in", "rf_out")), (sp, ("cut_in", "cut_out"))):
        for pin in pins:
            assert re.search(rf"^x\S+ {pin} 0 rf_pad$", text, re.M), pin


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


def test_operating_points_fail_by_name():
    # a failed op would otherwise become a transient state, or leave a plot that a later line reads
    for name in ("oppoint", "coreop", "testpin_check", "bias_spread", "esd_load", "startup", "ramp", "brownout",
                 "rf_window"):
        lines = [line.strip() for line in (ROOT / f"benches/{name}.sp").read_text().splitlines()]
        control = lines[lines.index(".control"):]
        assert "optran 0 1 1 0 1u 0" in control, name
        assert "optran 1 1 1 0 1u 0" in control, name
        assert "quit 1" in control, name
        for index, line in enumerate(control):
            if line == "op":
                assert control[index - 1] == "destroy all", name
                assert control[index + 2].startswith("let done = length("), name
