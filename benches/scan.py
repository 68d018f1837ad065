import sys
import time
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import decks, edges, flags, ngspice, rtl, trim  # noqa: E402
from kotis.waves import SimulationError, read_wrdata  # noqa: E402

CONTROL = ROOT / "build/syn/kotis_ctrl.spice"
FLAGS = [f"flag{bit}" for bit in reversed(range(6))]  # as written: flag[5] first


def measure(wave, vdd, temperature):
    """Scan time, mean supply current over the scan and flag errors from one whole-circuit run."""
    time_axis = wave["x"]
    enabled = edges.crossing(time_axis, wave["en"], vdd / 2)
    valid = edges.crossing(time_axis, wave["valid"], vdd / 2, after=enabled)
    current = -(wave["iref"] + wave["ivdd"])
    supply = edges.mean(time_axis, current, enabled, valid)
    read_at = valid + decks.PERIOD / 2
    values = [edges.level(time_axis, wave[name], read_at, vdd) for name in FLAGS][::-1]  # flag[0] first
    return valid - enabled, supply, values, flags.errors(values, temperature)


def main():
    settings = trim.corner()
    folder = Path(trim.os.environ["SIGNOFF_DIR"]) / "scan"
    replayer = trim.Replayer(folder, settings["vref"])
    table = rtl.tap_table(ROOT)
    if not CONTROL.is_file():
        raise SimulationError(f"{CONTROL} is missing: run make ctrl")
    started = time.monotonic()

    code, fold_code, saturated = trim.search(replayer, table, settings["vdd_nominal"])
    header, netlist = ngspice.corner_files()
    deck, _, _ = decks.whole_circuit(header, netlist, CONTROL, table.timing, settings["temp"], settings["vdd"], settings["vref"],
                                     code, fold_code & 15)
    ngspice.check_defined([deck, CONTROL.read_text()] + [(ROOT / level).read_text() for level in decks.LEVELS],
                          netlist.read_text())
    _, _, cpu = ngspice.run(deck, folder, "whole", minutes=25)
    wave = read_wrdata(folder / "whole.txt", ["en", "valid", "iref", "ivdd", *FLAGS])
    scan_time, supply, values, errors = measure(wave, settings["vdd"], settings["temp"])

    print(f"trim_code = {code}")
    print(f"fold_trim_code = {fold_code}")
    print(f"trim_saturated = {int(saturated)}")
    print(f"flags = {int(''.join(map(str, values[::-1])), 2)}")
    print(f"scan_time_us = {scan_time * 1e6:.4f}")
    print(f"supply_current_ua = {supply * 1e6:.3f}")
    print(f"flag_errors = {errors}")
    print(f"whole_circuit_cpu_s = {cpu:.1f}")
    print(f"replay_cpu_s = {replayer.timer.cpu:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"scan bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
