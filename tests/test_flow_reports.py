"""Readers of the flow bench's router and timing reports"""

from pathlib import Path

import pytest

from flowbench.reports import FlowReportError, crossings, figures, route_violations, timing_results

CASES = Path(__file__).resolve().parent / "cases"
DRC = (CASES / "flow_route_drc.rpt").read_text()
TIMING = (CASES / "flow_timing_slow.log").read_text()

ROUTER_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 468.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

CLEAN_TIMING = """timing: corner fast
 time 1ns
 capacitance 1fF
timing: worst slack
worst slack max 0.125
worst slack min -0.004
timing: unconstrained endpoints
timing: crossings
max_delay/setup group fb_clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
u_ref_monitor.u_gray_sync.meta_q[0]$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R) 1035.13  233.81  801.32 (MET)
u_regs.ratio_q[0]$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R) 1035.13  233.81  801.32 (MET)
reg_rdata_o[3] (output)              3000.00 3529.63 -529.63 (VIOLATED)
pump_hold_o (output)                 3000.00 3412.22 -412.22 (VIOLATED)

timing: end
"""


def test_route_known_answer():
    print("reading a DRC report of 24 violations from the detailed router's checker")
    assert route_violations(DRC, ROUTER_LOG.format(last=24)) == 24


def test_route_clean():
    assert route_violations("", ROUTER_LOG.format(last=0)) == 0


@pytest.mark.parametrize("report, log", [
    (None, ROUTER_LOG.format(last=0)),
    (DRC, ROUTER_LOG.format(last=12)),
    ("", ROUTER_LOG.format(last=24)),
    ("", ROUTER_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")),
    ("", ""),
    ("", None),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
    ("bbox = (1, 2) - (3, 4) on Layer M2\n", ROUTER_LOG.format(last=0)),
])
def test_route_missing_or_garbled(report, log):
    with pytest.raises(FlowReportError):
        route_violations(report, log)


def test_timing_known_answer():
    print("reading the slow corner's OpenSTA log of a routed controller")
    found = timing_results(TIMING, "slow")
    assert found["setup_slack_ps"] == pytest.approx(337.781)
    assert found["hold_slack_ps"] == pytest.approx(51.726)
    assert found["unconstrained_endpoints"] == 0


def test_timing_in_nanoseconds_and_negative():
    found = timing_results(CLEAN_TIMING, "fast")
    assert found["setup_slack_ps"] == pytest.approx(125.0)
    assert found["hold_slack_ps"] == pytest.approx(-4.0)


def test_timing_setup_and_hold_not_swapped():
    text = CLEAN_TIMING.replace("max 0.125", "max 0.300")
    found = timing_results(text, "fast")
    assert (found["setup_slack_ps"], found["hold_slack_ps"]) == (pytest.approx(300.0), pytest.approx(-4.0))
    swapped = CLEAN_TIMING.replace("worst slack max 0.125\nworst slack min -0.004",
                                   "worst slack min -0.004\nworst slack max 0.125")
    assert timing_results(swapped, "fast")["setup_slack_ps"] == pytest.approx(125.0)


def test_timing_unconstrained_counted():
    listing = ("Warning: There are 2 unconstrained endpoints.\n  guard_arm_o\n"
               "  u_fb_reset_sync.q_o$_DFF_PN0_/D\n")
    text = CLEAN_TIMING.replace("timing: unconstrained endpoints\n", "timing: unconstrained endpoints\n" + listing)
    found = timing_results(text, "fast")
    assert found["unconstrained_endpoints"] == 2
    assert found["unconstrained"] == ["guard_arm_o", "u_fb_reset_sync.q_o$_DFF_PN0_/D"]
    single = CLEAN_TIMING.replace("timing: unconstrained endpoints\n",
                                  "timing: unconstrained endpoints\nWarning: There is 1 unconstrained endpoint.\n"
                                  "  guard_arm_o\n")
    assert timing_results(single, "fast")["unconstrained_endpoints"] == 1


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("timing: end\n", ""),
    lambda text: text.replace("timing: corner fast", "timing: corner slow"),
    lambda text: text.replace(" time 1ns\n", ""),
    lambda text: text.replace("worst slack min -0.004\n", ""),
    lambda text: text.replace("worst slack max 0.125", "worst slack max INF"),
    lambda text: text.replace("worst slack max 0.125", "worst slack max 0.125\nworst slack max 0.2"),
    lambda text: text.replace("timing: unconstrained endpoints\n",
                              "timing: unconstrained endpoints\nWarning: There are 3 unconstrained endpoints.\n"
                              "  guard_arm_o\n"),
    lambda text: text.replace("timing: unconstrained endpoints\n",
                              "timing: unconstrained endpoints\nThere are 2 unconstrained endpoints\n"),
    lambda text: text.replace("timing: worst slack\n", "timing: worst slack\nworst negative slack 0\n"),
    lambda text: text + "Error: constraint.sdc, 12 unknown clock fb_clk\n",
    lambda text: text.replace("timing: worst slack\n", "timing: worst slack\ntiming: worst slack\n"),
])
def test_timing_missing_or_garbled(garble):
    with pytest.raises(FlowReportError):
        timing_results(garble(CLEAN_TIMING), "fast")


