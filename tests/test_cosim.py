import re
from pathlib import Path

import pytest

from kotis import cosim, decks, rtl
from kotis.design import THRESHOLDS_C
from kotis.waves import SimulationError

ROOT = Path(__file__).resolve().parents[1]
GATES = ROOT / "build" / "flow" / "kotis_ctrl.v"

NETLIST = """\
module block(clk, data, ready, word);
  input clk;
  wire clk;
  input [2:0] data;
  wire [2:0] data;
  output ready;
  output [1:0] word;
  sg13g2_inv_1 _1_ (.A(clk), .Y(ready));
endmodule
"""


def built_gates():
    if not GATES.is_file():
        pytest.fail(f"{GATES} is missing: run make flow")
    return GATES


# PORTS

def test_ports_in_header_order_with_widths():
    assert cosim.ports(NETLIST, "block") == [("clk", "input", 1), ("data", "input", 3), ("ready", "output", 1),
                                             ("word", "output", 2)]


def test_bits_highest_first_by_direction():
    found = cosim.ports(NETLIST, "block")
    assert cosim.port_bits(found, "input") == ["clk", "data[2]", "data[1]", "data[0]"]
    assert cosim.port_bits(found, "output") == ["ready", "word[1]", "word[0]"]


@pytest.mark.parametrize("text", [NETLIST.replace("  output ready;\n", ""), NETLIST.replace("endmodule", ""),
                                  NETLIST.replace("[2:0] data;\n  wire", "[33:0] data;\n  wire"),
                                  NETLIST.replace("[2:0] data;\n  wire", "[3:1] data;\n  wire"), ""])
def test_garbled_netlist_fails(text):
    with pytest.raises(SimulationError):
        cosim.ports(text, "block")


def test_controller_ports():
    found = cosim.ports(built_gates().read_text(), "kotis_ctrl")
    inputs, outputs = cosim.port_bits(found, "input"), cosim.port_bits(found, "output")
    assert len(inputs) == 17 and len(outputs) == 43
    assert {"clk", "rst_n", "decision", "cal[1]", "trim[0]", "fold_trim[3]"} <= set(inputs)
    assert {"pwr_en", "fold", "strobe", "row[15]", "col[0]", "flag[5]", "valid", "hot"} <= set(outputs)


# GATE NETLIST IN ICARUS

def test_gate_netlist_matches_the_rtl(tmp_path):
    gates = cosim.gate_tap_table(built_gates(), tmp_path)
    model = rtl.tap_table(ROOT)
    assert gates.timing == model.timing
    for trim in rtl.TRIMS:
        for fold_trim in rtl.FOLD_TRIMS:
            for threshold in THRESHOLDS_C:
                assert gates.slot(threshold, trim, fold_trim) == model.slot(threshold, trim, fold_trim)
            for mode in rtl.CAL_MODES:
                assert gates.cal(mode, trim, fold_trim) == model.cal(mode, trim, fold_trim)


def test_image_compiles_with_a_timescale(tmp_path):
    image = cosim.compile_image(built_gates(), "kotis_ctrl", tmp_path)
    assert image.name == image.name.lower() and image.stat().st_size > 0
    assert (tmp_path / "timescale.v").read_text().startswith("`timescale 1ns/")


def test_broken_netlist_does_not_compile(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(built_gates().read_text().replace("endmodule", "", 1))
    with pytest.raises(SimulationError):
        cosim.compile_image(broken, "kotis_ctrl", tmp_path / "run")


# DECK

TIMING = rtl.SlotTiming(thresholds=(90, 100, 110, 60, 70, 80), slot_cycles=(7, 5, 5, 7, 5, 5),
                        strobe_cycles=(15, 20, 25, 32, 37, 42), power_cycle=1, valid_cycle=43, scan_cycles=35)


@pytest.fixture(scope="module")
def deck():
    found = cosim.ports(built_gates().read_text(), "kotis_ctrl")
    text, enable, stop = decks.cosimulated_circuit(Path("header.spice"), Path("cells.spice"), Path("ctl.vvp"), found,
                                                    TIMING, 95, 1.08, 1.0, 70, 3)
    return found, re.sub(r"\n\+", "", text), enable, stop


def test_d_cosim_takes_the_ports_in_order(deck):
    found, text, _, _ = deck
    line = next(line for line in text.splitlines() if line.startswith("Acontroller"))
    inputs, outputs = re.fullmatch(r"Acontroller \[ (.*) \] \[ (.*) \] controller", line.strip()).groups()
    assert inputs.split() == ["d_" + bit.replace("[", "").replace("]", "") for bit in cosim.port_bits(found, "input")]
    assert inputs.split()[0] == "d_clk" and "d_cal1" in inputs.split()
    assert outputs.split() == ["d_" + bit.replace("[", "").replace("]", "") for bit in cosim.port_bits(found, "output")]


def test_every_output_reaches_its_net_through_a_kit_buffer(deck):
    found, text, _, _ = deck
    for index, bit in enumerate(cosim.port_bits(found, "output")):
        net = re.sub(r"flag\[(\d)\]", r"flag\1", bit)
        assert re.search(rf"(?m)^Xoutput_{index} {re.escape(net)} out_{index}_wire vdd 0 sg13g2_buf_1$", text)
        assert re.search(rf"(?m)^Rout_{index} out_{index} out_{index}_wire 1k$", text)


def test_bridges_switch_at_half_the_supply(deck):
    _, text, _, _ = deck
    assert "adc_bridge in_low=0.54 in_high=0.54" in text
    assert "dac_bridge out_low=0 out_high=1.08" in text


def test_run_stops_one_cycle_after_valid(deck):
    _, _, enable, stop = deck
    assert stop - enable == pytest.approx((TIMING.valid_cycle + 1) * decks.PERIOD)


def test_an_unknown_pin_fails():
    found = [("clk", "input", 1), ("spare", "input", 1), ("valid", "output", 1)]
    with pytest.raises(ValueError):
        decks.cosimulated_circuit(Path("h"), Path("c"), Path("ctl.vvp"), found, TIMING, 95, 1.2, 1.0, 64, 0)


def test_probes_are_saved_and_written_in_order():
    found = cosim.ports(built_gates().read_text(), "kotis_ctrl")
    plain, _, _ = decks.cosimulated_circuit(Path("h"), Path("c"), Path("ctl.vvp"), found, TIMING, 95, 1.2, 1.0, 64, 0)
    probed, _, _ = decks.cosimulated_circuit(Path("h"), Path("c"), Path("ctl.vvp"), found, TIMING, 95, 1.2, 1.0, 64, 0,
                                             probes=["valid", "xanalog.vsense", "strobe"])
    assert "waves.txt" not in plain
    assert re.search(r"(?m)^wrdata waves\.txt v\(valid\) v\(xanalog\.vsense\) v\(strobe\)$", probed)
    saved = next(line for line in probed.splitlines() if line.startswith(".save"))
    assert saved.split().count("v(valid)") == 1
    assert "v(xanalog.vsense)" in saved.split() and "v(strobe)" in saved.split()
