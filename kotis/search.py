def _narrow(bottom, top, decide):
    """The first true code above bottom (known false) up to top (known true)."""
    while top - bottom > 1:
        middle = (top + bottom) // 2
        if decide(middle):
            top = middle
        else:
            bottom = middle
    return top


def first_true(low, high, decide):
    """Smallest integer in [low, high] for which decide is true, for a decide that is false then true.

    Returns (code, saturated): high with saturated true when even high reads false, low with saturated true when
    low already reads true. Each code is decided at most once.
    """
    if low > high:
        raise ValueError("empty range")
    if not decide(high):
        return high, True
    top = _narrow(low - 1, high, decide)
    return top, top == low


def first_true_near(low, high, guess, decide, known=None):
    """As first_true, started from a guess: a false at guess - 1 and a true at guess end it in two decisions.

    Otherwise it walks away from the guess in doubling strides until the answer is bracketed, then bisects. known
    holds codes already decided ({code: bool}), which are not decided again.
    """
    if low > high:
        raise ValueError("empty range")
    seen = dict(known or {})

    def ask(code):
        if code not in seen:
            seen[code] = decide(code)
        return seen[code]

    guess = min(max(guess, low), high)
    stride = 1
    if ask(guess):
        top = guess
        while True:
            bottom = top - stride
            if bottom < low:
                if top == low or ask(low):
                    return low, True
                bottom = low
                break
            if not ask(bottom):
                break
            top, stride = bottom, stride * 2
    else:
        bottom = guess
        while True:
            top = bottom + stride
            if top > high:
                if bottom == high or not ask(high):
                    return high, True
                top = high
                break
            if ask(top):
                break
            bottom, stride = top, stride * 2
    return _narrow(bottom, top, ask), False


def bisect_crossing(decide, below, above, resolution, limits=(-60.0, 180.0), tries=6):
    """The temperature where decide turns from false (below it) to true (above it), within resolution.

    The bracket [below, above] is checked first. Where it does not hold, it moves outward by its own width, doubling
    each step, and the end already decided becomes the bracket's other end.
    """
    if not below < above:
        raise ValueError("the bracket must rise")
    low_value, high_value = decide(below), decide(above)
    if low_value and not high_value:
        raise ValueError(f"the decision falls between {below} and {above}")
    stride = above - below
    for _ in range(tries):
        if not low_value and high_value:
            break
        if low_value:
            above, below = below, max(limits[0], below - stride)
            low_value = decide(below)
        else:
            below, above = above, min(limits[1], above + stride)
            high_value = decide(above)
        stride *= 2
    if low_value or not high_value:
        raise ValueError(f"no crossing between {below} and {above}")
    while above - below > resolution * (1 + 1e-9):
        middle = (above + below) / 2
        if decide(middle):
            above = middle
        else:
            below = middle
    return (above + below) / 2


def line_root(points, values, low, high):
    """Where the line through two (point, value) pairs crosses zero, or None outside [low, high] or when flat."""
    (first, second), (first_value, second_value) = points, values
    if first == second:
        raise ValueError("the two points coincide")
    slope = (second_value - first_value) / (second - first)
    if slope == 0:
        return None
    root = first - first_value / slope
    return root if low <= root <= high else None
