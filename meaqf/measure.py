import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    pass


@dataclass(frozen=True)
class Peak:
    f0_hz: float
    q: float
    gain_db: float


def _array(values, name, kind=float):
    if values is None:
        raise MeasureError(f'{name} is missing')
    try:
        array = np.asarray(values)
        if array.dtype.kind not in 'biufc':
            raise TypeError(f'dtype {array.dtype}')
        real = not np.iscomplexobj(array)
        array = array.astype(kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f'{name} is not numeric: {error}') from error
    if kind is float and not real:
        raise MeasureError(f'{name} must be real')
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f'{name} must be a non-empty 1-d array')
    if not np.all(np.isfinite(array)):
        raise MeasureError(f'{name} holds nan or inf')
    return array


def _axis(values, name, minimum):
    axis = _array(values, name)
    if axis.size < minimum:
        raise MeasureError(f'{name} has {axis.size} points, {minimum} needed')
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f'{name} is not strictly increasing')
    return axis


def _pair(x, y, x_name, y_name, minimum, kind=float):
    x = _axis(x, x_name, minimum)
    y = _array(y, y_name, kind)
    if y.size != x.size:
        raise MeasureError(f'{y_name} has {y.size} points, {x_name} has {x.size}')
    return x, y


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f'{name} is not a number') from error
    if not math.isfinite(number):
        raise MeasureError(f'{name} is nan or inf')
    return number


def peak(freq, h):
    freq, h = _pair(freq, h, 'freq', 'h', 5, complex)
    if freq[0] <= 0:
        raise MeasureError('freq must be positive')
    magnitude = np.abs(h)
    top = int(np.argmax(magnitude))
    if top in (0, freq.size - 1):
        raise MeasureError(f'peak at the end of the sweep ({freq[top]:g} Hz)')
    local = slice(top - 1, top + 2)
    if np.any(magnitude[local] == 0):
        raise MeasureError('zero response around the peak')

    # parabola in log f through the three points around the maximum
    curve = np.polyfit(np.log(freq[local]), 20 * np.log10(magnitude[local]), 2)
    if curve[0] >= 0:
        raise MeasureError('flat response around the peak')
    vertex = -curve[1] / (2 * curve[0])
    f0 = math.exp(vertex)
    gain_db = float(np.polyval(curve, vertex))

    # phase slope at f0
    phase = np.unwrap(np.angle(h[local]))
    slope = np.polyfit(freq[local] - f0, phase, 2)[1]
    return Peak(f0_hz=f0, q=float(-f0 / 2 * slope), gain_db=gain_db)


def tones(t, v, freqs, t_start, t_stop):
    values, residual = phasors(t, v, freqs, t_start, t_stop)
    return np.abs(values), residual


