import sys

from meaqf import measure
from meaqf.spice import Session, SpiceError
from meaqf.trim import FIXTURE, ROOT, BenchError, cell_netlists, corner_from_environment

STOP = 100e-6
# the longest step: ngspice's truncation error still shortens the steps on the ramp and the CM edges, and at tt the
# three settling times came out within 0.01 us of those with 20 ns steps (runs/powerup_step.md)
STEP = 100e-9
MAX_STEPS = 20000
RAMP = 10e-6
TOLERANCE = 0.02
PAIRS = {'v1': ('xdut.v1p', 'xdut.v1n'), 'v2': ('outp', 'outn'), 'v3': ('xdut.v3p', 'xdut.v3n')}


def write_deck(corner, netlists, start):
    lines = [f'MEAQF powerup, {start} start', f'.include {corner.header}', f'.include {corner.netlist}']
    lines += [f'.include {path}' for path in netlists]
    lines += [f'.include {ROOT / FIXTURE}', '.option method=gear reltol=1e-4']
    if start != 'ramp':
        level = corner.conditions.vdd if start == 'high' else 0.0
        lines.append('.ic ' + ' '.join(f'v({node})={level:.4g}' for pair in PAIRS.values() for node in pair))
    lines.append('.save v(vcm) ' + ' '.join(f'v({node})' for pair in PAIRS.values() for node in pair))
    deck = corner.folder / f'powerup_{start}.sp'
    deck.write_text('\n'.join(lines + ['.end']) + '\n')
    return deck


def settle(corner, netlists, start):
    session = Session(corner.folder, seed=corner.seed)
    session.load(write_deck(corner, netlists, start).name)
    if start == 'ramp':
        # supply and every node from zero, vdd rising over 10 us
        session.command('alterparam tb_vdd0=0')
        session.command(f'alterparam tb_ramp={RAMP:.6g}')
        session.command('reset')
    time = session.transient(STEP, STOP, MAX_STEPS, uic=start == 'ramp')
    nodes = ['vcm'] + [node for pair in PAIRS.values() for node in pair]
    final = {node: session.vector(f'v({node})')[-1] for node in nodes}
    common = {name: (session.vector(f'v({p})') + session.vector(f'v({n})')) / 2 for name, (p, n) in PAIRS.items()}
    settled = measure.settle_time(time, common, session.vector('v(vcm)'), TOLERANCE)
    if start != 'ramp':
        return settled, None
    # the end of the start from zero must be the DC operating point, or AC runs around that point are wrong
    session.command('op')
    dc = {node: session.vector(f'v({node})')[0] for node in nodes}
    return settled, measure.largest_difference(final, dc)


def main():
    try:
        corner = corner_from_environment()
        netlists = cell_netlists()
        runs = {start: settle(corner, netlists, start) for start in ('ramp', 'high', 'low')}
    except measure.NotSettled as error:
        print(f'error: never settled: {error}', file=sys.stderr)
        return 1
    except (BenchError, SpiceError, measure.MeasureError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    times = {start: settled for start, (settled, _) in runs.items()}
    for start, value in times.items():
        print(f'settle_{start}_us = {value * 1e6:.6g}')
    _, gap = runs['ramp'][1]
    print(f'op_gap_mv = {gap * 1e3:.6g}')
    start, value = measure.worst(times, lowest=False)
    print(f'settle_us = {value * 1e6:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
