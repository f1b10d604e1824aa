"""Start state of the loop decks"""

from pllbench import loop


def start_line(choice):
    text = loop.deck(choice, 5, 4, 16, 0.359, 0.7, 31e-9, 60e-9, "2p", fit=(4e9, 4.0, 0.359))
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(lines) == 1
    return lines[0]


def test_transistor_pump_starts_with_cvbp_charged():
    print("every block on transistors")
    assert f"v(xpump.vbp)={-loop.PUMP_SOURCE_BIAS}" in start_line({}).split()
    print("the settling run's set")
    assert f"v(xpump.vbp)={-loop.PUMP_SOURCE_BIAS}" in start_line(loop.SETTLING).split()


def test_behavioural_pump_gets_no_preset():
    assert "xpump" not in start_line(loop.SETTLING | {"pump": "model"})
