import sys

import pytest

from meaqf import qsweep, qtemp_plot, review_runs
from meaqf.review_runs import Run

KNOWN = {
    'tt': {'name': 'tt', 'process': 'tt', 'vdd': 1.2, 'temp': 27},
    'ss': {'name': 'ss', 'process': 'ss', 'res': 'wcs', 'cap': 'wcs', 'hbt': 'wcs', 'vdd': 1.2, 'temp': 27},
    'ff': {'name': 'ff', 'process': 'ff', 'res': 'bcs', 'cap': 'bcs', 'hbt': 'bcs', 'vdd': 1.2, 'temp': 27},
}


def sweep_of(corner, offset):
    sweep = qsweep.Sweep(corner=corner, codes=(124, 19), offsets_mv=(0.25, 0.25))
    for vdd in qsweep.SUPPLIES:
        for temp in qsweep.TEMPERATURES:
            sweep.points[(vdd, temp)] = (455 + vdd, offset + temp - 10 * vdd, '')
    return sweep


def qtemp_run(build, corner, text, sweep=None):
    run = Run('qsweep', corner, review_runs.sim_command('qsweep', corner, build / corner), build / corner, text, 0)
    if sweep is not None:
        folder = run.out / 'spec/qsweep' / corner
        folder.mkdir(parents=True)
        qsweep.write_table(folder / qsweep.TABLE, sweep)
    return run


def test_summary_reads_figures_and_faults():
    text = ('trim ff_wcs temp=70.0 vdd=1.32: f0_khz=449.9, q=-51.5, gain_db=none\n'
            'row f0, met on the schematic: 449.9 kHz\n')
    assert review_runs.summary(text, 'trim', 'ff_wcs') == ({'f0_khz': 449.9, 'q': -51.5, 'gain_db': None}, '')
    values, fault = review_runs.summary(text, 'trim', 'ff_low_hot')
    assert values is None and fault == 'trim ff_wcs temp=70.0 vdd=1.32: f0_khz=449.9, q=-51.5, gain_db=none'

    failed = ('trim ff_hot: the command of bench trim exited with 1: trim failed: search ended at code 31, an end '
              'of 0..31; see /tmp/run/command.log\n')
    assert review_runs.summary(failed, 'trim', 'ff_hot') == (
        None, 'the command of bench trim exited with 1: trim failed: search ended at code 31, an end of 0..31')
    assert review_runs.summary('', 'trim', 'tt') == (None, 'signoff sim printed nothing')
    many = 'qsweep tt: a=1, b=2 and 40 more\n'
    assert review_runs.summary(many, 'qsweep', 'tt') == ({'a': 1.0, 'b': 2.0}, '')


def test_qtemp_report_records_every_process(tmp_path):
    failed = qsweep.Sweep(corner='ff', status='trim failed', reason='search ended at code 31, an end of 0..31',
                          offsets_mv=(0.1,))
    runs = [
        qtemp_run(tmp_path, 'tt', 'qsweep tt: v3_offset_mv=0.25, f_code=124\n', sweep_of('tt', 40)),
        qtemp_run(tmp_path, 'ss', 'error: there is no corner ss\n'),
        qtemp_run(tmp_path, 'ff', 'qsweep ff: the command of bench qsweep exited with 1: qsweep trim failed\n', failed),
    ]
    text, count, measured = review_runs.qtemp_report(runs, KNOWN)
    assert (count, measured) == (2, 2)
    assert f'signoff sim review/meaqf_review.toml qsweep --corner C --out {tmp_path}/C' in text
    assert '| ff | ff | bcs | trim failed: search ended at code 31, an end of 0..31 |' in text
    assert '| ss | ss | wcs | failed: error: there is no corner ss |' in text
    assert '| tt | tt | typical | done | 124 | 19 | 0.25 to 0.25 |' in text

    curves = review_runs.read_report(text)
    assert curves['ss'] is None and curves['ff'] is None
    assert set(curves['tt']) == set(qsweep.SUPPLIES)
    # Q = 40 + T - 10 vdd, unequal at the two ends of both axes
    assert curves['tt'][1.08][-1] == pytest.approx((70, 99.2))
    assert curves['tt'][1.32][0] == pytest.approx((0, 26.8))


def test_qtemp_report_keeps_a_bench_fault_over_its_table(tmp_path):
    # signoff refused the run though the table says ok, as when the bench never read its netlist
    runs = [qtemp_run(tmp_path, 'tt', 'qsweep tt: the command of bench qsweep never read $SIGNOFF_NETLIST\n',
                      sweep_of('tt', 40))]
    text, count, _ = review_runs.qtemp_report(runs, KNOWN)
    assert count == 1
    assert 'failed: the command of bench qsweep never read $SIGNOFF_NETLIST' in text


