def first_true(low, high, decide):
    """Smallest integer in [low, high] for which decide is true, for a decide that is false then true.

    Returns (code, saturated): high with saturated true when even high reads false, low with saturated true when
    low already reads true. Each code is decided at most once.
    """
    if low > high:
        raise ValueError("empty range")
    if not decide(high):
        return high, True
    top = high
    bottom = low - 1
    while top - bottom > 1:
        middle = (top + bottom) // 2
        if decide(middle):
            top = middle
        else:
            bottom = middle
    return top, top == low


def first_true_near(low, high, guess, decide):
    """As first_true, started from a guess: a false at guess - 1 and a true at guess end it in two decisions.

    Otherwise it walks away from the guess in doubling strides until the answer is bracketed, then bisects.
    """
    if low > high:
        raise ValueError("empty range")
    seen = {}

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
    while top - bottom > 1:
        middle = (top + bottom) // 2
        if ask(middle):
            top = middle
        else:
            bottom = middle
    return top, False


def bisect_crossing(decide, below, above, resolution, grow=2.0, limits=(-60.0, 180.0), tries=6):
    """The temperature where decide turns from false (below it) to true (above it), within resolution.

    The bracket [below, above] is checked first and widened by grow each side until it holds.
    """
    if not below < above:
        raise ValueError("the bracket must rise")
    low_value, high_value = decide(below), decide(above)
    for _ in range(tries):
        if not low_value and high_value:
            break
        width = above - below
        if low_value:
            below = max(limits[0], below - grow * width)
            low_value = decide(below)
        if not high_value:
            above = min(limits[1], above + grow * width)
            high_value = decide(above)
    else:
        if low_value or not high_value:
            raise ValueError(f"no crossing between {below} and {above}")
    while above - below > resolution:
        middle = (above + below) / 2
        if decide(middle):
            above = middle
        else:
            below = middle
    return (above + below) / 2
