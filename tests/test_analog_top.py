"""Tests of the analog top level, its variants and the whole-PLL decks"""

import math
import re

import pytest

from pllbench import analog_top, loop, pump, tied
from pllbench.common import ROOT, SimulationError, _own_cells
from nowdroop.plant import ModelError
from pllbench.model_rows import held_pump, through_gate
from test_control_inputs import assert_buffered

PORTS = (["ref_in", "out", "fb", "en", "precharge", "hold", "arm", "icode0", "icode1", "icode2", "band0", "band1",
          "band2", "n0", "n1", "n2", "n3", "n4", "rst"] + [f"code{index}" for index in range(15)]
         + ["phase0", "phase1", "slew", "mod_hold", "sel0", "sel1", "force_pll", "vdd", "vss"])
BLOCKS = ["ref_buffer", "pfd", "ref_guard", "bias", "pump", "filter", "modulator", "vco_bias", "ring", "divider",
          "clock_switch"]

SMALL = """\
* small top
.subckt pll a b out vdd vss
xfirst a mid vdd vss first
xsecond mid
+ out vdd vss second
Nkeep a mid vss vss nmos_lvt l=20n nfin=1 $ kept always
Cw_mid mid vss 0.15f
Cw_out out vss 0.15f
.ends pll
"""


def source():
    return analog_top.NETLIST.read_text()


def block_ports():
    """Port count of each leaf block's subcircuit in spice/"""
    counts = {}
    for block in BLOCKS:
        text = (ROOT / "spice" / f"{block}.sp").read_text()
        counts[block] = len(analog_top.subcircuit(text, block)[0])
    return counts


def test_pll_ports_are_the_datasheet_analog_top():
    print("pll's ports in order: the analog top's nets, with flat bit names")
    assert analog_top.ports() == PORTS


def test_pll_calls_every_block_once_with_its_port_count():
    print("every leaf block is called once, with as many nets as its subcircuit has ports")
    _, body = analog_top.subcircuit(source())
    calls = [line.split() for line in body if line[:1].lower() == "x"]
    assert sorted(call[-1] for call in calls) == sorted(BLOCKS)
    counts = block_ports()
    for call in calls:
        assert len(call) - 2 == counts[call[-1]], call


def test_pump_hold_comes_from_the_gate_and_the_guard_feeds_it():
    print("the pump's hold input is pump_hold, the guard's hold output is guard_hold")
    _, body = analog_top.subcircuit(source())
    calls = {line.split()[-1]: line.split() for line in body if line[:1].lower() == "x"}
    assert calls["pump"][5] == "pump_hold"
    assert calls["ref_guard"][5] == "guard_hold"
    assert "hold" not in calls["pump"][1:-1] and "hold" not in calls["ref_guard"][1:-1]


def switch_level(body, inputs):
    """Settle every net of the transistors in body from the inputs, with vdd high and vss low"""
    devices = [line.split()[:6] for line in body if line[:1].upper() == "N"]
    levels = dict(inputs, vdd=1, vss=0)
    for _ in range(len(devices) + 1):
        for net in {device[1] for device in devices} | {device[3] for device in devices}:
            if net in ("vdd", "vss") or net in inputs:
                continue
            up = reaches(devices, levels, net, "vdd")
            down = reaches(devices, levels, net, "vss")
            if up != down:
                levels[net] = int(up)
    return levels


def reaches(devices, levels, start, rail):
    """Whether a path of conducting devices joins start to rail"""
    seen, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        for name, drain, gate, source_net, _, model in devices:
            on = levels.get(gate) == (1 if model.startswith("nmos") else 0)
            if on and net in (drain, source_net):
                other = source_net if net == drain else drain
                if other == rail:
                    return True
                if other not in seen and other not in ("vdd", "vss"):
                    seen.add(other)
                    frontier.append(other)
    return False