@pytest.mark.parametrize('change', [
    lambda text: text.split('## ')[0],
    lambda text: text.replace('| 70 | 456.1 | 99.2 |', '| 70 | 456.1 | ninety |'),
    lambda text: text.replace('| 70 | 456.1 | 99.2 |', '| 70 | 99.2 |'),
    lambda text: text.replace('Q at 1.08 V', 'Q1').replace('Q at 1.2 V', 'Q2').replace('Q at 1.32 V', 'Q3'),
])
def test_read_report_fails_on_a_garbled_report(tmp_path, change):
    text = review_runs.qtemp_report([qtemp_run(tmp_path, 'tt', 'qsweep tt: a=1\n', sweep_of('tt', 40))], KNOWN)[0]
    changed = change(text)
    assert changed != text
    with pytest.raises(review_runs.ReportError):
        review_runs.read_report(changed)


def test_plot_of_a_made_up_report(tmp_path):
    runs = [qtemp_run(tmp_path, 'tt', 'qsweep tt: a=1\n', sweep_of('tt', 40)),
            qtemp_run(tmp_path, 'ss', 'qsweep ss: a=1\n', sweep_of('ss', -600)),
            qtemp_run(tmp_path, 'ff', 'no summary\n')]
    report = tmp_path / 'q_temperature.md'
    report.write_text(review_runs.qtemp_report(runs, KNOWN)[0])
    out = tmp_path / 'q_temperature.png'
    assert qtemp_plot.main([str(report), str(out)]) == 0
    assert out.read_bytes()[:8] == b'\x89PNG\r\n\x1a\n'
    assert 5e3 < out.stat().st_size < 60e3


def test_plot_fails_without_a_report(tmp_path):
    out = tmp_path / 'q_temperature.png'
    assert qtemp_plot.main([str(tmp_path / 'missing.md'), str(out)]) == 1
    (tmp_path / 'empty.md').write_text('# Q against temperature\n')
    assert qtemp_plot.main([str(tmp_path / 'empty.md'), str(out)]) == 1
    assert not out.exists()


def test_crossings_report_shows_figures_and_failures(tmp_path):
    known = {'ff_wcs': {'process': 'ff', 'res': 'wcs', 'cap': 'wcs', 'hbt': 'wcs', 'vdd': 1.32, 'temp': 70},
             'tt_bcs': {'process': 'tt', 'res': 'bcs', 'cap': 'bcs', 'hbt': 'bcs', 'vdd': 1.2, 'temp': 27}}
    texts = {
        ('ota_port', 'ff_wcs'): 'ota_port ff_wcs temp=70.0 vdd=1.32: cin_ff=37.1, go_us=0.31\n'
                                'Not a sign-off. Schematic of meaqf_bias, meaqf_ota; runs in x\n',
        ('ota_port', 'tt_bcs'): 'ota_port tt_bcs temp=27.0 vdd=1.2: cin_ff=38.5, go_us=0.22\n'
                                'Not a sign-off. Schematic of meaqf_bias, meaqf_ota; runs in x\n',
        ('trim', 'ff_wcs'): 'trim ff_wcs temp=70.0 vdd=1.32: the command of bench trim exited with 1: trim failed: '
                            'search ended at code 31; see build/crossings/trim/ff_wcs/spec/command.log\n',
        ('trim', 'tt_bcs'): 'trim tt_bcs temp=27.0 vdd=1.2: f0_khz=456.1, q=34.2\n',
    }
    runs = [Run(bench, corner, [], tmp_path / bench / corner, text, 0) for (bench, corner), text in texts.items()]
    original = review_runs.CROSSING_CORNERS, review_runs.CROSSING_BENCHES
    try:
        review_runs.CROSSING_CORNERS, review_runs.CROSSING_BENCHES = ('ff_wcs', 'tt_bcs'), ('ota_port', 'trim')
        text, failed, measured = review_runs.crossings_report(runs, known)
    finally:
        review_runs.CROSSING_CORNERS, review_runs.CROSSING_BENCHES = original
    assert (failed, measured) == (1, 3)
    assert 'The figures are from the schematic netlists.' in text
    assert '| ff_wcs | ff | wcs | 1.32 | 70 |' in text
    assert '| Figure | ff_wcs | tt_bcs |' in text
    assert '| cin_ff | 37.1 | 38.5 |' in text
    assert '| go_us | 0.31 | 0.22 |' in text
    assert '| q | failed | 34.2 |' in text
    assert '- ff_wcs: failed, the command of bench trim exited with 1: trim failed: search ended at code 31' in text


