import argparse
import gzip
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# kit layers (sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0), 'Metal4': (50, 0), 'Metal5': (67, 0),
          'TopMetal2': (134, 0)}

GDS_HEADER = b'\x00\x06\x00\x02'

LU_B = 20.0
# The ties are grown by a 128-sided polygon inscribed in the circle and the radius is bisected to this step, so
# the figure is never below the true distance (to a database unit) and exceeds it by at most the step plus 0.03 %.
LU_STEP = 0.01
CIRCLE_SIDES = 128


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


WIDE_RULES = [WideRule('M1.e', 'Metal1', 0.3, 1.0, 0.22), WideRule('M1.f', 'Metal1', 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [WideRule(f'M{number}.e', f'Metal{number}', 0.39, 1.0, 0.24),
                   WideRule(f'M{number}.f', f'Metal{number}', 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule('TM2.bR', 'TopMetal2', 5.0, 50.0, 5.0))
# neighbours are measured up to this far past the required space
SEARCH = 2.0


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Latchup:
    distance: float
    x: float
    y: float


@dataclass(frozen=True)
class WideSpace:
    margin: float
    rule: WideRule
    space: float
    x: float
    y: float


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f'no file {path}')
    try:
        with path.open('rb') as stream:
            head = stream.read(4)
        if head[:2] == b'\x1f\x8b':
            with gzip.open(path, 'rb') as stream:
                head = stream.read(4)
    except (OSError, EOFError) as error:
        raise LayoutError(f'{path} cannot be read: {error}') from error
    if head != GDS_HEADER:
        raise LayoutError(f'{path} is not a GDS stream')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f'{path} cannot be read: {error}') from error
    return layout


def top_cell(layout, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f'no cell {name} in the layout')
        return cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError('the layout has no top cell')
    if len(tops) > 1:
        names = ', '.join(cell.name for cell in tops)
        raise LayoutError(f'{len(tops)} top cells ({names}), so one must be named with --cell')
    return tops[0]


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def convex_hull(points):
    def half(ordered):
        chain = []
        for point in ordered:
            while len(chain) >= 2 and ((chain[-1][0] - chain[-2][0]) * (point[1] - chain[-2][1])
                                       - (chain[-1][1] - chain[-2][1]) * (point[0] - chain[-2][0])) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]

    ordered = sorted(set(points))
    return half(ordered) + half(ordered[::-1])


