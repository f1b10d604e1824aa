"""Controller constants, read from the RTL package"""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl_pkg.sv"

SCALAR = re.compile(r"localparam\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+)\s*;")
TABLE = re.compile(r"localparam\s+logic\s*\[\d+:0\]\s*(\w+)\s*\[(\d+)\]\s*=\s*'\{([^}]*)\}\s*;")
ENTRY = re.compile(r"^\s*(?:\d+'d)?(\d+)\s*$")


class ConstantsError(ValueError):
    pass


def constants(path=PACKAGE):
    """Every localparam of the package: integers, and tables as lists"""
    path = Path(path)
    if not path.exists():
        raise ConstantsError(f"{path} is missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    found = {name: int(value) for name, value in SCALAR.findall(text)}
    for name, size, body in TABLE.findall(text):
        entries = [ENTRY.match(item) for item in body.split(",")]
        if any(entry is None for entry in entries) or len(entries) != int(size):
            raise ConstantsError(f"{name}: cannot read {int(size)} entries from '{body.strip()}'")
        found[name] = [int(entry.group(1)) for entry in entries]
    declared = len(re.findall(r"\blocalparam\b", text))
    if declared != len(found):
        raise ConstantsError(f"{path.name}: read {len(found)} of {declared} localparams")
    if not found:
        raise ConstantsError(f"{path.name} declares no constants")
    return found
