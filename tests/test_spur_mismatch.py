"""Tests of the spur deck over mismatch seeds"""

import math
import re

import numpy as np
import pytest

import spur_mismatch
from pllbench import mismatch, spur
from pllbench.common import ROOT, SimulationError

CELLS = """\
.subckt inner a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends inner
.subckt outer in out vdd vss
xone in mid vdd vss inner
Cmid mid vss 1f
Rout mid out 1k
.ends outer
.subckt other in out vdd vss
Rthrough in out 1k
.ends other
"""


def runs(*rows):
    return {(corner, seed): {"reference_spur_dbc": dbc, "spur_offset_ps": ps} for corner, seed, dbc, ps in rows}


# worst over the seeds

def test_worst_of_known_runs():
    print("four runs: the highest spur is -58.1 dBc at ss seed 2, the largest offset -6.2 ps at tt seed 3")
    results = runs(("tt", 1, -64.0, 3.1), ("tt", 3, -61.5, -6.2), ("ss", 2, -58.1, 5.9), ("ss", 3, -70.2, 0.4))
    assert spur_mismatch.worst(results) == ((-58.1, "ss", 2), (-6.2, "tt", 3))


@pytest.mark.parametrize("first, second", [((-60.0, 2.0), (-70.0, -5.0)), ((-70.0, -5.0), (-60.0, 2.0))])
def test_worst_of_unequal_runs_in_either_order(first, second):
    print(f"runs {first} and {second}: -60 dBc and -5 ps whichever comes first")
    results = runs(("tt", 1, *first), ("ss", 2, *second))
    (spur_value, *_), (offset_value, *_) = spur_mismatch.worst(results)
    assert spur_value == -60.0 and offset_value == -5.0


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_offset_is_by_size_with_its_sign(sign):
    print(f"offsets {sign * 4} and {-sign * 1.5} ps: the larger keeps its sign")
    results = runs(("tt", 1, -60.0, sign * 4.0), ("tt", 2, -61.0, -sign * 1.5))
    assert spur_mismatch.worst(results)[1] == (sign * 4.0, "tt", 1)


@pytest.mark.parametrize("garble", ["missing spur", "missing offset", "nan", "text", "none"])
def test_worst_of_a_missing_or_garbled_figure_raises(garble):
    print(f"a run whose figures are {garble} must raise")
    results = runs(("tt", 1, -60.0, 2.0), ("ss", 1, -62.0, 1.0))
    figures = results[("ss", 1)]
    if garble == "missing spur":
        del figures["reference_spur_dbc"]
    elif garble == "missing offset":
        del figures["spur_offset_ps"]
    elif garble == "nan":
        figures["spur_offset_ps"] = math.nan
    elif garble == "text":
        figures["reference_spur_dbc"] = "-6O"
    else:
        figures["reference_spur_dbc"] = None
    with pytest.raises(spur_mismatch.SpreadError):
        spur_mismatch.worst(results)


def test_worst_of_no_run_raises():
    with pytest.raises(spur_mismatch.SpreadError):
        spur_mismatch.worst({})


# copies by instance

def test_copies_by_instance_swap_into_a_second_deck():
    print("two calls sampled once: a second deck that calls one of them gets the same copy")
    calls = ["xa in mid vdd vss outer", "xb mid out vdd vss other"]
    names, text, offsets = mismatch.instance_copies(CELLS, calls, seed=5)
    assert names == {"xa": ("outer", "outer__s5__xa"), "xb": ("other", "other__s5__xb")}
    assert len(offsets) == 2 and ".subckt inner__s5__xa_xone" in text
    assert np.array_equal(offsets, mismatch.sample(CELLS, calls, seed=5)[2])

    deck = "vin in 0 0.35\nxa in q vdd vss outer\n.ic v(xa.mid)=0.1"
    assert mismatch.swapped(deck, names, ["xa"]).splitlines() == [
        "vin in 0 0.35", "xa in q vdd vss outer__s5__xa", ".ic v(xa.mid)=0.1"]


@pytest.mark.parametrize("deck, reason", [
    ("xa in q vdd vss outer", "no call of xb"),
    ("xa in q vdd vss other\nxb q out vdd vss other", "its copy is of outer"),
    ("xa in q vdd vss outer\nxa q out vdd vss outer\nxb q out vdd vss other", "twice"),
])
def test_swap_into_a_deck_that_does_not_match_raises(deck, reason):
    print(f"a deck that {reason} must raise")
    names, _, _ = mismatch.instance_copies(CELLS, ["xa in mid vdd vss outer", "xb mid out vdd vss other"], seed=5)
    with pytest.raises(SimulationError, match=reason):
        mismatch.swapped(deck, names)


def test_an_instance_sampled_twice_raises():
    with pytest.raises(SimulationError, match="twice"):
        mismatch.instance_copies(CELLS, ["xa in mid vdd vss outer", "xa mid out vdd vss other"], seed=5)


# the spur deck on the project's cells

@pytest.fixture
def cells(ctx):
    text = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")) if path.name != "pll.sp")
    ctx.netlist.parent.mkdir(parents=True, exist_ok=True)
    ctx.netlist.write_text(text)
    return ctx


