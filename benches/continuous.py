import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import monitor, rtl, trim  # noqa: E402
from kotis.waves import SimulationError  # noqa: E402

GATES = ROOT / "build/flow/kotis_ctrl.v"
MODULE = "kotis_ctrl"


def main():
    """Two back-to-back whole-circuit scans with en held high; the second scan's flags and valid are judged."""
    settings = trim.corner()
    folder = Path(trim.os.environ["SIGNOFF_DIR"]) / "continuous"
    replayer = trim.Replayer(folder, settings["vref"])
    table = rtl.tap_table(ROOT)
    started = time.monotonic()

    code, fold_code, saturated = trim.search(replayer, table, settings["vdd_nominal"])
    cpu = monitor.run_cosimulated(GATES, MODULE, folder, settings, table.timing, code, fold_code, scans=2,
                                  probes=list(monitor.SCANS_PROBES.values()), minutes=40)
    scans = monitor.read_scans(folder, settings["vdd"], settings["temp"], table.timing)

    print(f"trim_code = {code}")
    print(f"fold_trim_code = {fold_code}")
    print(f"trim_saturated = {int(saturated)}")
    print(f"first_scan_flags = {monitor.flag_word(scans.flags[0])}")
    print(f"first_scan_flag_errors = {scans.errors[0]}")
    print(f"second_scan_flags = {monitor.flag_word(scans.flags[1])}")
    print(f"second_scan_flag_errors = {scans.errors[1]}")
    print(f"valid_drops = {scans.valid_drops}")
    print(f"first_load_us = {scans.loads[0] * 1e6:.4f}")
    print(f"second_load_us = {scans.loads[1] * 1e6:.4f}")
    print(f"second_scan_time_us = {(scans.loads[1] - scans.loads[0]) * 1e6:.4f}")
    print(f"first_slot_vsense_shift_mv = {scans.vsense_shift * 1e3:.4f}")
    print(f"first_slot_vtap_shift_mv = {scans.vtap_shift * 1e3:.4f}")
    print(f"whole_circuit_cpu_s = {cpu:.1f}")
    print(f"replay_cpu_s = {replayer.timer.cpu:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"continuous bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
