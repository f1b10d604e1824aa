"""Pump noise deck connections"""

import re

import pytest

from pllbench import noise
from pllbench.common import ROOT


def pump_pins():
    found = re.search(r"(?m)^\.subckt pump (.*)$", (ROOT / "spice" / "pump.sp").read_text())
    return found.group(1).split()


def instance_nets(deck, name):
    line = next(line for line in deck.splitlines() if line.split() and line.split()[0] == name)
    return dict(zip(pump_pins(), line.split()[1:]))


def floating_nets(deck, name):
    """Nets of an instance that no source, ground or other instance reaches"""
    reached = {"0"}
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0] == name or words[0].startswith((".", "*")):
            continue
        if words[0][0].lower() in "vh":
            reached.update(words[1:3])
        elif words[0][0].lower() == "x":
            reached.update(words[1:-1])
    return sorted(set(instance_nets(deck, name).values()) - reached)


def test_old_deck_is_caught():
    print("a code bit on a net named {vdd} floats, and the check finds it")
    deck = "\n".join(["vsupply vdd 0 {vdd}", "vhold vctrl 0 dc 0.35 ac 1", "xbias vdd iref vdd 0 bias",
                      "xpump vdd 0 vdd 0 0 0 0 0 {vdd} iref vctrl vdd 0 pump"])
    assert floating_nets(deck, "xpump") == ["{vdd}"]


@pytest.mark.parametrize("code", [4, 1, 6])
def test_every_pin_is_driven(ctx, monkeypatch, code):
    print(f"icode {code}: up and dn on, hold and ret off, every code bit on the supply or ground")
    monkeypatch.setattr(noise, "ICODE", code)
    deck = noise._pump_deck(ctx, 0.35, "noise_pump")
    assert floating_nets(deck, "xpump") == []

    nets = instance_nets(deck, "xpump")
    assert [nets[pin] for pin in ("up", "upb", "dn", "dnb", "hold", "ret")] == ["vdd", "0", "vdd", "0", "0", "0"]
    assert [nets[f"icode{bit}"] for bit in range(3)] == ["vdd" if (code >> bit) & 1 else "0" for bit in range(3)]
    assert (nets["iref"], nets["vctrl"], nets["vdd"], nets["vss"]) == ("iref", "vctrl", "vdd", "0")
