"""Tool runs and library lists of the flow bench"""

import subprocess

import pytest

import flow_bench


def test_run_returns_the_log(tmp_path):
    text = flow_bench.run(["sh", "-c", "echo routed"], tmp_path, "tool.log", 10)
    assert text == "routed\n"
    assert (tmp_path / "tool.log").read_text() == "routed\n"


def test_run_failure_stops(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="exited with 3"):
        flow_bench.run(["sh", "-c", "echo broken; exit 3"], tmp_path, "tool.log", 10)


def test_run_timeout_stops_the_whole_group(tmp_path):
    print("a tool that leaves a child behind must lose both at the time-out")
    marker = tmp_path / "late"
    with pytest.raises(flow_bench.BenchError, match="timed out"):
        flow_bench.run(["sh", "-c", f"(sleep 3; touch {marker}) & sleep 30"], tmp_path, "tool.log", 1)
    subprocess.run(["sleep", "4"], check=True)
    assert not marker.exists()


def test_make_needs_the_flow(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow_bench.BenchError, match="FLOW_HOME"):
        flow_bench.make(tmp_path, [], "flow.log", 10)


def test_parent_make_flags_are_dropped(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", "CORNER=ss")
    environment = flow_bench.flow_environment()
    assert "MAKEFLAGS" not in environment
    assert environment["TMPDIR"] == "/tmp"


def printed(slow, fast):
    def make(folder, targets, log, seconds):
        return f"SLOW_LIB_FILES: {slow}\nFAST_LIB_FILES: {fast}\n"
    return make


def test_libraries_per_corner(tmp_path, monkeypatch):
    slow, fast = tmp_path / "ss.lib", tmp_path / "ff.lib"
    slow.write_text("library (ss) {}")
    fast.write_text("library (ff) {}")
    monkeypatch.setattr(flow_bench, "make", printed(slow, fast))
    assert flow_bench.libraries(tmp_path) == {"slow": [str(slow)], "fast": [str(fast)]}


@pytest.mark.parametrize("which", ["missing file", "empty list"])
def test_libraries_missing(tmp_path, monkeypatch, which):
    slow = tmp_path / "ss.lib"
    slow.write_text("library (ss) {}")
    fast = tmp_path / "absent.lib" if which == "missing file" else ""
    monkeypatch.setattr(flow_bench, "make", printed(slow, fast))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.libraries(tmp_path)


# the flow stops after synthesis when the constraints leave endpoints untimed

CASE = (flow_bench.ROOT / "tests" / "cases" / "flow_timing_slow.log").read_text()
UNTIMED = ("Warning: There are 2 unconstrained endpoints.\n  u_fb_count_sync/q_reg/D\n  pump_hold_o\n")


def staged(tmp_path, monkeypatch, listing):
    """The bench on fake tools: make records its targets, OpenSTA gives the case log with listing"""
    called = []
    lib = tmp_path / "ss.lib"
    lib.write_text("library (ss) {}")
    monkeypatch.setattr(flow_bench, "libraries", lambda folder: {"slow": [str(lib)], "fast": [str(lib)]})
    monkeypatch.setattr(flow_bench.shutil, "which", lambda tool: "/bin/true")

    def make(folder, targets, log, seconds):
        called.append(targets)
        if targets != ["synth"]:
            raise flow_bench.BenchError("placement and routing must not start")
        results = folder / "results" / flow_bench.STAGE
        results.mkdir(parents=True)
        (results / "1_2_yosys.v").write_text("module pll_ctrl; endmodule\n")
        return ""

    def run(command, folder, log, seconds, environment=None):
        called.append(environment["TIMING_NETLIST"])
        assert environment["TIMING_SPEF"] == "" and environment["TIMING_CORNER"] == "slow"
        return CASE.replace("timing: unconstrained endpoints\n", "timing: unconstrained endpoints\n" + listing)

    monkeypatch.setattr(flow_bench, "make", make)
    monkeypatch.setattr(flow_bench, "run", run)
    monkeypatch.setattr(flow_bench.sys, "argv", ["flow_bench.py", "--folder", str(tmp_path)])
    return called


def test_untimed_synthesis_stops_the_flow_with_its_count(tmp_path, monkeypatch, capsys):
    called = staged(tmp_path, monkeypatch, UNTIMED)
    assert flow_bench.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert called[0] == ["synth"] and called[1].endswith("1_2_yosys.v") and len(called) == 2
    assert "unconstrained_endpoints = 2" in printed.splitlines()
    assert "route_violations" not in printed and "setup_slack" not in printed


def test_timed_synthesis_goes_on_to_the_whole_flow(tmp_path, monkeypatch, capsys):
    called = staged(tmp_path, monkeypatch, "")
    assert flow_bench.main() == 1
    assert called[-1] == []
    assert "placement and routing must not start" in capsys.readouterr().err


def test_garbled_synthesis_timing_stops_the_bench(tmp_path, monkeypatch, capsys):
    staged(tmp_path, monkeypatch, "Warning: There are 3 unconstrained endpoints.\n  pump_hold_o\n")
    assert flow_bench.main() == 1
    assert "3 unconstrained endpoints counted, 1 named" in capsys.readouterr().err
