import math
import os
import sys
from dataclasses import dataclass, field

from meaqf import measure
from meaqf.bench import Bench, figure
from meaqf.search import SearchError
from meaqf.spice import SpiceError
from meaqf.trim import BenchError, Conditions, corner_from_environment

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = tuple(range(0, 71, 10))
TABLE = 'qsweep.txt'
COLUMNS = ['vdd_v', 'temp_c', 'f0_khz', 'q', 'note']
STATUSES = ('ok', 'trim failed', 'failed')


class TableError(ValueError):
    pass


@dataclass
class Sweep:
    corner: str = ''
    status: str = 'ok'
    reason: str = ''
    codes: tuple = None
    offsets_mv: tuple = ()
    points: dict = field(default_factory=dict)


def point_name(vdd, temp):
    return f'{vdd:.2f}'.replace('.', 'v') + f'_t{temp:g}'


def write_table(path, sweep):
    lines = [f'corner {sweep.corner}', f'status {sweep.status}']
    if sweep.reason:
        lines.append('reason ' + ' '.join(sweep.reason.split()))
    if sweep.codes is not None:
        lines += [f'f_code {sweep.codes[0]}', f'q_code {sweep.codes[1]}']
    for key, value in zip(('v3_offset_mv', 'v3_offset_end_mv'), sweep.offsets_mv):
        lines.append(f'{key} {value:.6g}')
    lines.append(' '.join(COLUMNS))
    for (vdd, temp), (f0_khz, q, note) in sorted(sweep.points.items()):
        lines.append(f'{vdd:g} {temp:g} {f0_khz:.6g} {q:.6g}' + (f' {note}' if note else ''))
    path.write_text('\n'.join(lines) + '\n')


def _number(text, what):
    try:
        return float(text)
    except ValueError as error:
        raise TableError(f'{what} is not a number: {text!r}') from error


def read_table(path):
    if not path.is_file():
        raise TableError(f'no {path.name} in {path.parent}')
    sweep = Sweep(status=None)
    lines = path.read_text().splitlines()
    header = next((index for index, line in enumerate(lines) if line.split() == COLUMNS), None)
    if header is None:
        raise TableError(f'{path.name} has no column line ({" ".join(COLUMNS)})')

    codes = {}
    offsets = {}
    for line in lines[:header]:
        key, _, value = line.strip().partition(' ')
        value = value.strip()
        if not key:
            continue
        if key == 'corner':
            sweep.corner = value
        elif key == 'status':
            if value not in STATUSES:
                raise TableError(f'{path.name}: unknown status {value!r}')
            sweep.status = value
        elif key == 'reason':
            sweep.reason = value
        elif key in ('f_code', 'q_code'):
            codes[key] = int(_number(value, key))
        elif key in ('v3_offset_mv', 'v3_offset_end_mv'):
            offsets[key] = _number(value, key)
        else:
            raise TableError(f'{path.name}: unknown line {line!r}')
    if sweep.status is None:
        raise TableError(f'{path.name} has no status line')
    if sweep.status != 'ok' and not sweep.reason:
        raise TableError(f'{path.name}: status {sweep.status} without a reason')
    if codes:
        if len(codes) != 2:
            raise TableError(f'{path.name} holds only {", ".join(codes)}')
        sweep.codes = codes['f_code'], codes['q_code']
    sweep.offsets_mv = tuple(offsets[key] for key in ('v3_offset_mv', 'v3_offset_end_mv') if key in offsets)

    for line in lines[header + 1:]:
        words = line.split(maxsplit=4)
        if not words:
            continue
        if len(words) < 4:
            raise TableError(f'{path.name}: short row {line!r}')
        vdd, temp, f0_khz, q = (_number(word, name) for word, name in zip(words[:4], COLUMNS))
        sweep.points[(vdd, temp)] = (f0_khz, q, words[4] if len(words) > 4 else '')
    if sweep.status == 'ok':
        missing = [f'{vdd:g} V {temp:g} C' for vdd in SUPPLIES for temp in TEMPERATURES
                   if (vdd, temp) not in sweep.points]
        if missing or sweep.codes is None:
            raise TableError(f'{path.name} says ok but lacks ' + (', '.join(missing[:3]) or 'the codes'))
    return sweep


def sweep_codes(bench, sweep):
    fcode, qcode = sweep.codes
    failed = []
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            name = point_name(vdd, temp)
            try:
                peak = bench.trim.peak(Conditions(vdd, temp), fcode, qcode)
            except measure.MeasureError as error:
                sweep.points[(vdd, temp)] = (math.nan, math.nan, 'no peak: ' + ' '.join(str(error).split()))
                failed.append(name)
                continue
            sweep.points[(vdd, temp)] = (peak.f0_hz / 1e3, peak.q, '')
            figure(f'f0_{name}_khz', peak.f0_hz / 1e3)
            figure(f'q_{name}', peak.q)
    return failed


def main():
    sweep = Sweep(corner=os.environ.get('SIGNOFF_CORNER', ''))
    bench = None
    try:
        bench = Bench('qsweep', corner_from_environment())
        sweep.offsets_mv = (bench.trim.start() * 1e3,)
        figure('v3_offset_mv', sweep.offsets_mv[0])
        try:
            sweep.codes = bench.trim.run()
        except SearchError as error:
            sweep.status, sweep.reason = 'trim failed', str(error)
            sweep.codes = bench.trim.codes
            raise
        figure('f_code', sweep.codes[0])
        figure('q_code', sweep.codes[1])
        failed = sweep_codes(bench, sweep)
        sweep.offsets_mv += (bench.trim.check_offset() * 1e3,)
        figure('v3_offset_end_mv', sweep.offsets_mv[1])
        if failed:
            raise measure.MeasureError(f'no peak at {", ".join(failed)}')
    except (BenchError, SpiceError, SearchError, measure.MeasureError) as error:
        if sweep.status == 'ok':
            sweep.status, sweep.reason = 'failed', str(error)
        print(f'qsweep {sweep.status}: {error}', file=sys.stderr, flush=True)
        return 1
    finally:
        if bench is not None:
            write_table(bench.corner.folder / TABLE, sweep)
            bench.write_log()
    return 0


if __name__ == '__main__':
    sys.exit(main())
