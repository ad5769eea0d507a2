import os
import re
import sys
from pathlib import Path

import numpy as np

from meaqf import measure, post

BLOCKS = ('gm1', 'gm2', 'gm4', 'damping', 'r5', 'cmfb', 'bias', 'capbank', 'ccarray', 'load', 'bench', 'dummy')
OTAS = {'xgm1': 'gm1', 'xgm4': 'gm4'}
CELLS = {'xgm3': 'damping', 'xgm6': 'damping', 'xr5p': 'r5', 'xr5n': 'r5', 'xcmfb1': 'cmfb', 'xcmfb3': 'cmfb',
         'xbias': 'bias', 'xvcm': 'bias', 'xbank1': 'capbank', 'xbank2': 'capbank'}
INT2 = {'xcmfb': 'cmfb', 'xcc': 'ccarray'}
MOS = ('sg13_lv_nmos', 'sg13_lv_pmos')
SPECTRUM = 'onoise_spectrum'
TOTAL = 'onoise_total'
UNDERSCORE = re.compile('_')


def read_raw(path):
    # ngspice's binary rawfile of one real plot: a text header, then every vector's value point by point
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f'no {path.name} in {path.parent}')
    blob = path.read_bytes()
    marker = blob.find(b'Binary:\n')
    if marker < 0:
        raise measure.MeasureError(f'{path.name} is not a binary rawfile')
    header = blob[:marker].decode(errors='replace').splitlines()
    fields = dict(line.split(':', 1) for line in header if ':' in line and not line.startswith('\t'))
    try:
        count = int(fields['No. Variables'])
        points = int(fields['No. Points'])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f'{path.name} has no variable or point count') from error
    if fields.get('Flags', '').strip() != 'real':
        raise measure.MeasureError(f'{path.name} is not a real plot')
    start = header.index('Variables:') + 1 if 'Variables:' in header else None
    rows = header[start:start + count] if start else []
    names = [row.split('\t')[2] for row in rows if row.count('\t') >= 3]
    if len(names) != count:
        raise measure.MeasureError(f'{path.name} lists {len(names)} of {count} variables')
    data = np.frombuffer(blob, dtype='<f8', offset=marker + len('Binary:\n'))
    if data.size != count * points:
        raise measure.MeasureError(f'{path.name} holds {data.size} values, {count * points} expected')
    return names, data.reshape(points, count)


def device_parts(names, prefix='onoise_'):
    # columns of each device's parts (the PSP and r3_cmc noise sources, a resistor's _thermal and _1overf). ngspice's
    # integrated total of an OSDI device is not the sum of its parts, while the parts add up to onoise_total, so the
    # parts are what is summed in both plots
    known = set(names)
    devices, parts = [], {}
    for column, name in enumerate(names):
        if not name.startswith(prefix) or name in (SPECTRUM, TOTAL):
            continue
        cuts = [match.start() for match in UNDERSCORE.finditer(name, len(prefix))]
        owners = [name[:cut] for cut in cuts if name[:cut] in known]
        if owners:
            parts.setdefault(owners[-1][len(prefix):], []).append(column)
        else:
            devices.append((name[len(prefix):], column))
    if not devices:
        raise measure.MeasureError('no device noise in the plot')
    if len({device for device, _ in devices}) != len(devices):
        raise measure.MeasureError('a device appears twice in the plot')
    return {device: parts.get(device, [column]) for device, column in devices}


def spice_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        raw = raw.strip()
        if not raw or raw.startswith('*'):
            continue
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt(text, name):
    body, inside = [], False
    for line in spice_lines(text):
        words = line.split()
        if words[0] == '.subckt' and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0].startswith('.ends'):
            return ports, body
        elif inside:
            body.append(words)
    raise measure.MeasureError(f'no .subckt {name}')


