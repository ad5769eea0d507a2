import argparse
import math
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from meaqf import qsweep
from meaqf.trim import ROOT

REVIEW = 'review/meaqf_review.toml'
WORKERS = 3
# signoff stops a bench after its own 30 minutes, so this only catches a hung signoff
TIMEOUT = 3600
QTEMP_CORNERS = ('tt', 'ss', 'ff')
CROSSING_CORNERS = ('ff_low_hot', 'ss_bcs', 'ff_wcs', 'tt_bcs', 'tt_wcs')
CROSSING_BENCHES = ('ota_cc_phase', 'ota_port', 'headroom', 'cmfb', 'capbank_off', 'trim')
VIEWS = {'Schematic of': 'schematic', 'Extracted netlists': 'extracted', 'Configured netlists': 'configured netlists'}
WORD = re.compile(r'^(\w+)=(\S+)$')


class ReportError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    command: list
    out: Path
    text: str = ''
    status: int = None


def corners(config=REVIEW, root=ROOT):
    # every [[corner]] of the file and of what it includes, by name
    found = {}
    path = root / config
    if not path.is_file():
        raise ReportError(f'no configuration {path}')
    with path.open('rb') as file:
        data = tomllib.load(file)
    includes = data.get('include', [])
    for include in [includes] if isinstance(includes, str) else includes:
        found |= corners(include, root)
    for corner in data.get('corner', []):
        found[corner['name']] = corner
    return found


def passives(corner):
    names = [corner.get(part) for part in ('res', 'cap', 'hbt')]
    if not any(names):
        return 'typical'
    return names[0] if len(set(names)) == 1 else ', '.join(f'{part} {name or "typ"}' for part, name in
                                                            zip(('res', 'cap', 'hbt'), names))


def sim_command(bench, corner, out, held=None):
    command = ['signoff', 'sim', REVIEW, bench, '--corner', corner, '--out', str(out)]
    if held:
        command += ['--samples', '0', '--at', f'vdd={held["vdd"]:g}', '--at', f'temp={held["temp"]:g}']
    return command


def run_all(runs, workers=WORKERS):
    def one(run):
        # a table left by an older run must not stand in for this one
        shutil.rmtree(run.out, ignore_errors=True)
        run.out.parent.mkdir(parents=True, exist_ok=True)
        try:
            done = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
            run.text, run.status = done.stdout + done.stderr, done.returncode
        except subprocess.TimeoutExpired:
            run.text, run.status = f'signoff sim took more than {TIMEOUT} s and was stopped\n', -1
        except OSError as error:
            run.text, run.status = f'signoff sim could not start: {error}\n', -1
        run.out.with_suffix('.txt').write_text(f'$ {shlex.join(run.command)}\n{run.text}exit {run.status}\n')
        print(f'{run.bench} {run.corner}: exit {run.status}', flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, runs))
    return runs


def summary(text, bench, corner):
    # signoff sim prints "BENCH CORNER [changes]: a=1, b=2" for a run, or the fault in place of the figures
    pattern = re.compile(rf'^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$')
    line = next((match[1] for match in map(pattern.match, text.splitlines()) if match), None)
    if line is None:
        first = next((line.strip() for line in text.splitlines() if line.strip() and not line.startswith('$ ')), '')
        return None, first or 'signoff sim printed nothing'
    words = re.sub(r' and \d+ more$', '', line).split(', ')
    matches = [WORD.match(word) for word in words]
    if not all(matches):
        return None, re.sub(r'; see \S+$', '', line)
    values = {}
    for match in matches:
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            values[match[1]] = None
    return values, ''


def view(runs):
    # signoff names the cells that stay schematics, and a drawn cell's netlist in a run's folder says whether it was
    # extracted
    seen = {name for run in runs for key, name in VIEWS.items()
            if any(line.startswith(f'Not a sign-off. {key}') for line in run.text.splitlines())}
    drawn = sorted({path.stem for run in runs for path in run.out.glob('netlists/*.spice')
                    if not path.name.endswith('.schematic.spice')
                    and 'extracted' in path.read_text(errors='replace').partition('\n')[0]})
    if drawn:
        others = " with the other cells' schematics" if 'schematic' in seen else ''
        return f'the extracted {", ".join(drawn)}{others}'
    return f'the {", ".join(sorted(seen)) or "unknown"} netlists'