def test_corners_follow_the_include():
    known = review_runs.corners()
    assert known['tt']['vdd'] == 1.2 and known['ss_cold']['temp'] == 0
    assert (known['ff_low_hot']['process'], known['ff_low_hot']['vdd'], known['ff_low_hot']['temp']) == ('ff', 1.08, 70)
    assert (known['ss_bcs']['res'], known['ss_bcs']['vdd'], known['ss_bcs']['temp']) == ('bcs', 1.08, 0)
    assert known['ff_wcs']['res'] == 'wcs' and known['ff_wcs']['vdd'] == 1.32
    for name in (*review_runs.QTEMP_CORNERS, *review_runs.CROSSING_CORNERS):
        assert name in known
    with pytest.raises(review_runs.ReportError):
        review_runs.corners('review/nokit.toml')


def test_run_all_records_output_and_failures(tmp_path):
    script = 'import sys; print("ota_port tt: go_us=0.2"); sys.exit(int(sys.argv[1]))'
    runs = [Run('ota_port', 'tt', [sys.executable, '-c', script, '0'], tmp_path / 'a'),
            Run('ota_port', 'tt', [sys.executable, '-c', script, '3'], tmp_path / 'b'),
            Run('ota_port', 'tt', [str(tmp_path / 'nosuchtool')], tmp_path / 'c')]
    review_runs.run_all(runs)
    assert [run.status for run in runs] == [0, 3, -1]
    assert review_runs.summary(runs[0].text, 'ota_port', 'tt') == ({'go_us': 0.2}, '')
    assert 'could not start' in runs[2].text
    assert (tmp_path / 'b.txt').read_text().endswith('exit 3\n')


def test_records_name_files_from_the_root(tmp_path):
    reason = f'source {review_runs.ROOT}/build/qtemp/tt/spec/qsweep.sp: unknown subckt'
    failed = qsweep.Sweep(corner='tt', status='failed', reason=reason)
    text = review_runs.qtemp_report([qtemp_run(tmp_path, 'tt', 'no summary\n', failed)], KNOWN)[0]
    assert 'source build/qtemp/tt/spec/qsweep.sp: unknown subckt' in text
    assert str(review_runs.ROOT) not in text


def test_a_run_that_simulated_nothing_leaves_the_record(tmp_path, monkeypatch):
    record = tmp_path / 'runs/q_temperature.md'
    record.parent.mkdir()
    record.write_text('the last record\n')
    failed = qsweep.Sweep(corner='tt', status='failed', reason='unknown subckt meaqf_int2')

    def broken(runs, workers=3):
        for run in runs:
            run.text, run.status = 'qsweep tt: the command of bench qsweep exited with 1\n', 1
            run.out.mkdir(parents=True, exist_ok=True)
        return runs

    monkeypatch.setattr(review_runs, 'run_all', broken)
    monkeypatch.setattr(review_runs, 'qtemp_result', lambda run: failed)
    assert review_runs.main(['qtemp', str(record), '--build', str(tmp_path / 'build')]) == 1
    assert record.read_text() == 'the last record\n'
    assert 'unknown subckt meaqf_int2' in (tmp_path / 'build/q_temperature.md').read_text()

    # a trim that failed after the filter simulated is a result, and goes into the record
    monkeypatch.setattr(review_runs, 'qtemp_result', lambda run: qsweep.Sweep(
        corner=run.corner, status='trim failed', reason='search ended at code 0', offsets_mv=(0.2,)))
    assert review_runs.main(['qtemp', str(record), '--build', str(tmp_path / 'build')]) == 1
    assert 'trim failed: search ended at code 0' in record.read_text()


def test_view_names_an_extracted_cell(tmp_path):
    text = 'Not a sign-off. Schematic of meaqf_bias, meaqf_ota; runs in x\n'
    runs = [Run('trim', corner, [], tmp_path / corner, text, 0) for corner in ('tt', 'ss')]
    assert review_runs.view(runs) == 'the schematic netlists'
    folder = tmp_path / 'ss/netlists'
    folder.mkdir(parents=True)
    (folder / 'meaqf_ota.schematic.spice').write_text('* extracted in name only\n')
    assert review_runs.view(runs) == 'the schematic netlists'
    (folder / 'meaqf_int2.spice').write_text('* meaqf_int2, extracted by Magic\n.subckt meaqf_int2 a b\n')
    assert review_runs.view(runs) == "the extracted meaqf_int2 with the other cells' schematics"
