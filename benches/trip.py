import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import rtl, trim  # noqa: E402
from kotis.design import LOW_THRESHOLDS_C  # noqa: E402
from kotis.search import bisect_crossing  # noqa: E402
from kotis.waves import SimulationError  # noqa: E402

RESOLUTION_C = 0.2  # each trip point lies within 0.1 C of the returned midpoint
AIM_C = 0.2          # half-width of the first bracket around the static estimate
NEIGHBOUR_AIM_C = 0.1  # the same at a neighbouring code, where the static shift is added to a replayed trip


def trip_points(replayer, table, vdd, trim_code, fold_trim, thresholds, reference=None):
    """Trip temperature of each slot at these codes, each decision replaying the slot after its predecessor.

    A static temperature sweep of the path aims the first bracket and the replays alone decide; the bracket moves
    until they agree with it. With reference, the trips and static estimates at other codes, the aim is the
    reference trip moved by the static shift, which carries the comparator's own offset over.
    Returns {threshold: (trip, static estimate)}.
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

        estimate = replayer.crossing(vdd, *slot, threshold)
        width = AIM_C
        aim = estimate
        if estimate is None:
            aim, width = threshold, 3.0
        elif reference and reference[threshold][1] is not None:
            aim = reference[threshold][0] + estimate - reference[threshold][1]
            width = NEIGHBOUR_AIM_C
        found[threshold] = (bisect_crossing(hot, aim - width, aim + width, RESOLUTION_C), estimate)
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
    more_trim = trip_points(replayer, table, settings["vdd"], next_code, fold_code, thresholds, trips)
    more_fold = trip_points(replayer, table, settings["vdd"], code, next_fold, LOW_THRESHOLDS_C, trips)
    trips, more_trim, more_fold = ({key: value[0] for key, value in found.items()}
                                   for found in (trips, more_trim, more_fold))

    error = max(abs(trips[threshold] - threshold) for threshold in thresholds)
    steps = [abs(more_trim[threshold] - trips[threshold]) for threshold in thresholds]
    steps += [abs(more_fold[threshold] - trips[threshold]) for threshold in LOW_THRESHOLDS_C]
    print(f"trim_code = {code}")
    print(f"fold_trim_code = {fold_code}")
    print(f"trim_saturated = {int(saturated)}")
    for threshold in sorted(thresholds):
        print(f"trip_{threshold}c = {trips[threshold]:.3f}")
    print(f"trip_error_c = {error:.3f}")
    print(f"trim_step_c = {max(steps):.3f}")
    print(f"ngspice_runs = {replayer.timer.runs}")
    print(f"replay_cpu_s = {replayer.timer.cpu:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"trip bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