def relative(text, root=ROOT):
    # records name the project's files from its root, so that they read the same in every clone
    return text.replace(f'{root}/', '')


def shown(path):
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def number(value, style='.5g'):
    if value is None or not math.isfinite(value):
        return 'none'
    return f'{value:{style}}'


def table(header, rows):
    lines = ['| ' + ' | '.join(header) + ' |', '|' + '---|' * len(header)]
    lines += ['| ' + ' | '.join(row) + ' |' for row in rows]
    return lines


# Q against temperature

def qtemp_runs(build):
    return [Run('qsweep', corner, sim_command('qsweep', corner, build / corner), build / corner)
            for corner in QTEMP_CORNERS]


def qtemp_result(run):
    # the bench's own table where it wrote one, else the fault that signoff printed
    tables = sorted((run.out / 'spec/qsweep').glob(f'{run.corner}*/{qsweep.TABLE}'))
    values, fault = summary(run.text, run.bench, run.corner)
    sweep = None
    if len(tables) == 1:
        try:
            sweep = qsweep.read_table(tables[0])
        except qsweep.TableError as error:
            fault = fault or str(error)
    elif values is not None:
        fault = f'{len(tables)} tables {qsweep.TABLE} under {run.out}'
    if sweep is None:
        sweep = qsweep.Sweep(corner=run.corner, status='failed', reason=fault)
    elif values is None and sweep.status == 'ok':
        sweep.status, sweep.reason = 'failed', fault
    return sweep


def qtemp_report(runs, known):
    sweeps = [(run, qtemp_result(run)) for run in runs]
    build = shown(runs[0].out.parent) if runs else 'build/qtemp'
    lines = ['# Q against temperature', '',
             'The filter is trimmed once at 1.2 V and 27 C at each process, as the trim bench does, and then held at '
             'those codes while f0 and the signed Q are read at each supply and temperature below. A negative Q means '
             f'that the filter oscillates. The figures are from {view(runs)}.', '',
             f'Written by `make qtemp`, which runs `signoff sim {REVIEW} qsweep --corner C --out {build}/C` for C in '
             + ', '.join(run.corner for run in runs) + '.', '']
    rows = []
    for run, sweep in sweeps:
        corner = known.get(run.corner, {})
        trimmed = 'done' if sweep.status == 'ok' else f'{sweep.status}: {relative(sweep.reason)}'
        codes = [str(code) for code in sweep.codes] if sweep.codes and sweep.status == 'ok' else ['', '']
        offsets = ' to '.join(f'{value:.3g}' for value in sweep.offsets_mv)
        rows.append([run.corner, corner.get('process', ''), passives(corner), trimmed, *codes, offsets])
    lines += table(['Corner', 'Process', 'Passives', 'Trim at 1.2 V, 27 C', 'f code', 'q code',
                    'V3 offset before and after (mV)'], rows)
    for run, sweep in sweeps:
        lines += ['', f'## {run.corner}', '']
        if not sweep.points:
            lines.append(f'No sweep. The {"trim" if sweep.status == "trim failed" else "run"} failed: '
                         f'{relative(sweep.reason)}')
            continue
        header = ['Temperature (C)']
        for vdd in qsweep.SUPPLIES:
            header += [f'f0 at {vdd:g} V (kHz)', f'Q at {vdd:g} V']
        rows = []
        for temp in qsweep.TEMPERATURES:
            row = [f'{temp:g}']
            for vdd in qsweep.SUPPLIES:
                f0_khz, q, note = sweep.points.get((vdd, temp), (math.nan, math.nan, 'missing'))
                row += [number(f0_khz, '.1f'), number(q, '.4g')]
            rows.append(row)
        lines += table(header, rows)
        notes = [f'{vdd:g} V, {temp:g} C: {note}' for (vdd, temp), (_, _, note) in sorted(sweep.points.items()) if note]
        if notes:
            lines += [''] + [f'- {note}' for note in notes]
    # a sweep whose bench read V3's offset simulated the filter, even where its trim then failed
    measured = sum(bool(sweep.offsets_mv) for _, sweep in sweeps)
    return '\n'.join(lines) + '\n', sum(sweep.status != 'ok' for _, sweep in sweeps), measured