def circle(radius):
    # vertices are rounded from one unit inside the circle, so the polygon never reaches past it
    inner = max(radius - 1, 1)
    points = [(round(inner * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
               round(inner * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return convex_hull(points)


def convex_sum(first, second):
    # both strictly convex and counterclockwise
    def from_lowest(points):
        start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
        ordered = points[start:] + points[:start]
        return ordered + ordered[:2]

    a, b = from_lowest(first), from_lowest(second)
    i = j = 0
    points = []
    while i < len(first) or j < len(second):
        points.append(db.Point(a[i][0] + b[j][0], a[i][1] + b[j][1]))
        cross = ((a[i + 1][0] - a[i][0]) * (b[j + 1][1] - b[j][1])
                 - (a[i + 1][1] - a[i][1]) * (b[j + 1][0] - b[j][0]))
        moved = False
        if cross >= 0 and i < len(first):
            i, moved = i + 1, True
        if cross <= 0 and j < len(second):
            j, moved = j + 1, True
        if not moved:
            raise ValueError('convex sum of shapes that are not convex')
    return db.Polygon(points)


def uncovered(part, ties, radius):
    reach = db.Region([polygon.bbox().enlarged(radius, radius) for polygon in part.each()])
    reach.merged_semantics = False
    near = ties.interacting(reach)

    # Region.minkowski_sum is slow with many-sided shapes, so each convex piece is summed once per shape here
    disk = circle(radius)
    sums = {}
    grown = db.Region()
    for piece in near.decompose_convex_to_region().each():
        origin = piece.bbox().p1
        shape = tuple((point.x - origin.x, point.y - origin.y) for point in piece.each_point_hull())
        if shape not in sums:
            sums[shape] = convex_sum(convex_hull(shape), disk)
        grown.insert(sums[shape].moved(origin.x, origin.y))
    return part - grown


def latchup(cell):
    # N+ active and ptap as in the kit deck's nact_fet and ptap, rule LU.b of 7_2_latchup.drc
    dbu = cell.layout().dbu
    activ = region(cell, ACTIV)
    digisub = region(cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    substrate_off = region(cell, NWELL) + region(cell, PWELL_BLOCK) + digisub_gap
    psd = region(cell, PSD)
    nplus = activ - (psd + region(cell, NSD_BLOCK)) - substrate_off
    ties = (activ & psd) - substrate_off
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise LayoutError('N+ active lies outside NWell but the layout has no substrate tie (P+ active outside NWell)')

    # The deck flags only N+ shapes that no grown tie touches, so a long N+ strip passes there whatever its far end.
    # Here the ties are grown until they cover every N+ point, then the radius is bisected.
    step = max(1, round(LU_STEP / dbu))
    low, high, working = 0, round(1.0 / dbu), nplus
    while True:
        rest = uncovered(working, ties, high)
        if rest.is_empty():
            break
        low, high, working = high, 2 * high, rest
    while high - low > step:
        middle = (low + high) // 2
        rest = uncovered(working, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, working = middle, rest
    # every piece left lies past the last radius that failed to cover it
    spot = next(working.each()).bbox().center()
    return Latchup(high * dbu, spot.x * dbu, spot.y * dbu)


def wide_spacing(cell):
    dbu = cell.layout().dbu
    metals = {}
    worst = None
    wide_found = False
    for rule in WIDE_RULES:
        if rule.layer not in metals:
            metals[rule.layer] = region(cell, METALS[rule.layer])
        metal = metals[rule.layer]
        if metal.is_empty():
            continue
        # the kit deck leaves IND areas out of the TM2.bR wide lines
        source = metal - region(cell, IND) if rule.layer == 'TopMetal2' else metal
        half = round(rule.width / 2 / dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_found = True

        # every space of the layer, kept where one side is an edge of a wide line; a separation check of the
        # layer against its own wide lines misses two wide lines side by side, which overlap both regions
        space = round(rule.space / dbu)
        wide_edges = wide.edges()
        pairs = metal.space_check(space + round(SEARCH / dbu), False, db.Region.Projection, None,
                                  round((rule.run + 0.001) / dbu), None)
        for pair in pairs.each():
            if all((db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
                continue
            margin = pair.distance() - space
            if worst is None or margin < worst[0]:
                worst = (margin, rule, pair)
    if worst is None:
        return wide_found, None
    margin, rule, pair = worst
    center = pair.bbox().center()
    return wide_found, WideSpace(margin * dbu, rule, pair.distance() * dbu, center.x * dbu, center.y * dbu)


def figure(name, value):
    print(f'{name} = {value:.6g}')


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m meaqf.layout_rules',
                                     description='Measure LU.b and the wide-line spacing rules of SG13G2 on a GDS.')
    parser.add_argument('gds', help='GDS file')
    parser.add_argument('--cell', help='cell to check (default: the only top cell)')
    arguments = parser.parse_args(argv)
    try:
        # the layout must outlive its cell
        layout = load(arguments.gds)
        cell = top_cell(layout, arguments.cell)
        lu = latchup(cell)
        wide_found, wide = wide_spacing(cell)
    except LayoutError as error:
        print(f'error: {error}', file=sys.stderr)
        return 1

    if lu is None:
        print('note: no N+ active outside NWell, so LU.b has nothing to judge', file=sys.stderr)
        figure('lu_b_max_um', 0)
        figure('lu_b_margin_um', LU_B)
    else:
        figure('lu_b_max_um', lu.distance)
        figure('lu_b_margin_um', LU_B - lu.distance)
        print(f'# LU.b farthest N+ near {lu.x:.3f}, {lu.y:.3f}')

    if not wide_found:
        print('# no wide lines')
    elif wide is None:
        print(f'# no wide line has a neighbour within {SEARCH:g} um past its required space')
    else:
        figure('wide_space_margin_um', wide.margin)
        print(f'# worst {wide.rule.name} on {wide.rule.layer}: space {wide.space:.6g} um against '
              f'{wide.rule.space:g} um at {wide.x:.3f}, {wide.y:.3f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
