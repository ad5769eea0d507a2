import math
from pathlib import Path

import numpy as np
import pytest

from meaqf.spice import SpiceError, run_batch

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def bench_lines():
    # the noise bench's own lines, from set sqrnoise to the printed figure, with its noise command
    lines = (ROOT / 'benches/noise.sp').read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith('set sqrnoise'))
    end = next(index for index, line in enumerate(lines) if line.startswith('print vn_mvrms'))
    return [line for line in lines[start:end + 1] if not line.startswith('*')]


def tank_deck(resistance, run_noise=True):
    lines = bench_lines()
    if not run_noise:
        lines = [line for line in lines if not line.startswith('noise ')]
    lines = [line.replace('v(outp,outn) vinp1', 'v(b) v1') for line in lines]
    return '\n'.join(['parallel tank', 'v1 a 0 dc 0 ac 1', f'r1 a b {resistance:g}', 'l1 b 0 100u', 'c1 b 0 1n',
                      '.control', *lines, '.endc', '.end']) + '\n'


def tank_noise(resistance):
    # 4kT/R into the tank's impedance, from 100 kHz to 1 MHz, on a grid far finer than the peak
    freq = np.linspace(100e3, 1e6, 2_000_001)
    omega = 2 * math.pi * freq
    impedance = 1 / (1 / resistance + 1 / (1j * omega * 100e-6) + 1j * omega * 1e-9)
    density = 4 * BOLTZMANN * 300.15 / resistance * np.abs(impedance) ** 2
    return math.sqrt(np.trapezoid(density, freq)) * 1e3


@pytest.mark.parametrize('resistance', [3.16e3, 12.65e3, 25.3e3])
def test_bench_integral_of_a_tank(tmp_path, resistance):
    # Q = 10, 40 and 80 at 503 kHz: ngspice's own integral loses the flanks of the two sharper peaks
    (tmp_path / 'tank.sp').write_text(tank_deck(resistance))
    assert run_batch(tmp_path / 'tank.sp')['vn_mvrms'] == pytest.approx(tank_noise(resistance), rel=0.005)


def test_bench_integral_without_a_noise_run_fails(tmp_path):
    (tmp_path / 'tank.sp').write_text(tank_deck(12.65e3, run_noise=False))
    with pytest.raises(SpiceError):
        run_batch(tmp_path / 'tank.sp')
