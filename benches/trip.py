import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import rtl, trim  # noqa: E402
from kotis.design import LOW_THRESHOLDS_C  # noqa: E402
from kotis.waves import SimulationError  # noqa: E402


def trim_steps(replayer, table, vdd, trips, trim_code, fold_trim):
    """Shift of each trip point for one more LSB of trim, and of fold_trim for the low thresholds.

    One LSB moves a tap by one pitch and leaves the slot's dynamics alone, so the shift is taken from operating
    points of the static path at both codes, each estimate made at the same two temperatures.
    """
    next_trim = trim_code + 1 if trim_code < 127 else trim_code - 1
    next_fold = fold_trim + 1 if fold_trim < 7 else fold_trim - 1
    moves = (((next_trim, fold_trim), table.timing.thresholds), ((trim_code, next_fold), LOW_THRESHOLDS_C))
    steps = []
    for codes, thresholds in moves:
        for threshold in thresholds:
            estimate = trips[threshold][1]
            moved = replayer.crossing(vdd, *table.slot(threshold, *codes), threshold)
            if estimate is None or moved is None:
                raise SimulationError(f"no static crossing near {threshold} C to measure the trim step")
            steps.append(abs(moved - estimate))
    return steps


def main():
    settings = trim.corner()
    folder = Path(trim.os.environ["SIGNOFF_DIR"]) / "trip"
    replayer = trim.Replayer(folder, settings["vref"])
    table = rtl.tap_table(ROOT)
    started = time.monotonic()

    code, fold_code, saturated = trim.search(replayer, table, settings["vdd_nominal"])
    search_runs, search_cpu = replayer.timer.runs, replayer.timer.cpu
    thresholds = table.timing.thresholds
    found = trim.trip_points(replayer, table, settings["vdd"], code, fold_code)
    steps = trim_steps(replayer, table, settings["vdd"], found, code, fold_code)
    trips = {threshold: trip for threshold, (trip, _) in found.items()}

    error = max(abs(trips[threshold] - threshold) for threshold in thresholds)
    print(f"trim_code = {code}")
    print(f"fold_trim_code = {fold_code}")
    print(f"trim_saturated = {int(saturated)}")
    for threshold in sorted(thresholds):
        print(f"trip_{threshold}c = {trips[threshold]:.3f}")
    print(f"trip_error_c = {error:.3f}")
    print(f"trim_step_c = {max(steps):.3f}")
    print(f"search_runs = {search_runs}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"ngspice_runs = {replayer.timer.runs}")
    print(f"replay_cpu_s = {replayer.timer.cpu:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"trip bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
