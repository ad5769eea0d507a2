import os
import re
import sys
from pathlib import Path

import numpy as np

from meaqf import measure


def read_table(path, columns=4):
    # wrdata writes a column of the scale before each vector
    if not path.is_file():
        raise measure.MeasureError(f'no {path.name} in {path.parent}')
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f'{path.name} is garbled: {error}') from error
    if data.shape[1] < columns:
        raise measure.MeasureError(f'{path.name} has {data.shape[1]} columns, {columns} expected')
    return data


def read_response(path):
    data = read_table(path)
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def noise(folder):
    # noise is taken before trim, which is only meaningful on a filter that does not oscillate there
    peak = measure.peak(*read_response(folder / 'noise_ac.txt'))
    if peak.q <= 0:
        raise measure.MeasureError(f'signed Q is {peak.q:.4g} at the noise codes, so the filter is unstable')
    print(f'q_noise = {peak.q:.6g}')
    print(f'f0_noise_khz = {peak.f0_hz / 1e3:.6g}')


GROUPS = {
    'tail': ('xmtp', 'xmtn'),
    'input': ('xmip', 'xmin'),
    'degeneration': ('xr1', 'xr2'),
    'mirror': ('xmmdp', 'xmmdn', 'xmmop', 'xmmon', 'xrdp', 'xrdn', 'xrsp', 'xrsn'),
    'shift': ('xrlsp', 'xrlsn', 'xmgp', 'xmgn'),
    'cascode': ('xmcdp', 'xmcdn', 'xmcop', 'xmcon'),
    'source': ('xmpop', 'xmpon', 'xmqop', 'xmqon'),
    'sink': ('xmkp', 'xmkn', 'xrkp', 'xrkn'),
}
# a device's total carries no suffix: n.PATH.nsg13_lv_pmos, n.PATH.nr1, or a bench element's bare name
DEVICE = re.compile(r'^onoise_(?:n\.([\w.]+)\.n(?:sg13_lv_[np]mos|r1)|([a-z][a-z0-9]*))\s*=\s*(\S+)$')
TOTAL = re.compile(r'^f_total\s*=\s*(\S+)$')


def noise_shares(devices_text, log_text):
    # each device's total density (its parts carry a suffix and are skipped), grouped by its place in the OTA
    totals = [float(match[1]) for match in map(TOTAL.match, log_text.splitlines()) if match]
    if len(totals) != 1:
        raise measure.MeasureError(f'expected one f_total in the log, found {len(totals)}')
    groups = {name: 0.0 for name in [*GROUPS, 'bias']}
    spectrum = None
    for line in devices_text.splitlines():
        line = line.strip()
        if not line.startswith('onoise_'):
            continue
        match = DEVICE.match(line)
        if not match:
            continue
        path, value = match[1] or match[2], float(match[3])
        if path == 'spectrum':
            spectrum = value
            continue
        if path.startswith('xota.'):
            device = path.split('.')[1]
            group = next((name for name, members in GROUPS.items() if device in members), None)
            if group is None:
                raise measure.MeasureError(f'OTA device {device} belongs to no group')
        else:
            group = 'bias'
        groups[group] += value
    if not spectrum or spectrum <= 0:
        raise measure.MeasureError('no onoise_spectrum in the device file')
    counted = sum(groups.values())
    if abs(counted - spectrum) > 0.02 * spectrum:
        raise measure.MeasureError(f'device densities add to {counted:.4g}, the spectrum is {spectrum:.4g}')
    return {name: totals[0] * value / spectrum for name, value in groups.items()}


def ota_noise(folder):
    files = [folder / 'ota_noise_devices.txt', folder / 'run.log']
    for path in files:
        if not path.is_file():
            raise measure.MeasureError(f'no {path.name} in {folder}')
    for name, value in noise_shares(*(path.read_text() for path in files)).items():
        print(f'f_{name} = {value:.6g}')


STEP_AT = 2e-6
STEP_BAND = 2e-3


def cm_step(folder):
    data = read_table(folder / 'cm_step.txt')
    time, common = data[:, 0], data[:, 1]
    before = time < STEP_AT
    if np.count_nonzero(before) < 2 or np.count_nonzero(~before) < 2:
        raise measure.MeasureError('the run does not span the step')
    start, final = common[before][-1], common[-1]
    after = time >= STEP_AT
    settled = measure.settle_time(time[after], {'v3': common[after]}, final, STEP_BAND)
    print(f'cm_step_peak_mv = {1e3 * np.max(np.abs(common[after] - start)):.6g}')
    print(f'cm_step_shift_mv = {1e3 * (final - start):.6g}')
    print(f'cm_step_settle_ns = {1e9 * (settled - STEP_AT):.6g}')


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    steps = {'noise': noise, 'ota_noise': ota_noise, 'cm_step': cm_step}
    if len(argv) != 1 or argv[0] not in steps:
        print('usage: python3 -m meaqf.post noise|ota_noise|cm_step', file=sys.stderr)
        return 2
    folder = Path(os.environ.get('SIGNOFF_DIR', '.'))
    try:
        steps[argv[0]](folder)
    except measure.MeasureError as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
