import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import monitor, rtl, trim  # noqa: E402
from kotis.waves import SimulationError  # noqa: E402

GATES = ROOT / "build/flow/kotis_ctrl.v"
MODULE = "kotis_ctrl"


def main(waves=False):
    """One whole-circuit scan; with waves, the comparator's inputs and the controls are written to waves.txt."""
    settings = trim.corner()
    folder = Path(trim.os.environ["SIGNOFF_DIR"]) / ("scan_waves" if waves else "scan")
    replayer = trim.Replayer(folder, settings["vref"])
    table = rtl.tap_table(ROOT)
    started = time.monotonic()

    code, fold_code, saturated = trim.search(replayer, table, settings["vdd_nominal"])
    cpu = monitor.run_cosimulated(GATES, MODULE, folder, settings, table.timing, code, fold_code,
                                  probes=list(monitor.PROBES.values()) if waves else ())
    scan = monitor.read(folder, settings["vdd"], settings["temp"])
    if waves and not (folder / "waves.txt").is_file():
        raise SimulationError("the run wrote no waves.txt")

    print(f"trim_code = {code}")
    print(f"fold_trim_code = {fold_code}")
    print(f"trim_saturated = {int(saturated)}")
    print(f"flags = {monitor.flag_word(scan.flags)}")
    print(f"scan_time_us = {scan.scan_time * 1e6:.4f}")
    print(f"flag_errors = {scan.errors}")
    print(f"whole_circuit_cpu_s = {cpu:.1f}")
    print(f"replay_cpu_s = {replayer.timer.cpu:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main(waves="--waves" in sys.argv[1:])
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"scan bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
