import math
from pathlib import Path

import numpy as np
import pytest

from meaqf import measure
from meaqf.measure import (MeasureError, phasors, NotSettled, noise_rms, peak, phase_margin, rejection_db, settle_time,
                           thd, tian, tones, worst)
from meaqf.spice import Session

F0 = 455e3


def biquad(freq, q, scale=1.0):
    w0 = 2 * np.pi * F0
    s = 2j * np.pi * np.asarray(freq)
    return scale * (w0 / q) * s / (s**2 + (w0 / q) * s + w0**2)


def jittered_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.4, 1.6, int(stop / step) + 10) * step)))
    return t[t <= stop]


@pytest.mark.parametrize('q', [35, -35])
def test_peak_biquad(q):
    freq = np.geomspace(300e3, 700e3, 3001)
    result = peak(freq, biquad(freq, q))
    assert result.f0_hz == pytest.approx(F0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=0.02)
    assert abs(result.gain_db) < 0.05


def test_peak_gain_and_coarse_linear_sweep():
    freq = np.linspace(400e3, 520.3e3, 240)
    result = peak(freq, biquad(freq, 35, scale=2.0))
    assert result.gain_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert result.f0_hz == pytest.approx(F0, rel=1e-3)
    assert result.q == pytest.approx(35, rel=0.02)


def test_peak_at_sweep_end_raises():
    freq = np.geomspace(470e3, 700e3, 500)
    with pytest.raises(MeasureError):
        peak(freq, biquad(freq, 35))
    freq = np.geomspace(100e3, 440e3, 500)
    with pytest.raises(MeasureError):
        peak(freq, biquad(freq, 35))


def test_peak_bad_input():
    freq = np.geomspace(300e3, 700e3, 101)
    h = biquad(freq, 35)
    spoiled = h.copy()
    spoiled[40] = np.nan
    for args in [(None, h), (freq, None), ([], []), (freq, spoiled), (freq[::-1], h[::-1]),
                 (freq[:4], h[:4]), (freq, h[:-1]), (['a'] * 101, h), (freq, 'garbage')]:
        with pytest.raises(MeasureError):
            peak(*args)


def test_tones_amplitudes_and_residual():
    t = jittered_time(120e-6, 10e-9)
    v = (0.3 + 0.1 * np.sin(2 * np.pi * 455e3 * t + 0.3) + 0.02 * np.cos(2 * np.pi * 568.75e3 * t)
         + 0.005 * np.sin(2 * np.pi * 700e3 * t))
    amplitudes, residual = tones(t, v, [455e3, 568.75e3], 10e-6, 110e-6)
    assert amplitudes == pytest.approx([0.1, 0.02], rel=2e-3)
    assert residual == pytest.approx(0.005 / math.sqrt(2), rel=0.05)


def test_tones_bad_input():
    t = jittered_time(50e-6, 10e-9)
    v = np.sin(2 * np.pi * 455e3 * t)
    with pytest.raises(MeasureError):
        tones(t, v, [455e3], 10e-6, 60e-6)
    with pytest.raises(MeasureError):
        tones(t, v, [455e3, 455e3], 10e-6, 40e-6)
    with pytest.raises(MeasureError):
        tones(t, v, [455e3, 456e3], 10e-6, 40e-6)
    with pytest.raises(MeasureError):
        tones(t, v, [455e3], 10e-6, 10.5e-6)
    with pytest.raises(MeasureError):
        tones(t[::50], v[::50], [455e3], 10e-6, 40e-6)
    with pytest.raises(MeasureError):
        tones(t, v, [], 10e-6, 40e-6)


def test_thd_known_harmonics_on_jittered_grid():
    t = jittered_time(60e-6, 8e-9)
    w = 2 * np.pi * F0
    v = 0.2 + 0.15 * np.sin(w * t) + 0.003 * np.sin(3 * w * t + 0.4) + 0.0015 * np.sin(5 * w * t + 1.0)
    fundamental, thd_pct = thd(t, v, F0, 7e-6, 7e-6 + 20.6 / F0)
    assert fundamental == pytest.approx(0.15, rel=1e-3)
    assert thd_pct == pytest.approx(100 * math.hypot(0.003, 0.0015) / 0.15, rel=0.01)

    _, third_only = thd(t, v, F0, 7e-6, 50e-6, harmonics=[3])
    assert third_only == pytest.approx(2.0, rel=0.01)


