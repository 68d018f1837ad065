import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .design import THRESHOLDS_C

RTL = "rtl/kotis_ctrl.sv"
BENCH = "benches/tap_table_bench.sv"
CAL_MODES = {"high": 1, "low": 2}
TRIMS = range(128)
FOLD_TRIMS = range(-8, 8)
SLOTS = 6  # as in the bench
TRACE_SCANS = SLOTS + 1


class RtlError(RuntimeError):
    pass


@dataclass(frozen=True)
class SlotTiming:
    """Scan timing in clock cycles, with en rising just after the rising edge that starts cycle 0."""
    thresholds: tuple  # threshold in C of each slot, in scan order
    slot_cycles: tuple  # cycles from the select change to the end of the strobe cycle
    strobe_cycles: tuple  # cycles of the first scan whose high phase strobes
    power_cycle: int
    valid_cycle: int
    scan_cycles: int  # back-to-back scan period


class TapTable:
    def __init__(self, slots, calibration, timing):
        self._slots = slots
        self._calibration = calibration
        self.timing = timing

    def slot(self, threshold_c, trim, fold_trim):
        """(tap, fold) of the slot that compares threshold_c, in normal mode."""
        key = (threshold_c, trim, fold_trim)
        if key not in self._slots:
            raise KeyError(f"no slot for {threshold_c} C at trim {trim}, fold_trim {fold_trim}")
        return self._slots[key]

    def cal(self, mode, trim, fold_trim):
        """(tap, fold) compared in calibration mode "high" or "low"."""
        key = (mode, trim, fold_trim)
        if key not in self._calibration:
            raise KeyError(f"no calibration slot for {mode!r} at trim {trim}, fold_trim {fold_trim}")
        return self._calibration[key]


def one_hot(bits, name):
    if not re.fullmatch(r"[01]{16}", bits):
        raise RtlError(f"{name} reads {bits!r}, not 16 logic bits")
    if bits.count("1") != 1:
        raise RtlError(f"{name} reads {bits}, not one-hot")
    return 15 - bits.index("1")


def logic_bit(text, name):
    if text not in ("0", "1"):
        raise RtlError(f"{name} reads {text!r}, not a logic bit")
    return int(text)


def parse_trace(lines):
    strobe, power, selects, valid, flags = {}, {}, {}, {}, {}
    for words in lines:
        cycle = int(words[1])
        if words[0] == "T":
            strobe[cycle] = logic_bit(words[2], "strobe")
            power[cycle] = logic_bit(words[3], "pwr_en")
        else:
            valid[cycle] = logic_bit(words[5], "valid")
            if not re.fullmatch(r"[01]{6}", words[6]):
                raise RtlError(f"flags read {words[6]!r} in cycle {cycle}")
            flags[cycle] = words[6]
            if power.get(cycle):
                selects[cycle] = (one_hot(words[3], "row"), one_hot(words[4], "col"), logic_bit(words[2], "fold"))
    cycles = sorted(strobe)
    if not cycles or cycles != list(range(len(cycles))) or sorted(valid) != cycles:
        raise RtlError("trace lines missing")

    strobes = [cycle for cycle in cycles if strobe[cycle]]
    if len(strobes) < TRACE_SCANS * SLOTS:
        raise RtlError(f"the trace holds {len(strobes)} strobes, not {TRACE_SCANS * SLOTS}")
    power_cycle = next((cycle for cycle in cycles if power[cycle]), None)
    valid_cycle = next((cycle for cycle in cycles if valid[cycle]), None)
    if power_cycle is None or valid_cycle is None:
        raise RtlError("pwr_en or valid never rose")

    slot_cycles = []
    for index in range(SLOTS, TRACE_SCANS * SLOTS):
        stop, previous = strobes[index], strobes[index - 1]
        changes = [cycle for cycle in range(previous + 1, stop + 1) if selects.get(cycle) != selects.get(cycle - 1)]
        if not changes:
            raise RtlError(f"the selects never change before the strobe in cycle {stop}")
        slot_cycles.append(stop - changes[-1] + 1)
    per_slot = tuple(slot_cycles[:SLOTS])
    if any(tuple(slot_cycles[start : start + SLOTS]) != per_slot for start in range(0, len(slot_cycles), SLOTS)):
        raise RtlError(f"slot lengths differ between scans: {slot_cycles}")

    thresholds = []
    for scan in range(SLOTS):
        after = strobes[(scan + 1) * SLOTS]
        raised = [bit for bit in range(SLOTS) if flags[after][5 - bit] == "1"]
        if len(raised) != 1:
            raise RtlError(f"flags {flags[after]} after a scan with one hot slot")
        thresholds.append(THRESHOLDS_C[raised[0]])
    if sorted(thresholds) != sorted(THRESHOLDS_C):
        raise RtlError(f"slot thresholds {thresholds} do not cover every flag")

    return SlotTiming(
        thresholds=tuple(thresholds),
        slot_cycles=per_slot,
        strobe_cycles=tuple(strobes[:SLOTS]),
        power_cycle=power_cycle,
        valid_cycle=valid_cycle,
        scan_cycles=strobes[SLOTS] - strobes[0],
    )


