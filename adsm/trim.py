"""Trim search: the code whose full-scale depth lies closest to the target."""

OVERLOAD_DEPTH = 1.5
CODES = range(8)


def gain_depth(plus, minus):
    """Half the span between the signed depths at +full scale and -full scale.

    Taking both signs keeps an input offset from being trimmed as gain error.
    A run with no limit cycle counts as a depth above 1.
    """
    plus = OVERLOAD_DEPTH if plus is None else plus
    minus = -OVERLOAD_DEPTH if minus is None else minus
    return 0.5 * (plus - minus)


def depth_drift(search_runs, code, plus, minus):
    """Gain depth of the held code at the corner minus its gain depth in the search, signed."""
    if code not in search_runs:
        raise ValueError(f"code {code} was not run in the search")
    if overloaded(plus, minus) or overloaded(*search_runs[code]):
        raise ValueError(f"code {code} has no limit cycle at one sign, so its drift is undefined")
    return gain_depth(plus, minus) - gain_depth(*search_runs[code])


def worst_depth(plus, minus, target=0.8):
    """Whichever of depth and -depth_minus lies farther from the target."""
    plus = OVERLOAD_DEPTH if plus is None else plus
    minus = -OVERLOAD_DEPTH if minus is None else minus
    return plus if abs(plus - target) >= abs(-minus - target) else -minus


def search(measure, start=3, codes=CODES, target=0.8):
    """Walk outward from start while the gain depth comes closer to target.

    measure(code) gives (depth_plus, depth_minus), either None for a run with no
    limit cycle. A higher code gives more DAC current and so less depth.
    Returns the chosen code and {code: (plus, minus)} of every code run.
    """
    codes = list(codes)
    if start not in codes:
        raise ValueError(f"start code {start} is not among {codes}")
    runs = {start: measure(start)}
    error = gain_depth(*runs[start]) - target
    step = 1 if error > 0 else -1
    best = start
    code = start
    while code + step in codes:
        code += step
        runs[code] = measure(code)
        # codes that overload both tie at the overload depth, so the walk goes on past them
        if overloaded(*runs[code]) and overloaded(*runs[best]):
            best = code
            continue
        if abs(gain_depth(*runs[code]) - target) >= abs(gain_depth(*runs[best]) - target):
            break
        best = code
    return best, runs


def overloaded(plus, minus):
    return plus is None or minus is None