def test_thd_bad_input():
    t = jittered_time(20e-6, 8e-9)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError):
        thd(t, v, F0, 1e-6, 1e-6 + 0.5 / F0)
    with pytest.raises(MeasureError):
        thd(t, v, F0, 1e-6, 15e-6, harmonics=[])
    with pytest.raises(MeasureError):
        thd(t, v, F0, 1e-6, 15e-6, harmonics=[1, 3])
    with pytest.raises(MeasureError):
        thd(t, np.zeros_like(t), F0, 1e-6, 15e-6)
    with pytest.raises(MeasureError):
        thd(t, v, -F0, 1e-6, 15e-6)
    with pytest.raises(MeasureError):
        thd(t, v[:-3], F0, 1e-6, 15e-6)


def test_rejection_known_tones_and_oscillation():
    t = jittered_time(250e-6, 10e-9)
    wanted = 0.1 * np.sin(2 * np.pi * 455e3 * t)
    unwanted = 0.01 * np.sin(2 * np.pi * 568.75e3 * t + 1.1)
    v = 0.6 + wanted + unwanted
    assert rejection_db(t, v, 455e3, 568.75e3, 30e-6, 230e-6) == pytest.approx(20.0, abs=0.1)
    assert rejection_db(t, v, 568.75e3, 455e3, 30e-6, 230e-6) == pytest.approx(-20.0, abs=0.1)

    oscillating = v + 0.03 * np.sin(2 * np.pi * 700e3 * t)
    assert rejection_db(t, oscillating, 455e3, 568.75e3, 30e-6, 230e-6) == pytest.approx(
        20 * math.log10(0.1 / 0.03), abs=0.1)


def test_rejection_bad_input():
    t = jittered_time(100e-6, 10e-9)
    v = 0.1 * np.sin(2 * np.pi * 455e3 * t)
    with pytest.raises(MeasureError):
        rejection_db(t, np.zeros_like(t), 455e3, 568.75e3, 10e-6, 90e-6)
    with pytest.raises(MeasureError):
        rejection_db(t, v, 455e3, 568.75e3, 10e-6, 120e-6)
    with pytest.raises(MeasureError):
        rejection_db(t, np.where(t > 50e-6, np.nan, v), 455e3, 568.75e3, 10e-6, 90e-6)


def test_settle_time_exponentials():
    t = np.linspace(0, 100e-6, 10001)
    slow = 0.6 + 0.5 * np.exp(-t / 5e-6)
    fast = 0.6 - 0.3 * np.exp(-t / 2e-6)
    expected = 5e-6 * math.log(0.5 / 0.02)
    assert settle_time(t, {'out': slow, 'mid': fast}, 0.6) == pytest.approx(expected, rel=2e-3)
    assert settle_time(t, {'mid': fast, 'out': slow}, 0.6) == pytest.approx(expected, rel=2e-3)
    assert settle_time(t, {'mid': fast}, 0.6) == pytest.approx(2e-6 * math.log(0.3 / 0.02), rel=2e-3)
    assert settle_time(t, {'mid': fast}, 0.6, tolerance=0.05) == pytest.approx(2e-6 * math.log(6), rel=2e-3)


def test_settle_time_tracking_reference():
    t = np.linspace(0, 100e-6, 10001)
    half_supply = 0.6 * np.clip(t / 10e-6, 0, 1)
    common_mode = half_supply + 0.1 * np.exp(-t / 4e-6)
    assert settle_time(t, {'out': common_mode}, half_supply) == pytest.approx(4e-6 * math.log(5), rel=2e-3)
    assert settle_time(t, {'out': half_supply + 0.001}, half_supply) == 0.0


