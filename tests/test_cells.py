import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the cells of the drawn second integrator carry no wire loads, since LVS refuses ideal elements
DRAWN = {'meaqf_ota', 'meaqf_cmfb', 'meaqf_ccarray', 'meaqf_int2'}
LEAVES = ['meaqf_bias', 'meaqf_vcm', 'meaqf_ota', 'meaqf_ota_damp', 'meaqf_cmfb', 'meaqf_cmfb3', 'meaqf_ccarray',
          'meaqf_capbank']


def test_array_generator_reproduces_the_committed_schematics(tmp_path):
    subprocess.run([sys.executable, str(ROOT / 'cells' / 'gen_arrays.py'), str(tmp_path)], check=True,
                   capture_output=True)
    written = sorted(tmp_path.glob('*.s[cy][hm]'))
    assert written
    for path in written:
        assert path.read_text() == (ROOT / 'cells' / path.name).read_text(), path.name


@pytest.mark.parametrize('cell', LEAVES + ['meaqf_int2'])
def test_netlist_rules(cell):
    text = (ROOT / 'build/netlists' / f'{cell}.spice').read_text()
    devices = [line for line in text.splitlines() if re.match(r'^X\S*\s', line, re.I)]
    assert devices
    for line in devices:
        if re.search(r'\bsg13_lv_[np]mos\b', line):
            for name in ('as', 'ad', 'ps', 'pd'):
                assert re.search(rf'\b{name}=[0-9.]+[pu]\b', line), line
        if re.search(r'\bm=', line):
            assert re.search(r'\bm=1\b', line), line
    assert ('cparasitic' in text) != (cell in DRAWN)
