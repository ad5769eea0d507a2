import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from meaqf import bench, trim

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / 'tests/cases/ideal_biquad.sp'
DEFAULTS = {'ideal_fmid': 470e3, 'ideal_ftc': 0.0, 'ideal_qinv': 0.025, 'ideal_qstep': 0.0006, 'ideal_qtc': 0.0,
            'ideal_cubic': 0.0}


def stand_in(folder, **changes):
    text = CASE.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf'\b{name}=\S+', f'{name}={value!r}', text, count=1)
        assert count == 1, name
    path = folder / 'ideal_biquad.sp'
    path.write_text(text)
    return path


def setup(folder, monkeypatch, vdd=1.2, temp=27.0, seed_line=True, **changes):
    header = folder / 'header.spice'
    header.write_text(('.option seed=3\n' if seed_line else '') + f'.temp {temp}\n.param vdd={vdd}\n')
    cells = folder / 'cells.spice'
    cells.write_text('* leaf cells come from the stand-in\n')
    environment = {'SIGNOFF_HEADER': header, 'SIGNOFF_NETLIST': cells, 'SIGNOFF_DIR': folder, 'SIGNOFF_VDD': vdd,
                   'SIGNOFF_TEMP': temp, 'SIGNOFF_SEED': 3, 'MEAQF_NETLISTS': stand_in(folder, **changes)}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    return {**DEFAULTS, **changes}


def figures(text):
    found = {}
    for name, value in re.findall(r'(?m)^(\w+) = (\S+)$', text):
        found.setdefault(name, []).append(float(value))
    return found


def run(name, capsys):
    status = bench.main([name])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def f0_model(code, vdd, temp, case):
    current = (1e-6 * (temp + 273.15) / 300.15 + vdd / 10e6) / 1.05
    return (case['ideal_fmid'] * 298 / (170 + code) * current / 1.07e-6 * 300.15 / (temp + 273.15)
            * (1 + case['ideal_ftc'] * (temp - 27)))


def qinv_model(code, temp, case):
    return case['ideal_qinv'] + case['ideal_qstep'] * (code - 16) + case['ideal_qtc'] * (temp - 27)


def nearest(model, codes, target):
    return min(codes, key=lambda code: abs(model(code) - target))


def test_trim_known_codes_at_a_hot_low_corner(tmp_path, monkeypatch, capsys):
    case = setup(tmp_path, monkeypatch, vdd=1.08, temp=70, ideal_ftc=-5e-4, ideal_qtc=1e-4)
    status, found, error = run('trim', capsys)
    assert status == 0, error

    fcode = nearest(lambda code: f0_model(code, 1.2, 27, case), range(256), trim.F_TARGET)
    qcode = nearest(lambda code: qinv_model(code, 27, case), range(32), trim.QINV_TARGET)
    assert (found['f_code'], found['q_code']) == ([fcode], [qcode])
    assert found['f0_khz'][0] == pytest.approx(f0_model(fcode, 1.08, 70, case) / 1e3, rel=5e-4)
    assert found['q'][0] == pytest.approx(1 / qinv_model(qcode, 70, case), rel=5e-3)
    assert found['gain_db'][0] == pytest.approx(0, abs=0.02)
    assert found['f0_mid_khz'][0] == pytest.approx(f0_model(128, 1.08, 70, case) / 1e3, rel=5e-4)
    assert found['q_mid'][0] == pytest.approx(1 / qinv_model(16, 70, case), rel=5e-3)
    assert found['v3_offset_mv'] == found['v3_offset_end_mv']
    assert list(found)[0] == 'v3_offset_mv'


def test_negative_q_is_too_little_damping(tmp_path, monkeypatch, capsys):
    # 1/Q = -0.00204 + 0.003 (q - 16): every code up to 16 oscillates, and the first code tried is the mid code, 16
    case = setup(tmp_path, monkeypatch, ideal_qinv=-0.00204, ideal_qstep=0.003)
    status, found, error = run('trim', capsys)
    assert status == 0, error
    assert found['q_code'] == [nearest(lambda code: qinv_model(code, 27, case), range(32), trim.QINV_TARGET)] == [26]
    assert found['q_mid'][0] == pytest.approx(1 / qinv_model(16, 27, case), rel=0.02)
    assert found['q_mid'][0] < 0
    log = (tmp_path / 'trim.log').read_text()
    assert re.search(r'q search at f = \d+: 16 1/Q -0\.002', log)


