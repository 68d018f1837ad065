import math
import re
import tomllib
from pathlib import Path

import pytest

from kotis import rtl
from kotis.rtl import RtlError, parse_output, run_bench, tap_table

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kotis_ctrl.sv"
PERIOD_NS = 62.5
BENCH = ROOT / "benches" / "tap_table_bench.sv"
BASE_NAMES = {"90C": 90, "100C": 100, "110C": 110, "60C": 60, "70C": 70, "80C": 80}
LOW_THRESHOLDS = (60, 70, 80)


def base_addresses(text):
    found = dict(re.findall(r"localparam logic \[7:0\] BASE_(\w+)\s*=\s*8'd(\d+);", text))
    if len(found) != 8:
        raise ValueError(f"expected eight base addresses, found {sorted(found)}")
    return {name: int(value) for name, value in found.items()}


def expected_tap(base, trim, fold_trim):
    return min(255, max(0, base + trim - 64 + fold_trim))


def edited_copy(tmp_path, text, bench=True):
    """A project root in tmp_path with the controller's text and, unless told otherwise, the tap table bench."""
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "kotis_ctrl.sv").write_text(text)
    if bench:
        (tmp_path / "benches").mkdir()
        (tmp_path / "benches" / "tap_table_bench.sv").write_text(BENCH.read_text())
    return tmp_path


def with_bases(tmp_path, **bases):
    text = RTL.read_text()
    for name, value in bases.items():
        text, count = re.subn(rf"(BASE_{name}\s*=\s*)8'd\d+", rf"\g<1>8'd{value}", text)
        assert count == 1
    return edited_copy(tmp_path, text)


def bench_parameter(name):
    found = re.findall(rf"localparam int\s+{name}\s*=\s*([^;]+);", BENCH.read_text())
    assert len(found) == 1, f"{name} in the tap table bench"
    return found[0].strip()


@pytest.fixture(scope="module")
def output():
    return run_bench(ROOT)


@pytest.fixture(scope="module")
def table(output):
    return parse_output(output)


# TAPS

def test_mid_trim_gives_the_base_addresses(table):
    bases = base_addresses(RTL.read_text())
    for name, threshold in BASE_NAMES.items():
        assert table.slot(threshold, 64, 0) == (bases[name], int(threshold in LOW_THRESHOLDS))
    assert table.cal("high", 64, 0) == (bases["CAL_HIGH"], 0)
    assert table.cal("low", 64, 0) == (bases["CAL_LOW"], 1)


def test_every_entry_follows_the_trim_arithmetic(table):
    bases = base_addresses(RTL.read_text())
    for trim in range(128):
        for fold_trim in range(-8, 8):
            for name, threshold in BASE_NAMES.items():
                low = threshold in LOW_THRESHOLDS
                tap = expected_tap(bases[name], trim, fold_trim if low else 0)
                assert table.slot(threshold, trim, fold_trim) == (tap, int(low))
            assert table.cal("high", trim, fold_trim) == (expected_tap(bases["CAL_HIGH"], trim, 0), 0)
            assert table.cal("low", trim, fold_trim) == (expected_tap(bases["CAL_LOW"], trim, fold_trim), 1)


def test_fold_trim_moves_only_the_low_taps(table):
    for threshold in (90, 100, 110):
        assert table.slot(threshold, 70, -8) == table.slot(threshold, 70, 7)
    assert table.cal("high", 70, -8) == table.cal("high", 70, 7)
    for threshold in LOW_THRESHOLDS:
        assert table.slot(threshold, 70, 7)[0] - table.slot(threshold, 70, -8)[0] == 15
    assert table.cal("low", 70, 7)[0] - table.cal("low", 70, -8)[0] == 15


def test_trim_and_fold_trim_are_not_swapped(table):
    assert table.slot(100, 70, 3)[0] - table.slot(100, 67, 3)[0] == 3
    assert table.slot(100, 5, 3)[0] - table.slot(100, 3, 5)[0] == 2
    assert table.slot(60, 66, 3)[0] - table.slot(60, 66, -3)[0] == 6
    assert table.cal("high", 66, 0)[1] == 0 and table.cal("low", 66, 0)[1] == 1


def test_taps_saturate_at_both_ends(tmp_path):
    edited = tap_table(with_bases(tmp_path, CAL_LOW=3, CAL_HIGH=250, **{"90C": 200, "60C": 250, "80C": 2}))
    assert edited.cal("low", 0, -8) == (0, 1)
    assert edited.cal("low", 67, -8) == (0, 1)
    assert edited.cal("low", 67, 7) == (13, 1)
    assert edited.cal("high", 127, 7) == (255, 0)
    assert edited.cal("high", 68, 0) == (254, 0)
    assert edited.slot(60, 127, 7) == (255, 1)
    assert edited.slot(60, 64, 5) == (255, 1)
    assert edited.slot(60, 64, 4) == (254, 1)
    assert edited.slot(80, 0, 0) == (0, 1)
    assert edited.slot(90, 127, 7) == (255, 0)
    assert edited.slot(90, 118, 0) == (254, 0)