def test_a_seed_reaches_every_block_of_the_deck_and_its_presets(cells):
    print("seed 2: every block but the kit's clock and arm drivers calls its own copy, in the deck and the op run")
    sample = spur.mismatched(cells, 2)
    path = cells.dir / "spur_mismatch_2.spice"
    assert sample.include == f".include {path}" and path.exists()
    assert sorted(sample.names) == sorted(spur.MISMATCHED) and len(sample.offsets) > 200
    assert np.sqrt(np.mean(sample.offsets ** 2)) == pytest.approx(mismatch.SIGMA_V, rel=0.25)

    text = spur.deck(4, 0.352, 1e-12, "", sample=sample)
    assert text.splitlines()[0] == sample.include
    calls = [line.split() for line in text.splitlines() if line[:1].lower() == "x"]
    for fields in calls:
        copied = fields[-1].endswith(f"__s2__{fields[0].lower()}")
        assert copied == (fields[0].lower() in spur.MISMATCHED), fields
        assert copied or fields[-1].endswith("_ASAP7_75t_R"), fields

    preset = spur.preset_deck(4, 0.352, sample)
    called = {line.split()[0]: line.split()[-1] for line in preset.splitlines() if line[:1].lower() == "x"}
    assert called == {name: f"{sample.names[name][0]}__s2__{name}" for name in spur.PRESET_MISMATCHED}

    print("the same seed again gives the same offsets")
    assert np.array_equal(spur.mismatched(cells, 2).offsets, sample.offsets)
    assert not np.array_equal(spur.mismatched(cells, 3).offsets[:10], sample.offsets[:10])


def test_no_seed_leaves_the_ci_deck_as_it_was(cells):
    print("with no sample the deck and the op run are the block bench's own")
    plain = spur.deck(4, 0.352, 1e-12, ".ic v(xpump.source)=0.5")
    assert plain == spur.deck(4, 0.352, 1e-12, ".ic v(xpump.source)=0.5", sample=None)
    assert "__s" not in plain and ".include" not in plain
    assert re.search(r"(?m)^xmod vctrl .* modulator_tied$", plain)
    assert spur.preset_deck(4, 0.352) == spur.loop.preset_deck({}, 4, 0.352)


# runs and the whole sweep on stand-ins

def test_a_run_that_fails_or_gives_no_offset_is_a_failure(monkeypatch, tmp_path):
    def fails(ctx, band, vctrl, gain, seed=None):
        raise SimulationError("spur_run0: ngspice failed (timestep too small)")

    monkeypatch.setattr(spur, "measure_spur", fails)
    found, reason, _ = spur_mismatch.spur_run("tt", 1, (2, 0.35, 3.5), tmp_path)
    assert found is None and "timestep too small" in reason

    monkeypatch.setattr(spur, "measure_spur", lambda ctx, band, vctrl, gain, seed=None: {"reference_spur_dbc": -60.0})
    found, reason, _ = spur_mismatch.spur_run("tt", 1, (2, 0.35, 3.5), tmp_path)
    assert found is None and "spur_offset_ps" in reason


def stand_in_runs(monkeypatch, figures):
    """lock points and spur runs replaced; figures maps (corner, seed) to (dBc, ps) or None for a failure"""
    monkeypatch.setattr(spur_mismatch, "lock_point", lambda corner, folder: (2, 0.35, 3.5, 1.0))

    def run(corner, seed, lock, folder):
        found = figures[(corner, seed)]
        if found is None:
            return None, "ngspice failed", 1.0
        return {"reference_spur_dbc": found[0], "spur_offset_ps": found[1]}, "", 1.0

    monkeypatch.setattr(spur_mismatch, "spur_run", run)


def test_the_sweep_prints_each_run_and_the_worst(monkeypatch, capsys, tmp_path):
    figures = {("tt", None): (-97.1, 0.41), ("tt", 1): (-66.0, 2.5), ("tt", 2): (-59.5, -4.0), ("tt", 3): (-70.0, 1.0),
               ("ss", None): (-93.7, 0.65), ("ss", 1): (-62.0, 5.5), ("ss", 2): (-75.0, 0.2), ("ss", 3): (-61.0, -3.0)}
    stand_in_runs(monkeypatch, figures)
    monkeypatch.setattr("sys.argv", ["spur_mismatch.py", "--folder", str(tmp_path)])
    assert spur_mismatch.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert re.search(r"(?m)^worst_reference_spur_dbc = -59\.5  # tt, seed 2; unmatched -93\.7 at ss$", printed)
    assert re.search(r"(?m)^worst_static_phase_offset_ps = 5\.5  # ss, seed 1; unmatched 0\.65 at ss$", printed)
    assert re.search(r"(?m)^# ss +unmatched +-93\.70 +\+0\.650$", printed)


def test_the_sweep_with_a_failed_run_gives_no_worst_and_fails(monkeypatch, capsys, tmp_path):
    figures = {("tt", None): (-97.1, 0.41), ("tt", 1): (-66.0, 2.5), ("tt", 2): None, ("tt", 3): (-70.0, 1.0)}
    stand_in_runs(monkeypatch, figures)
    monkeypatch.setattr("sys.argv", ["spur_mismatch.py", "tt", "--folder", str(tmp_path)])
    assert spur_mismatch.main() == 1
    printed = capsys.readouterr().out
    assert "worst_" not in printed and "tt, seed 2" in printed


def test_the_sweep_without_a_lock_point_fails(monkeypatch, capsys, tmp_path):
    def no_lock(corner, folder):
        raise SimulationError(f"no corner {corner} in pll.limits.toml")

    monkeypatch.setattr(spur_mismatch, "lock_point", no_lock)
    monkeypatch.setattr("sys.argv", ["spur_mismatch.py", "nokit", "--folder", str(tmp_path)])
    assert spur_mismatch.main() == 1
    assert "no lock point" in capsys.readouterr().out
