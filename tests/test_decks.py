import re
from pathlib import Path

import pytest

from kotis import decks, rtl

TIMING = rtl.SlotTiming(thresholds=(90, 100, 110, 60, 70, 80), slot_cycles=(7, 5, 5, 7, 5, 5),
                        strobe_cycles=(15, 20, 25, 32, 37, 42), power_cycle=1, valid_cycle=43, scan_cycles=35)


def level(deck, net):
    """The level that a bench driver holds on a logic input, from its PWL source."""
    match = re.search(rf"(?m)^V{net}_source {net}_source 0 PWL\(0 (\S+)\)$", deck)
    assert match, f"no driver for {net}"
    return float(match[1])


def test_trim_bits_reach_their_pins():
    deck, _, _ = decks.whole_circuit(Path("h"), Path("c"), TIMING, 95, 1.2, 1.0, 70, -3 & 15)
    assert [level(deck, f"trim{bit}") for bit in range(7)] == [0, 1.2, 1.2, 0, 0, 0, 1.2]  # 70 = 1000110
    assert [level(deck, f"fold_trim{bit}") for bit in range(4)] == [1.2, 0, 1.2, 1.2]    # -3 = 1101


def test_controller_comes_from_the_netlist():
    deck, _, _ = decks.whole_circuit(Path("h"), Path("cells.spice"), TIMING, 95, 1.2, 1.0, 64, 0)
    assert ".include cells.spice" in deck and "kotis_ctrl" not in deck
    assert re.search(r"(?m)^Xkotis vref vdd 0 clk rst_n en cal1 cal0 ", deck)


def test_breakpoints_sit_inside_every_clock_ramp():
    text = " ".join(decks.edge_breakpoints(100e-9))
    corners = [float(word) for word in re.search(r"PWL\(\s*(.*?)\s*\)", text.replace("\n+", " "))[1].split()[::2]]
    # ramps start at 19.5, 50.75 and 82 ns; the next, at 113.25 ns, lies past the stop
    expected = [0] + [ramp + offset for ramp in (19.5e-9, 50.75e-9, 82e-9) for offset in (0.5e-9, 0.6e-9, 0.7e-9)]
    assert corners == pytest.approx(expected, abs=1e-15)
    assert decks.FIRST_EDGE - decks.EDGE / 2 < corners[1] < decks.FIRST_EDGE + decks.EDGE / 2


def test_power_deck_carries_the_breakpoints():
    deck, _, stop = decks.whole_circuit(Path("h"), Path("c"), TIMING, 95, 1.2, 1.0, 64, 0)
    assert re.search(r"(?m)^Vbreak breakpoints 0 PWL\(", deck) and ".option klu reltol=1e-3 trtol=1" in deck
    last_ramp = float(re.findall(r"(\S+) \S+ \)", deck)[-1]) - decks.BREAKPOINTS_AFTER_RAMP[-1]
    assert stop - decks.PERIOD / 2 < last_ramp <= stop


def test_two_scans_run_one_scan_period_longer():
    _, enable, one = decks.whole_circuit(Path("h"), Path("c"), TIMING, 95, 1.2, 1.0, 64, 0)
    _, _, two = decks.whole_circuit(Path("h"), Path("c"), TIMING, 95, 1.2, 1.0, 64, 0, scans=2)
    assert one - enable == pytest.approx(44 * decks.PERIOD)
    assert two - one == pytest.approx(35 * decks.PERIOD)
