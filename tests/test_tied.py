"""Tests of the merged modulator and the loop decks"""

import ast
import re

import pytest

from nowdroop import plant
from pllbench import common, loop, tied
from pllbench.common import ROOT, SimulationError

UNIT = """\
.subckt modulator_unit vctrl plate code slew_p slew_n vbn vbp phase0 phase1 vdd vss
Cu vctrl plate {0.36p*cap_scale}
* phase filter
Rphase1 vdd mid {360*res_scale} $ two steps
Nbypass1 mid phase1 vdd vdd pmos_lvt l=20n nfin=8
Rphase0 mid local {180*res_scale} $ one step
Nbypass0 local phase0 mid vdd pmos_lvt l=20n nfin=8
Cf local vss {2p*cap_scale}
* driver
Nup plate code local vdd pmos_lvt l=20n nfin=160 $ strong
Ndown plate code vss vss nmos_lvt l=20n nfin=1
Cw_plate plate vss 0.15f
.ends modulator_unit
"""
SCALES = {"res_scale": 1.2, "cap_scale": 0.8}


def value(text, device):
    """A merged device's value at SCALES, from its {...} expression"""
    expression = re.search(rf"(?m)^{device} \S+ \S+ \{{(.*)\}}$", text).group(1)
    expression = re.sub(r"(\d)p\b", r"\1e-12", expression)
    return eval(expression, {}, dict(SCALES))


def top(units=3, odd=None):
    calls = [f"xunit{index} vctrl plate{index} code{index} slew_p slew_n vbn vbp phase0 phase1 vdd vss modulator_unit"
             for index in range(units)]
    if odd is not None:
        calls[odd] = calls[odd].replace("vbn", "vbn_other")
    codes = " ".join(f"code{index}" for index in range(units))
    return (f".subckt modulator vctrl {codes} phase0 phase1 slew hold vdd vss\nRbias vdd vbn 600k\n"
            + "\n".join(calls) + "\n.ends modulator\n")


def fins(text, name):
    return int(re.search(rf"(?m)^{name} .*\bnfin=(\d+)", text).group(1))


def test_unit_fins_and_capacitors_scale():
    print("three units merged: fins and capacitors three times, nets unchanged")
    text = tied.merged_unit(UNIT, units=3)
    assert text.startswith(".subckt modulator_unit_tied vctrl plate code ")
    assert fins(text, "Nup") == 480 and fins(text, "Ndown") == 3
    assert "Cu vctrl plate {3*(0.36p*cap_scale)}" in text
    assert "Cw_plate plate vss {3*(0.15f)}" in text
    assert "$" not in text


def test_top_keeps_one_unit_on_code0():
    print("three units in the top: the first is kept on the merged unit, the others go")
    text = tied.merged_top(top(), units=3)
    assert text.startswith(".subckt modulator_tied vctrl code0 code1 code2 phase0 phase1 slew hold vdd vss")
    assert "xunit0 vctrl plate0 code0 slew_p slew_n vbn vbp phase0 phase1 vdd vss modulator_unit_tied" in text
    assert "xunit1" not in text and "xunit2" not in text
    assert "Rbias vdd vbn 600k" in text


def test_project_modulator_merges_fifteen():
    print("the project's modulator: fifteen units into one of fifteen times the fins")
    source = (ROOT / "spice" / "modulator.sp").read_text()
    text = tied.netlist(source)
    unit = re.search(r"(?ms)^\.subckt modulator_unit .*?^\.ends", source).group(0)
    merged = re.search(r"(?ms)^\.subckt modulator_unit_tied .*?^\.ends", text).group(0)
    assert sum(map(int, re.findall(r"nfin=(\d+)", merged))) == 15 * sum(map(int, re.findall(r"nfin=(\d+)", unit)))
    assert len(re.findall(r"(?m)^xunit", text)) == 1


def test_phase_filter_merges_as_units_in_parallel():
    print("three units merged: each phase resistor a third, Cf three times, at res_scale 1.2 and cap_scale 0.8")
    text = tied.merged_unit(UNIT, units=3)
    assert value(text, "Rphase1") == pytest.approx(360 * 1.2 / 3, rel=1e-12)
    assert value(text, "Rphase0") == pytest.approx(180 * 1.2 / 3, rel=1e-12)
    assert value(text, "Cf") == pytest.approx(3 * 2e-12 * 0.8, rel=1e-12)
    assert fins(text, "Nbypass0") == 24 and fins(text, "Nbypass1") == 24


@pytest.mark.parametrize("units", [2, 15])
def test_phase_resistor_factor_follows_the_unit_count(units):
    print(f"{units} units merged: Rphase0 divided by {units}, never multiplied")
    text = tied.merged_unit(UNIT, units=units)
    assert value(text, "Rphase0") == pytest.approx(180 * 1.2 / units, rel=1e-12)
    assert value(text, "Rphase0") != pytest.approx(180 * 1.2 * units, rel=1e-3)


def test_split_rest_divides_the_phase_resistors_by_its_own_count():
    print("four units split: the merged rest of three has Rphase1 a third and Cf three times")
    text = tied.split_top(UNIT + top(units=4), units=4)
    rest = re.search(r"(?ms)^\.subckt modulator_unit_rest .*?^\.ends", text).group(0)
    assert value(rest, "Rphase1") == pytest.approx(360 * 1.2 / 3, rel=1e-12)
    assert value(rest, "Cf") == pytest.approx(3 * 2e-12 * 0.8, rel=1e-12)