def test_unknown_threshold_or_code_raises(table):
    with pytest.raises(KeyError):
        table.slot(95, 64, 0)
    with pytest.raises(KeyError):
        table.slot(60, 128, 0)
    with pytest.raises(KeyError):
        table.cal("middle", 64, 0)


# TIMING

def test_slot_timing(table):
    timing = table.timing
    assert timing.thresholds == (90, 100, 110, 60, 70, 80)
    assert timing.slot_cycles == (7, 5, 5, 7, 5, 5)
    assert timing.strobe_cycles == (15, 20, 25, 32, 37, 42)
    assert timing.power_cycle == 1
    assert timing.valid_cycle == 43
    assert timing.scan_cycles == 35


def settling_rows():
    rows = tomllib.loads((ROOT / "signoff" / "kotis.toml").read_text())["spec"]
    return {row["name"]: row["max"] for row in rows if "settling" in row["name"]}


def test_settling_budgets_follow_the_slot_lengths(table):
    timing = table.timing
    budget = lambda periods: math.floor(0.75 * periods * PERIOD_NS)
    plain = budget(min(timing.slot_cycles) - 1)
    fold = budget(max(timing.slot_cycles) - 1)
    rows = settling_rows()
    assert (plain, fold) == (187, 281)
    assert rows["ladder_settling"] == rows["sense_settling"] == plain
    assert rows["ladder_settling_fold"] == rows["fold_settling"] == fold
    assert rows["startup_settling"] <= budget(timing.strobe_cycles[0] - timing.power_cycle)


def test_longer_fold_slots_fit_the_trace(tmp_path):
    text, count = re.subn(r"(FOLD_LAST\s*=\s*)3'd6", r"\g<1>3'd7", RTL.read_text())
    assert count == 1
    timing = tap_table(edited_copy(tmp_path, text)).timing
    assert timing.slot_cycles == (8, 5, 5, 8, 5, 5)
    assert timing.strobe_cycles == (16, 21, 26, 34, 39, 44)
    assert timing.valid_cycle == 45
    assert timing.scan_cycles == 37


def test_bench_and_parser_agree_on_the_slots():
    assert int(bench_parameter("SLOTS")) == rtl.SLOTS
    assert bench_parameter("TRACE_SCANS") == "SLOTS + 1" and rtl.TRACE_SCANS == rtl.SLOTS + 1


def test_trace_covers_seven_long_scans():
    traced = int(bench_parameter("SETUP_CYCLES")) + rtl.TRACE_SCANS * int(bench_parameter("SCAN_CYCLES"))
    assert traced >= 8 + rtl.TRACE_SCANS * 43


# BROKEN OUTPUT

def test_missing_slot_line_raises(output):
    lines = output.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("S 0 40 "))
    with pytest.raises(RtlError, match="no line"):
        parse_output("\n".join(lines[:index] + lines[index + 1 :]))


def test_missing_end_raises(output):
    with pytest.raises(RtlError, match="END"):
        parse_output(output.replace("END", ""))


def test_missing_trace_line_raises(output):
    lines = output.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("U 20 "))
    with pytest.raises(RtlError, match="trace"):
        parse_output("\n".join(lines[:index] + lines[index + 1 :]))


def test_two_hot_select_raises(output):
    lines = output.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("S 1 12 "))
    words = lines[index].split()
    words[5] = "1" + words[5][1:] if words[5][0] == "0" else "01" + words[5][2:]
    lines[index] = " ".join(words)
    with pytest.raises(RtlError, match="one-hot"):
        parse_output("\n".join(lines))


def test_unknown_bit_raises(output):
    lines = output.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("S 2 99 "))
    words = lines[index].split()
    words[6] = words[6].replace("1", "x")
    lines[index] = " ".join(words)
    with pytest.raises(RtlError):
        parse_output("\n".join(lines))


def test_garbled_line_raises(output):
    with pytest.raises(RtlError, match="unreadable"):
        parse_output(output.replace("S 0 7 3 2 ", "S 0 7 three 2 ", 1))


def test_failed_compile_raises(tmp_path):
    with pytest.raises(RtlError, match="iverilog"):
        tap_table(edited_copy(tmp_path, RTL.read_text().replace("endmodule", "", 1)))


def test_missing_bench_raises(tmp_path):
    with pytest.raises(RtlError, match="tap_table_bench.sv not found"):
        tap_table(edited_copy(tmp_path, RTL.read_text(), bench=False))


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(RtlError, match="not found"):
        tap_table(tmp_path)
