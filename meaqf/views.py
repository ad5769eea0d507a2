import argparse
import csv
import sys
from pathlib import Path

CORNERS = ('tt', 'ss_cold', 'ss_hot', 'ff_hot', 'ff_cold')


class ViewError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f'no file {path}')
    values = {}
    with path.open(newline='') as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {'row', 'where', 'value'} <= set(reader.fieldnames):
            raise ViewError(f'{path} has no row, where and value columns')
        for record in reader:
            corner = record['where'].split()[0] if record['where'] else ''
            try:
                value = float(record['value'])
            except ValueError as error:
                raise ViewError(f'{path}: {record["row"]} at {record["where"]} is no number') from error
            values.setdefault((record['row'], corner), []).append(value)
    return values


def cell(values, key, worst):
    found = values.get(key)
    if not found:
        return '-'
    return f'{worst(found):.4g}'


def table(schematic, extracted, rows):
    lines = ['| Row | ' + ' | '.join(CORNERS) + ' |', '|---|' + '---|' * len(CORNERS)]
    for row, worst in rows:
        cells = [f'{cell(schematic, (row, corner), worst)} / {cell(extracted, (row, corner), worst)}'
                 for corner in CORNERS]
        lines.append(f'| {row} | ' + ' | '.join(cells) + ' |')
    return '\n'.join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description='schematic and extracted figures side by side, corner by corner')
    parser.add_argument('schematic', help='spec/values.csv of the run on schematics')
    parser.add_argument('extracted', help='spec/values.csv of the run on the extracted layout')
    parser.add_argument('rows', nargs='+', help='ROW:min or ROW:max, the side of the limit that is worst')
    arguments = parser.parse_args(argv)
    try:
        rows = []
        for item in arguments.rows:
            row, _, side = item.partition(':')
            if side not in ('min', 'max'):
                raise ViewError(f'{item}: give ROW:min or ROW:max')
            rows.append((row, min if side == 'min' else max))
        print(table(read(arguments.schematic), read(arguments.extracted), rows))
    except ViewError as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
