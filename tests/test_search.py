import math

import pytest

from meaqf.search import EndError, SearchError, search


def f0_rising(code):
    return 300e3 * 1.012**code


def q_falling(code):
    return 60.0 - 0.8 * code - 0.004 * code**2


def nearest(measure, low, high, target):
    return min(range(low, high + 1), key=lambda code: abs(measure(code) - target))


@pytest.mark.parametrize('measure, rising', [(f0_rising, True), (q_falling, False)])
def test_search_matches_nearest_code(measure, rising):
    low, high = 0, 63
    budget = math.ceil(math.log2(high - low + 1)) + 4
    inner = sorted([measure(1), measure(62)])
    for step in range(1, 40):
        target = inner[0] + (inner[1] - inner[0]) * step / 40
        code, figure, history = search(measure, low, high, target, rising)
        assert code == nearest(measure, low, high, target)
        assert figure == measure(code)
        steps = abs(measure(code + 1) - figure), abs(figure - measure(code - 1))
        assert abs(figure - target) <= max(steps) / 2
        assert len(history) <= budget
        assert len({entry[0] for entry in history}) == len(history)


@pytest.mark.parametrize('measure, rising', [(f0_rising, True), (q_falling, False)])
def test_search_near_each_end(measure, rising):
    low, high = 0, 63
    assert search(measure, low, high, measure(1), rising)[0] == 1
    assert search(measure, low, high, measure(62), rising)[0] == 62
    for code in (low, high):
        with pytest.raises(EndError):
            search(measure, low, high, measure(code), rising)


@pytest.mark.parametrize('measure, rising', [(f0_rising, True), (q_falling, False)])
def test_search_in_a_bracket_agrees_with_the_whole_range(measure, rising):
    # a bracket that holds the answer strictly inside gives the same code; one that does not ends at an end
    inner = sorted([measure(1), measure(62)])
    for step in range(1, 40):
        target = inner[0] + (inner[1] - inner[0]) * step / 40
        whole = search(measure, 0, 63, target, rising)[0]
        for low, high in ((whole - 4, whole + 4), (whole - 1, whole + 1), (whole - 7, whole + 2)):
            low, high = max(low, 0), min(high, 63)
            if low < whole < high:
                assert search(measure, low, high, target, rising)[0] == whole
        for low, high in ((whole + 1, whole + 9), (whole - 9, whole - 1)):
            if low >= 0 and high <= 63:
                with pytest.raises(EndError):
                    search(measure, low, high, target, rising)


@pytest.mark.parametrize('measure, rising', [(f0_rising, True), (q_falling, False)])
def test_search_target_outside_range(measure, rising):
    ends = sorted([measure(0), measure(63)])
    for target in (ends[0] * 0.9, ends[1] * 1.1):
        with pytest.raises(SearchError):
            search(measure, 0, 63, target, rising)


def test_search_wrong_direction_raises():
    with pytest.raises(SearchError):
        search(f0_rising, 0, 63, f0_rising(30), False)
    with pytest.raises(SearchError):
        search(q_falling, 0, 63, q_falling(30), True)


def test_search_measure_failure_propagates():
    def broken(code):
        if code < 20:
            raise RuntimeError('simulation aborted')
        return f0_rising(code)

    with pytest.raises(SearchError) as caught:
        search(broken, 0, 63, f0_rising(10), True)
    assert isinstance(caught.value.__cause__, RuntimeError)

    with pytest.raises(SearchError):
        search(lambda code: float('nan'), 0, 63, 1.0, True)
    with pytest.raises(SearchError):
        search(lambda code: 'high', 0, 63, 1.0, True)


def test_search_non_monotonic_raises():
    figures = [float(code) for code in range(16)]
    figures[3] = 20.0
    with pytest.raises(SearchError, match='not rising'):
        search(lambda code: figures[code], 0, 15, 5.2, True)


def test_search_bad_range_or_target():
    for low, high in [(5, 5), (5, 6), (10, 2), (0.0, 63)]:
        with pytest.raises(SearchError):
            search(f0_rising, low, high, f0_rising(3), True)
    for target in (float('nan'), None, 'f0'):
        with pytest.raises(SearchError):
            search(f0_rising, 0, 63, target, True)


def bank_f0(code):
    # f0 of an LC-like bank: 1/f0^2 is a straight line in the code
    return 530e3 / math.sqrt(1 + code / 150)


def test_search_on_a_line_takes_few_evaluations():
    # with 1/f0^2 straight in the code, the line through two codes lands next to the answer
    for target in (520e3, 455.8e3, 401e3, 470.3e3):
        code, _, history = search(bank_f0, 0, 255, target, False, linear=lambda value: value**-2)
        assert code == nearest(bank_f0, 0, 255, target)
        assert len(history) <= 5


def test_search_from_a_start_and_slope():
    target = 455.8e3
    answer = nearest(bank_f0, 0, 255, target)
    slope = bank_f0(answer + 1) - bank_f0(answer)
    for start in (answer - 4, answer, answer + 3):
        code, _, history = search(bank_f0, answer - 5, answer + 5, target, False, start=start, slope=slope)
        assert code == answer
        assert history[0][0] == start
        assert len(history) <= 3
    # a slope of the wrong sign only costs evaluations
    assert search(bank_f0, 0, 255, target, False, start=answer + 30, slope=-slope)[0] == answer


def test_search_on_a_bent_figure_stays_in_its_budget():
    # flat, then a step: the line is a poor guide and the search falls back on halving
    def bent(code):
        return math.tanh((code - 200) / 3) + code * 1e-4

    budget = 2 * math.ceil(math.log2(256)) + 4
    for target in (bent(30) + 1e-5, bent(199) + 1e-5, bent(203) - 1e-5):
        code, _, history = search(bent, 0, 255, target, True)
        assert code == nearest(bent, 0, 255, target)
        assert len(history) <= budget


def test_search_bad_start_or_slope():
    for start in (-1, 64, 3.0, '3'):
        with pytest.raises(SearchError, match='start'):
            search(f0_rising, 0, 63, f0_rising(30), True, start=start)
    for slope in (0, float('nan'), float('inf'), 'up'):
        with pytest.raises(SearchError, match='slope'):
            search(f0_rising, 0, 63, f0_rising(30), True, slope=slope)
