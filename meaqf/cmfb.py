import re
import sys

import numpy as np

from meaqf import measure
from meaqf.spice import Session, SpiceError
from meaqf.trim import FIXTURE, ROOT, BenchError, cell_netlists, corner_from_environment

SWEEP = (20, 1e3, 1e9)
# each loop is broken where its CMFB drives cmc: the CMFB's output becomes y, the OTAs' side keeps the net (x)
FILTER_LOOPS = {'v1': ('meaqf_biquad', 'xcmfb1', 'xdut.'), 'v3': ('meaqf_biquad', 'xcmfb3', 'xdut.'),
                'v2': ('meaqf_int2', None, 'xdut.xint2.')}
INT2_LOOPS = {'v2': ('meaqf_int2', None, 'xdut.')}
INT2_FIXTURE = 'benches/fixture_int2.sp'
INT2_CELLS = ('meaqf_bias', 'meaqf_vcm', 'meaqf_capbank', 'meaqf_ota', 'meaqf_ota_damp')
# position of the cmc pin on each CMFB instance line, and int2's own name for that net
CMC = {'meaqf_cmfb': 4, 'meaqf_cmfb3': 3}
INT2_CMC = 'cmc'


def break_flat(lines, first, last, tag):
    # in a flat (extracted) int2 the CMFB's devices are those whose drain or source is on cmc; the CM sinks of
    # the OTA only have their gates there, so they stay on x
    moved = 0
    for index in range(first, last):
        tokens = lines[index].split()
        if len(tokens) > 5 and tokens[0][0] in 'xX' and INT2_CMC in (tokens[1], tokens[3]):
            tokens[1:5] = [f'tb_y{tag}' if node == INT2_CMC else node for node in tokens[1:5]]
            lines[index] = ' '.join(tokens)
            moved += 1
    if not moved:
        raise BenchError(f'no device drives {INT2_CMC} in the flat meaqf_int2')
    return moved


def break_loop(text, subckt, instance, tag):
    lines = text.splitlines()
    first = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[:2] == ['.subckt', subckt]:
            first = index + 1
        elif first is not None and tokens and tokens[0].lower() == '.ends':
            if instance is None and break_flat(lines, first, index, tag):
                x = INT2_CMC
                lines[index:index] = [f'vtian{tag} {x} tb_y{tag} dc 0 ac {{tb_vinj{tag}}}',
                                      f'itian{tag} 0 {x} dc 0 ac {{tb_iinj{tag}}}']
                return '\n'.join(lines) + '\n', x
            break
        elif first is not None and tokens and tokens[-1] in CMC and instance in (None, tokens[0]):
            pin = CMC[tokens[-1]]
            x = tokens[pin]
            tokens[pin] = f'tb_y{tag}'
            lines[index] = ' '.join(tokens)
            lines[index + 1:index + 1] = [f'vtian{tag} {x} tb_y{tag} dc 0 ac {{tb_vinj{tag}}}',
                                          f'itian{tag} 0 {x} dc 0 ac {{tb_iinj{tag}}}']
            return '\n'.join(lines) + '\n', x
    raise BenchError(f'no CMFB instance {instance or ""} in {subckt}')


def defined(text):
    return {match.lower() for match in re.findall(r'^\.subckt\s+(\S+)', text, re.M | re.I)}


def write_deck(corner, netlists, loops, fixture):
    # signoff's own netlist holds the drawn int2, so it is broken in a copy like the built netlists
    texts = {'signoff.spice': corner.netlist.read_text()}
    texts.update({path.name: path.read_text() for path in netlists
                  if not defined(path.read_text()) & defined(texts['signoff.spice'])})
    nodes = {}
    for tag, (subckt, instance, _) in loops.items():
        name = next((name for name, text in texts.items() if subckt in defined(text)), None)
        if name is None:
            raise BenchError(f'no netlist defines {subckt}')
        texts[name], nodes[tag] = break_loop(texts[name], subckt, instance, tag)
    lines = ['MEAQF CM loop gains', f'.include {corner.header}']
    for name, text in texts.items():
        (corner.folder / name).write_text(text)
        lines.append(f'.include {corner.folder / name}')
    lines += ['.param ' + ' '.join(f'tb_vinj{tag}=0 tb_iinj{tag}=0' for tag in loops),
              f'.include {ROOT / fixture}', '.option method=gear reltol=1e-4', '.end']
    deck = corner.folder / 'cmfb.sp'
    deck.write_text('\n'.join(lines) + '\n')
    return deck, nodes


def loop_gain(session, loops, tag, node):
    runs = []
    for source in ('vinj', 'iinj'):
        for other in loops:
            session.command(f'alterparam tb_vinj{other}=0')
            session.command(f'alterparam tb_iinj{other}=0')
        session.command(f'alterparam tb_{source}{tag}=1')
        session.command('reset')
        session.command(f'ac dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}')
        prefix = loops[tag][2]
        names = {name.lower() for name in session.names()}
        current = next((name for name in names if name.endswith(f'vtian{tag}#branch')), None)
        if current is None:
            raise BenchError(f'no branch current of vtian{tag} among the vectors')
        runs += [session.vector(f'v({prefix}{node})'), session.vector(current)]
    return session.vector('frequency'), measure.tian(*runs)


def main(argv=sys.argv[1:]):
    try:
        if argv == ['int2']:
            loops, fixture = INT2_LOOPS, INT2_FIXTURE
            netlists = [ROOT / f'build/netlists/{cell}.spice' for cell in INT2_CELLS]
            missing = [str(path) for path in netlists if not path.is_file()]
            if missing:
                raise BenchError(f'no netlist {", ".join(missing)} (make netlists builds it)')
        elif not argv:
            loops, fixture, netlists = FILTER_LOOPS, FIXTURE, cell_netlists()
        else:
            raise BenchError(f'unknown arguments {" ".join(argv)}; none for the filter, int2 for that block alone')
        corner = corner_from_environment()
        deck, nodes = write_deck(corner, netlists, loops, fixture)
        session = Session(corner.folder, seed=corner.seed)
        session.load(deck.name)
        margins = {}
        for tag, node in nodes.items():
            freq, gain = loop_gain(session, loops, tag, node)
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
