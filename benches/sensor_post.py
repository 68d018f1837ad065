import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kotis.measure import mismatch_pct, slope_mv_per_c, smallest_local_slope_mv_per_c  # noqa: E402
from kotis.waves import read_wrdata  # noqa: E402

# SEGMENTS
LOW = (-20.0, 85.0)        # fold asserted
LOW_LOCAL = (-20.0, 95.0)  # up to the calibration point
HIGH = (85.0, 110.0)       # fold released
HIGH_LOCAL = (85.0, 115.0)  # past the 110 C flag's check at 114 C


def main(folder):
    low = read_wrdata(folder / "sensor_fold_asserted.txt", ["vsense", "iref"])
    high = read_wrdata(folder / "sensor_fold_released.txt", ["vsense", "iref"])
    slope_low = slope_mv_per_c(low["x"], low["vsense"], *LOW)
    slope_high = slope_mv_per_c(high["x"], high["vsense"], *HIGH)
    if slope_low >= 0 or slope_high >= 0:
        raise SystemExit(f"the sensor output must fall with temperature (slopes {slope_low:.3f}, {slope_high:.3f} mV/C)")
    level_low = float(low["vsense"][abs(low["x"] - 95).argmin()])
    level_high = float(high["vsense"][abs(high["x"] - 95).argmin()])
    print(f"slope_low_mv_per_c = {-slope_low:.4f}")
    print(f"slope_high_mv_per_c = {-slope_high:.4f}")
    print(f"slope_mismatch_pct = {mismatch_pct(slope_low, slope_high):.3f}")
    print(f"slope_low_local_min_mv_per_c = {smallest_local_slope_mv_per_c(low['x'], low['vsense'], *LOW_LOCAL):.4f}")
    print(f"slope_high_local_min_mv_per_c = {smallest_local_slope_mv_per_c(high['x'], high['vsense'], *HIGH_LOCAL):.4f}")
    print(f"level_low_95c_v = {level_low:.4f}")
    print(f"level_high_95c_v = {level_high:.4f}")
    print(f"fold_step_95c_mv = {(level_high - level_low) * 1e3:.2f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
