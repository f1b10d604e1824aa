"""Tests of the margin page for doubled wire loads"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import margins  # noqa: E402

LIMITS = """
[[spec]]
name = "bandwidth_low"
figure = "blocks.bandwidth_min_mhz"
min = 4
unit = "MHz"

[[spec]]
name = "jitter"
figure = "blocks.jitter_rms_ps"
max = 4
unit = "ps"

[[spec]]
name = "holdover"
figure = "blocks.holdover_drift_pct"
max = 1.0
corners = ["ff"]
"""


def write_run(folder, values, figures=None):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},x,schematic"
                                                for (row, corner), value in values.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner in margins.CORNERS:
        path = folder / "spec" / "blocks" / corner
        path.mkdir(parents=True)
        text = "\n".join(f"{name} = {value}" for name, value in (figures or {}).get(corner, {}).items())
        (path / "command.log").write_text("# bench blocks\n" + text + "\n")


def test_margin_sign_for_both_senses():
    print("6 MHz against at least 4 is 2 to spare; 5 ps against at most 4 is 1 short")
    assert margins.margin(6.0, 4.0, "min") == pytest.approx(2.0)
    assert margins.margin(5.0, 4.0, "max") == pytest.approx(-1.0)
    assert margins.margin(3.0, 4.0, "max") == pytest.approx(1.0)


def test_rows_leave_out_a_row_of_other_corners():
    print("holdover holds only at ff, so it is not in the table")
    names = [row["name"] for row in margins.rows(LIMITS)]
    assert names == ["bandwidth_low", "jitter"]


def test_page_gives_each_corner_and_the_change(tmp_path):
    print("bandwidth 6.5 then 6.2 MHz, jitter 3.2 then 3.1 ps: margins 2.5, 2.2 and 0.8, 0.9")
    values = {("bandwidth_low", "ss"): 6.5, ("bandwidth_low", "ss_wire2x"): 6.2,
              ("jitter", "ss"): 3.2, ("jitter", "ss_wire2x"): 3.1}
    figures = {"ss": {"k_per_v_4p0": 3.5}, "ss_wire2x": {"k_per_v_4p0": 3.4}}
    write_run(tmp_path, values, figures)
    text = margins.page(tmp_path, "the run on test", LIMITS)
    assert "     - 6.5\n     - 2.5\n     - 6.2\n     - 2.2\n     - -0.3" in text
    assert "     - 3.2\n     - 0.8\n     - 3.1\n     - 0.9\n     - +0.1" in text
    assert "K at the 4.0 GHz lock point\n     - /V\n     - 3.5\n     - 3.4\n     - -0.1" in text
    assert "from the run on test" in text


def test_row_missing_at_a_corner_is_written_as_such(tmp_path):
    print("a row with no value at ss_wire2x is written as not measured there")
    write_run(tmp_path, {("bandwidth_low", "ss"): 6.5, ("jitter", "ss"): 3.0, ("jitter", "ss_wire2x"): 3.0})
    assert "not measured at ss_wire2x" in margins.page(tmp_path, "a run", LIMITS)


def test_missing_run_files_raise(tmp_path):
    print("no values.csv, or no command log of the block bench, must raise")
    with pytest.raises(margins.MarginError):
        margins.page(tmp_path, "a run", LIMITS)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(margins.MarginError):
        margins.page(tmp_path, "a run", LIMITS)


def test_garbled_values_raise(tmp_path):
    print("a value that is not a number must raise")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\njitter,ss,fast,ps,schematic\n")
    with pytest.raises(margins.MarginError):
        margins.row_values(tmp_path / "values.csv")


def test_row_with_both_bounds_raises():
    print("a row with min and max both is not one this page can judge")
    with pytest.raises(margins.MarginError):
        margins.rows('[[spec]]\nname = "x"\nfigure = "b.x"\nmin = 1\nmax = 2\n')
