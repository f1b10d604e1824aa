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