def read_report(text):
    # Q by process and supply, as (temperature, Q) pairs; a process without a table maps to None
    sections = re.split(r'(?m)^## (\S+)\s*$', text)
    if len(sections) < 3:
        raise ReportError('no process sections (## NAME)')
    found = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        rows = [[cell.strip() for cell in line.strip().strip('|').split('|')]
                for line in body.splitlines() if line.startswith('|')]
        if not rows:
            found[name] = None
            continue
        header = rows[0]
        if header[0] != 'Temperature (C)' or len(rows) < 3:
            raise ReportError(f'section {name} holds no temperature table')
        columns = {float(match[1]): index for index, cell in enumerate(header)
                   if (match := re.fullmatch(r'Q at ([\d.]+) V', cell))}
        if not columns:
            raise ReportError(f'section {name} has no Q columns')
        curves = {vdd: [] for vdd in columns}
        for row in rows[2:]:
            if len(row) != len(header):
                raise ReportError(f'section {name}: row {row} has {len(row)} cells, {len(header)} expected')
            try:
                temp = float(row[0])
                for vdd, index in columns.items():
                    curves[vdd].append((temp, math.nan if row[index] == 'none' else float(row[index])))
            except ValueError as error:
                raise ReportError(f'section {name}: {error}') from error
        found[name] = curves
    return found


# crossings

def crossing_runs(build, known):
    runs = []
    for corner in CROSSING_CORNERS:
        if corner not in known:
            raise ReportError(f'no corner {corner} in {REVIEW}')
        for bench in CROSSING_BENCHES:
            out = build / bench / corner
            # the at of q_drift would add four runs of the trim, so every run is held at the corner's own conditions
            runs.append(Run(bench, corner, sim_command(bench, corner, out, known[corner]), out))
    return runs


def crossings_report(runs, known):
    build = shown(runs[0].out.parent.parent) if runs else 'build/crossings'
    lines = ['# Crossing corners', '',
             'The shortest block benches and the trim bench are run once at each crossing of process, passives, '
             'supply and temperature below, which the sign-off corners leave out. The figures are from '
             f'{view(runs)}.', '',
             f'Written by `make crossings`, which runs `signoff sim {REVIEW} BENCH --corner CORNER --samples 0 '
             f'--at vdd=VDD --at temp=TEMP --out {build}/BENCH/CORNER` for every bench and corner, three at a time. '
             'The supply and temperature are those of the corner, given again so that the trim bench runs once '
             'in place of once for each condition of the q_drift row.', '']
    lines += table(['Corner', 'Process', 'Passives', 'Supply (V)', 'Temperature (C)'],
                   [[name, known[name].get('process', ''), passives(known[name]), f'{known[name]["vdd"]:g}',
                     f'{known[name]["temp"]:g}'] for name in CROSSING_CORNERS])
    failed = measured = 0
    for bench in CROSSING_BENCHES:
        results = {run.corner: summary(run.text, bench, run.corner) for run in runs if run.bench == bench}
        names = list(dict.fromkeys(name for values, _ in results.values() if values for name in values))
        rows = [[name] + [number(values.get(name)) if values is not None else 'failed'
                          for values, _ in results.values()] for name in names]
        if not rows:
            rows = [['(none)'] + ['failed'] * len(results)]
        lines += ['', f'## {bench}', ''] + table(['Figure', *results], rows)
        faults = [f'- {corner}: failed, {relative(fault)}' for corner, (values, fault) in results.items()
                  if values is None]
        failed += len(faults)
        measured += len(results) - len(faults)
        if faults:
            lines += [''] + faults
    return '\n'.join(lines) + '\n', failed, measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m meaqf.review_runs')
    parser.add_argument('report', choices=['qtemp', 'crossings'])
    parser.add_argument('out', type=Path)
    parser.add_argument('--build', type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        known = corners()
        runs = qtemp_runs(args.build) if args.report == 'qtemp' else crossing_runs(args.build, known)
        run_all(runs)
        text, failed, measured = (qtemp_report if args.report == 'qtemp' else crossings_report)(runs, known)
    except (ReportError, tomllib.TOMLDecodeError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 2
    # a record keeps what the design did, failures too, but a run in which nothing simulated (a missing netlist or
    # tool) says nothing of the design, so it goes to the build folder and leaves the record as it was
    if not measured:
        kept = args.build / args.out.name
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(text)
        print(f'error: no run simulated the filter, so {args.out} is left as it was; the report is {kept}',
              file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f'wrote {args.out}: {failed} of {len(runs)} runs failed' if failed else f'wrote {args.out}')
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