def test_settle_time_stuck_at_rail_raises():
    t = np.linspace(0, 100e-6, 1001)
    stuck = np.minimum(t / 10e-6, 1.0) * 1.2
    with pytest.raises(NotSettled):
        settle_time(t, {'out': 0.6 + 0 * t, 'mid': stuck}, 0.6)


def test_settle_time_bad_input():
    t = np.linspace(0, 1e-6, 11)
    good = np.full(11, 0.6)
    for args in [(t, {}, 0.6), (t, {'out': good[:-1]}, 0.6), (t, {'out': good}, float('nan')),
                 (t[::-1], {'out': good}, 0.6), (t, {'out': np.where(t > 0.5e-6, np.nan, 0.6)}, 0.6),
                 (t, {'out': good}, good[:-2])]:
        with pytest.raises(MeasureError):
            settle_time(*args)
    with pytest.raises(MeasureError):
        settle_time(t, {'out': good}, 0.6, tolerance=0)


def test_noise_white_and_flicker():
    freq = np.geomspace(10e3, 10e6, 301)
    white = np.full(freq.size, 20e-9)
    assert noise_rms(freq, white, 100e3, 1e6) == pytest.approx(20e-9 * math.sqrt(900e3), rel=1e-9)
    assert noise_rms(freq, white, 123e3, 987e3) == pytest.approx(20e-9 * math.sqrt(864e3), rel=1e-9)
    flicker = np.sqrt(1e-12 / freq)
    assert noise_rms(freq, flicker, 100e3, 1e6) == pytest.approx(math.sqrt(1e-12 * math.log(10)), rel=5e-3)


def test_noise_bad_input():
    freq = np.geomspace(10e3, 10e6, 301)
    density = np.full(freq.size, 20e-9)
    for args in [(freq, density, 1e3, 1e6), (freq, density, 100e3, 20e6), (freq, density, 1e6, 100e3),
                 (freq, -density, 100e3, 1e6), (freq[::-1], density, 100e3, 1e6), (freq, density[:-1], 100e3, 1e6),
                 (freq, np.where(freq > 1e5, np.nan, 1e-9), 100e3, 1e6), (freq[:2], density[:2], 100e3, 1e6),
                 (None, density, 100e3, 1e6)]:
        with pytest.raises(MeasureError):
            noise_rms(*args)


def two_pole(freq, gain, first, second):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / first) * (1 + s / second))


@pytest.mark.parametrize('second', [1e6, 3e6])
def test_phase_margin_two_pole(second):
    freq = np.geomspace(1, 1e9, 901)
    gain, first = 1000.0, 1e3
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / first) + math.atan(low / second))
    assert phase_margin(freq, two_pole(freq, gain, first, second)) == pytest.approx(expected, abs=0.3)


def test_phase_margin_refusals():
    freq = np.geomspace(1, 1e9, 901)
    with pytest.raises(MeasureError):
        phase_margin(freq, -two_pole(freq, 1000.0, 1e3, 1e6))
    with pytest.raises(MeasureError):
        phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))
    short = np.geomspace(1, 1e5, 101)
    with pytest.raises(MeasureError):
        phase_margin(short, two_pole(short, 1000.0, 1e3, 1e6))
    loop = two_pole(freq, 1000.0, 1e3, 1e6)
    for args in [(freq[::-1], loop), (freq, loop[:-1]), (None, loop), (freq, np.where(freq > 1e3, np.nan, loop))]:
        with pytest.raises(MeasureError):
            phase_margin(*args)


def test_worst_both_orders():
    figures = {'tt': 52.0, 'ss_cold': 48.5, 'ff_hot': 61.0}
    reversed_figures = dict(reversed(list(figures.items())))
    for values in (figures, reversed_figures):
        assert worst(values) == ('ss_cold', 48.5)
        assert worst(values, lowest=False) == ('ff_hot', 61.0)


def test_worst_bad_input():
    for values in [{}, {'tt': 1.0, 'ss': float('nan')}, {'tt': 'high'}, {'tt': None}]:
        with pytest.raises(MeasureError):
            worst(values)