def parse_output(text):
    """Tap table from the bench's printout; raises on any missing, extra or garbled line."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != ["END"]:
        raise RtlError("the bench output does not end with END")
    trace, strobed = [], {}
    for words in lines[:-1]:
        try:
            if words[0] in ("T", "U") and len(words) == (4 if words[0] == "T" else 8):
                trace.append(words)
                continue
            if words[0] == "S" and len(words) == 8:
                mode, trim, fold_trim, slot = (int(word) for word in words[1:5])
                key = (mode, trim, fold_trim, slot)
                if key in strobed:
                    raise RtlError(f"slot repeated: {' '.join(words)}")
                strobed[key] = (16 * one_hot(words[5], "row") + one_hot(words[6], "col"), logic_bit(words[7], "fold"))
                continue
        except ValueError:
            pass
        raise RtlError(f"unreadable bench line: {' '.join(words)}")

    timing = parse_trace(trace)
    slots, calibration = {}, {}
    for trim in TRIMS:
        for fold_trim in FOLD_TRIMS:
            for slot, threshold in enumerate(timing.thresholds):
                if (0, trim, fold_trim, slot) not in strobed:
                    raise RtlError(f"no line for the {threshold} C slot at trim {trim}, fold_trim {fold_trim}")
                slots[(threshold, trim, fold_trim)] = strobed.pop((0, trim, fold_trim, slot))
            for name, mode in CAL_MODES.items():
                seen = set()
                for slot in range(SLOTS):
                    if (mode, trim, fold_trim, slot) not in strobed:
                        raise RtlError(f"no line for calibration {name} slot {slot} at trim {trim}, fold_trim {fold_trim}")
                    seen.add(strobed.pop((mode, trim, fold_trim, slot)))
                if len(seen) != 1:
                    raise RtlError(f"calibration {name} compares {sorted(seen)} within one scan")
                calibration[(name, trim, fold_trim)] = seen.pop()
    if strobed:
        raise RtlError(f"{len(strobed)} unexpected slot lines, e.g. {next(iter(strobed))}")
    return TapTable(slots, calibration, timing)


def bench_file(root):
    bench = Path(root) / BENCH
    if not bench.is_file():
        raise RtlError(f"{bench} not found")
    return bench


def run_bench(root):
    rtl = Path(root) / RTL
    if not rtl.is_file():
        raise RtlError(f"{rtl} not found")
    bench = bench_file(root)
    with tempfile.TemporaryDirectory(prefix="kotis-rtl-") as folder:
        image = Path(folder) / "tap_table_bench.vvp"
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-s", "tap_table_bench", "-o", str(image), str(bench), str(rtl)],
            capture_output=True, text=True, timeout=120,
        )
        if compiled.returncode != 0:
            raise RtlError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
        if run.returncode != 0:
            raise RtlError(f"vvp failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        return run.stdout


def tap_table(root):
    """Taps, folds and slot timing of the controller, from one Icarus run of its RTL."""
    return parse_output(run_bench(root))
