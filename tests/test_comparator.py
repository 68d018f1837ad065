import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("kotis_preamp", "kotis_strongarm", "kotis_latch")
HELD = {"kotis_preamp": {"tail1", "tail2"}, "kotis_strongarm": {"common"}, "kotis_latch": {"q_n"}}


def block(name):
    """(ports, {device: [drain, gate, source, body, model, sizes...]}) of one block's built netlist."""
    path = ROOT / "build" / "netlist" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlists")
    text = path.read_text()
    ports = re.search(rf"(?m)^\*\*\.subckt {name} (.*)$", text)[1].split()
    devices = {words[0]: words[1:] for words in (line.split() for line in text.splitlines())
               if words and re.fullmatch(r"XM\w+", words[0])}
    return ports, devices


def instances():
    """{block: {port: net}} of the blocks inside the comparator."""
    text = (ROOT / "spice" / "kotis_comparator.spice").read_text()
    found = {}
    for name in BLOCKS:
        nets = re.search(rf"(?m)^x\w+ (.*) {name}$", text)[1].split()
        ports, _ = block(name)
        assert len(nets) == len(ports), f"{name} takes {len(ports)} nets"
        found[name] = dict(zip(ports, nets))
    return found


def holds(name):
    _, devices = block(name)
    return {device: words for device, words in devices.items() if device.startswith("XMHOLD")}


# IDLE LEVEL

def test_every_block_takes_the_comparators_en():
    for name, nets in instances().items():
        assert nets["en"] == "en"


def test_each_node_that_leakage_would_set_has_a_hold():
    for name, nets in HELD.items():
        assert {words[0] for words in holds(name).values()} == nets


def test_holds_are_pmos_from_vdd_gated_by_en_so_they_are_off_when_enabled():
    for name in BLOCKS:
        for words in holds(name).values():
            assert words[1:5] == ["en", "vdd", "vdd", "sg13_lv_pmos"]


def test_latch_hold_outweighs_the_pull_down_that_it_fights():
    _, devices = block("kotis_latch")
    hold, pull_down = devices["XMHOLD"], devices["XMQBN2"]
    assert pull_down[:3] == ["q_n", "q", "vss"]

    def width(words):
        return float(re.search(r"\bw=([\d.]+)u", " ".join(words))[1])

    assert width(hold) >= 3 * width(pull_down)


def test_kick_cancellation_dummies_stay():
    _, devices = block("kotis_strongarm")
    assert devices["XMDUMP"][:3] == ["clk", "inp", "clk"]
    assert devices["XMDUMN"][:3] == ["clk", "inn", "clk"]
