import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from meaqf import measure
from meaqf.trim import F_TARGET, QINV_TARGET, ROOT, Corner, Conditions, Trim

# meaqf_int2 is netlisted alone, its cells come from their own netlists
CELLS = ('meaqf_bias', 'meaqf_vcm', 'meaqf_ota', 'meaqf_ota_damp', 'meaqf_cmfb', 'meaqf_cmfb3', 'meaqf_ccarray',
         'meaqf_capbank', 'meaqf_int2')
CORNERS = {'tt': ('tt', 'typ', 1.2, 27.0), 'ss_cold': ('ss', 'wcs', 1.08, 0.0), 'ff_hot': ('ff', 'bcs', 1.32, 70.0)}


def write_corner(folder, name, root=ROOT, seed=1):
    # the kit's corner sections, as the sign-off header has them, for runs outside signoff
    process, passives, vdd, temp = CORNERS[name]
    models = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2/libs.tech/ngspice/models'
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / 'header.spice'
    header.write_text('\n'.join([
        f'.lib {models}/cornerMOSlv.lib mos_{process}', f'.lib {models}/cornerRES.lib res_{passives}',
        f'.lib {models}/cornerCAP.lib cap_{passives}', f'.option seed={seed}', f'.temp {temp:g}',
        f'.param vdd={vdd:g}']) + '\n')
    netlist = folder / 'cells.spice'
    netlist.write_text(''.join((root / f'build/netlists/{cell}.spice').read_text() for cell in CELLS))
    spiceinit = folder / '.spiceinit'
    spiceinit.write_text('set num_threads=1\n' + ''.join(
        f'osdi {path}\n' for path in sorted((models.parent / 'osdi').glob('*.osdi'))))
    os.environ['SPICE_USERINIT_DIR'] = str(folder)
    return Corner(header, netlist, folder, Conditions(vdd, temp), seed)


def code_sweep(out):
    # both codes around the trim's choice at tt, on the transistors
    corner = write_corner(ROOT / 'build/review/sweep', 'tt')
    trim = Trim(corner, 'sweep', log=lambda text: None)
    trim.start()
    fcode, qcode = trim.run()
    lines = [f'trim at tt chose f = {fcode}, q = {qcode}', 'f q f0_khz q 1/q']
    best = None
    for f in range(fcode - 3, fcode + 4):
        for q in range(qcode - 3, qcode + 4):
            peak = trim.peak(trim.trim_conditions, f, q)
            error = abs(peak.f0_hz / F_TARGET - 1) / 0.0059 + abs(1 / peak.q - QINV_TARGET) / 0.0008
            lines.append(f'{f} {q} {peak.f0_hz / 1e3:.3f} {peak.q:.3f} {1 / peak.q:.5f}')
            if best is None or error < best[0]:
                best = (error, f, q)
    lines.append(f'nearest to 455.8 kHz and 1/Q = 0.02886, in steps of each code: f = {best[1]}, q = {best[2]}')
    lines.append('agree' if (best[1], best[2]) == (fcode, qcode) else 'differ')
    out.write_text('\n'.join(lines) + '\n')
    return (best[1], best[2]) == (fcode, qcode)


def reversed_cmfb(out):
    # powerup on a copy whose meaqf_cmfb has its sense and reference gates exchanged: it must print no figure
    copy = ROOT / 'build/review/reversed_cmfb'
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns('build', '.git'))
    patch = ROOT / 'tests/runs/reversed_cmfb.patch'
    subprocess.run(['patch', '-p1', '-i', str(patch)], cwd=copy, check=True, capture_output=True)
    subprocess.run(['make', 'netlists'], cwd=copy, check=True, capture_output=True)
    corner = write_corner(copy / 'build/run', 'tt', root=copy)
    environment = {**os.environ, 'SIGNOFF_HEADER': str(corner.header), 'SIGNOFF_NETLIST': str(corner.netlist),
                   'SIGNOFF_DIR': str(corner.folder), 'SIGNOFF_VDD': '1.2', 'SIGNOFF_TEMP': '27',
                   'MEAQF_NETLISTS': str(copy / 'build/netlists/meaqf_biquad.spice')}
    result = subprocess.run([sys.executable, '-m', 'meaqf.powerup'], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    caught = result.returncode != 0 and 'settle_us' not in result.stdout
    out.write_text(f'exit {result.returncode}\n{result.stdout}{result.stderr}' + ('caught\n' if caught else 'missed\n'))
    return caught


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m meaqf.review')
    parser.add_argument('run', choices=['sweep', 'reversed_cmfb'])
    parser.add_argument('out', type=Path)
    args = parser.parse_args(argv)
    done = code_sweep(args.out) if args.run == 'sweep' else reversed_cmfb(args.out)
    print(args.out.read_text(), end='')
    return 0 if done else 1


if __name__ == '__main__':
    sys.exit(main())
