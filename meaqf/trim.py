import math
import os
from dataclasses import dataclass
from pathlib import Path

from meaqf import measure
from meaqf.search import EndError, search
from meaqf.spice import Session, SpiceError

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ('build/netlists/meaqf_biquad.spice',)
FIXTURE = 'benches/fixture_biquad.sp'

TRIM_VDD = 1.2
TRIM_TEMP = 27.0
F_TARGET = 455.8e3
QINV_TARGET = 0.02886
F_MID, Q_MID = 128, 16
F_CODES, Q_CODES = (0, 255), (0, 31)
# the second f search looks this many codes either side of the first one's code before it searches the whole range
F_BRACKET = 4

# The same draw rebuilds the same circuit at every load, so the two operating points agree to the last digits.
# A new draw moves V3's offset by millivolts, and 20 uV stays clear of both.
OFFSET_TOLERANCE = 20e-6

# ac sweeps: a coarse one to find the peak, then a fine linear one around it
COARSE = (150e3, 1.5e6, 30)
FINE_SPAN, FINE_POINTS = 0.02, 41
REFINE = 3
# steps of the dc sweeps that carry an operating point to other codes, supply or temperature
BLEND_STEPS = 20
TEMP_STEPS = 20


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temp: float


@dataclass(frozen=True)
class Corner:
    header: Path
    netlist: Path
    folder: Path
    conditions: Conditions
    seed: int


