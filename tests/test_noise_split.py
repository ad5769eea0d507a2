import numpy as np
import pytest

from meaqf import measure, noise_split
from meaqf.spice import run_batch

BOLTZMANN = 1.380649e-23


def write_raw(path, names, data):
    lines = ['Title: test', 'Plotname: Noise Spectral Density Curves', 'Flags: real',
             f'No. Variables: {len(names)}', f'No. Points: {len(data)}', 'Variables:']
    lines += [f'\t{index}\t{name}\tvoltage^2-density' for index, name in enumerate(names)]
    path.write_bytes(('\n'.join(lines) + '\nBinary:\n').encode() + np.asarray(data, '<f8').tobytes())
    return path


def plot(densities):
    # flat densities from 100 kHz to 1 MHz, so that each integral is density times 900 kHz
    freq = np.geomspace(100e3, 1e6, 201)
    names = ['frequency']
    columns = [freq]
    for name, density in densities.items():
        names.append('onoise_' + name)
        columns.append(np.full_like(freq, density))
    names.append('onoise_spectrum')
    columns.append(np.full_like(freq, sum(densities.values())))
    return names, np.column_stack(columns)


@pytest.mark.parametrize('tail, mirror', [(4e-13, 1e-13), (1e-13, 4e-13)])
def test_split_integrates_each_group(tail, mirror):
    names, data = plot({'n.xdut.xgm1.xmtp.nsg13_lv_pmos': tail,
                        'n.xdut.xgm1.xmtp.nsg13_lv_pmos_idid': tail,
                        'n.xdut.xint2.xota.xmmop.nsg13_lv_nmos': mirror,
                        'n.xdut.xr5p.nr1': 2e-13,
                        'n.xdut.xr5p.nr1_body thermal noise': 2e-13,
                        'rbias': 1e-15,
                        'rbias_thermal': 1e-15})
    # each device's density comes again as the sum of its parts, so it must be counted once
    data[:, -1] = tail + mirror + 2e-13 + 1e-15
    total, blocks, roles = noise_split.split(names, data, {})
    assert total == pytest.approx((tail + mirror + 2e-13 + 1e-15) * 900e3, rel=1e-9)
    assert blocks['gm1'] == pytest.approx(tail * 900e3, rel=1e-9)
    assert blocks['gm2'] == pytest.approx(mirror * 900e3, rel=1e-9)
    assert blocks['r5'] == pytest.approx(2e-13 * 900e3, rel=1e-9)
    assert blocks['bench'] == pytest.approx(1e-15 * 900e3, rel=1e-9)
    assert roles['gm1', 'tail'] == pytest.approx(tail * 900e3, rel=1e-9)
    assert roles['gm2', 'mirror'] == pytest.approx(mirror * 900e3, rel=1e-9)
    assert roles['gm4', 'tail'] == 0


def test_split_fails_when_devices_miss_the_spectrum():
    names, data = plot({'n.xdut.xgm1.xmtp.nsg13_lv_pmos': 1e-13, 'n.xdut.xr5p.nr1': 1e-13})
    data[:, -1] *= 2
    with pytest.raises(measure.MeasureError, match='miss the spectrum'):
        noise_split.split(names, data, {})


def test_split_fails_on_a_device_of_no_block():
    names, data = plot({'n.xdut.xgm9.xmtp.nsg13_lv_pmos': 1e-13})
    with pytest.raises(measure.MeasureError, match='no block'):
        noise_split.split(names, data, {})


@pytest.mark.parametrize('device, place', [
    ('n.xdut.xgm4.xmkn.nsg13_lv_nmos', ('gm4', 'sink')),
    ('n.xdut.xint2.xota.xrlsp.nr1', ('gm2', 'shift')),
    ('n.xdut.xint2.xcmfb.xmk.nsg13_lv_nmos', ('cmfb', '')),
    ('r.xdut.xbank2.xcfixed_n[3].r1', ('capbank', '')),
    ('n.xdut.xgm6.xmtp.nsg13_lv_pmos', ('damping', '')),
    ('n.xloadbias.xmo.nsg13_lv_pmos', ('load', '')),
    ('rinp', ('bench', '')),
])
def test_place(device, place):
    assert noise_split.place(device, {}) == place


def test_raw_round_trip_and_failures(tmp_path):
    names, data = plot({'rbias': 1e-15})
    path = write_raw(tmp_path / 'noise.raw', names, data)
    read_names, read_data = noise_split.read_raw(path)
    assert read_names == names
    assert np.array_equal(read_data, data)

    with pytest.raises(measure.MeasureError, match='no missing.raw'):
        noise_split.read_raw(tmp_path / 'missing.raw')
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(measure.MeasureError, match='values'):
        noise_split.read_raw(path)
    path.write_text('Title: test\nFlags: real\nVariables:\n')
    with pytest.raises(measure.MeasureError):
        noise_split.read_raw(path)


OTA = '''.subckt meaqf_ota inp inn outp outn sp sn cmc vbp vbo vbn vbc vdd vss
XMtp s1 vbp vdd vdd sg13_lv_pmos w=60u l=2u ng=15 m=1
XMip dp inp s1 s1 sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XR1 s1 mid vss rppd w=0.5u l=44.2u m=1 b=0
XR2 mid s2 vss rppd w=0.5u l=44.2u m=1 b=0
XRlsp dp gp vss rppd w=0.5u l=336.5u m=1 b=0
XMmop kp gp sp vss sg13_lv_nmos w=10u l=2u ng=2 m=1
XRsp sp vss vss rppd w=0.5u l=8.7u m=1 b=0
.ends
'''

