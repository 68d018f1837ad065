import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import decks, monitor, ngspice, rtl, trim  # noqa: E402
from kotis.waves import SimulationError  # noqa: E402


def main():
    settings = trim.corner()
    folder = Path(trim.os.environ["SIGNOFF_DIR"]) / "power"
    replayer = trim.Replayer(folder, settings["vref"])
    table = rtl.tap_table(ROOT)
    started = time.monotonic()

    code, fold_code, saturated = trim.search(replayer, table, settings["vdd_nominal"])

    header, netlist = ngspice.corner_files()
    deck, _, _ = decks.whole_circuit(header, netlist, table.timing, settings["temp"], settings["vdd"], settings["vref"],
                                     code, fold_code & 15)
    used = ngspice.check_defined([deck] + [(ROOT / level).read_text() for level in decks.LEVELS], netlist.read_text())
    if "kotis_ctrl" not in used:
        raise SimulationError("the controller is not in the run: list kotis_ctrl under the bench's cell")
    # about 22 CPU minutes, and on a full 8-core machine it ran past 25 minutes of wall time
    _, _, cpu = ngspice.run(deck, folder, "whole", minutes=40)
    scan = monitor.read(folder, settings["vdd"], settings["temp"])

    print(f"trim_code = {code}")
    print(f"fold_trim_code = {fold_code}")
    print(f"trim_saturated = {int(saturated)}")
    print(f"flags = {monitor.flag_word(scan.flags)}")
    print(f"supply_current_ua = {scan.supply * 1e6:.3f}")
    print(f"scan_time_us = {scan.scan_time * 1e6:.4f}")
    print(f"flag_errors = {scan.errors}")
    print(f"whole_circuit_cpu_s = {cpu:.1f}")
    print(f"replay_cpu_s = {replayer.timer.cpu:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