def test_search_at_code_end_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, ideal_fmid=850e3)
    done = subprocess.run([sys.executable, '-m', 'meaqf.bench', 'trim'], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ.copy(), timeout=120)
    assert done.returncode != 0
    assert 'an end of 0..255' in done.stderr
    assert 'f0_khz' not in done.stdout


def test_offset_check_catches_a_new_draw(tmp_path, monkeypatch, capsys):
    setup(tmp_path, monkeypatch, seed_line=False)
    status, found, error = run('trim', capsys)
    assert status == 0, error
    assert found['v3_offset_mv'] == found['v3_offset_end_mv']

    original = trim.Trim.check_offset

    def redrawn(self):
        self.session.seed += 1
        return original(self)

    monkeypatch.setattr(trim.Trim, 'check_offset', redrawn)
    status, found, error = run('trim', capsys)
    assert status == 1
    assert 'mismatch draw changed' in error
    assert 'v3_offset_end_mv' not in found


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD', 'SIGNOFF_TEMP'):
        monkeypatch.delenv(name, raising=False)
    status, found, error = run('thd', capsys)
    assert status == 1 and not found
    assert 'SIGNOFF_HEADER' in error


@pytest.mark.parametrize('name, level', [('thd', 0.300), ('thd480', 0.480)])
def test_thd_of_a_cubic_output_stage(tmp_path, monkeypatch, capsys, name, level):
    cubic = 2.0
    setup(tmp_path, monkeypatch, ideal_cubic=cubic)
    status, found, error = run(name, capsys)
    assert status == 0, error
    fundamental = found['vout_mvpp'][0] / 2e3
    assert fundamental == pytest.approx(level / 2, rel=0.02)

    # x - a x^3 with x = A sin: fundamental A - 3aA^3/4, third harmonic aA^3/4
    amplitude = fundamental
    for _ in range(50):
        amplitude = fundamental + 0.75 * cubic * amplitude**3
    assert found['thd_pct'][0] == pytest.approx(100 * cubic * amplitude**3 / 4 / fundamental, rel=0.02)


def test_function_rejection_of_a_known_filter(tmp_path, monkeypatch, capsys):
    case = setup(tmp_path, monkeypatch)
    status, found, error = run('function', capsys)
    assert status == 0, error
    f0 = f0_model(found['f_code'][0], 1.2, 27, case)
    q = 1 / qinv_model(found['q_code'][0], 27, case)

    def magnitude(freq):
        return 1 / math.hypot(1, q * (freq / f0 - f0 / freq))

    expected = 20 * math.log10(magnitude(bench.WANTED) / magnitude(bench.UNWANTED))
    assert found['rejection_db'][0] == pytest.approx(expected, abs=0.1)


def test_function_fails_when_the_corner_oscillates(tmp_path, monkeypatch, capsys):
    # trimmed at 27 C, and 1/Q falls by 0.05 at 70 C
    setup(tmp_path, monkeypatch, vdd=1.32, temp=70, ideal_qtc=-1e-3)
    status, found, error = run('function', capsys)
    assert status == 0, error
    # the growing oscillation is left at the output, so the figure falls below the 17 dB of the function rows
    assert found['rejection_db'][0] < 17


def test_every_point_starts_from_the_nearest_operating_point(tmp_path, monkeypatch, capsys):
    setup(tmp_path, monkeypatch)
    status, found, error = run('trim', capsys)
    assert status == 0, error
    nodeset = (tmp_path / 'trim.nodeset').read_text()
    assert re.search(r'(?m)^\.nodeset v\(xdut\.v3p\)=0\.6\d*$', nodeset)
    assert not re.search(r'#branch|sweep', nodeset)
    deck = (tmp_path / 'trim.sp').read_text()
    assert f'.include {tmp_path / "trim.nodeset"}' in deck
    assert re.search(r'(?m)^\.param vdd=1\.2$', deck) and re.search(r'(?m)^\.temp 27$', deck)
    # the last point is the offset at the mid codes, seeded by the first operating point there
    assert nodeset.startswith('* written by meaqf.trim from the operating point at f = 128, q = 16, 1.2 V, 27 C')
    # dc sweeps of the blend carried the search from code to code
    assert 'No. of Data Rows : 21' in (tmp_path / 'trim.log').read_text()


