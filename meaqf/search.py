import math


class SearchError(RuntimeError):
    pass


class EndError(SearchError):
    # the search ended at an end of its code range
    pass


def search(measure, low, high, target, rising, start=None, slope=None, linear=None):
    """The code of low..high whose figure lies nearest the target, for a figure monotonic in the code.

    The search keeps the bracket of the first code at or past the target, and each new code is read off the straight
    line through the two evaluated codes nearest the target (in linear(figure), where the figure is more nearly a
    straight line in the code that way), inside the bracket. start is the first code tried, and slope (in figure per
    code) sets the second, from a search nearby; without them the search begins at the middle. The line guides only the
    first log2(codes) + 2 evaluations and the rest halve the bracket, so a figure that bends stays within twice the
    evaluations of a bisection.
    """
    if not (isinstance(low, int) and isinstance(high, int)) or high - low < 2:
        raise SearchError(f'code range {low}..{high} needs integer ends and at least one code between them')
    try:
        target = float(target)
    except (TypeError, ValueError) as error:
        raise SearchError(f'target {target!r} is not a number') from error
    if not math.isfinite(target):
        raise SearchError('target is nan or inf')
    if start is not None and not (isinstance(start, int) and low <= start <= high):
        raise SearchError(f'start {start!r} is not a code of {low}..{high}')
    if slope is not None and not (isinstance(slope, (int, float)) and math.isfinite(slope) and slope != 0):
        raise SearchError(f'slope {slope!r} is not a finite non-zero number')
    linear = linear or (lambda value: value)
    halvings = math.ceil(math.log2(high - low + 1))
    budget = 2 * halvings + 4
    figures = {}
    history = []

    def figure(code):
        if code not in figures:
            if len(history) >= budget:
                raise SearchError(f'more than {budget} evaluations')
            try:
                value = float(measure(code))
            except Exception as error:
                raise SearchError(f'measure failed at code {code}: {error}') from error
            if not math.isfinite(value):
                raise SearchError(f'measure gave {value} at code {code}')
            figures[code] = value
            history.append((code, value))
        return figures[code]

    def reached(code):
        return figure(code) >= target if rising else figure(code) <= target

    def on_line(first, second):
        # the code where the line through two evaluated codes meets the target, or None
        (c1, y1), (c2, y2) = [(code, linear(figures[code])) for code in (first, second)]
        if y1 == y2:
            return None
        code = c1 + (linear(target) - y1) * (c2 - c1) / (y2 - y1)
        return round(code) if math.isfinite(code) else None

    # below is the last code known short of the target and above the first known past it; the ends lie outside
    below, above = low - 1, high + 1
    while above - below > 1:
        middle = (below + above) // 2
        if not figures:
            guess = middle if start is None else start
        elif len(figures) == 1 and slope is not None:
            (code, value), = figures.items()
            guess = round(code + (target - value) / slope)
        else:
            known = [code for code in (below, above) if code in figures]
            if len(known) < 2:
                known = [code for code, _ in history[-2:]]
            guess = on_line(*known) if len(known) == 2 else None
            if guess is None or len(history) >= halvings + 2:
                guess = middle
        guess = min(max(guess, below + 1), above - 1)
        if reached(guess):
            above = guess
        else:
            below = guess

    # the first code at or past the target (the top end where none is), and the code before it on the other side
    first = min(above, high)
    candidates = [code for code in (first - 1, first) if code >= low]
    code = min(candidates, key=lambda code: (abs(figure(code) - target), code))

    ordered = [value for _, value in sorted(history)]
    steps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    if any(step < 0 if rising else step > 0 for step in steps):
        raise SearchError(f'figure is not {"rising" if rising else "falling"} with the code: {sorted(history)}')
    if code in (low, high):
        raise EndError(f'search ended at code {code}, an end of {low}..{high}, with {figures[code]:g} against {target:g}')
    return code, figures[code], history