def test_crossings_known_answer():
    print("reading crossings of a routed netlist whose status register read fb_clk flags directly")
    found = crossings(TIMING, {"reg_rdata_o"})
    assert found["crossing_endpoints"] == 36
    assert found["unsynchronised"] == ["reg_rdata_o[1]", "reg_rdata_o[2]"]


def test_crossings_flag_flops_outside_synchronisers():
    found = crossings(CLEAN_TIMING, {"reg_rdata_o"})
    assert found["crossing_endpoints"] == 4
    assert found["unsynchronised"] == ["reg_rdata_o[3]", "u_regs.ratio_q[0]$_DFF_PN0_/D"]
    assert crossings(CLEAN_TIMING, set())["unsynchronised"] == ["u_regs.ratio_q[0]$_DFF_PN0_/D"]


def test_crossings_one_way_without_paths():
    text = CLEAN_TIMING.replace("timing: end\n", "No paths found.\n\ntiming: end\n")
    assert crossings(text, {"reg_rdata_o"})["crossing_endpoints"] == 4


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("timing: crossings\n", ""),
    lambda text: text.replace("(MET)", "(met)"),
    lambda text: text.replace("max_delay/setup group fb_clk\n", ""),
    lambda text: text.split("max_delay/setup")[0] + "timing: end\n",
    lambda text: text.split("max_delay/setup")[0] + "No paths found.\ntiming: end\n",
])
def test_crossings_missing_or_garbled(garble):
    with pytest.raises(FlowReportError):
        crossings(garble(CLEAN_TIMING), {"reg_rdata_o"})


def corner(setup, hold, unconstrained, bypass):
    return ({"setup_slack_ps": setup, "hold_slack_ps": hold, "unconstrained_endpoints": unconstrained},
            {"unsynchronised": bypass})


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_figures_worst_of_corners_in_either_order(order):
    results = {"slow": corner(100.0, 20.0, 0, []), "fast": corner(300.0, -5.0, 7, ["a/D", "b/D"])}
    found = figures(3, {name: results[name] for name in order})
    assert found["route_violations"] == 3
    assert (found["setup_slack_slow_ps"], found["hold_slack_slow_ps"]) == (100.0, 20.0)
    assert (found["setup_slack_fast_ps"], found["hold_slack_fast_ps"]) == (300.0, -5.0)
    assert found["unconstrained_endpoints"] == 7
    assert found["unsynchronised_crossings"] == 2


def test_figures_without_corners():
    with pytest.raises(FlowReportError):
        figures(0, {})