def elements(body):
    # (name, model, terminals) with the bulk dropped, since it carries no signal here
    result = []
    for words in body:
        name = words[0]
        if name.startswith('x'):
            nets = [word for word in words[1:] if '=' not in word]
            model, nets = nets[-1], nets[:-1]
            if model in MOS:
                nets = nets[:3]
            elif model == 'rppd':
                nets = nets[:2]
            result.append((name, model, nets))
        elif name.startswith(('r', 'c')):
            result.append((name, name[0], words[1:3]))
    return result


def signatures(items):
    # a MOS is known by its gate and channel nets, a resistor by the ends of its series chain, so that fingers and
    # the layout's resistor segments find the schematic device that they were drawn from
    counts = {}
    for _, model, nets in items:
        if model == 'c':
            continue
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    resistors = [(name, nets) for name, model, nets in items if model == 'rppd' and nets[0] != nets[1]]
    middle = {net for net in counts if counts[net] == 2
              and sum(nets.count(net) for _, nets in resistors) == 2}
    chain = {name: name for name, _ in resistors}

    def root(name):
        while chain[name] != name:
            name = chain[name]
        return name

    for net in middle:
        ends = [name for name, nets in resistors if net in nets]
        chain[root(ends[0])] = root(ends[1])
    ends = {}
    for name, nets in resistors:
        ends.setdefault(root(name), set()).update(net for net in nets if net not in middle)
    result = {}
    for name, model, nets in items:
        if model in MOS:
            result[name] = (model, nets[1], frozenset((nets[0], nets[2])))
        elif model == 'rppd' and name in chain:
            result[name] = ('rppd', frozenset(ends[root(name)]))
    return result


def drawn_roles(layout_text, ota_text, instance):
    # the extracted meaqf_int2 against the schematic meaqf_ota, seen through its instance in int2
    ports, body = subckt(ota_text, 'meaqf_ota')
    if len(instance) != len(ports):
        raise measure.MeasureError(f'the OTA instance has {len(instance)} nets, meaqf_ota {len(ports)} ports')
    outside = dict(zip(ports, instance))
    items = [(name, model, [outside.get(net, 'xota_' + net) for net in nets]) for name, model, nets in elements(body)]
    known = {}
    for name, signature in signatures(items).items():
        role = ota_role(name)
        if known.setdefault(signature, role) != role:
            raise measure.MeasureError(f'OTA devices of {known[signature]} and {role} look alike')
    _, layout = subckt(layout_text, 'meaqf_int2')
    drawn = elements(layout)
    found = signatures(drawn)
    roles = {}
    for name, model, nets in drawn:
        if model == 'c':
            continue
        if len(set(nets)) == 1 or model == 'r':
            roles[name] = ('dummy', '')
        elif any(net.startswith('xcmfb_') for net in nets):
            roles[name] = ('cmfb', '')
        elif model == 'cap_cmim' or any(net.startswith('xcc_') for net in nets):
            roles[name] = ('ccarray', '')
        elif found.get(name) in known:
            roles[name] = ('gm2', known[found[name]])
        else:
            raise measure.MeasureError(f'drawn device {name} ({model} on {" ".join(nets)}) matches no OTA device')
    return roles


def place(device, drawn):
    # ngspice names a source by type letter, instance path and leaf element
    path = device.split('.')[1:] if '.' in device else []
    if not path:
        return 'bench', ''
    if path[0] != 'xdut':
        return ('load', '') if path[0].startswith('xload') else ('bench', '')
    cell = path[1]
    if cell in OTAS:
        return OTAS[cell], ota_role(path[2])
    if cell in CELLS:
        return CELLS[cell], ''
    if cell == 'xint2':
        inner = path[2]
        if inner == 'xota':
            return 'gm2', ota_role(path[3])
        if inner in INT2:
            return INT2[inner], ''
        if inner in drawn:
            return drawn[inner]
    raise measure.MeasureError(f'noise source {device} belongs to no block')


def ota_role(name):
    role = next((group for group, members in post.GROUPS.items() if name in members), None)
    if role is None:
        raise measure.MeasureError(f'OTA device {name} belongs to no group')
    return role


