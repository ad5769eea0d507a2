import math
import os
import subprocess
import sys

import pytest

from meaqf import measure, qsweep, trim
from test_bench import ROOT, f0_model, figures, nearest, qinv_model, setup


def run(capsys):
    status = qsweep.main()
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def test_sweep_of_a_known_filter(tmp_path, monkeypatch, capsys):
    # 1/Q falls by 1e-3 per kelvin, so the trimmed filter passes through infinite Q near 56 C
    case = setup(tmp_path, monkeypatch, ideal_ftc=-5e-4, ideal_qtc=-1e-3)
    status, found, error = run(capsys)
    assert status == 0, error

    fcode = nearest(lambda code: f0_model(code, 1.2, 27, case), range(256), trim.F_TARGET)
    qcode = nearest(lambda code: qinv_model(code, 27, case), range(32), trim.QINV_TARGET)
    assert (found['f_code'], found['q_code']) == ([fcode], [qcode])
    assert found['v3_offset_mv'] == found['v3_offset_end_mv']

    table = qsweep.read_table(tmp_path / qsweep.TABLE)
    assert table.status == 'ok' and table.codes == (fcode, qcode)
    for vdd in qsweep.SUPPLIES:
        for temp in qsweep.TEMPERATURES:
            name = qsweep.point_name(vdd, temp)
            q = 1 / qinv_model(qcode, temp, case)
            f0_khz = f0_model(fcode, vdd, temp, case) / 1e3
            assert found[f'f0_{name}_khz'][0] == pytest.approx(f0_khz, rel=5e-4), name
            # the peak search reads a Q of some hundreds within 3%
            assert found[f'q_{name}'][0] == pytest.approx(q, rel=0.01 if abs(q) < 100 else 0.03), name
            assert table.points[(vdd, temp)][0] == found[f'f0_{name}_khz'][0]
            assert table.points[(vdd, temp)][1] == found[f'q_{name}'][0]
    assert found['q_1v08_t0'][0] == pytest.approx(18.0, rel=0.01)
    assert found['q_1v32_t70'][0] < 0
    assert found['f0_1v08_t0_khz'][0] < found['f0_1v32_t0_khz'][0]


def test_failed_trim_is_written_and_exits_non_zero(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, ideal_fmid=850e3)
    done = subprocess.run([sys.executable, '-m', 'meaqf.qsweep'], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ.copy(), timeout=120)
    assert done.returncode != 0
    assert 'trim failed' in done.stderr
    assert 'q_1v' not in done.stdout
    table = qsweep.read_table(tmp_path / qsweep.TABLE)
    assert table.status == 'trim failed'
    assert 'an end of 0..255' in table.reason
    assert not table.points


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv('SIGNOFF_NETLIST', raising=False)
    status, found, error = run(capsys)
    assert status == 1 and not found
    assert 'SIGNOFF_NETLIST' in error


def made_up(status='ok'):
    sweep = qsweep.Sweep(corner='ss', status=status, codes=(79, 11), offsets_mv=(0.5, 0.5))
    for vdd in qsweep.SUPPLIES:
        for temp in qsweep.TEMPERATURES:
            sweep.points[(vdd, temp)] = (450 + temp / 10 + vdd, 30 + temp - 10 * vdd, '')
    return sweep


def test_table_round_trip(tmp_path):
    sweep = made_up()
    sweep.points[(1.32, 70)] = (math.nan, math.nan, 'no peak: peak at the end of the sweep (1.5e+06 Hz)')
    path = tmp_path / 'qsweep.txt'
    qsweep.write_table(path, sweep)
    table = qsweep.read_table(path)
    assert (table.corner, table.status, table.codes, table.offsets_mv) == ('ss', 'ok', (79, 11), (0.5, 0.5))
    # unequal at the two ends, so that swapped supply and temperature are caught
    assert table.points[(1.08, 70)][:2] == pytest.approx((458.08, 89.2))
    assert table.points[(1.32, 0)][:2] == pytest.approx((451.32, 16.8))
    assert math.isnan(table.points[(1.32, 70)][1])
    assert table.points[(1.32, 70)][2].startswith('no peak: peak at the end')


def test_failed_trim_round_trip(tmp_path):
    path = tmp_path / 'qsweep.txt'
    qsweep.write_table(path, qsweep.Sweep(corner='ff', status='trim failed', reason='search ended at code 31',
                                          offsets_mv=(0.2,)))
    table = qsweep.read_table(path)
    assert (table.status, table.reason, table.codes, table.points) == ('trim failed', 'search ended at code 31', None, {})


@pytest.mark.parametrize('change', [
    lambda text: None,
    lambda text: text.replace('status ok\n', ''),
    lambda text: text.replace('status ok', 'status fine'),
    lambda text: text.replace('vdd_v temp_c f0_khz q note', 'vdd temp f0 q'),
    lambda text: text.replace('1.08 70 458.08 89.2', '1.08 70 458.08 eighty'),
    lambda text: text.replace('1.08 70 458.08 89.2\n', ''),
    lambda text: text.replace('1.2 30 ', '1.2 '),
    lambda text: text.replace('q_code 11\n', ''),
])
def test_reader_fails_on_a_missing_or_garbled_table(tmp_path, change):
    path = tmp_path / 'qsweep.txt'
    qsweep.write_table(path, made_up())
    text = change(path.read_text())
    if text is None:
        path.unlink()
    else:
        assert text != path.read_text()
        path.write_text(text)
    with pytest.raises(qsweep.TableError):
        qsweep.read_table(path)


def test_a_point_without_a_peak_is_written_and_fails(tmp_path, monkeypatch, capsys):
    setup(tmp_path, monkeypatch)
    original = trim.Trim.peak

    def peak(self, conditions, fcode, qcode):
        if conditions == trim.Conditions(1.32, 70):
            raise measure.MeasureError('peak at the end of the sweep (1.5e+06 Hz)')
        return original(self, conditions, fcode, qcode)

    monkeypatch.setattr(trim.Trim, 'peak', peak)
    status, found, error = run(capsys)
    assert status == 1
    assert 'no peak at 1v32_t70' in error
    assert 'q_1v32_t70' not in found and 'q_1v32_t60' in found
    table = qsweep.read_table(tmp_path / qsweep.TABLE)
    assert table.status == 'failed'
    assert math.isnan(table.points[(1.32, 70)][1])
    assert table.points[(1.32, 70)][2] == 'no peak: peak at the end of the sweep (1.5e+06 Hz)'
    assert len(table.offsets_mv) == 2
