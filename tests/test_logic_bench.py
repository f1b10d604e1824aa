"""Plant parameters and the Icarus copy of the package in the logic bench"""

import importlib.util
import json
import re
from pathlib import Path

import pytest

from nowdroop.controller import constants

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_parameters_written(tmp_path):
    bench = load_bench()
    bench.write_parameters(tmp_path)
    values = json.loads((tmp_path / "parameters.json").read_text())
    assert set(values) == bench.KEYS
    centres = values["band_centre_hz"]
    assert len(centres) == 8 and centres == sorted(centres)
    lines = (tmp_path / "plant_parameters.txt").read_text().splitlines()
    assert "ref_hz = 250000000.0" in lines and f"band_centre_hz_7 = {centres[7]}" in lines
    assert len(lines) == 8 + 8
    controller = (tmp_path / "controller_constants.txt").read_text().splitlines()
    assert "SlewCycles = 1250" in controller and "RefReturnCycles = 256" in controller
    assert "IcodeTable_0 = 4" in controller and "IcodeTable_7 = 4" in controller
    assert {"RatioMin = 12", "RatioMax = 18", "PrechargeCycles = 250", "BandCountCycles = 64"} <= set(controller)


def test_parameters_missing_key(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "parameters", lambda: {"ref_hz": 250e6})
    with pytest.raises(bench.BenchError):
        bench.write_parameters(tmp_path)


def test_parameters_short_band_list(tmp_path, monkeypatch):
    bench = load_bench()
    values = bench.parameters() | {"band_centre_hz": [3e9] * 7}
    monkeypatch.setattr(bench, "parameters", lambda: values)
    with pytest.raises(bench.BenchError):
        bench.write_parameters(tmp_path)


def test_icarus_package_keeps_values():
    bench = load_bench()
    text, count = bench.TABLE.subn(r"\1", bench.PACKAGE.read_text())
    assert count == 1
    assert "localparam logic [2:0] IcodeTable" not in text
    body = re.search(r"logic \[2:0\] IcodeTable \[8\] = '\{([^}]*)\}", text).group(1)
    entries = [int(item.split("'d")[-1]) for item in body.split(",")]
    assert entries == constants(bench.PACKAGE)["IcodeTable"]
    assert bench.TABLE.subn(r"\1", text)[1] == 0