def solved(folder, monkeypatch, points):
    folder.mkdir()
    setup(folder, monkeypatch)
    search = trim.Trim(trim.corner_from_environment(), 'trim', log=lambda text: None)
    for point in points:
        search.set(point.conditions, point.fcode, point.qcode)
    return search.solutions[points[-1]]


def test_an_operating_point_carried_over_is_the_one_solved_alone(tmp_path, monkeypatch):
    # The stand-in's nodes follow the codes and the bias, which follows the supply and temperature, so a point
    # reached by the sweeps of the blend, the supply and the temperature must read as one solved alone
    start = trim.Point(trim.Conditions(1.2, 27.0), 128, 16)
    reference = solved(tmp_path / 'start', monkeypatch, [start])
    for index, target in enumerate((trim.Point(trim.Conditions(1.2, 27.0), 93, 5),
                                    trim.Point(trim.Conditions(1.08, 70.0), 93, 5),
                                    trim.Point(trim.Conditions(1.32, 0.0), 128, 16))):
        alone = solved(tmp_path / f'alone{index}', monkeypatch, [target])
        carried = solved(tmp_path / f'carried{index}', monkeypatch, [start, target])
        assert carried.keys() == alone.keys()
        changed = [node for node in alone if abs(alone[node] - reference[node]) > 1e-3]
        assert changed
        # The blend's own sources keep the start's codes behind the sources that add the change. The stand-in's
        # integrators sit hundreds of volts off at DC, which Newton leaves within its relative tolerance.
        for node, value in alone.items():
            if not re.fullmatch(r'tb_([fq]\da|blend)', node):
                assert carried[node] == pytest.approx(value, rel=1e-3, abs=1e-6), node


def test_a_point_found_only_by_the_transient_start_fails(tmp_path, monkeypatch, capsys):
    setup(tmp_path, monkeypatch)
    original = trim.Session.command

    def command(self, text):
        if text.split()[:1] in (['op'], ['dc']):
            raise trim.SpiceError(f'{text}: Note: Transient op started')
        return original(self, text)

    monkeypatch.setattr(trim.Session, 'command', command)
    status, found, error = run('trim', capsys)
    assert status == 1
    assert 'Transient op started' in error
    assert 'f_code' not in found


def test_second_f_search_falls_back_to_the_whole_range(tmp_path, monkeypatch):
    case = setup(tmp_path, monkeypatch)
    fcode = nearest(lambda code: f0_model(code, 1.2, 27, case), range(256), trim.F_TARGET)
    notes = []
    search = trim.Trim(trim.corner_from_environment(), 'trim', log=notes.append)
    # a bracket round the answer is searched alone, and one far from it is searched again over all codes
    assert search.search_f(16, around=fcode + 1) == fcode
    assert len(re.findall(r'\d+ \d+\.\d+ kHz', notes[-1])) <= 4
    assert search.search_f(16, around=fcode + 20) == fcode
    assert 'in ' in notes[-2] and 'an end of' in notes[-2]
    # the search of all codes starts at the mid code
    assert notes[-1].startswith(f'f search at q = 16: {trim.F_MID} ')


def test_level_drive_of_a_cubic_describing_function():
    # drive/output = 1/h0 + beta output^2 holds exactly here, so one run at any level gives the drive for the target
    h0, beta = 1.06 * complex(math.cos(0.3), math.sin(0.3)), complex(1.4, -0.9)

    def gain(output):
        return 1 / (1 / h0 + beta * output**2)

    for output, target in ((0.13, 0.15), (0.15, 0.13), (0.2, 0.24)):
        assert bench.level_drive(h0, gain(output), output, target) == pytest.approx(target / abs(gain(target)), rel=1e-9)
    # a compressing run asks for more drive than the small-signal gain, and one read with the wrong sign for less
    assert bench.level_drive(h0, gain(0.13), 0.13, 0.15) > 0.15 / abs(h0)
    assert bench.level_drive(h0, 1 / (2 / h0 - 1 / gain(0.13)), 0.13, 0.15) < 0.15 / abs(h0)
