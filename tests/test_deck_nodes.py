"""Tests of the deck check for parameters in a node's place"""

import pytest

from pllbench import common, divider, noise
from pllbench.common import Context, SimulationError, check_nodes

REFUSED = [
    "xring vbn vbp {vdd} 0 {vdd} vco vdd 0 ring",
    "xpump vdd 0 vdd 0 0 0 {vdd} 0 {vdd} iref vctrl vdd 0 pump",
    "xcell0 vco mod1 {vdd} n0_b rst q0 mod0 vdd vss divider_cell fins=3",
    "xload a {vdd} b sub params: w={2*w}",
    "xload a {vdd} b sub w = {2*w}",
    "xring vbn vbp\n+ {vdd} 0 0 vco vdd 0 ring",
    "vband0 {vdd} 0 dc 0",
    "vband0 band0 {vdd} dc 0",
    "cw_out {out} vss 0.15f",
    "rload out {vss} {1k*res_scale}",
    "Nq1a aq {vdd} vdd vdd pmos_lvt l=20n nfin=1",
    "Nq1a aq qb vdd {vdd} pmos_lvt l=20n nfin={fins}",
    "ebuffer out 0 in {vref} 1",
    "gsink out 0 {vdd} 0 1m",
    "bsource {out} 0 v = v(in) * 2",
    "hsense sense {vss} vhold 1",
    "ddiode {a} 0 dmodel",
    ".subckt stage in out vdd vss\nNdown out in {vss} vss nmos_lvt l=20n nfin=2\n.ends stage",
]

ACCEPTED = [
    "vdd vdd 0 {vdd}",
    "cw_vco vco vss {0.15f*wire_scale}",
    "cw_vco vco vss {0.15f * wire_scale}",
    "rphase mid local {180*res_scale} $ one step, {vdd} in a comment",
    "xcell0 vco mod1 vss n0_b rst q0 mod0 vdd vss divider_cell fins=3",
    "xload a b sub params: w={2*w} l = {l}",
    "xload a b sub w = {2*w}",
    "Nq1a aq qb vdd vdd pmos_lvt l=20n nfin={fins}",
    "vclock clock vss pulse(0 {vdd} 0.1n 12p 12p\n+ 40p {1/fclock})",
    "vrst rst vss pwl(0 {vdd} 0.2n {vdd} 0.22n 0)",
    "ebuffer out 0 value = {v(in) * gain}",
    "ebuffer out 0 vol='v(in) * {gain}'",
    "ebuffer out 0 in 0 {gain}",
    "bpace pace 0 v = v(pace_gate) * sin(6.2831853 * time / {period})",
    "* vband0 {vdd} 0 dc 0",
    ".param level={vdd}",
    ".ic v(xring.n1)={vdd}",
    ".control\nlet level = {vdd}\nalter vband0 dc={vdd}\n.endc",
]


@pytest.mark.parametrize("body", REFUSED)
def test_brace_in_a_node_place_is_refused(body):
    print(f"refused: {body!r}")
    with pytest.raises(SimulationError, match="stands where a node belongs"):
        check_nodes("deck", "vdd vdd 0 {vdd}\n" + body + "\n.tran 1p 1n")


@pytest.mark.parametrize("body", ACCEPTED)
def test_legal_braces_pass(body):
    print(f"accepted: {body!r}")
    check_nodes("deck", "vdd vdd 0 {vdd}\n" + body + "\n.tran 1p 1n")


def test_error_names_the_line():
    print("the error gives the deck, the field and the whole line")
    with pytest.raises(SimulationError) as failure:
        check_nodes("noise_pump", "vsupply vdd 0 {vdd}\nxpump vdd 0 vdd 0 0 0 {vdd} 0 0 iref vctrl vdd 0 pump\n")
    assert str(failure.value) == ("noise_pump: '{vdd}' stands where a node belongs in "
                                  "'xpump vdd 0 vdd 0 0 0 {vdd} 0 0 iref vctrl vdd 0 pump'")


def test_bench_decks_pass(ctx):
    print("decks written by the divider, switch and noise benches pass")
    check_nodes("divider", divider.divider_deck(ctx, 15, 20.0))
    check_nodes("switch", divider.switch_deck(ctx))
    check_nodes("noise_pump", noise._pump_deck(ctx, 0.35, "pump"))


def test_simulate_refuses_before_ngspice(tmp_path, monkeypatch):
    print("simulate stops on such a deck before it writes it or starts ngspice")
    params = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}
    context = Context("tt", 0.7, 25, params, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")

    def started(*arguments):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(common, "_run_ngspice", started)
    with pytest.raises(SimulationError, match="xring"):
        context.simulate("noise_bias", "xring vbn vbp {vdd} 0 0 vco vdd 0 ring\n.op")
    assert not (tmp_path / "run" / "noise_bias.sp").exists()
