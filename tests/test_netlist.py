import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEXT = re.sub(r"\n\+", " ", (ROOT / "spice" / "kotis.spice").read_text())
SUPPLIES = {"vref", "vdd", "vss"}


def analog_path():
    match = re.search(r"(?ms)^\.subckt kotis_analog (.*?)$(.*?)^\.ends kotis_analog", TEXT)
    assert match, "no kotis_analog in spice/kotis.spice"
    return match[1].split(), match[2].splitlines()


def wire_loads(lines):
    """{net: farads} of the cparasitic instances, one per net."""
    loads = {}
    for line in lines:
        words = line.split()
        if len(words) == 5 and words[3] == "cparasitic":
            net, value = words[1], re.fullmatch(r"C=(\d+(?:\.\d+)?)f", words[4], re.IGNORECASE)
            assert value, f"unreadable load {line}"
            assert net not in loads, f"two loads on {net}"
            loads[net] = float(value[1]) * 1e-15
    return loads


def test_every_net_between_blocks_carries_a_wire_load():
    ports, lines = analog_path()
    loads = wire_loads(lines)
    assert set(loads) == (set(ports) - SUPPLIES) | {"vsense"}


def test_vtap_load_stays_in_the_ladder():
    _, lines = analog_path()
    assert "vtap" not in wire_loads(lines)
    assert 'VTAP_LOAD = "20f"' in (ROOT / "spice" / "gen_ladder.py").read_text()


def test_vsense_load_is_at_least_the_comparator_decks():
    _, lines = analog_path()
    assert wire_loads(lines)["vsense"] >= 20e-15