@pytest.mark.parametrize("controller, guard", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_pump_hold_is_the_or_of_both_holds(controller, guard):
    print(f"pll's gate: controller {controller}, guard {guard} gives pump_hold {controller | guard}")
    _, body = analog_top.subcircuit(source())
    levels = switch_level(body, {"hold": controller, "guard_hold": guard})
    assert levels["pump_hold"] == controller | guard
    assert levels["hold_nor"] == 1 - (controller | guard)


def test_every_internal_net_has_its_wire_load():
    print("every net inside pll but the supplies has 0.15 fF, times wire_scale on ring and modulator nets")
    port_list, body = analog_top.subcircuit(source())
    elements = [line for line in body if line.strip() and not line.startswith("*")]
    nets = {net for line in elements if line[:1].upper() != "C" for net in analog_top.nodes(line)}
    loads = {line.split()[1]: line.split()[3] for line in elements if line[:1].upper() == "C"}
    for net in sorted(nets - set(port_list)):
        scaled = net in ("vctrl", "vbn", "vbp", "vco")
        assert loads.get(net) == ("{0.15f*wire_scale}" if scaled else "0.15f"), net


def test_variant_keeps_chosen_calls_and_prunes_ports_and_loads():
    print("keep xsecond: xfirst goes, port a stays on the transistor, mid is exposed, second is swapped")
    text = analog_top.variant(SMALL, "small", keep=["xsecond"], swap={"second": "second_tied"}, expose=["mid"])
    assert text.startswith(".subckt small a out vdd vss mid\n")
    assert "xsecond mid out vdd vss second_tied" in text
    assert "xfirst" not in text and "Nkeep a mid vss vss" in text
    assert "Cw_mid mid vss 0.15f" in text and "Cw_out out vss 0.15f" in text


def test_variant_drops_a_port_and_a_load_that_nothing_touches():
    print("keep xfirst alone: out loses its call, so port out and its load go")
    text = analog_top.variant(SMALL, "small", keep=["xfirst"])
    assert text.startswith(".subckt small a vdd vss\n")
    assert "Cw_out" not in text and "Cw_mid mid vss 0.15f" in text


@pytest.mark.parametrize("garbled, options", [
    (SMALL, {"keep": ["xthird"]}),
    (SMALL, {"swap": {"third": "third_tied"}}),
    (SMALL, {"expose": ["out"]}),
    (SMALL, {"keep": ["xfirst"], "expose": ["nowhere"]}),
    (SMALL.replace("Cw_out out vss 0.15f", "Rleak out vss 1meg"), {}),
    (SMALL.replace(".subckt pll ", ".subckt other "), {}),
])
def test_variant_that_cannot_be_made_fails(garbled, options):
    print("an unknown call, an uncalled subcircuit, a port or missing net exposed, a resistor or no pll must fail")
    with pytest.raises(SimulationError):
        analog_top.variant(garbled, "small", **options)


def test_tied_pll_calls_the_merged_modulator_and_keeps_everything_else():
    print("pll_tied: the same ports and lines as pll, the modulator call on modulator_tied")
    text = tied.merged_pll(source())
    ports, body = analog_top.subcircuit(text, tied.TOP_TIED)
    _, original = analog_top.subcircuit(source())
    assert ports == PORTS
    elements = [line for line in original if line.strip() and not line.startswith("*")]
    assert len(body) == len(elements)
    assert re.search(r"(?m)^xmod vctrl( code\d+){15} phase0 phase1 slew mod_hold vdd vss modulator_tied$", text)
    assert not re.search(r"(?m) modulator$", text)


def test_whole_deck_instantiates_pll_with_every_control_buffered(ctx):
    print("the ten-cycle deck: pll.sp included, pll_tied called port by port, each control behind a BUFx2")
    ctx.netlist.write_text((ROOT / "spice" / "modulator.sp").read_text())
    deck = loop.whole_deck(ctx, 2, 4, 16, 0.352, 5e-9, 45e-9, "2p", "transistors.dat", "")
    assert f".include {ROOT / 'spice' / 'pll.sp'}" in deck
    call = next(line for line in deck.splitlines() if line.startswith("xpll "))
    nets = call.split()[1:-1]
    assert call.split()[-1] == "pll_tied" and len(nets) == len(PORTS)
    expected = {"ref_in": "ref_source"} | {f"code{index}": "code" for index in range(15)}
    assert nets == [expected.get(port, port) for port in PORTS]
    starts = {"band0": 0, "band1": 1, "band2": 0, "icode2": 1, "n4": 1, "n0": 0, "en": 1, "hold": 0, "arm": 0,
              "precharge": 0, "slew": 0, "mod_hold": 0, "sel0": 0, "sel1": 1, "force_pll": 0, "code": 0, "rst": 1,
              "phase0": 0, "phase1": 0}
    for net, level in starts.items():
        if net != "code":
            assert_buffered(deck, net, level)
    assert "xcode_port vss vdd_drive code_port code BUFx2_ASAP7_75t_R_tied" in deck
    assert "cw_code code vss {15*0.15f}" in deck and "vcode_port code_port vss {0*vdd}" in deck
    assert "merged modulator" in deck
    assert re.search(r"(?m)^bstart xpll\.vctrl vss i = time < 1e-09 \? \(v\(xpll\.vctrl\) - 0\.352\) : 0$", deck)
    assert "wrdata transistors.dat v(xpll.ref) v(fb) v(xpll.vctrl) i(vsupply) v(xpll.vco)" in deck
    assert re.search(r"(?m)^xreference vss vdd_drive ", deck)


def test_whole_preset_deck_keeps_blocks_with_an_operating_point(ctx):
    print("the op run: guard, bias, pump, filter, merged modulator and vco_bias from pll, PFD nets as sources")
    ctx.netlist.write_text((ROOT / "spice" / "modulator.sp").read_text())
    deck = loop.whole_preset_deck(ctx, 2, 4, 16, 0.352)
    text = (ctx.dir / "pll_preset.spice").read_text()
    ports, body = analog_top.subcircuit(text, loop.WHOLE_PRESET)
    assert ports[-6:] == loop.WHOLE_DRIVEN
    assert sorted(line.split()[0] for line in body if line[:1] == "x") == sorted(loop.WHOLE_PRESET_CALLS)
    assert "Cw_vco" not in text and "ref_in" not in ports
    call = next(line for line in deck.splitlines() if line.startswith("xpll "))
    assert call.endswith(" up upb dn dnb ref vctrl pll_preset")


OP_PRINT = """
vdd = 7.000000e-01
up = 0.0
vctrl = 3.520000e-01
xpll.iref = 2.1e-01
xpll.guard_hold = 1e-05
xpll.pump_hold = 1e-05
xpll.ret = 1e-05
xpll.vbn = 2.5e-01
xpll.vbp = 4.1e-01
xpll.xguard.o1 = 0.0
xpll.xbias.gate = 0.4
xpll.xpump.vbp = 0.3
xpll.xfilter.top = 0.352
xpll.xmod.vbn = 0.2
xhold_port.net0 = 0.7
"""


def test_whole_preset_nodes_skip_the_driven_nets():
    print("the op run's voltages become .ic lines, but up and vctrl, which the loop drives")
    lines = loop.whole_preset_nodes(OP_PRINT)
    assert "v(xpll.xpump.vbp)=0.3" in lines and "v(vdd)=0.7" in lines
    assert "v(up)" not in lines and "v(vctrl)" not in lines
    assert all(len(re.findall(r"v\(", line)) <= 8 for line in lines.splitlines())


def test_whole_preset_nodes_without_a_block_fail():
    print("an op run that printed nothing of the pump must fail")
    with pytest.raises(SimulationError):
        loop.whole_preset_nodes(OP_PRINT.replace("xpll.xpump.vbp = 0.3\n", ""))


def test_control_inputs_refuse_an_unknown_net():
    print("asking for a control input that the controller has not must fail")
    with pytest.raises(SimulationError):
        loop.control_inputs(2, 4, 16, nets=["band0", "phase2"])


LEVELS = {f"{label}_{side}{index}": value for index in range(3)
          for label, side, value in (("guard_hold", "high", 1e-4), ("guard_hold", "low", 0.0),
                                     ("pump_hold", "high", 0.735), ("pump_hold", "low", 0.7349))}


def test_controller_hold_figures_pass_a_held_pump():
    print("guard low and pump hold high in every sweep: the leakage passes through unchanged")
    found = pump.controller_hold_figures(-0.25, LEVELS, 0.735)
    assert found["pump_leak_controller_na"] == -0.25
    assert found["guard_hold_high_v"] == 1e-4 and found["pump_hold_low_v"] == 0.7349


@pytest.mark.parametrize("changed", [{"guard_hold_high1": 0.5}, {"pump_hold_low2": 0.3}])
def test_controller_hold_figures_refuse_a_run_not_held_by_the_controller(changed):
    print("a guard that held, or a pump hold that fell in one sweep, must fail")
    with pytest.raises(SimulationError):
        pump.controller_hold_figures(0.04, LEVELS | changed, 0.735)


@pytest.mark.parametrize("levels, leak", [
    ({name: value for name, value in LEVELS.items() if not name.startswith("pump_hold")}, 0.04),
    (LEVELS, math.nan),
])
def test_controller_hold_figures_refuse_missing_or_garbled_input(levels, leak):
    print("no pump hold level printed, or a leakage that is not a number, must fail")
    with pytest.raises(SimulationError):
        pump.controller_hold_figures(leak, levels, 0.735)


@pytest.mark.parametrize("first, second", [(0.04, -0.3), (-0.3, 0.04)])
def test_held_pump_takes_the_larger_magnitude_in_either_order(first, second):
    print(f"paths at {first} and {second} nA: the row takes -0.3 nA, sign kept")
    figures = {"pump_leak_na": first, "pump_leak_controller_na": second}
    worst, found = held_pump(figures, ("pump_leak_na", "pump_leak_controller_na"))
    assert worst == -0.3 and found == figures


@pytest.mark.parametrize("first, second", [(0.2, -0.15), (-0.15, 0.2)])
def test_held_pump_takes_the_larger_total_with_the_other_leakage(first, second):
    print(f"paths at {first} and {second} nA beside -0.13 nA: -0.15 gives -0.28 nA in all, more than 0.07")
    figures = {"pump_leak_na": first, "pump_leak_controller_na": second}
    worst, _ = held_pump(figures, ("pump_leak_na", "pump_leak_controller_na"), beside=-0.13)
    assert worst == -0.15


def test_held_pump_without_the_controller_path_fails():
    print("a bench that asks for both paths but measured one must fail")
    with pytest.raises(ModelError):
        held_pump({"pump_leak_na": 0.04}, ("pump_leak_na", "pump_leak_controller_na"))


def test_cells_by_hand_leave_pll_to_the_decks():
    print("the by-hand cell netlist holds every leaf block and not pll, which the decks include")
    text = _own_cells("/no/kit/needed")
    assert not re.search(r"(?im)^\.subckt pll\s", text)
    assert all(re.search(rf"(?im)^\.subckt {block}\s", text) for block in BLOCKS)


def test_controller_hold_deck_holds_from_the_port_with_the_guard_disarmed(ctx):
    print("the held run: hold high and arm low behind BUFx2, guard, bias, pump and gate from pll, both holds probed")
    deck = pump.controller_hold_deck(ctx)
    for net, level in {"hold": 1, "arm": 0, "en": 1, "icode2": 1, "icode0": 0}.items():
        assert_buffered(deck, net, level)
    text = (ctx.dir / "pll_held.spice").read_text()
    ports, body = analog_top.subcircuit(text, pump.HELD)
    assert sorted(line.split()[0] for line in body if line[:1] == "x") == ["xbias", "xguard", "xpump"]
    assert any(line.startswith("Nhold_p pump_hold hold_nor") for line in body)
    assert re.search(r"(?m)^xpll en hold arm icode0 icode1 icode2 vdd vss up upb dn dnb ref vctrl pll_held$", deck)
    assert "let probe = v(xpll.guard_hold)" in deck and "let probe = v(xpll.pump_hold)" in deck
    assert deck.count("dc vctrl 0.2 0.5 0.05") == 3 and "print pump_leak_controller_na" in deck


KIT_BUFFER = """\
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6
NMM2 AN A VSS VSS nmos_rvt l=20n nfin=2
NMM0 Y AN VDD VDD pmos_rvt l=20n nfin=6
NMM1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends BUFx2_ASAP7_75t_R
"""


def test_merged_driver_is_fifteen_buffers_in_one():
    print("the code net's buffer: the kit's ports in order, every device of fifteen times the fins")
    text = tied.merged_driver(KIT_BUFFER)
    assert text.startswith(".subckt BUFx2_ASAP7_75t_R_tied VSS VDD A Y\n")
    assert "NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=90" in text and "NMM1 AN A VDD VDD pmos_rvt l=20n nfin=30" in text


@pytest.mark.parametrize("garbled", [KIT_BUFFER.replace(" nfin=2\nNMM0", "\nNMM0"),
                                     KIT_BUFFER.replace("BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R")])
def test_merged_driver_that_cannot_be_made_fails(garbled):
    print("a device without nfin or a kit text without the buffer must fail")
    with pytest.raises(SimulationError):
        tied.merged_driver(garbled)


def test_through_gate_adds_the_gate_rise_to_the_guard_hold():
    print("a 10 ps gate turns 0.463 ns of dn before hold into 0.473, and the guard's hold time alike")
    figures = {"guard_hold_ns": 0.5, "guard_pumped_ns": 0.463, "guard_late_ns": 1.4, "hold_gate_rise_ps": 10.0}
    found = through_gate(figures)
    assert found["guard_pumped_ns"] == pytest.approx(0.473) and found["guard_hold_ns"] == pytest.approx(0.51)
    assert found["guard_late_ns"] == 1.4 and figures["guard_pumped_ns"] == 0.463


@pytest.mark.parametrize("garbled", [{}, {"hold_gate_rise_ps": -10.0}, {"hold_gate_rise_ps": "ten"}])
def test_through_gate_without_a_gate_delay_fails(garbled):
    print("no gate delay, a negative one or one that is not a number must fail")
    with pytest.raises(ModelError):
        through_gate({"guard_hold_ns": 0.5, "guard_pumped_ns": 0.463} | garbled)


def test_hold_gate_figures_in_picoseconds():
    print("9.9 ps and 10.2 ps of rise and fall, from seconds")
    found = pump.hold_gate_figures(9.9e-12, 10.2e-12)
    assert found == {"hold_gate_rise_ps": pytest.approx(9.9), "hold_gate_fall_ps": pytest.approx(10.2)}


@pytest.mark.parametrize("rise, fall", [(-5e-12, 10e-12), (10e-12, math.nan), (2e-9, 10e-12)])
def test_hold_gate_figures_refuse_a_delay_that_is_not_one(rise, fall):
    print("a negative delay, a NaN or one of 2 ns must fail")
    with pytest.raises(SimulationError):
        pump.hold_gate_figures(rise, fall)


def test_hold_gate_deck_drives_the_guard_hold_into_pll_gate(ctx):
    print("the gate deck: guard_hold brought out and pulsed, controller's hold low, both edges timed to pump_hold")
    deck = pump.hold_gate_deck(ctx)
    text = (ctx.dir / "pll_gate.spice").read_text()
    ports, body = analog_top.subcircuit(text, pump.GATE)
    assert "guard_hold" in ports and sorted(line.split()[0] for line in body if line[:1] == "x") == ["xbias", "xpump"]
    assert "vhold hold 0 {0*vdd}" in deck
    assert "vguard guard_hold 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)" in deck
    assert "trig v(guard_hold) val=0.35 rise=1 targ v(xpll.pump_hold) val=0.35 rise=1" in deck
    assert "trig v(guard_hold) val=0.35 fall=1 targ v(xpll.pump_hold) val=0.35 fall=1" in deck


def test_whole_deck_chooses_its_linear_solver(ctx):
    print("the ten-cycle deck: KLU by default, ngspice's own sparse solver on request, an unknown name refused")
    ctx.netlist.write_text((ROOT / "spice" / "modulator.sp").read_text())
    options = {}
    for solver in ("klu", "sparse"):
        deck = loop.whole_deck(ctx, 2, 4, 16, 0.352, 5e-9, 45e-9, "2p", "transistors.dat", "", solver=solver)
        options[solver] = re.search(r"(?m)^\.option .*$", deck).group(0)
    assert options["klu"] == ".option method=trap itl1=2000 itl6=500 klu"
    assert options["sparse"] == ".option method=trap itl1=2000 itl6=500"
    assert loop.TRANSISTOR_SOLVERS[0] == "klu" and "sparse" in loop.TRANSISTOR_SOLVERS
    with pytest.raises(SimulationError, match="no linear solver"):
        loop.whole_deck(ctx, 2, 4, 16, 0.352, 5e-9, 45e-9, "2p", "transistors.dat", "", solver="KLU ")


def test_ten_cycles_start_with_the_sparse_solver_when_cold():
    print("ten cycles: the sparse solver first at 0 C, KLU first when warm, each with the other as the repeat")
    assert loop.cycle_solvers(0.0) == ("sparse", "klu")
    assert loop.cycle_solvers(25.0) == ("klu", "sparse")
    assert loop.cycle_solvers(105.0) == ("klu", "sparse")
