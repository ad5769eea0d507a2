import math

import numpy as np
import pytest

from meaqf.spice import Session, SpiceError, run_batch

RC = """rc low-pass
.param rval=1k
v1 in 0 dc 0 ac 1
r1 in out {rval}
c1 out 0 1n
.ac dec 200 1k 10meg
.end
"""

MISMATCH = """resistor divider with a mismatch draw
.param rval=1k
.param deviation=agauss(0, 1, 1)
v1 in 0 dc 1
r1 in out {rval*(1+0.1*deviation)}
r2 out 0 1k
.op
.end
"""


def corner(freq, response):
    level = 20 * np.log10(np.abs(response))
    index = int(np.nonzero(level < -3.0103)[0][0])
    fraction = (level[index - 1] + 3.0103) / (level[index - 1] - level[index])
    return math.exp(math.log(freq[index - 1]) + fraction * math.log(freq[index] / freq[index - 1]))


FALLBACK = """divider whose operating point may come only from ngspice's transient start
.option noopiter gminsteps=0 srcsteps=0
v1 in 0 dc 1
r1 in out 1k
r2 out 0 1k
.end
"""


def write(folder, name, text):
    (folder / name).write_text(text)
    return folder / name


def test_rc_corner_and_alterparam(tmp_path):
    write(tmp_path, 'rc.sp', RC)
    session = Session(tmp_path)
    session.load('rc.sp')
    session.command('run')
    assert {'frequency', 'out', 'in'} <= set(session.names())
    freq = session.vector('frequency')
    assert freq.dtype == np.float64
    response = session.vector('v(out)')
    assert np.iscomplexobj(response)
    expected = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert corner(freq, response) == pytest.approx(expected, rel=0.01)

    session.command('alterparam rval=2k')
    session.command('reset')
    session.command('run')
    assert corner(session.vector('frequency'), session.vector('v(out)')) == pytest.approx(expected / 2, rel=0.01)
    assert any(line.startswith('No. of Data Rows') for line in session.output)


def test_printed_output_and_tran_vector(tmp_path):
    write(tmp_path, 'rc.sp', RC)
    session = Session(tmp_path)
    session.load('rc.sp')
    session.command('tran 10n 5u')
    time = session.vector('time')
    assert time.dtype == np.float64 and time[-1] == pytest.approx(5e-6)
    lines = session.command('print v(in)[0]')
    assert any(line.startswith('v(in)[0] = ') for line in lines)


def test_mismatch_draw_kept_across_reset(tmp_path):
    write(tmp_path, 'divider.sp', MISMATCH)
    session = Session(tmp_path, seed=7)
    session.load('divider.sp')
    session.command('run')
    first = session.vector('v(out)')[0]
    session.command('reset')
    session.command('run')
    assert session.vector('v(out)')[0] == first

    deviation = ((1e3 / first - 1e3) / 1e3 - 1) / 0.1
    session.command('alterparam rval=2k')
    session.command('reset')
    session.command('run')
    assert session.vector('v(out)')[0] == pytest.approx(1e3 / (2e3 * (1 + 0.1 * deviation) + 1e3), rel=1e-9)

    other = Session(tmp_path, seed=8)
    other.load('divider.sp')
    other.command('run')
    assert other.vector('v(out)')[0] != pytest.approx(first, rel=1e-6)
    with pytest.raises(SpiceError):
        session.command('run')


@pytest.mark.parametrize('deck', [
    RC.replace('.end', '.foo bar\n.end'),
    RC.replace('r1 in out {rval}', 'r1 in out'),
    RC.replace('.end', '.include missing_models.lib\n.end'),
])
def test_broken_deck_raises(tmp_path, deck):
    write(tmp_path, 'broken.sp', deck)
    session = Session(tmp_path)
    with pytest.raises(SpiceError):
        session.load('broken.sp')

    write(tmp_path, 'rc.sp', RC)
    session.load('rc.sp')
    session.command('run')
    assert session.vector('v(out)').size > 100


