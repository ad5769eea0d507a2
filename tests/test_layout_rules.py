import gzip
import io
import json
import os
import random
import re
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

try:
    from meaqf import layout_rules
except ModuleNotFoundError as error:
    if error.name != 'klayout':
        raise
    layout_rules = None

ROOT = Path(__file__).resolve().parents[1]
# run_drc.py takes its values from the first of these that exists
KIT_RULES = ['ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json',
             'ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json']

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

# runs in this process or, without klayout here, in the Python that has it
BUILDER = '''
import klayout.db as db


def build(layouts):
    for path, cells in layouts.items():
        layout = db.Layout()
        layout.dbu = 0.001
        made = {name: layout.create_cell(name) for name in cells}
        for name, items in cells.items():
            for item in items:
                if isinstance(item[0], str):
                    child, x, y = item
                    made[name].insert(db.DCellInstArray(made[child].cell_index(), db.DTrans(db.DVector(x, y))))
                else:
                    layer, datatype, *box = item
                    made[name].shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        layout.write(path)
'''


def klayout_python():
    if layout_rules is not None:
        return sys.executable
    candidate = os.environ.get('PYTHON_EXE', '/opt/eda/bin/python')
    try:
        subprocess.run([candidate, '-c', 'import klayout.db'], check=True, capture_output=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as error:
        raise RuntimeError(f'no Python with the klayout module ({sys.executable} lacks it, {candidate}: {error})')
    return candidate


PYTHON = klayout_python()


def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def nplus(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def flip(shapes):
    return [[layer, datatype, -x2, y1, -x1, y2] for layer, datatype, x1, y1, x2, y2 in shapes]


def write(folder, cases):
    paths = {name: folder / f'{name}.gds' for name in cases}
    layouts = {str(paths[name]): cells if isinstance(cells, dict) else {'top': cells} for name, cells in cases.items()}
    if layout_rules is None:
        script = BUILDER + 'import json, sys\nbuild(json.load(sys.stdin))\n'
        subprocess.run([PYTHON, '-c', script], input=json.dumps(layouts), text=True, check=True, timeout=60)
    else:
        namespace = {}
        exec(BUILDER, namespace)
        namespace['build'](layouts)
    return paths


def check(path, *options, command=False):
    arguments = [str(path), *options]
    if command or layout_rules is None:
        done = subprocess.run([PYTHON, '-m', 'meaqf.layout_rules', *arguments], cwd=ROOT, capture_output=True,
                              text=True, timeout=120)
    else:
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = layout_rules.main(arguments)
        done = subprocess.CompletedProcess(arguments, status, output.getvalue(), errors.getvalue())
    found = {name: float(value) for name, value in re.findall(r'(?m)^(\w+) = (\S+)$', done.stdout)}
    return done, found


def judged(path, *options, command=False):
    done, found = check(path, *options, command=command)
    assert done.returncode == 0, done.stderr
    return done, found


def assert_failed(done, message):
    assert done.returncode != 0
    assert message in done.stderr
    assert ' = ' not in done.stdout


# LU.b

@pytest.mark.parametrize('far', [19.0, 21.0])
def test_lu_b_either_side_of_limit(tmp_path, far):
    path = write(tmp_path, {'case': tie(0, 0, 1, 1) + nplus(3, 0, 1 + far, 1)})['case']
    _, found = judged(path, command=True)
    assert far <= found['lu_b_max_um'] <= far + 0.02
    assert 20 - far - 0.02 <= found['lu_b_margin_um'] <= 20 - far


def test_lu_b_distance_is_euclidean(tmp_path):
    # far corner 11.4 um across and 15.2 um up from the tie's corner
    path = write(tmp_path, {'case': tie(0, 0, 1, 1) + nplus(5, 5, 12.4, 16.2)})['case']
    _, found = judged(path)
    assert 19 <= found['lu_b_max_um'] <= 19.02


@pytest.mark.parametrize('mirror', [False, True])
@pytest.mark.parametrize('reverse', [False, True])
def test_lu_b_reports_the_farthest_area(tmp_path, mirror, reverse):
    near, far = nplus(3, 0, 13, 1), nplus(-18, 0, -3, 1)
    if mirror:
        near, far = flip(near), flip(far)
    areas = far + near if reverse else near + far
    path = write(tmp_path, {'case': tie(-1, 0, 1, 1) + areas})['case']
    done, found = judged(path)
    assert 17 <= found['lu_b_max_um'] <= 17.02
    x = float(re.search(r'# LU.b farthest N\+ near (\S+),', done.stdout).group(1))
    assert (-x if mirror else x) < -17


def test_lu_b_ignores_nwell(tmp_path):
    # the N+ in the well is far from every tie, the P+ in the small well is no tie
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 16, 1)
    shapes += [box(NWELL, 30, -5, 60, 10)] + nplus(31, 0, 50, 1)
    shapes += [box(NWELL, 16.5, -1, 20, 2)] + tie(17, 0, 18, 1)
    path = write(tmp_path, {'case': shapes})['case']
    _, found = judged(path)
    assert 15 <= found['lu_b_max_um'] <= 15.02


def test_lu_b_sees_subcells(tmp_path):
    cells = {'top': [['tap', 40, 0]] + nplus(30, 0, 38, 1), 'tap': tie(0, 0, 1, 1)}
    path = write(tmp_path, {'case': cells})['case']
    _, found = judged(path)
    assert 10 <= found['lu_b_max_um'] <= 10.02


def test_lu_b_without_tie_fails(tmp_path):
    shapes = nplus(0, 0, 5, 1) + [box(NWELL, 10, -2, 20, 3)] + tie(12, 0, 13, 1)
    path = write(tmp_path, {'case': shapes})['case']
    assert_failed(check(path, command=True)[0], 'no substrate tie')


def test_no_nplus_prints_zero(tmp_path):
    shapes = tie(0, 0, 1, 1) + [box(NWELL, 5, -2, 15, 3)] + nplus(6, 0, 14, 1)
    path = write(tmp_path, {'case': shapes})['case']
    done, found = judged(path)
    assert found == {'lu_b_max_um': 0, 'lu_b_margin_um': 20}
    assert 'no N+ active outside NWell' in done.stderr
    assert '# no wide lines' in done.stdout


# wide-line spacing

def pair(layer, width, space, run=5.0, x=0.0, y=0.0, neighbour=0.2):
    start = x + width + space
    return [box(layer, x, y, x + width, y + run), box(layer, start, y, start + neighbour, y + run)]


@pytest.mark.parametrize('space', [0.23, 0.21])
def test_metal1_wide_space(tmp_path, space):
    path = write(tmp_path, {'case': tie(-5, 0, -4, 1) + pair(METAL1, 0.5, space)})['case']
    done, found = judged(path)
    assert found['wide_space_margin_um'] == pytest.approx(space - 0.22, abs=1e-6)
    assert '# worst M1.e on Metal1' in done.stdout


def test_narrow_line_does_not_count(tmp_path):
    narrow = pair(METAL1, 0.3, 0.1, x=10)
    paths = write(tmp_path, {'alone': narrow, 'beside': narrow + pair(METAL1, 0.5, 0.5)})
    done, found = judged(paths['alone'])
    assert '# no wide lines' in done.stdout
    assert 'wide_space_margin_um' not in found
    _, found = judged(paths['beside'])
    assert found['wide_space_margin_um'] == pytest.approx(0.28, abs=1e-6)



@pytest.mark.parametrize('space', [0.23, 0.21])
def test_two_wide_lines_side_by_side(tmp_path, space):
    path = write(tmp_path, {'case': pair(METAL1, 0.5, space, neighbour=0.5)})['case']
    _, found = judged(path)
    assert found['wide_space_margin_um'] == pytest.approx(space - 0.22, abs=1e-6)

@pytest.mark.parametrize('run, margin', [(0.9, 0.28), (1.0, 0.28), (1.1, -0.12)])
def test_short_run_does_not_count(tmp_path, run, margin):
    shapes = pair(METAL1, 0.5, 0.5) + [box(METAL1, -0.3, 2, -0.1, 2 + run)]
    path = write(tmp_path, {'case': shapes})['case']
    _, found = judged(path)
    assert found['wide_space_margin_um'] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize('layer, name', [(METAL2, 'M2.e'), (METAL3, 'M3.e'), (METAL4, 'M4.e'), (METAL5, 'M5.e')])
def test_upper_metals_need_more_space(tmp_path, layer, name):
    paths = write(tmp_path, {'above': pair(layer, 0.5, 0.25), 'below': pair(layer, 0.5, 0.23),
                             'narrow': pair(layer, 0.35, 0.1)})
    done, found = judged(paths['above'])
    assert found['wide_space_margin_um'] == pytest.approx(0.01, abs=1e-6)
    assert f'# worst {name} ' in done.stdout
    _, found = judged(paths['below'])
    assert found['wide_space_margin_um'] == pytest.approx(-0.01, abs=1e-6)
    done, found = judged(paths['narrow'])
    assert '# no wide lines' in done.stdout


def test_metal1_width_limit_is_its_own(tmp_path):
    path = write(tmp_path, {'case': pair(METAL1, 0.35, 0.1)})['case']
    _, found = judged(path)
    assert found['wide_space_margin_um'] == pytest.approx(-0.12, abs=1e-6)


@pytest.mark.parametrize('layer, width, run, margin, name', [
    (METAL1, 11, 15, -0.01, 'M1.f'), (METAL1, 11, 9, 0.37, 'M1.e'), (METAL1, 9.9, 15, 0.37, 'M1.e'),
    (METAL4, 11, 15, -0.01, 'M4.f'), (METAL4, 11, 9, 0.35, 'M4.e')])
def test_wide_and_long_lines(tmp_path, layer, width, run, margin, name):
    shapes = [box(layer, 0, 0, width, 20), box(layer, width + 0.59, 0, width + 0.79, run)]
    path = write(tmp_path, {'case': shapes})['case']
    done, found = judged(path)
    assert found['wide_space_margin_um'] == pytest.approx(margin, abs=1e-6)
    assert f'# worst {name} ' in done.stdout


def test_topmetal2(tmp_path):
    paths = write(tmp_path, {
        'above': pair(TOPMETAL2, 6, 5.1, run=60, neighbour=3),
        'below': pair(TOPMETAL2, 6, 4.9, run=60, neighbour=3),
        'short': [box(TOPMETAL2, 0, 0, 6, 60), box(TOPMETAL2, 10.9, 0, 13.9, 45)],
        'narrow': pair(TOPMETAL2, 4.9, 3, run=60, neighbour=3),
        'inductor': pair(TOPMETAL2, 6, 3, run=60, neighbour=3) + [box(IND, -1, -1, 7, 61)]})
    done, found = judged(paths['above'])
    assert found['wide_space_margin_um'] == pytest.approx(0.1, abs=1e-6)
    assert '# worst TM2.bR on TopMetal2' in done.stdout
    _, found = judged(paths['below'])
    assert found['wide_space_margin_um'] == pytest.approx(-0.1, abs=1e-6)
    done, found = judged(paths['short'])
    assert 'wide_space_margin_um' not in found
    assert '# no wide line has a neighbour' in done.stdout
    for name in ('narrow', 'inductor'):
        done, found = judged(paths[name])
        assert 'wide_space_margin_um' not in found
        assert '# no wide lines' in done.stdout


@pytest.mark.parametrize('swap', [False, True])
def test_worst_of_two_violations(tmp_path, swap):
    places = (20, 0) if swap else (0, 20)
    small = pair(METAL1, 0.5, 0.21, x=places[0])
    large = pair(METAL1, 0.5, 0.19, x=places[1])
    upper = pair(METAL2, 0.5, 0.22, x=40)
    shapes = upper + large + small if swap else small + large + upper
    path = write(tmp_path, {'case': shapes})['case']
    done, found = judged(path)
    assert found['wide_space_margin_um'] == pytest.approx(-0.03, abs=1e-6)
    x, y = re.search(r'# worst M1.e on Metal1: space 0.19 um against 0.22 um at (\S+), (\S+)$', done.stdout,
                     re.M).groups()
    assert float(x) == pytest.approx(places[1] + 0.595, abs=0.01)
    assert float(y) == pytest.approx(2.5, abs=0.01)


def test_layers_do_not_mix(tmp_path):
    shapes = [box(METAL1, 0, 0, 0.5, 5), box(METAL2, 0.6, 0, 0.8, 5), box(METAL2, 1.5, 0, 1.7, 5)]
    path = write(tmp_path, {'case': shapes})['case']
    done, found = judged(path)
    assert 'wide_space_margin_um' not in found
    assert '# no wide line has a neighbour' in done.stdout


# inputs

def test_missing_file_fails(tmp_path):
    assert_failed(check(tmp_path / 'absent.gds', command=True)[0], 'no file')


def test_garbled_files_fail(tmp_path):
    good = write(tmp_path, {'good': pair(METAL1, 0.5, 0.3)})['good']
    data = good.read_bytes()
    noise = random.Random(5)
    cases = {'random.gds': noise.randbytes(4000), 'text.gds': b'not a layout\n', 'empty.gds': b'',
             'cut.gds': data[:len(data) // 2], 'header.gds': data[:4] + noise.randbytes(400)}
    for name, content in cases.items():
        (tmp_path / name).write_bytes(content)
        done, _ = check(tmp_path / name, command=name == 'random.gds')
        assert done.returncode != 0, name
        assert 'error:' in done.stderr, name
        assert ' = ' not in done.stdout, name


def test_compressed_layout(tmp_path):
    path = write(tmp_path, {'case': pair(METAL1, 0.5, 0.21)})['case']
    packed = tmp_path / 'case.gds.gz'
    packed.write_bytes(gzip.compress(path.read_bytes()))
    _, found = judged(packed)
    assert found['wide_space_margin_um'] == pytest.approx(-0.01, abs=1e-6)


def test_cells(tmp_path):
    paths = write(tmp_path, {'empty': {}, 'two': {'a': pair(METAL1, 0.5, 0.3), 'b': pair(METAL1, 0.5, 0.2)}})
    assert_failed(check(paths['empty'])[0], 'no top cell')
    assert_failed(check(paths['two'])[0], 'top cells')
    assert_failed(check(paths['two'], '--cell', 'c')[0], 'no cell c')
    _, found = judged(paths['two'], '--cell', 'b')
    assert found['wide_space_margin_um'] == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize('rules', KIT_RULES)
def test_rules_match_the_kit(rules):
    kit = json.loads((Path(os.environ['PDK_ROOT']) / rules).read_text())['drc_rules']
    script = ('import json; from meaqf import layout_rules as rules; '
              'print(json.dumps([rules.LU_B, [[r.name, r.width, r.run, r.space] for r in rules.WIDE_RULES]]))')
    done = subprocess.run([PYTHON, '-c', script], cwd=ROOT, capture_output=True, text=True, check=True, timeout=60)
    lu_b, wide = json.loads(done.stdout)
    assert lu_b == kit['LU_b']
    assert len(wide) == 11
    for name, width, run, space in wide:
        key = re.sub(r'^M[2-5]\.', 'Mn_', name).replace('.', '_')
        assert (width, run, space) == (kit[f'{key}_w'], kit[f'{key}_cr'], kit[key]), name
