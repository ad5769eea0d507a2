import math


class SearchError(RuntimeError):
    pass


class EndError(SearchError):
    # the search ended at an end of its code range
    pass


def search(measure, low, high, target, rising):
    if not (isinstance(low, int) and isinstance(high, int)) or high - low < 2:
        raise SearchError(f'code range {low}..{high} needs integer ends and at least one code between them')
    try:
        target = float(target)
    except (TypeError, ValueError) as error:
        raise SearchError(f'target {target!r} is not a number') from error
    if not math.isfinite(target):
        raise SearchError('target is nan or inf')
    budget = math.ceil(math.log2(high - low + 1)) + 4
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

    # first code at or past the target
    first, last = low, high
    while first < last:
        middle = (first + last) // 2
        if reached(middle):
            last = middle
        else:
            first = middle + 1

    # the code before it lies on the other side of the target
    candidates = [code for code in (first - 1, first) if code >= low]
    code = min(candidates, key=lambda code: (abs(figure(code) - target), code))

    ordered = [value for _, value in sorted(history)]
    steps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    if any(step < 0 if rising else step > 0 for step in steps):
        raise SearchError(f'figure is not {"rising" if rising else "falling"} with the code: {sorted(history)}')
    if code in (low, high):
        raise EndError(f'search ended at code {code}, an end of {low}..{high}, with {figures[code]:g} against {target:g}')
    return code, figures[code], history