def group(powers, drawn):
    blocks = dict.fromkeys(BLOCKS, 0.0)
    roles = {(ota, role): 0.0 for ota in ('gm1', 'gm2', 'gm4') for role in post.GROUPS}
    for device, power in powers.items():
        block, role = place(device, drawn)
        blocks[block] += power
        if role:
            roles[block, role] += power
    return blocks, roles


def split(names, data, drawn):
    # mean-square output noise by block and OTA role
    names = list(names)
    if SPECTRUM not in names or names[0] != 'frequency':
        raise measure.MeasureError('the plot has no frequency or onoise_spectrum')
    freq, spectrum = data[:, 0], data[:, names.index(SPECTRUM)]
    if freq.size < 3 or np.any(np.diff(freq) <= 0) or np.any(spectrum <= 0) or not np.all(np.isfinite(data)):
        raise measure.MeasureError('the noise plot is not a finite sweep')
    densities = {device: data[:, columns].sum(axis=1) for device, columns in device_parts(names).items()}
    error = np.max(np.abs(sum(densities.values()) - spectrum) / spectrum)
    if error > 0.01:
        raise measure.MeasureError(f'device densities miss the spectrum by {100 * error:.2f}%')
    powers = {device: float(np.trapezoid(density, freq)) for device, density in densities.items()}
    return (float(np.trapezoid(spectrum, freq)), *group(powers, drawn))


def ngspice_split(names, data, drawn):
    # ngspice's own integrated figures, grouped alike
    names = list(names)
    if TOTAL not in names or data.shape[0] != 1 or not np.all(np.isfinite(data)):
        raise measure.MeasureError('the integrated plot has no finite onoise_total')
    values = data[0]
    powers = {device: float(values[columns].sum())
              for device, columns in device_parts(names, TOTAL + '_').items()}
    total = float(values[names.index(TOTAL)])
    if abs(sum(powers.values()) - total) > 0.01 * total:
        raise measure.MeasureError(f'integrated parts add to {sum(powers.values()):.4g}, onoise_total is {total:.4g}')
    return (total, *group(powers, drawn))


def noise_split(folder, int2_netlist):
    peak = measure.peak(*post.read_response(folder / 'noise_split_ac.txt'))
    if peak.q <= 0:
        raise measure.MeasureError(f'signed Q is {peak.q:.4g} at the noise codes, so the filter is unstable')
    names, data = read_raw(folder / 'noise_split.raw')
    cells = (folder / 'cells.spice').read_text()
    _, int2 = subckt(cells, 'meaqf_int2')
    drawn = {}
    if not any(words[0] == 'xota' for words in int2):
        instance = next((words[1:-1] for words in map(str.split, spice_lines(int2_netlist.read_text()))
                         if words[0] == 'xota'), None)
        if instance is None:
            raise measure.MeasureError(f'no xota in {int2_netlist}')
        drawn = drawn_roles(cells, cells, instance)
    total, blocks, roles = split(names, data, drawn)
    _, bench_blocks, _ = ngspice_split(*read_raw(folder / 'noise_bench.raw'), drawn)
    print(f'q_noise = {peak.q:.6g}')
    print(f'f0_noise_khz = {peak.f0_hz / 1e3:.6g}')
    print(f'vn_split_mvrms = {1e3 * np.sqrt(total):.6g}')
    for block, power in blocks.items():
        print(f'{block}_mv2 = {1e6 * power:.6g}')
    for (ota, role), power in roles.items():
        print(f'{ota}_{role}_mv2 = {1e6 * power:.6g}')
    for block, power in bench_blocks.items():
        print(f'ngspice_{block}_mv2 = {1e6 * power:.6g}')


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print('usage: python3 -m meaqf.noise_split', file=sys.stderr)
        return 2
    folder = Path(os.environ.get('SIGNOFF_DIR', '.'))
    try:
        noise_split(folder, Path('build/netlists/meaqf_int2.spice'))
    except (measure.MeasureError, OSError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
