import math
import os
from dataclasses import dataclass
from pathlib import Path

from meaqf import measure
from meaqf.search import EndError, search
from meaqf.spice import Session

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

# The same draw rebuilds the same circuit at every reset, so the two operating points agree to the last digits.
# A new draw moves V3's offset by millivolts, and 20 uV stays clear of both.
OFFSET_TOLERANCE = 20e-6

# ac sweeps: a coarse one to find the peak, then a fine linear one around it
COARSE = (150e3, 1.5e6, 30)
FINE_SPAN, FINE_POINTS = 0.02, 41
REFINE = 3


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


def write_deck(corner, name, netlists, nodeset=None, save=True):
    # the start deck saves every node, for the nodeset; the others only the outputs and V3
    fixture = ROOT / FIXTURE
    if not fixture.is_file():
        raise BenchError(f'no fixture {fixture}')
    lines = [f'MEAQF {name} bench', f'.include {corner.header}', f'.include {corner.netlist}']
    lines += [f'.include {path}' for path in netlists]
    lines += [f'.include {fixture}', '.option method=gear reltol=1e-4']
    if nodeset is not None:
        lines += [f'.include {nodeset}']
    if save:
        lines += ['.save v(outp) v(outn) v(xdut.v3p) v(xdut.v3n)']
    lines += ['.end']
    suffix = '_start' if not save else '_search' if nodeset is not None else ''
    deck = corner.folder / f'{name}{suffix}.sp'
    deck.write_text('\n'.join(lines) + '\n')
    return deck


def code_sources(fcode, qcode, vdd):
    # the fixture's code sources, each at vdd for a one
    bits = [(f'vf{bit}', fcode >> bit & 1) for bit in range(8)] + [(f'vq{bit}', qcode >> bit & 1) for bit in range(5)]
    return {source: vdd * value for source, value in bits}


class Trim:
    def __init__(self, corner, name, netlists=None, log=print):
        self.corner = corner
        self.log = log
        netlists = cell_netlists() if netlists is None else netlists
        self.session = Session(corner.folder, seed=corner.seed)
        self.trim_conditions = Conditions(TRIM_VDD, TRIM_TEMP)
        self.state = None
        self.offset = None
        self.codes = None
        self.loaded = None
        # peaks at the trim's conditions, by codes: the search deck and the seed give the same peak again
        self.found = {}
        self.f_slope = None
        # The search runs at the trim's conditions on a deck whose nodeset is the operating point at the mid codes
        # there. Other conditions and tones take the plain deck: at ss, 1.08 V and 0 C that nodeset led gmin and
        # source stepping astray, and ngspice fell back on a transient start that was no DC solution.
        self.decks = {'start': write_deck(corner, name, netlists, save=False).name,
                      'plain': write_deck(corner, name, netlists).name}
        nodeset = self.write_nodeset(corner.folder / f'{name}.nodeset')
        self.decks['search'] = write_deck(corner, name, netlists, nodeset).name

    def use(self, deck):
        if self.loaded != deck:
            self.session.load(self.decks[deck])
            self.loaded = deck
            self.state = None

    def write_nodeset(self, path):
        # Every operating point of the search then starts from the one at the mid codes, and Newton converges in tens
        # of iterations in place of some 600 of gmin stepping; the nodeset only starts the iteration, so each point
        # is still solved to the deck's tolerances.
        self.set(self.trim_conditions, F_MID, Q_MID, deck='start')
        self.session.command('op')
        nodes = [name for name in self.session.names() if '#' not in name and not name.startswith(('@', 'i('))]
        if not nodes:
            raise BenchError('the operating point at the mid codes gave no node voltages for the nodeset')
        lines = [f'.nodeset v({name})={float(self.session.vector(name)[0]):.12g}' for name in nodes]
        path.write_text('* written by meaqf.trim from the operating point at the mid codes, 1.2 V and 27 C\n'
                        + '\n'.join(lines) + '\n')
        return path

    def set(self, conditions, fcode, qcode, parse=False, deck=None, **parameters):
        if deck is None:
            deck = 'search' if conditions == self.trim_conditions and not parameters else 'plain'
        self.use(deck)
        if not parse and not parameters and self.state == conditions:
            # only the codes change: the code sources are altered in place, which needs no new parse of the deck
            for source, value in code_sources(fcode, qcode, conditions.vdd).items():
                self.session.command(f'alter {source} dc={value:.9g}')
            return
        for name, value in {'vdd': conditions.vdd, 'tb_fcode': fcode, 'tb_qcode': qcode, **parameters}.items():
            self.session.command(f'alterparam {name}={value:.9g}')
        self.session.command('reset')
        # reset goes back to the header's .temp, so the temperature is set after it
        self.session.command(f'option temp={conditions.temp:.9g}')
        # a tone's parameters stay set after it, so the next change of codes parses the deck again
        self.state = None if parameters else conditions

    def v3_offset(self):
        # the deck is parsed again, which draws the mismatch again: the same seed must give the same offset
        self.set(self.trim_conditions, F_MID, Q_MID, parse=True)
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
