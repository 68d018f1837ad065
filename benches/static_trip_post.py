import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import rtl, static  # noqa: E402
from kotis.waves import SimulationError, read_wrdata  # noqa: E402

TAPS = 256


def sweeps(folder):
    names = ["vsense"] + [f"tap{tap}" for tap in range(TAPS)]
    found = {}
    for fold, state in ((0, "released"), (1, "asserted")):
        wave = read_wrdata(folder / f"static_fold_{state}.txt", names)
        found[fold] = (wave["x"], wave["vsense"], [wave[f"tap{tap}"] for tap in range(TAPS)])
    return found


def main(folder):
    table = rtl.tap_table(ROOT)
    levels = sweeps(folder)
    trim, fold_trim, saturated = static.search(levels, table)
    trips = static.trip_points(levels, table, trim, fold_trim)
    print(f"trim_code = {trim}")
    print(f"fold_trim_code = {fold_trim}")
    print(f"trim_saturated = {int(saturated)}")
    for threshold in sorted(trips):
        print(f"trip_{threshold}c = {trips[threshold]:.3f}")
    print(f"trip_error_c = {max(abs(trip - threshold) for threshold, trip in trips.items()):.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"static trip bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