DRAWN = '''.subckt meaqf_int2 inp inn outp outn q4 q3 q2 q1 q0 vcm vbp vbo vbn vbc vdd vss
X0 xota_s1 vbp vdd vdd sg13_lv_pmos w=4u l=2u
X1 vdd vbp xota_s1 vdd sg13_lv_pmos w=4u l=2u
X2 xota_dp inp xota_s1 xota_s1 sg13_lv_pmos w=5u l=0.5u
X3 xota_s1 net_a vss rppd l=22.1u w=0.5u
X4 net_b net_a vss rppd l=22.1u w=0.5u
X5 net_b xota_s2 vss rppd l=22.1u w=0.5u
X6 xota_dp net_c vss rppd l=22.43u w=0.5u
X7 net_c xota_gp vss rppd l=22.43u w=0.5u
X8 sp xota_gp xota_kp vss sg13_lv_nmos w=5u l=2u
X9 vss sp vss rppd l=8.7u w=0.5u
X10 xota_s1 xota_s1 xota_s1 xota_s1 sg13_lv_pmos w=5u l=0.5u
X11 cmc xcmfb_m vss vss sg13_lv_nmos w=1u l=2u
X12 sp xcc_x4 cap_cmim l=14.25u w=14.25u
C0 net_a vss 1f
Rfloat0 net_d 0 1e15
.ends meaqf_int2
'''

INSTANCE = 'inp inn outp outn sp sn cmc vbp vbo vbn vbc vdd vss'.split()


def test_drawn_devices_find_their_schematic_roles():
    roles = noise_split.drawn_roles(DRAWN, OTA, INSTANCE)
    assert roles == {'x0': ('gm2', 'tail'), 'x1': ('gm2', 'tail'), 'x2': ('gm2', 'input'),
                     'x3': ('gm2', 'degeneration'), 'x4': ('gm2', 'degeneration'), 'x5': ('gm2', 'degeneration'),
                     'x6': ('gm2', 'shift'), 'x7': ('gm2', 'shift'), 'x8': ('gm2', 'mirror'), 'x9': ('gm2', 'mirror'),
                     'x10': ('dummy', ''), 'x11': ('cmfb', ''), 'x12': ('ccarray', ''), 'rfloat0': ('dummy', '')}
    assert noise_split.place('n.xdut.xint2.x7.nr1', roles) == ('gm2', 'shift')


def test_drawn_device_with_no_schematic_match_fails():
    # a level-shift segment that ends on the wrong net, as a misdrawn chain would
    drawn = DRAWN.replace('X7 net_c xota_gp', 'X7 net_c xota_gn')
    with pytest.raises(measure.MeasureError, match='matches no OTA device'):
        noise_split.drawn_roles(drawn, OTA, INSTANCE)


TANK = '''parallel tank at Q = 40, noise integrated by ngspice and by the trapezoid
v1 a 0 dc 0 ac 1
r1 a b 12.65k
rq b 0 1g
l1 b 0 100u
c1 b 0 1n
.control
set sqrnoise
noise v(b) v1 dec 200 100k 1meg 1
let ngspice_v2 = onoise_total
print ngspice_v2
setplot noise1
set filetype=binary
write tank.raw
let points = length(frequency)
let step = frequency[1,points-1] - frequency[0,points-2]
let pair = onoise_spectrum[1,points-1] + onoise_spectrum[0,points-2]
let trapezoid_v2 = 0.5*mean(step*pair)*(points-1)
print trapezoid_v2
.endc
.end
'''


def test_ngspice_integration_drops_the_flanks_of_a_q40_peak(tmp_path):
    # kT/C is the whole tank's noise, and 100 kHz to 1 MHz holds nearly all of it at Q = 40
    (tmp_path / 'tank.sp').write_text(TANK)
    figures = run_batch(tmp_path / 'tank.sp')
    ktc = BOLTZMANN * 300.15 / 1e-9
    assert figures['trapezoid_v2'] == pytest.approx(0.985 * ktc, rel=0.015)
    assert figures['ngspice_v2'] < 0.75 * ktc

    names, data = noise_split.read_raw(tmp_path / 'tank.raw')
    columns = noise_split.device_parts(names)
    assert set(columns) == {'r1', 'rq'}
    devices = sum(np.trapezoid(data[:, columns].sum(axis=1), data[:, 0]) for columns in columns.values())
    assert devices == pytest.approx(figures['trapezoid_v2'], rel=1e-6)


def test_ngspice_split_sums_parts_not_the_osdi_total():
    # ngspice's integrated total of an OSDI device is wrong, its parts are right
    names = ['onoise_total', 'onoise_total_n.xdut.xgm1.xmtp.nsg13_lv_pmos',
             'onoise_total_n.xdut.xgm1.xmtp.nsg13_lv_pmos_idid', 'onoise_total_n.xdut.xgm1.xmtp.nsg13_lv_pmos_flicker',
             'onoise_total_n.xdut.xgm1.xmtp.nsg13_lv_pmos_flicker', 'onoise_total_rbias', 'onoise_total_rbias_thermal']
    values = np.array([[7e-9, 5e-6, 4e-9, 1e-9, 0.0, 2e-9, 2e-9]])
    total, blocks, roles = noise_split.ngspice_split(names, values, {})
    assert total == 7e-9
    assert blocks['gm1'] == pytest.approx(5e-9, rel=1e-12)
    assert roles['gm1', 'tail'] == pytest.approx(5e-9, rel=1e-12)
    assert blocks['bench'] == pytest.approx(2e-9, rel=1e-12)

    values[0, 0] = 14e-9
    with pytest.raises(measure.MeasureError, match='add to'):
        noise_split.ngspice_split(names, values, {})