def test_project_phase_filter_merges_fifteen():
    print("the project's modulator: Rphase0 and Rphase1 a fifteenth, Cf fifteen times, read as the model reads them")
    source = (ROOT / "spice" / "modulator.sp").read_text()
    text = tied.netlist(source)
    merged = re.search(r"(?ms)^\.subckt modulator_unit_tied .*?^\.ends", text).group(0)
    for device in ("Rphase0", "Rphase1", "Cf"):
        unit = plant.device_value(source, plant.UNIT, device, SCALES)
        factor = 15 if device == "Cf" else 1 / 15
        assert value(merged, device) == pytest.approx(unit * factor, rel=1e-12), device


@pytest.mark.parametrize("garbled", [
    UNIT.replace("Cw_plate plate vss 0.15f", "Rleak plate vss 1meg"),
    UNIT.replace("Rphase0 mid local", "Rphase2 mid local"),
    UNIT.replace("Rphase0 mid local {180*res_scale} $ one step", "Rphase0 mid local {180*res_scale} tc1=0.001"),
    UNIT.replace("nfin=1\n", "\n"),
    UNIT.replace(".subckt modulator_unit ", ".subckt other_unit "),
])
def test_unit_that_cannot_merge_fails(garbled):
    print("a resistor other than the phase filter's, a device without nfin or a missing unit must fail")
    with pytest.raises(SimulationError):
        tied.merged_unit(garbled, units=3)


@pytest.mark.parametrize("garbled", [
    top(units=2), top(odd=1), top().replace("xunit0 vctrl plate0 code0", "xunit0 vctrl plate0 code1"),
    top().replace("Rbias vdd vbn 600k", "Rbias vdd vbn 600k\nCw_plate2 plate2 vss 0.15f"),
])
def test_top_that_cannot_merge_fails(garbled):
    print("a wrong unit count, units on different nets, a first unit off code0 or a load on a dropped plate must fail")
    with pytest.raises(SimulationError):
        tied.merged_top(garbled, units=3)


def test_split_keeps_unit_0_and_merges_the_rest():
    print("four units split: unit 0 as it is on code0, units 1 to 3 merged into one on code1")
    text = tied.split_top(UNIT + top(units=4), units=4)
    assert ".subckt modulator_split vctrl code0 code1 code2 code3 phase0 phase1 slew hold vdd vss" in text
    assert "xunit0 vctrl plate0 code0 slew_p slew_n vbn vbp phase0 phase1 vdd vss modulator_unit\n" in text
    assert "xunit1 vctrl plate1 code1 slew_p slew_n vbn vbp phase0 phase1 vdd vss modulator_unit_rest" in text
    assert "xunit2" not in text and "xunit3" not in text
    rest = re.search(r"(?ms)^\.subckt modulator_unit_rest .*?^\.ends", text).group(0)
    assert fins(rest, "Nup") == 480 and "Cu vctrl plate {3*(0.36p*cap_scale)}" in rest


@pytest.mark.parametrize("garbled", [
    top(units=3), top(units=4).replace("xunit1 vctrl plate1 code1", "xunit1 vctrl plate1 code2"), top(units=4, odd=2),
])
def test_split_that_cannot_be_made_fails(garbled):
    print("a wrong unit count, a second unit off code1 or units on different nets must fail")
    with pytest.raises(SimulationError):
        tied.split_top(UNIT + garbled, units=4)


def test_deck_gets_the_split_include(ctx):
    print("a deck that calls modulator_split gets its include, one that calls neither gets none")
    ctx.netlist.write_text((ROOT / "spice" / "modulator.sp").read_text())
    assert "modulator_split.spice" in ctx._merged_loads("xmod vctrl code0 phase0 phase1 slew hold vdd vss modulator_split")
    assert ctx._merged_loads("xmod vctrl code0 phase0 phase1 slew hold vdd vss modulator") == ""


def test_loop_decks_use_merged_modulator_on_transistors_only():
    print("the loop decks call the merged modulator, and the stand-in where it is chosen")
    assert "modulator_tied" in loop.top({}, 4, 4, 16)
    assert "modulator_model" in loop.top({"modulator": "model"}, 4, 4, 16)
    deck = loop.top({}, 4, 4, 16)
    assert re.search(r"(?m)^vl_code code vss \{0\*vdd\}$", deck)
    assert re.search(r"(?m)^xmod vctrl( code){15} phase0 phase1 slew mod_hold vdd vss modulator_tied$", deck)
    assert re.search(r"(?m)^vl_phase0 phase0 vss \{0\*vdd\}$", deck)
    assert re.search(r"(?m)^vl_phase1 phase1 vss \{0\*vdd\}$", deck)


def test_start_clamp_only_where_asked():
    print("the start clamp holds vctrl at the preset for the first nanosecond, and only in decks that ask for it")
    clamped = loop.deck({}, 5, 4, 16, 0.36, 0.7, 4e-9, 10e-9, "2p", clamp=True)
    assert re.search(r"(?m)^bstart vctrl vss i = time < 1e-09 \? \(v\(vctrl\) - 0\.36\) : 0$", clamped)
    assert "bstart" not in loop.deck({}, 5, 4, 16, 0.36, 0.7, 4e-9, 10e-9, "2p")



def test_common_imports_no_other_bench_module():
    print("pllbench.common imports no bench module, even inside a function: tied and analog_top import it")
    tree = ast.parse((ROOT / "benches" / "pllbench" / "common.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            names |= {alias.name for alias in node.names} | {getattr(node, "module", None) or ""}
    assert not [name for name in names if "tied" in name or "analog_top" in name or name.startswith("pllbench")]
    assert tied.include in common.GENERATED.values()
