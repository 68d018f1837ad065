from .design import THRESHOLDS_C

GUARD_C = 3.0  # the trip accuracy; a flag this close to its threshold is not judged


def expected(temperature, thresholds=THRESHOLDS_C, guard=GUARD_C):
    """Each flag's value at a die temperature: 1 above its threshold, 0 below, None within the guard."""
    found = []
    for threshold in thresholds:
        if abs(temperature - threshold) <= guard:
            found.append(None)
        else:
            found.append(int(temperature > threshold))
    return found


def errors(flags, temperature, thresholds=THRESHOLDS_C):
    """Count of flags (flag[0] first) that disagree with the die temperature."""
    if len(flags) != len(thresholds):
        raise ValueError(f"{len(flags)} flags for {len(thresholds)} thresholds")
    if any(flag not in (0, 1) for flag in flags):
        raise ValueError(f"flags must be 0 or 1, not {flags}")
    return sum(want is not None and flag != want for flag, want in zip(flags, expected(temperature, thresholds)))
