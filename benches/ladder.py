import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotis import decks, ngspice, rtl, trim  # noqa: E402
from kotis.edges import settle_time  # noqa: E402
from kotis.waves import SimulationError, figure, read_wrdata  # noqa: E402

TOLERANCE_V = 0.3e-3
PLAIN_STEP = 20  # taps, 40 mV: the largest step of a slot that keeps the fold, with the trim's spread
FOLD_STEP = 35   # taps, 70 mV: the largest step of a slot that moves the fold
MID_TRIM = 64


def slot_sequence(table):
    """(tap, fold) of one scan and the next scan's first slot, stepping by the largest steps of each slot kind.

    Plain slots step down the ladder and fold slots up, as the thresholds do in a scan. Returns (slots, kinds),
    with kinds[k] true for a slot that moves the fold.
    """
    folds = [table.slot(threshold, MID_TRIM, 0)[1] for threshold in table.timing.thresholds]
    folds.append(folds[0])
    tap = table.slot(table.timing.thresholds[0], MID_TRIM, 0)[0]
    slots, kinds = [(tap, folds[0])], [True]
    for previous, fold in zip(folds, folds[1:]):
        moves = fold != previous
        tap = tap + FOLD_STEP if moves else tap - PLAIN_STEP
        if not 0 <= tap <= 255:
            raise ValueError(f"the step sequence leaves the ladder at tap {tap}")
        slots.append((tap, fold))
        kinds.append(moves)
    return slots, kinds


def settling(wave, windows, kinds):
    """Worst settle times in ns of vtap and vsense, for plain and fold slots, and from power-up in the first slot."""
    found = {"tap_settle_plain_ns": 0.0, "tap_settle_fold_ns": 0.0, "sense_settle_plain_ns": 0.0,
             "sense_settle_fold_ns": 0.0}
    times = {}
    for index, ((start, stop), moves) in enumerate(zip(windows, kinds)):
        for node, short in (("vtap", "tap"), ("vsense", "sense")):
            times[(index, short)] = settle_time(wave["x"], wave[node], start, stop, TOLERANCE_V) * 1e9
            if index:
                name = f"{short}_settle_{'fold' if moves else 'plain'}_ns"
                found[name] = max(found[name], times[(index, short)])
    found["startup_settle_ns"] = max(times[(0, "tap")], times[(0, "sense")])
    return found


def pitch(levels):
    """(pitch, worst step error in percent) from tap levels {tap: volts} at 0, 1, 15, 16, 127, 128, 254 and 255."""
    mean = (levels[255] - levels[0]) / 255
    if mean <= 0:
        raise ValueError("the ladder does not rise from tap 0 to tap 255")
    steps = [levels[tap + 1] - levels[tap] for tap in (0, 15, 127, 254)]
    return mean, max(abs(step - mean) for step in steps) / mean * 100


def main():
    settings = trim.corner()
    folder = Path(trim.os.environ["SIGNOFF_DIR"]) / "ladder"
    table = rtl.tap_table(ROOT)
    header, netlist = ngspice.corner_files()
    slots, kinds = slot_sequence(table)
    deck, windows = decks.scan_steps(header, netlist, settings["temp"], settings["vdd"], settings["vref"], slots,
                                     table.timing)
    ngspice.check_defined([deck] + [(ROOT / level).read_text() for level in decks.LEVELS], netlist.read_text())
    figures, _, cpu = ngspice.run(deck, folder, "steps", minutes=20)
    wave = read_wrdata(folder / "steps.txt", ["vtap", "vsense"])

    levels = {tap: figure(figures, f"tap{tap}_v") for tap in (0, 1, 15, 16, 127, 128, 254, 255)}
    mean, error = pitch(levels)
    print(f"tap0_v = {levels[0]:.5f}")
    print(f"tap255_v = {levels[255]:.5f}")
    print(f"pitch_mv = {mean * 1e3:.4f}")
    print(f"pitch_error_pct = {error:.3f}")
    for name, value in settling(wave, windows, kinds).items():
        print(f"{name} = {value:.1f}")
    print(f"steps_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rtl.RtlError, ValueError, KeyError) as failure:
        print(f"ladder bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
