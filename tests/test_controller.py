"""Controller constants shared by the RTL and the model"""

import pytest

from nowdroop.controller import ConstantsError, constants


def test_package_values():
    values = constants()
    assert values["RatioMin"] == 12 and values["RatioMax"] == 18
    assert values["PrechargeCycles"] == 250
    assert len(values["IcodeTable"]) == 8


def test_known_file(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n  localparam int unsigned Alpha = 7; // seven\n"
                    "  localparam logic [2:0] Table [3] = '{3'd1, 3'd5, 2};\nendpackage\n")
    assert constants(path) == {"Alpha": 7, "Table": [1, 5, 2]}


def test_garbled_and_missing(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("localparam int unsigned Alpha = 7;\nlocalparam int Beta = 3;\n")
    with pytest.raises(ConstantsError):
        constants(path)
    path.write_text("localparam logic [2:0] Table [3] = '{3'd1, 3'd5};\n")
    with pytest.raises(ConstantsError):
        constants(path)
    with pytest.raises(ConstantsError):
        constants(tmp_path / "absent.sv")
