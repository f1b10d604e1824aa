"""Control inputs of the glitch and clock switch decks"""

import re
from pathlib import Path

import pytest

from pllbench import divider, glitch
from pllbench.common import CONTROL_DRIVER, control_input

ROOT = Path(__file__).resolve().parents[1]


def drivers(deck):
    """Each net driven by an element, with the element's lines, from a deck's text"""
    found = {}
    for line in deck.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "vx":
            continue
        if fields[0][0].lower() == "v":
            found.setdefault(fields[1], []).append(line)
        elif fields[-1] == CONTROL_DRIVER:
            found.setdefault(fields[4], []).append(line)
    return found


def port_level(deck, net):
    """Level at t = 0 of the wave ahead of net's port buffer, as a share of vdd"""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{net}_port "))
    wave = line.split(maxsplit=3)[3]
    first = wave.removeprefix("pwl(0 ").split()[0] if wave.startswith("pwl(") else wave
    levels = {"0": 0, "{vdd}": 1, "{0*vdd}": 0, "{1*vdd}": 1}
    assert first in levels, f"{net}: cannot read the start of '{wave}'"
    return levels[first]


def assert_buffered(deck, net, level):
    found = drivers(deck).get(net, [])
    assert len(found) == 1, f"{net}: {found}"
    fields = found[0].split()
    assert fields[0].lower().startswith("x") and fields[1:5] == ["vss", "vdd_drive", f"{net}_port", net]
    assert re.search(rf"(?m)^cw_{net} {net} vss 0\.15f$", deck)
    assert port_level(deck, net) == level


def test_control_input_buffers_the_wave():
    print("the wave sits ahead of a BUFx2 on the bench supply, kit port order VSS VDD A Y, and the net has its wire")
    lines = control_input("sel0", "pwl(0 0 1n {vdd})")
    assert lines[0] == "vsel0_port sel0_port vss pwl(0 0 1n {vdd})"
    assert lines[1] == "xsel0_port vss vdd_drive sel0_port sel0 BUFx2_ASAP7_75t_R"
    assert lines[2] == "cw_sel0 sel0 vss 0.15f"


@pytest.fixture
def cells(ctx):
    ctx.netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp"))))
    return ctx


def test_switch_run_drives_every_control_through_a_buffer(cells):
    print("band 3 steps to 4: sel0, sel1, force_pll, three band bits and the divider's reset each behind a "
          "BUFx2 at their start levels, vctrl on the filter preset to the lock voltage")
    deck, _ = glitch.switch_deck(cells, 1, 3, 0.352, "2p")
    starts = {"sel0": 1, "sel1": 0, "force_pll": 0, "divider_rst": 1, "band0": 1, "band1": 1, "band2": 0}
    for net, level in starts.items():
        assert_buffered(deck, net, level)
    assert "vctrl" not in drivers(deck)
    assert re.search(r"(?m)^xfilter vctrl precharge vdd vss filter$", deck)
    assert re.search(r"(?m)^\.ic v\(vctrl\)=0\.352 v\(xfilter\.top\)=0\.352$", deck)
    assert "v(vctrl)" in deck.split("wrdata")[1]


def test_modulator_steps_drive_code_and_slew_through_buffers(ctx):
    print("the up step starts from code 0 and the down step from code 1, slew low, each behind a BUFx2")
    for direction, first in (("up", 0), ("down", 1)):
        deck = glitch.walk_deck(ctx, direction, 0.352, "0.5n")
        assert_buffered(deck, "code_step", first)
        assert_buffered(deck, "slew", 0)
        assert "vdd_drive" in drivers(deck)


def test_direct_check_drives_code_and_slew_through_buffers(ctx):
    print("the direct check's up step: code and slew from 0, each behind a BUFx2")
    deck = glitch.direct_deck(ctx, 7, 0.36)
    assert_buffered(deck, "code_step", 0)
    assert_buffered(deck, "slew", 0)
    assert "vdd_drive" in drivers(deck)


def test_clock_switch_deck_drives_every_control_through_a_buffer(ctx):
    print("the block bench's clock switch deck: rst high, sel 01 on the reference, force_pll low, each behind a BUFx2")
    deck = divider.switch_deck(ctx)
    for net, level in {"rst": 1, "sel1": 0, "sel0": 1, "force_pll": 0}.items():
        assert_buffered(deck, net, level)
