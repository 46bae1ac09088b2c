# Watchdog enable in the benches and the model's decks

import re
from pathlib import Path

from shroudhold import blocks

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
HELD_LOW = {"feedthrough.sp", "feedthrough_5mhz.sp", "core_feedthrough.sp"}
LEVELS = {"nb": 0.83, "pb": 2.26, "vcas": 1.7, "a_high_p": 2.9, "a_low_p": 2.4}


def wden_lines(text):
    return [line for line in text.splitlines() if re.match(r"\s*\.param\s+wden\s*=", line, re.IGNORECASE)]


def test_circuit_ties_wden_high_by_default():
    print("circuit.inc and wden.inc: WDEN tied to VCC through 1 kohm unless a bench sets wden=0")
    tie = (BENCHES / "wden.inc").read_text()
    assert wden_lines(tie) == [".param wden=1"]
    assert "VWDEN srcwden 0 {wden*vdd}" in tie
    assert "RWDEN srcwden wden 1k" in tie
    text = (BENCHES / "circuit.inc").read_text()
    assert ".include wden.inc" in text and not wden_lines(text)
    assert re.search(r"^xdut vcc 0 vinp vinn clk clkb voutp voutn wden shroudhold$", text, re.MULTILINE)


def test_only_the_feedthrough_benches_hold_wden_low():
    print("benches: wden=0 in the feedthrough benches and nowhere else")
    for deck in sorted(BENCHES.glob("*.sp")):
        found = wden_lines(deck.read_text())
        print(f"  {deck.name}: {found}")
        if deck.name in HELD_LOW:
            assert found == [".param wden=0"]
            text = deck.read_text()
            # the override must come after the tie, which defines wden=1
            tie = ".include harness.inc" if ".include harness.inc" in text else ".include wden.inc"
            assert text.index(tie) < text.index(".param wden=0")
        else:
            assert found == []


def test_core_feedthrough_holds_wden_low():
    print("core_feedthrough.sp: the clock shifter's WDEN tied to 0 V")
    text = (BENCHES / "core_feedthrough.sp").read_text()
    assert "xclk vcc 0 clk clkb nb pb samp hold wden th_clkshift" in text
    assert text.index(".include wden.inc") < text.index(".param wden=0")


def test_model_decks_hold_wden_low_only_in_hold():
    print("model decks: watchdog off in the hold and swing decks, on in the track and edge decks")
    tie = f".include {BENCHES / 'wden.inc'}\n"
    low, high = tie + ".param wden=0\n", tie
    decks = {
        "hold": (blocks.holding(LEVELS), low),
        "swing": (blocks.swing_deck(LEVELS), low),
        "track": (blocks.tracking(LEVELS, "VD vd 0 0"), high),
        "edge": (blocks.edge_deck(LEVELS), high),
    }
    for name, (text, expected) in decks.items():
        print(f"  {name}: {expected.strip()}")
        assert text.count("wden.inc") == 1
        assert expected in text
        assert (".param wden=0" in text) == (expected == low)
        assert "hold wden th_clkshift" in text
