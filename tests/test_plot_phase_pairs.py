"""Reading the 64-pair fmax table from a spine bench log"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_phase_pairs  # noqa: E402


def log(rows=4, values=16, result=True):
    lines = ["# 4p0: fmax (GHz) of every pair, core path 203.3 ps, code 0 to 15 from left"]
    for phase in range(rows):
        lines.append(f"# 4p0: phase {phase}: " + " ".join(f"{4 + 0.01 * phase + 0.001 * code:.4f}" for code in range(values)))
    lines.append("# 3p0: phase 0: " + " ".join(["3.0"] * 16))
    if result:
        lines.append("# 4p0: tap 5, best pair (phase 3, code 15), calibrated pair (phase 2, code 14), done 1, fail 0")
    return "\n".join(lines)


def test_reads_rows_by_phase_and_both_pairs():
    fmax, pairs = plot_phase_pairs.read_pairs(log(), "4p0")
    assert fmax.shape == (4, 16)
    assert fmax[3, 15] == pytest.approx(4.045) and fmax[0, 1] == pytest.approx(4.001)
    assert pairs == {"best": (3, 15), "calibrated": (2, 14)}


@pytest.mark.parametrize("text", [log(rows=3), log(values=15), log(result=False), log().replace("4.0010", "4.0x10")])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(plot_phase_pairs.LogError):
        plot_phase_pairs.read_pairs(text, "4p0")