def test_tian_one_pole_loop(tmp_path):
    deck = Path(__file__).parent / 'cases/one_pole_loop.sp'
    (tmp_path / deck.name).write_text(deck.read_text())
    session = Session(tmp_path)
    session.load(deck.name)
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        session.command(f'alterparam tb_vinj={voltage}')
        session.command(f'alterparam tb_iinj={current}')
        session.command('reset')
        session.command('ac dec 20 10 100meg')
        runs.append((session.vector('v(x)'), session.vector('i(vinj)')))
    freq = session.vector('frequency')
    loop = tian(runs[0][0], runs[0][1], runs[1][0], runs[1][1])

    expected = 1000 * 0.1 * 1e4 / (1e4 + 10) / (1 + 1j * freq / 1e3)
    assert np.abs(loop[freq < 1e6] / expected[freq < 1e6] - 1).max() < 2e-3
    assert phase_margin(freq, loop) == pytest.approx(90.6, abs=0.5)

    swapped = tian(runs[1][0], runs[1][1], runs[0][0], runs[0][1])
    assert np.abs(swapped[:5] / expected[:5] - 1).min() > 0.5


def test_tian_bad_input():
    good = np.ones(10, dtype=complex)
    for args in [(None, good, good, good), (good, good[:-1], good, good), (good, good, np.full(10, np.nan), good),
                 (good, good, good, 'garbage'), (np.zeros(10), np.zeros(10), np.zeros(10), np.zeros(10))]:
        with pytest.raises(MeasureError):
            tian(*args)


@pytest.mark.parametrize('lead', [0.5, -0.5])
def test_phasors_amplitude_and_phase_on_the_absolute_time_axis(lead):
    t = np.linspace(0, 40e-6, 20001)
    v = 0.3 * np.sin(2 * np.pi * 455e3 * t + lead) + 0.1 * np.cos(2 * np.pi * 568.75e3 * t) + 0.02
    values, residual = phasors(t, v, [455e3, 568.75e3], 13e-6, 13e-6 + 2 / 113.75e3)
    # sin(w t + p) is Re(-j exp(j p) exp(j w t))
    assert values[0] == pytest.approx(-0.3j * np.exp(1j * lead), abs=1e-6)
    assert values[1] == pytest.approx(0.1, abs=1e-6)
    assert residual < 1e-6


def test_phasors_bad_input():
    t = np.linspace(0, 1e-5, 1000)
    with pytest.raises(MeasureError):
        phasors(t, np.full(999, 0.1), [455e3], 0, 1e-5)
    with pytest.raises(MeasureError):
        phasors(t, np.sin(t), [-455e3], 0, 1e-5)
    with pytest.raises(MeasureError):
        phasors(t, [float('nan')] * 1000, [455e3], 0, 1e-5)


def test_largest_difference_names_the_worst_node_in_either_order():
    transient = {'v3p': 0.512, 'v3n': 0.500, 'vcm': 0.505}
    dc = {'v3p': 0.500, 'v3n': 0.503, 'vcm': 0.505}
    assert measure.largest_difference(transient, dc) == ('v3p', pytest.approx(0.012))
    assert measure.largest_difference(dc, transient) == ('v3p', pytest.approx(0.012))
    swapped = {'v3p': 0.503, 'v3n': 0.512, 'vcm': 0.505}
    assert measure.largest_difference(swapped, {'v3p': 0.500, 'v3n': 0.500, 'vcm': 0.505}) == ('v3n', pytest.approx(0.012))


@pytest.mark.parametrize('first, second', [
    ({}, {}),
    ({'v3p': 0.5}, {'v3n': 0.5}),
    ({'v3p': 0.5, 'v3n': 0.5}, {'v3p': 0.5}),
    ({'v3p': float('nan')}, {'v3p': 0.5}),
    ({'v3p': 'garbled'}, {'v3p': 0.5}),
])
def test_largest_difference_refuses_unlike_or_garbled_solutions(first, second):
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(first, second)
