import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import rtl, trim  # noqa: E402
from kotis.search import bisect_crossing  # noqa: E402
from kotis.waves import SimulationError  # noqa: E402

RESOLUTION_C = 0.1
AIM_C = 0.1  # half-width of the first bracket around the static estimate
LOW_THRESHOLDS = (60, 70, 80)


def trip_points(replayer, table, vdd, trim_code, fold_trim, thresholds):
    """Trip temperature of each slot at these codes, each decision replaying the slot after its predecessor.

    A static temperature sweep of the path aims the first bracket; the replays alone decide, and the bracket
    widens until they agree with it.
    """
    order = table.timing.thresholds
    found = {}
    for index, threshold in enumerate(order):
        if threshold not in thresholds:
            continue
        before = order[index - 1]  # slot 0 follows the last slot of the previous scan
        previous = table.slot(before, trim_code, fold_trim)
        slot = table.slot(threshold, trim_code, fold_trim)
        cycles = table.timing.slot_cycles[index]

        def hot(celsius):
            return replayer.decide(celsius, vdd, previous, slot, cycles)

        aim = replayer.crossing(vdd, *slot, threshold - 12, threshold + 12)
        below, above = (aim - AIM_C, aim + AIM_C) if aim is not None else (threshold - 3.0, threshold + 3.0)
        found[threshold] = bisect_crossing(hot, below, above, RESOLUTION_C)
    return found


def main():
    settings = trim.corner()
    folder = Path(trim.os.environ["SIGNOFF_DIR"]) / "trip"
    replayer = trim.Replayer(folder, settings["vref"])
    table = rtl.tap_table(ROOT)
    started = time.monotonic()

    code, fold_code, saturated = trim.search(replayer, table, settings["vdd_nominal"])
    thresholds = tuple(table.timing.thresholds)
    trips = trip_points(replayer, table, settings["vdd"], code, fold_code, thresholds)
    # the neighbouring code inside each field
    next_code = code + 1 if code < 127 else code - 1
    next_fold = fold_code + 1 if fold_code < 7 else fold_code - 1
    more_trim = trip_points(replayer, table, settings["vdd"], next_code, fold_code, thresholds)
    more_fold = trip_points(replayer, table, settings["vdd"], code, next_fold, LOW_THRESHOLDS)

    error = max(abs(trips[threshold] - threshold) for threshold in thresholds)
    steps = [abs(more_trim[threshold] - trips[threshold]) for threshold in thresholds]
    steps += [abs(more_fold[threshold] - trips[threshold]) for threshold in LOW_THRESHOLDS]
    print(f"trim_code = {code}")
    print(f"fold_trim_code = {fold_code}")
    print(f"trim_saturated = {int(saturated)}")
    for threshold in sorted(thresholds):
        print(f"trip_{threshold}c = {trips[threshold]:.3f}")
    print(f"trip_error_c = {error:.3f}")
    print(f"trim_step_c = {max(steps):.3f}")
    print(f"replays = {replayer.timer.runs}")
    print(f"replay_cpu_s = {replayer.timer.cpu:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"trip bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
