"""Pump noise by device"""

import math

import numpy as np
import pytest

import pump_noise
from pump_noise import BreakdownError

# Two devices, nload and nload_diode, whose names share a start. Each has generators, one of them
# named twice as ngspice writes a BSIM-CMG device's. At 1 MHz nload gives 3 and nload_diode 4, so the
# total is 5; at 10 MHz they give 6 and 8 of 10.
NAMES = ["frequency", "inoise_spectrum", "onoise_n.x.nload", "onoise_n.x.nload_id", "onoise_n.x.nload_id",
         "onoise_n.x.nload_diode", "onoise_n.x.nload_diode_id", "onoise_n.x.nload_diode_1overf",
         "onoise_r.x.rset", "onoise_r.x.rset_thermal", "onoise_spectrum"]
ROWS = [[1e6, 9.0, 3.0, 3.0, 0.0, 4.0, 4.0, 0.0, 0.0, 0.0, 5.0],
        [1e7, 9.0, 6.0, 6.0, 0.0, 8.0, 8.0, 0.0, 0.0, 0.0, 10.0]]


def raw_text(names=NAMES, rows=ROWS, flags="real", points=None):
    lines = ["Title: pump_devices", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_devices_read_with_a_known_answer():
    frequency, total, devices = pump_noise.by_device(*pump_noise.read_raw(raw_text()))
    print(sorted(devices))
    assert frequency.tolist() == [1e6, 1e7] and total.tolist() == [5.0, 10.0]
    assert sorted(devices) == ["n.x.nload", "n.x.nload_diode", "r.x.rset"]
    assert devices["n.x.nload"].tolist() == [3.0, 6.0] and devices["n.x.nload_diode"].tolist() == [4.0, 8.0]
    assert pump_noise.point(frequency, 10e6) == 1 and pump_noise.point(frequency, 1e6) == 0


@pytest.mark.parametrize("change", ["no values", "complex", "short", "text", "count", "order", "infinite"])
def test_garbled_rawfile_fails(change):
    text = raw_text()
    if change == "no values":
        text = text.replace("Values:", "Data:")
    elif change == "complex":
        text = raw_text(flags="complex")
    elif change == "short":
        text = text.rsplit("\t", 1)[0] + "\n"
    elif change == "text":
        text = text.replace("5.000000000000000e+00", "five", 1)
    elif change == "count":
        text = raw_text(points=3)
    elif change == "order":
        text = text.replace(" 1\t1.0", " 2\t1.0")
    elif change == "infinite":
        text = text.replace("5.000000000000000e+00", "inf", 1)
    print(change)
    with pytest.raises(BreakdownError):
        pump_noise.read_raw(text)


@pytest.mark.parametrize("change", ["no total", "no devices", "off by a device", "squares not sums", "falling"])
def test_devices_that_do_not_add_up_fail(change):
    names, rows = list(NAMES), [list(row) for row in ROWS]
    if change == "no total":
        names[-1] = "onoise_other"
    elif change == "no devices":
        names = ["frequency", "onoise_spectrum"]
        rows = [[row[0], row[-1]] for row in rows]
    elif change == "off by a device":
        rows[1][5] = 7.0
    elif change == "squares not sums":
        # totals of 7 and 14 are the plain sums, which a reader of powers would take
        rows[0][-1], rows[1][-1] = 7.0, 14.0
    elif change == "falling":
        rows = rows[::-1]
    print(change)
    with pytest.raises(BreakdownError):
        pump_noise.by_device(*pump_noise.read_raw(raw_text(names, rows)))


def test_a_frequency_off_the_sweep_fails():
    frequency = np.array([1e6, 1.2589e6, 1e7])
    assert pump_noise.point(frequency, 1e6) == 0
    with pytest.raises(BreakdownError):
        pump_noise.point(frequency, 3e6)


@pytest.mark.parametrize("device, name", [
    ("n.xbias.nload_diode", "bias block"), ("n.xpump.nref", "reference diode"), ("n.xpump.nsink3", "sink legs"),
    ("n.xpump.nsource0", "source legs"), ("n.xpump.nreturn2", "return legs"),
    ("n.xpump.nbalance1", "return balance sinks"), ("n.xpump.nup_dump", "steering switches"),
    ("n.xpump.nret_out", "steering switches"), ("n.xpump.xcode2.npass_p", "code switches"),
    ("n.xpump.nreplica_sink", "replica unit"), ("n.xpump.xreplica_amp.ntail", "replica amplifier"),
    ("n.xpump.xdump_amp.nplus", "dump buffer"), ("n.xpump.xup_out.nna", "switch drivers"),
    ("n.xpump.nspare", "other")])
def test_roles(device, name):
    assert pump_noise.role(device) == name


def test_excess_over_an_even_scaling():
    # a doubles as it should; b grows four times; c is new in the second cut
    first = {"a": 1.0, "b": 2.0}
    second = {"a": 2.0, "b": 8.0, "c": 1.0}
    found = pump_noise.excess(first, second)
    print(found)
    assert [name for name, _, _ in found] == ["b", "c", "a"]
    assert found[0][1] == pytest.approx(4.0) and found[0][2] == pytest.approx(0.8)
    assert found[1][2] == pytest.approx(0.2) and found[2][1] == 0

    # the same with the larger excess given first
    found = pump_noise.excess({"b": 0.5, "a": 2.0}, {"b": 1.0, "a": 9.0})
    assert [name for name, _, _ in found] == ["a", "b"] and found[0][2] == pytest.approx(1.0)

    # an even scaling, exactly or within the tolerance, has no excess to share out
    for second in ({"a": 2.0, "b": 4.0}, {"a": 2.01, "b": 3.995}):
        found = pump_noise.excess({"a": 1.0, "b": 2.0}, second)
        assert all(share is None for _, _, share in found)
    with pytest.raises(BreakdownError):
        pump_noise.excess({"a": 1.0}, {"a": 0.0})


def test_roles_add_the_powers():
    found = pump_noise.by_role({"n.xpump.nsink0": 1.0, "n.xpump.nsink3": 2.5, "n.xpump.nref": 4.0})
    assert found == {"sink legs": 3.5, "reference diode": 4.0}


def test_cut_netlist_leaves_out_the_pll_deck_and_needs_the_pump():
    files = {"pump.sp": "* pump\n", "bias.sp": "* bias\n", "pll.sp": "* pll\n"}
    assert pump_noise.cells_from(files) == "* bias\n\n* pump\n"
    del files["pump.sp"]
    with pytest.raises(BreakdownError):
        pump_noise.cells_from(files)


def test_device_deck_keeps_the_bench_circuit(ctx):
    deck = pump_noise.device_deck(ctx, 0.36, "pump_devices")
    print(deck)
    lines = deck.splitlines()
    assert "vhold vctrl 0 dc 0.360000 ac 1" in lines
    assert any(line.startswith("xpump ") and line.endswith(" pump") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert lines[lines.index(".control") + 3] == "noise v(sense) vhold dec 10 10k 1g 1"
    assert "write pump_devices.raw" in lines and lines[-1] == ".endc"
    assert math.isclose(pump_noise.FREQUENCIES[0], 1e6) and math.isclose(pump_noise.FREQUENCIES[1], 1e7)


def test_table_rows_follow_the_second_cut(capsys):
    shares = pump_noise.table("device", {"a": 1e-24, "b": 4e-24}, {"a": 4e-24, "b": 8e-24})
    rows = capsys.readouterr().out.splitlines()
    print("\n".join(rows))
    assert [row.split()[0] for row in rows[1:]] == ["b", "a"]
    assert rows[2].split() == ["a", "1.00", "2.00", "4.00", "100.0%"]
    assert rows[1].split()[-1] == "0.0%" and shares["a"] == pytest.approx(1.0)


def test_table_of_an_even_scaling_shows_no_share(capsys):
    shares = pump_noise.table("device", {"a": 1e-24, "b": 4e-24}, {"a": 2e-24, "b": 8e-24})
    rows = capsys.readouterr().out.splitlines()
    print("\n".join(rows))
    assert rows[1].split() == ["b", "2.00", "2.83", "2.00", "-"]
    assert all(share is None for share in shares.values())
