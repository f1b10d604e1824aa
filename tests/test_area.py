"""Tests of the area estimate"""

from pathlib import Path

import pytest

import area
from spice_netlist import NetlistError, evaluate

CASES = Path(__file__).resolve().parent / "cases" / "area"
ROOT = Path(__file__).resolve().parents[1]

# one fin under one gate: 27 nm by 54 nm, times the overhead of 2
FIN_GATE_UM2 = 27e-3 * 54e-3 * 2.0

RULES = {("leaf", "cbig"): area.Mos(0.3, 0.4, "test window"), ("leaf", "cfinger"): area.Finger("test finger")}


@pytest.fixture
def kit():
    return area.read_kit(CASES / "kit.toml")


def test_values_with_scale_suffixes():
    print("20n, 1meg, 0.72p times cap_scale, 8 times units, and m as milli")
    assert evaluate("20n", {}) == pytest.approx(20e-9)
    assert evaluate("{1meg*res_scale}", {"res_scale": 1.0}) == pytest.approx(1e6)
    assert evaluate("{0.72p*cap_scale}", {"cap_scale": 1.0}) == pytest.approx(0.72e-12)
    assert evaluate("{8*units}", {"units": 2.0}) == pytest.approx(16)
    assert evaluate("3m", {}) == pytest.approx(3e-3)


@pytest.mark.parametrize("text", ["4x", "{1p*cap_scal}", "{2p*}", "{1p", "", "p"])
def test_garbled_values_fail(text):
    print(f"'{text}' must not evaluate")
    with pytest.raises(NetlistError):
        evaluate(text, {"cap_scale": 1.0})


def test_known_area(kit):
    print("2 + 4 + 24 fin-gates, 1 pF at 0.045 fF a fin, 0.5 pF at 10 fF/um2, a wire load without area")
    result = area.estimate([CASES / "small.sp"], kit, top="top", blocks=("leaf", "leaf_long"), capacitors=RULES)
    devices = 30 * FIN_GATE_UM2
    mos = 1e-12 / 0.045e-15 * FIN_GATE_UM2
    finger = 0.5e3 / 10.0
    top = result["top"]
    assert top["fin_gates"] == pytest.approx(30)
    assert top["devices_um2"] == pytest.approx(devices, rel=1e-9)
    assert top["capacitors_um2"] == pytest.approx(mos + finger, rel=1e-9)
    assert top["total_um2"] == pytest.approx(devices + mos + finger, rel=1e-9)
    assert top["wire_f"] == pytest.approx(0.15e-15)
    assert top["resistor_count"] == 1
    assert result["top_own"]["fin_gates"] == pytest.approx(2)
    assert result["blocks"]["leaf"]["fin_gates"] == pytest.approx(1)
    assert result["blocks"]["leaf_long"]["fin_gates"] == pytest.approx(24)
    assert result["inside"] == ["leaf", "leaf_long"]
    print(f"total {top['total_um2']:.3f} um2")


def test_block_outside_the_top_is_listed_apart(kit):
    print("a listed block that the top does not call is outside it")
    result = area.estimate([CASES / "small.sp"], kit, top="leaf_long", blocks=("leaf",), capacitors=RULES)
    assert result["outside"] == ["leaf"]
    assert result["top"]["fin_gates"] == pytest.approx(24)


def test_best_mos_in_both_orders(kit):
    print("0.3 to 0.4 V: nmos 0.045 beats pmos 0.04; 0.4 to 0.8 V: pmos 0.05 beats nmos's dip to 0.04")
    lowest, device, orientation, _ = area.best_mos(kit, 0.3, 0.4, True)
    assert (device, lowest) == ("nmos_lvt", pytest.approx(0.045))
    assert orientation == "gate on the upper plate"
    lowest, device, orientation, _ = area.best_mos(kit, 0.4, 0.8, True)
    assert (device, lowest) == ("pmos_lvt", pytest.approx(0.05))
    assert orientation == "gate on the lower plate"


def test_nmos_needs_its_source_on_vss(kit):
    print("with neither plate on vss only the pmos serves: 0.04 over 0.3 to 0.4 V")
    lowest, device, _, _ = area.best_mos(kit, 0.3, 0.4, False)
    assert (device, lowest) == ("pmos_lvt", pytest.approx(0.04))


def test_window_takes_the_dip_not_the_ends(kit):
    print("nmos over 0.4 to 0.8 V: ends at 0.06, lowest 0.04 at 0.6 V")
    curve = kit["curves"]["nmos_lvt"]["cap"]
    assert area.over_window(kit["vgs_v"], curve, 0.4, 0.8, min) == pytest.approx(0.04)
    assert area.over_window(kit["vgs_v"], curve, 0.5, 0.5, min) == pytest.approx(0.05)


def test_window_outside_the_sweep_fails(kit):
    print("a window past the sweep's 0.8 V must fail")
    with pytest.raises(area.AreaError):
        area.best_mos(kit, 0.5, 0.9, True)


@pytest.mark.parametrize("case, words", [("missing_nfin.sp", "no nfin"), ("garbled_nfin.sp", "4x"),
                                         ("missing_value.sp", "no value"), ("garbled_value.sp", "cap_scal"),
                                         ("unpriced.sp", "no rule")])
def test_bad_netlists_fail(kit, case, words):
    print(f"{case} must fail with '{words}'")
    with pytest.raises(area.AreaError, match=words):
        area.estimate([CASES / case], kit, top="leaf", blocks=(), capacitors=RULES)


def test_missing_kit_file_fails(tmp_path):
    print("no kit file: fail and name make moscap")
    with pytest.raises(area.AreaError, match="make moscap"):
        area.read_kit(tmp_path / "moscap.toml")


def test_garbled_kit_files_fail(tmp_path):
    print("broken TOML, a short curve, a text pitch and a lost section must each fail")
    good = (CASES / "kit.toml").read_text()
    broken = {
        "syntax": good.replace("[pitch]", "[pitch"),
        "short": good.replace("0.03, 0.02, 0.02, 0.02, 0.02, 0.02]", "0.03]"),
        "text": good.replace("fin_pitch_nm = 27", 'fin_pitch_nm = "27"'),
        "section": good.replace("[finger]\ndensity_ff_per_um2 = 10.0", ""),
        "model": good.replace('name = "pmos_lvt"', 'name = "nokit_pmos"'),
    }
    for name, text in broken.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        assert text != good, name
        with pytest.raises(area.AreaError):
            area.read_kit(path)


def test_script_fails_plainly_without_kit(tmp_path, capsys, monkeypatch):
    print("the script exits 1 and says FAILED when the kit file is missing")
    monkeypatch.setattr("sys.argv", ["area.py", "--kit", str(tmp_path / "none.toml")])
    assert area.main() == 1
    assert "FAILED" in capsys.readouterr().out


def test_project_netlists_price_every_block():
    print("the cell netlists with the committed kit file: every block priced, the named capacitors found")
    kit = area.read_kit(area.KIT)
    result = area.estimate(sorted(area.SPICE.glob("*.sp")), kit)
    assert set(result["blocks"]) == set(area.BLOCKS)
    assert set(result["outside"]) == {"spine", "replica"}
    found = {}
    for record in result["records"]:
        if record.kind == "capacitor":
            found[record.name] = found.get(record.name, 0) + record.count
    assert {name: found.get(name) for name in ("C1", "C2", "Cmid", "Cf", "Cu")} == {
        "C1": 1, "C2": 1, "Cmid": 1, "Cf": 15, "Cu": 15}
    assert all(figures["total_um2"] > 0 for figures in result["blocks"].values())