def test_refused_commands_raise(tmp_path):
    write(tmp_path, 'rc.sp', RC)
    session = Session(tmp_path)
    with pytest.raises(SpiceError):
        session.load('missing.sp')
    session.load('rc.sp')
    for text in ['nonsense_command', 'print v(nowhere)', 'tran 1n 1u 2u']:
        with pytest.raises(SpiceError):
            session.command(text)
    session.command('run')
    with pytest.raises(SpiceError):
        session.vector('v(nowhere)')
    with pytest.raises(SpiceError):
        Session(tmp_path / 'absent')


def test_run_batch_figures(tmp_path):
    deck = RC.replace('.ac dec 200 1k 10meg\n', '') + '.control\nset num_threads=1\nac dec 200 1k 10meg\n' \
        'meas ac f3db when vdb(out)=-3.0103\nlet f3db_khz = f3db/1e3\nprint f3db_khz\necho "stages = 1"\n.endc\n'
    figures = run_batch(write(tmp_path, 'batch.sp', deck.replace('.end\n', '') + '.end\n'))
    assert figures['f3db_khz'] == pytest.approx(1e-3 / (2 * math.pi * 1e3 * 1e-9), rel=0.01)
    assert figures['f3db'] == pytest.approx(figures['f3db_khz'] * 1e3)
    assert figures['stages'] == 1


def test_run_batch_failures(tmp_path):
    with pytest.raises(SpiceError):
        run_batch(tmp_path / 'missing.sp')
    with pytest.raises(SpiceError):
        run_batch(write(tmp_path, 'include.sp', RC.replace('.end', '.include missing_models.lib\n.end')))
    silent = RC.replace('.ac dec 200 1k 10meg\n', '.control\nset num_threads=1\nac dec 10 1k 1meg\n.endc\n')
    with pytest.raises(SpiceError):
        run_batch(write(tmp_path, 'silent.sp', silent))
    failing = silent.replace('ac dec 10 1k 1meg\n', 'ac dec 10 1k 1meg\nmeas ac f3db when vdb(out)=-90\nprint f3db\n')
    with pytest.raises(SpiceError):
        run_batch(write(tmp_path, 'failing.sp', failing))


def test_transient_bounded_by_steps(tmp_path):
    write(tmp_path, 'rc.sp', RC.replace('v1 in 0 dc 0 ac 1', 'v1 in 0 dc 0 ac 1 sin(0 1 1meg)'))
    session = Session(tmp_path)
    session.load('rc.sp')
    time = session.transient(2e-9, 8e-6, 8000)
    assert time[-1] == pytest.approx(8e-6)
    assert 4000 <= time.size <= 8000
    out = session.vector('v(out)')
    assert np.abs(out[time > 6e-6]).max() == pytest.approx(1 / math.hypot(1, 2 * math.pi * 1e6 * 1e-6), rel=0.02)

    with pytest.raises(SpiceError, match='more than 500 steps'):
        session.transient(2e-9, 8e-6, 500)
    assert session.transient(2e-9, 8e-6, 8000).size == time.size
    assert not any('stop after' in line for line in session.command('status'))
    for args in [(0, 1e-6, 100), (1e-9, 1e-6, 0), (1e-9, 1e-6, 100, 2e-6)]:
        with pytest.raises(SpiceError):
            session.transient(*args)


def test_operating_point_from_a_transient_start_fails(tmp_path):
    # with direct Newton, gmin and source stepping off, ngspice takes the end of a transient start as the operating
    # point, which need not be a DC solution; the same divider solved by Newton gives 0.5 V
    write(tmp_path, 'fallback.sp', FALLBACK)
    session = Session(tmp_path)
    session.load('fallback.sp')
    with pytest.raises(SpiceError, match='(?i)transient op started'):
        session.command('op')
    write(tmp_path, 'newton.sp', FALLBACK.replace('.option noopiter gminsteps=0 srcsteps=0\n', ''))
    session.load('newton.sp')
    session.command('op')
    assert session.vector('out')[0] == pytest.approx(0.5, rel=1e-9)
