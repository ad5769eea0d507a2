import sys

import numpy as np

from meaqf import measure
from meaqf.spice import Session, SpiceError
from meaqf.trim import FIXTURE, ROOT, BenchError, cell_netlists, corner_from_environment

SWEEP = (20, 1e3, 1e9)
# each loop is broken where its CMFB drives cmc: the CMFB's output becomes y, the OTAs' side keeps the net (x)
LOOPS = {'v1': ('meaqf_biquad', 'xcmfb1'), 'v3': ('meaqf_biquad', 'xcmfb3'), 'v2': ('meaqf_int2', None)}
# position of the cmc pin on each CMFB instance line
CMC = {'meaqf_cmfb': 4, 'meaqf_cmfb3': 3}


def break_loop(text, subckt, instance, tag):
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[:2] == ['.subckt', subckt]:
            inside = True
        elif inside and tokens and tokens[0] == '.ends':
            break
        elif inside and tokens and tokens[-1] in ('meaqf_cmfb', 'meaqf_cmfb3') and instance in (None, tokens[0]):
            pin = CMC[tokens[-1]]
            x = tokens[pin]
            tokens[pin] = f'tb_y{tag}'
            lines[index] = ' '.join(tokens)
            lines[index + 1:index + 1] = [f'vtian{tag} {x} tb_y{tag} dc 0 ac {{tb_vinj{tag}}}',
                                          f'itian{tag} 0 {x} dc 0 ac {{tb_iinj{tag}}}']
            return '\n'.join(lines) + '\n', x
    raise BenchError(f'no CMFB instance {instance or ""} in {subckt}')


def write_deck(corner, netlists):
    texts = {path.name: path.read_text() for path in netlists}
    nodes = {}
    for tag, (subckt, instance) in LOOPS.items():
        name = f'{subckt}.spice'
        if name not in texts:
            raise BenchError(f'no netlist {name} among {", ".join(texts)}')
        texts[name], nodes[tag] = break_loop(texts[name], subckt, instance, tag)
    lines = ['MEAQF CM loop gains', f'.include {corner.header}', f'.include {corner.netlist}']
    for name, text in texts.items():
        (corner.folder / name).write_text(text)
        lines.append(f'.include {corner.folder / name}')
    lines += ['.param ' + ' '.join(f'tb_vinj{tag}=0 tb_iinj{tag}=0' for tag in LOOPS),
              f'.include {ROOT / FIXTURE}', '.option method=gear reltol=1e-4', '.end']
    deck = corner.folder / 'cmfb.sp'
    deck.write_text('\n'.join(lines) + '\n')
    return deck, nodes


def loop_gain(session, tag, node):
    runs = []
    for source in ('vinj', 'iinj'):
        for other in LOOPS:
            session.command(f'alterparam tb_vinj{other}=0')
            session.command(f'alterparam tb_iinj{other}=0')
        session.command(f'alterparam tb_{source}{tag}=1')
        session.command('reset')
        session.command(f'ac dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}')
        prefix = 'xdut.xint2.' if tag == 'v2' else 'xdut.'
        names = {name.lower() for name in session.names()}
        current = next((name for name in names if name.endswith(f'vtian{tag}#branch')), None)
        if current is None:
            raise BenchError(f'no branch current of vtian{tag} among the vectors')
        runs += [session.vector(f'v({prefix}{node})'), session.vector(current)]
    return session.vector('frequency'), measure.tian(*runs)


def main():
    try:
        corner = corner_from_environment()
        deck, nodes = write_deck(corner, cell_netlists())
        session = Session(corner.folder, seed=corner.seed)
        session.load(deck.name)
        margins = {}
        for tag, node in nodes.items():
            freq, gain = loop_gain(session, tag, node)
            try:
                margins[tag] = measure.phase_margin(freq, gain)
            except measure.MeasureError as error:
                raise measure.MeasureError(f'loop {tag}: {error}') from error
            print(f'pm_{tag}_deg = {margins[tag]:.6g}')
            crossing = freq[np.nonzero(np.abs(gain) < 1)[0][0]]
            print(f'fc_{tag}_khz = {crossing / 1e3:.6g}')
        tag, worst = measure.worst(margins)
    except (BenchError, SpiceError, measure.MeasureError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    print(f'pm_deg = {worst:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