def corner_from_environment(environ=os.environ):
    missing = [name for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD', 'SIGNOFF_TEMP')
               if not environ.get(name)]
    if missing:
        raise BenchError(f'{", ".join(missing)} not set; signoff runs this bench with them')
    paths = [Path(environ[name]).resolve() for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST')]
    for path in paths:
        if not path.is_file():
            raise BenchError(f'no file {path}')
    folder = Path(environ['SIGNOFF_DIR']).resolve()
    if not folder.is_dir():
        raise BenchError(f'no folder {folder}')
    try:
        conditions = Conditions(float(environ['SIGNOFF_VDD']), float(environ['SIGNOFF_TEMP']))
        seed = int(environ.get('SIGNOFF_SEED') or 1)
    except ValueError as error:
        raise BenchError(f'corner conditions are not numbers: {error}') from error
    return Corner(paths[0], paths[1], folder, conditions, seed)


def cell_netlists(environ=os.environ):
    # MEAQF_NETLISTS swaps the built netlists for stand-ins in tests
    names = environ['MEAQF_NETLISTS'].split(os.pathsep) if environ.get('MEAQF_NETLISTS') else NETLISTS
    paths = [(ROOT / name).resolve() for name in names if name]
    for path in paths:
        if not path.is_file():
            raise BenchError(f'no netlist {path} (make netlists builds it)')
    return paths


def write_deck(corner, name, netlists, conditions, parameters, nodeset=None, save=True):
    # The conditions and parameters are set in the deck itself, so that a load alone builds the circuit: vdd follows
    # the header and comes before every use, the codes follow the fixture's defaults. Every node is saved where the
    # operating point is kept for later points, else only the outputs and V3.
    fixture = ROOT / FIXTURE
    if not fixture.is_file():
        raise BenchError(f'no fixture {fixture}')
    settings = ' '.join(f'{key}={value:.9g}' for key, value in parameters.items())
    lines = [f'MEAQF {name} bench', f'.include {corner.header}', f'.param vdd={conditions.vdd:.9g}',
             f'.include {corner.netlist}']
    lines += [f'.include {path}' for path in netlists]
    lines += [f'.include {fixture}', '.option method=gear reltol=1e-4', f'.param {settings}',
              f'.temp {conditions.temp:.9g}']
    if nodeset is not None:
        lines += [f'.include {nodeset}']
    if save:
        lines += ['.save v(outp) v(outn) v(xdut.v3p) v(xdut.v3n)']
    lines += ['.end']
    deck = corner.folder / f'{name}.sp'
    deck.write_text('\n'.join(lines) + '\n')
    return deck


def code_bits(fcode, qcode):
    return [fcode >> bit & 1 for bit in range(8)] + [qcode >> bit & 1 for bit in range(5)]


@dataclass(frozen=True)
class Point:
    conditions: Conditions
    fcode: int
    qcode: int

    def __str__(self):
        return f'f = {self.fcode}, q = {self.qcode}, {self.conditions.vdd:g} V, {self.conditions.temp:g} C'

    def distance(self, other):
        # codes first, since a code changes only the nodes of its own switches, then supply and temperature, each
        # over its range
        bits = sum(a != b for a, b in zip(code_bits(self.fcode, self.qcode), code_bits(other.fcode, other.qcode)))
        return (bits, abs(self.conditions.vdd - other.conditions.vdd) / 0.12
                + abs(self.conditions.temp - other.conditions.temp) / 70)


class Trim:
    def __init__(self, corner, name, netlists=None, log=print):
        self.corner = corner
        self.name = name
        self.log = log
        self.netlists = cell_netlists() if netlists is None else netlists
        self.session = Session(corner.folder, seed=corner.seed)
        self.trim_conditions = Conditions(TRIM_VDD, TRIM_TEMP)
        self.offset = None
        self.codes = None
        self.loaded = None
        # node voltages of every operating point solved so far, by point, in the order solved
        self.solutions = {}
        # peaks at the trim's conditions, by codes: the same deck and seed give the same peak again
        self.found = {}
        self.f_slope = None

    def nearest(self, point, same_conditions=False):
        known = [(other.distance(point), -order, other) for order, other in enumerate(self.solutions)
                 if not same_conditions or other.conditions == point.conditions]
        return min(known)[2] if known else None

    def write_nodeset(self, values, origin):
        path = self.corner.folder / f'{self.name}.nodeset'
        lines = [f'.nodeset v({node})={value:.12g}' for node, value in values.items()]
        path.write_text(f'* written by meaqf.trim from {origin}\n' + '\n'.join(lines) + '\n')
        return path

    def load(self, point, seed=None, toward=None, values=None, **parameters):
        # seed is the solved point whose node voltages start the operating point (values, with a caption in seed,
        # stand in for one not solved exactly), toward the point that the blend of a dc sweep leads to
        toward = toward or point
        key = (point, seed, toward, tuple(sorted(parameters.items())))
        if values is None and key == self.loaded:
            return
        blend = {'tb_fnext': toward.fcode, 'tb_qnext': toward.qcode, 'tb_vddnext': toward.conditions.vdd}
        if values is None and not parameters and self.loaded is not None and self.loaded[:2] == (point, seed) \
                and not self.loaded[3]:
            # only the blend's target changes, and a reset parses the deck again with the nodeset that it holds
            for name, value in blend.items():
                self.session.command(f'alterparam {name}={value:.9g}')
            self.session.command('reset')
            self.loaded = key
            return
        nodeset = None
        if seed is not None:
            origin = f'the operating point at {seed}' if values is None else seed
            nodeset = self.write_nodeset(self.solutions[seed] if values is None else values, origin)
        settings = {'tb_fcode': point.fcode, 'tb_qcode': point.qcode, **blend, **parameters}
        deck = write_deck(self.corner, self.name, self.netlists, point.conditions, settings, nodeset,
                          save=bool(parameters))
        self.session.load(deck.name)
        self.loaded = key if values is None else None

    def voltages(self, index=0):
        # every node voltage of the plot just run, at one of its points
        names = [name for name in self.session.names()
                 if '#' not in name and 'sweep' not in name and not name.startswith(('@', 'i('))]
        if not names:
            raise BenchError('the analysis gave no node voltages for a nodeset')
        return {name: float(self.session.vector(name)[index]) for name in names}

    def sweep(self, command):
        self.session.command(command)
        return self.voltages(index=-1)

    def solve(self, point):
        # Every operating point is carried over from the nearest one solved by dc sweeps, each step starting from the
        # last: the supply by the blend, then the temperature, then the codes by the blend, and the end of the last
        # sweep seeds the point itself. Only the first point starts from the fixture's nodeset, through ngspice's
        # own DC methods. ngspice's transient start is never accepted.
        origin = self.nearest(point, same_conditions=True) or self.nearest(point)
        if origin is None:
            self.load(point)
            self.session.command('op')
            self.solutions[point] = self.voltages()
            return
        current = origin
        if point.conditions != origin.conditions:
            supply = Point(Conditions(point.conditions.vdd, origin.conditions.temp), origin.fcode, origin.qcode)
            if supply.conditions != origin.conditions:
                self.load(origin, origin, toward=supply)
                values = self.sweep(f'dc vblend 0 1 {1 / BLEND_STEPS:.6g}')
                self.load(supply, f'a supply sweep from {origin}', values=values)
                self.session.command('op')
                self.solutions[supply] = self.voltages()
                current = supply
            if point.conditions.temp != current.conditions.temp:
                warm = Point(point.conditions, current.fcode, current.qcode)
                self.load(current, current)
                low, high = current.conditions.temp, point.conditions.temp
                values = self.sweep(f'dc temp {low:.6g} {high:.6g} {(high - low) / TEMP_STEPS:.6g}')
                self.load(warm, f'a temperature sweep from {current}', values=values)
                self.session.command('op')
                self.solutions[warm] = self.voltages()
                current = warm
        if (point.fcode, point.qcode) != (current.fcode, current.qcode):
            self.load(current, current, toward=point)
            self.solutions[point] = self.sweep(f'dc vblend 0 1 {1 / BLEND_STEPS:.6g}')

    def set(self, conditions, fcode, qcode, **parameters):
        # a tone's deck keeps only the outputs, and its transient starts from the operating point at its codes
        point = Point(conditions, fcode, qcode)
        if point not in self.solutions:
            self.solve(point)
        self.load(point, point, **parameters)

    def v3_offset(self):
        # The deck is parsed again, which draws the mismatch again: the same seed must give the same offset. Both
        # readings start from the first operating point at the mid codes, so that they take the same path.
        point = Point(self.trim_conditions, F_MID, Q_MID)
        if point not in self.solutions:
            self.solve(point)
        self.loaded = None
        self.load(point, point)
        self.session.command('op')
        return float(self.session.vector('v(xdut.v3p)')[0] - self.session.vector('v(xdut.v3n)')[0])

    def response(self, kind, points, start, stop):
        self.session.command(f'ac {kind} {points} {start:.9g} {stop:.9g}')
        freq = self.session.vector('frequency')
        return freq, self.session.vector('v(outp)') - self.session.vector('v(outn)')

    def peak(self, conditions, fcode, qcode):
        if conditions == self.trim_conditions and (fcode, qcode) in self.found:
            return self.found[fcode, qcode]
        self.set(conditions, fcode, qcode)
        centre = self.predict(fcode, qcode) if conditions == self.trim_conditions else None
        found = None
        if centre is not None:
            try:
                found = self.refine(centre, FINE_SPAN)
            except measure.MeasureError as error:
                self.log(f'peak at f = {fcode}, q = {qcode} not within {FINE_SPAN:.0%} of {centre / 1e3:.3f} kHz '
                         f'({error}), so the coarse sweep runs')
        if found is None:
            start, stop, per_decade = COARSE
            coarse = measure.peak(*self.response('dec', per_decade, start, stop))
            found = self.refine(coarse.f0_hz, FINE_SPAN)
        if conditions == self.trim_conditions:
            self.found[fcode, qcode] = found
        return found

    def refine(self, centre, span):
        for _ in range(REFINE):
            fine = measure.peak(*self.response('lin', FINE_POINTS, centre * (1 - span), centre * (1 + span)))
            # a narrow peak needs some ten points inside its bandwidth, f0/(2|Q|)
            if span <= 2 / abs(fine.q):
                return fine
            centre, span = fine.f0_hz, 2 / abs(fine.q)
        return fine

    def predict(self, fcode, qcode):
        # f0 at these codes from the peaks found: the same f code at the nearest q code (the q code moves f0 by some
        # 0.02% a step), or else the line in 1/f0^2, which is straight in the f code, through the two nearest f codes
        # at this q code; None where neither is known
        same_f = [(abs(q - qcode), q) for f, q in self.found if f == fcode]
        if same_f:
            return self.found[fcode, min(same_f)[1]].f0_hz
        same_q = sorted((abs(f - fcode), f) for f, q in self.found if q == qcode)
        if len(same_q) < 2:
            return None
        (_, f1), (_, f2) = same_q[:2]
        y1, y2 = (self.found[f, qcode].f0_hz ** -2 for f in (f1, f2))
        y = y1 + (y2 - y1) * (fcode - f1) / (f2 - f1)
        return y ** -0.5 if y > 0 else None

    def search_f(self, qcode, around=None):
        # f0 falls with the code, so a search inside a bracket that ends strictly inside it finds the same code as a
        # search of the whole range; one that ends at an end of the bracket is done again over the whole range.
        # The first search starts at the mid code, whose peak the trim reports; the second at the code of the first,
        # with the step in f0 that the first found there.
        ranges = [(F_CODES, F_MID, None)]
        if around is not None:
            bracket = (max(F_CODES[0], around - F_BRACKET), min(F_CODES[1], around + F_BRACKET))
            ranges.insert(0, (bracket, around, self.f_slope))
        for (low, high), start, slope in ranges:
            try:
                code, figure, history = search(lambda code: self.peak(self.trim_conditions, code, qcode).f0_hz,
                                               low, high, F_TARGET, rising=False, start=start, slope=slope,
                                               linear=lambda f0: f0 ** -2)
            except EndError as error:
                if (low, high) == F_CODES:
                    raise
                self.log(f'f search at q = {qcode} in {low}..{high}: {error}')
                continue
            self.log(f'f search at q = {qcode}: ' + ', '.join(f'{code} {value / 1e3:.3f} kHz' for code, value in history))
            neighbours = dict(history)
            if code - 1 in neighbours or code + 1 in neighbours:
                other = code - 1 if code - 1 in neighbours else code + 1
                self.f_slope = (neighbours[other] - neighbours[code]) / (other - code)
            return code

    def search_q(self, fcode):
        # 1/Q of the signed Q rises with q, and a negative Q (too little damping) lies below the target
        # it starts at the mid code, whose peak the f search at that code has found
        code, figure, history = search(lambda code: 1 / self.peak(self.trim_conditions, fcode, code).q,
                                       *Q_CODES, QINV_TARGET, rising=True, start=Q_MID)
        self.log(f'q search at f = {fcode}: ' + ', '.join(f'{code} 1/Q {value:.5f}' for code, value in history))
        return code

    def start(self):
        self.offset = self.v3_offset()
        return self.offset

    def run(self):
        if self.offset is None:
            raise BenchError('the offset before the search was not taken')
        fcode = self.search_f(Q_MID)
        self.codes = fcode, Q_MID
        qcode = self.search_q(fcode)
        fcode = self.search_f(qcode, around=fcode)
        self.codes = fcode, qcode
        return self.codes

    def check_offset(self):
        again = self.v3_offset()
        if not math.isfinite(again) or abs(again - self.offset) > OFFSET_TOLERANCE:
            raise BenchError(f'V3 offset moved from {self.offset * 1e3:.4f} mV to {again * 1e3:.4f} mV, '
                             'so the mismatch draw changed during the run')
        return again
