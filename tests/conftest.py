"""Import paths for the project package and the benches"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


@pytest.fixture
def ctx(tmp_path):
    """A corner context at 0.7 V whose simulate is replaced by each test"""
    from pllbench.common import Context

    params = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}
    context = Context("tt", 0.7, 25, params, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")

    def refuse(name, body, timeout=3600):
        raise AssertionError(f"{name}: a test must not run ngspice")

    context.simulate = refuse
    return context