def phasors(t, v, freqs, t_start, t_stop):
    # complex amplitude X of each tone, v(t) = Re(X exp(j w t)) on the absolute time axis
    t, v = _pair(t, v, 't', 'v', 4)
    freqs = _array(freqs, 'freqs')
    t_start = _number(t_start, 't_start')
    t_stop = _number(t_stop, 't_stop')
    if np.any(freqs <= 0) or np.unique(freqs).size != freqs.size:
        raise MeasureError('freqs must be positive and distinct')
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f'window {t_start:g}..{t_stop:g} s is not inside the data {t[0]:g}..{t[-1]:g} s')
    span = t_stop - t_start
    spacing = np.diff(np.sort(freqs))
    if span * min(freqs.min(), spacing.min(initial=np.inf)) < 1:
        raise MeasureError('window too short to separate the tones')
    inside = int(np.count_nonzero((t >= t_start) & (t <= t_stop)))
    if inside < 8 * freqs.max() * span:
        raise MeasureError(f'{inside} samples in the window, too few for {freqs.max():g} Hz')

    # uniform resampling
    first = max(int(np.searchsorted(t, t_start)) - 3, 0)
    last = min(int(np.searchsorted(t, t_stop)) + 3, t.size)
    count = max(inside, math.ceil(8 * freqs.max() * span))
    time = span * np.arange(count) / count
    values = CubicSpline(t[first:last], v[first:last])(t_start + time)

    # dc, then a cosine and a sine at each tone
    columns = [np.ones(count)]
    for frequency in freqs:
        columns += [np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError('tones are not separable over the window')
    residual = values - basis @ coefficients
    shift = np.exp(-2j * np.pi * freqs * t_start)
    return (coefficients[1::2] - 1j * coefficients[2::2]) * shift, float(np.sqrt(np.mean(residual**2)))


def thd(t, v, f1, t_start, t_stop, harmonics=range(2, 10)):
    f1 = _number(f1, 'f1')
    t_start = _number(t_start, 't_start')
    t_stop = _number(t_stop, 't_stop')
    orders = list(harmonics)
    if not orders or any(int(k) != k or k < 2 for k in orders) or len(set(orders)) != len(orders):
        raise MeasureError('harmonics must be distinct integers from 2 up')
    if f1 <= 0:
        raise MeasureError('f1 must be positive')
    periods = math.floor((t_stop - t_start) * f1 + 1e-9)
    if periods < 1:
        raise MeasureError('window shorter than one period of f1')
    stop = min(t_start + periods / f1, t_stop)
    amplitudes, _ = tones(t, v, [f1] + [k * f1 for k in orders], t_start, stop)
    if amplitudes[0] == 0:
        raise MeasureError('no fundamental')
    return float(amplitudes[0]), float(100 * np.sqrt(np.sum(amplitudes[1:]**2)) / amplitudes[0])


def rejection_db(t, v, f_wanted, f_unwanted, t_start, t_stop):
    amplitudes, residual = tones(t, v, [f_wanted, f_unwanted], t_start, t_stop)
    wanted = amplitudes[0] / math.sqrt(2)
    floor = max(amplitudes[1] / math.sqrt(2), residual)
    if wanted == 0 or floor == 0:
        raise MeasureError('rejection undefined with a zero tone or a zero floor')
    return 20 * math.log10(wanted / floor)


def settle_time(t, common_modes, vcm, tolerance=0.02):
    t = _axis(t, 't', 2)
    tolerance = _number(tolerance, 'tolerance')
    if tolerance <= 0:
        raise MeasureError('tolerance must be positive')
    if not common_modes:
        raise MeasureError('no common modes')
    if np.ndim(vcm) == 0:
        reference = np.full(t.size, _number(vcm, 'vcm'))
    else:
        _, reference = _pair(t, vcm, 't', 'vcm', 2)

    latest = t[0]
    for name, values in common_modes.items():
        _, values = _pair(t, values, 't', name, 2)
        excess = np.abs(values - reference) - tolerance
        if excess[-1] > 0:
            raise NotSettled(f'{name} is {excess[-1] + tolerance:.4g} V from vcm at the last sample')
        outside = np.nonzero(excess > 0)[0]
        if outside.size:
            # crossing between the last sample outside and the next one
            last = outside[-1]
            fraction = excess[last] / (excess[last] - excess[last + 1])
            latest = max(latest, t[last] + fraction * (t[last + 1] - t[last]))
    return float(latest)


def noise_rms(freq, density, f_low, f_high):
    freq, density = _pair(freq, density, 'freq', 'density', 2)
    f_low = _number(f_low, 'f_low')
    f_high = _number(f_high, 'f_high')
    if freq[0] <= 0 or np.any(density < 0):
        raise MeasureError('freq must be positive and density not negative')
    if not 0 < f_low < f_high:
        raise MeasureError('band must satisfy 0 < f_low < f_high')
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasureError(f'data {freq[0]:g}..{freq[-1]:g} Hz do not cover the band {f_low:g}..{f_high:g} Hz')
    inside = (freq > f_low) & (freq < f_high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError('fewer than two points inside the band')
    power = density**2
    edges = np.interp(np.log([f_low, f_high]), np.log(freq), power)
    band = np.concatenate(([f_low], freq[inside], [f_high]))
    values = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return float(np.sqrt(np.trapezoid(values, band)))


def phase_margin(freq, loop_gain):
    freq, loop = _pair(freq, loop_gain, 'freq', 'loop_gain', 3, complex)
    if freq[0] <= 0:
        raise MeasureError('freq must be positive')
    if loop[0].real <= 0:
        raise MeasureError(f'loop gain at {freq[0]:g} Hz is {np.degrees(np.angle(loop[0])):.1f} deg from positive real, so the feedback is not negative')
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError('loop gain is below 1 at the lowest frequency')
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError('loop gain never crosses 1')
    index = below[0]
    level = np.log(magnitude[index - 1:index + 1])
    fraction = level[0] / (level[0] - level[1])
    phase = np.degrees(np.unwrap(np.angle(loop[:index + 1])))
    return float(180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1]))


def tian(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    # injection at the break: a voltage source from the driving side y to the loaded side x (vinj x y) and a current
    # source into x (iinj 0 x), one run with each at 1; v is v(x) and i is i(vinj) in the run named
    arrays = [_array(values, name, complex) for values, name in (
        (v_voltage_run, 'v_voltage_run'), (i_voltage_run, 'i_voltage_run'),
        (v_current_run, 'v_current_run'), (i_current_run, 'i_current_run'))]
    if len({array.size for array in arrays}) != 1:
        raise MeasureError('the four injection vectors differ in length')
    v1, i1, v2, i2 = arrays
    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(inner == 0) or np.any(inner == 1):
        raise MeasureError('loop gain undefined: the injection runs do not describe a loop')
    return -1 / (1 - 1 / inner)


def worst(values, lowest=True):
    if not values:
        raise MeasureError('no figures to pick from')
    figures = {name: _number(value, str(name)) for name, value in values.items()}
    name = (min if lowest else max)(figures, key=figures.get)
    return name, figures[name]


def largest_difference(first, second):
    # node voltages of two solutions of one circuit, by node name
    if not first or set(first) != set(second):
        raise MeasureError(f'the two solutions name different nodes: {sorted(first)} and {sorted(second)}')
    gaps = {name: abs(_number(first[name], name) - _number(second[name], name)) for name in first}
    return worst(gaps, lowest=False)
