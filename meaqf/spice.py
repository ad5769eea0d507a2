import ctypes
import math
import os
import re
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

import numpy as np

LIBRARY = '/usr/local/lib/libngspice.so'
FAILURES = ('timestep too small', 'simulation(s) aborted', 'no such vector', 'no such command',
            'is not a valid', 'not available', 'cannot recover', 'could not find', 'interrupted due to error',
            'simulation interrupted',
            # ngspice's last resort for an operating point takes the end of a transient start, which need not be a
            # DC solution, so a run that reaches it has no operating point to measure
            'transient op started')
FIGURE = re.compile(r'^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)(?:\s.*)?$', re.I)
TIME, FREQUENCY = 1, 2

_Print = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [('name', ctypes.c_char_p), ('type', ctypes.c_int), ('flags', ctypes.c_short),
                ('real', ctypes.POINTER(ctypes.c_double)), ('complex', ctypes.POINTER(ctypes.c_double)),
                ('length', ctypes.c_int)]


def _failed(line):
    text = line.strip().lower()
    return text.startswith('error') or any(failure in text for failure in FAILURES)


@contextmanager
def _inside(folder):
    previous = os.getcwd()
    os.chdir(folder)
    try:
        yield
    finally:
        os.chdir(previous)


class _Engine:
    def __init__(self):
        self.lines = []
        self.exited = False
        self.owner = None
        self.failure = None
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.callbacks = (_Print(self._print), _Print(lambda text, ident, data: 0), _Exit(self._exit))

        # ngSpice_nospiceinit crashes this build, so a stray .spiceinit is kept out by starting in an empty folder
        with tempfile.TemporaryDirectory() as empty, _inside(empty):
            status = self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        if status:
            self.failure = f'ngSpice_Init returned {status}'

    def _print(self, text, ident, data):
        for line in text.decode(errors='replace').splitlines():
            for prefix in ('stdout ', 'stderr '):
                line = line.removeprefix(prefix)
            self.lines.append(line.rstrip('\r'))
        return 0

    def _exit(self, status, immediate, quitting, ident, data):
        self.exited = True
        return 0

    def send(self, text, folder, strict=True):
        start = len(self.lines)
        self.exited = False
        with _inside(folder):
            status = self.library.ngSpice_Command(text.encode())
        lines = self.lines[start:]
        failures = [line for line in lines if _failed(line)]
        if strict and (status or self.exited or failures):
            raise SpiceError(f'{text}: ' + (' | '.join(failures) or 'refused by ngspice'))
        return lines

    def start(self):
        folder = os.getcwd()
        self.send('set num_threads=1', folder)
        userinit = os.environ.get('SPICE_USERINIT_DIR')
        if userinit:
            spiceinit = Path(userinit) / '.spiceinit'
            if not spiceinit.is_file():
                raise SpiceError(f'SPICE_USERINIT_DIR holds no .spiceinit ({spiceinit})')
            self.send(f'source {spiceinit}', folder)
            return
        osdi = Path(os.environ.get('PDK_ROOT', '')) / 'ihp-sg13g2/libs.tech/ngspice/osdi'
        files = sorted(osdi.glob('*.osdi')) if os.environ.get('PDK_ROOT') else []
        if not files:
            raise SpiceError(f'no OSDI files under {osdi} (set PDK_ROOT or SPICE_USERINIT_DIR)')
        for file in files:
            self.send(f'osdi {file}', folder)


_engine = None


def _start():
    # ngSpice_Init may run only once per process, so every Session shares this one instance
    global _engine
    if _engine is None:
        _engine = _Engine()
        if not _engine.failure:
            try:
                _engine.start()
            except SpiceError as error:
                _engine.failure = f'ngspice start-up failed: {error}'
    if _engine.failure:
        raise SpiceError(_engine.failure)
    return _engine


class Session:
    # a new Session takes over the process's single ngspice instance, and the older one stops working
    def __init__(self, folder, seed=1):
        self.folder = Path(folder).resolve()
        if not self.folder.is_dir():
            raise SpiceError(f'no folder {self.folder}')
        self.seed = int(seed)
        self.output = []
        self.engine = _start()
        self.engine.owner = self
        self.engine.lines = self.output

    def _send(self, text, strict=True):
        if self.engine.owner is not self:
            raise SpiceError('a newer Session has taken the ngspice instance')
        return self.engine.send(text, self.folder, strict)

    def load(self, deck_path):
        path = self.folder / deck_path
        if not path.is_file():
            raise SpiceError(f'no deck {path}')
        self._send('remcirc', strict=False)
        self._send('destroy all', strict=False)
        self._send(f'setseed {self.seed}')
        self._send(f'source {path}')

    def command(self, text):
        # reset parses the deck again and redraws every agauss, so the seed goes first to keep the same mismatch draw
        if text.split()[:1] == ['reset']:
            self._send(f'setseed {self.seed}')
        return self._send(text)

    def transient(self, step, stop, max_steps, start=0.0, uic=False):
        # ngspice has no step limit of its own and a stalled tran never returns, so a breakpoint stops it after max_steps
        step, stop, start = float(step), float(stop), float(start)
        if not (step > 0 and stop > start >= 0 and int(max_steps) > 0):
            raise SpiceError(f'transient {step:g} {stop:g} {start:g} with {max_steps} steps is not a valid request')
        before = set(self._breakpoints())
        self._send(f'stop after {int(max_steps)}')
        added = [number for number in self._breakpoints() if number not in before]
        try:
            self._send(f'tran {step:.6g} {stop:.9g} {start:.9g} {step:.6g}' + (' uic' if uic else ''))
        except SpiceError as error:
            raise SpiceError(f'transient to {stop:g} s failed or took more than {int(max_steps)} steps: {error}') from error
        finally:
            for number in added:
                self._send(f'delete {number}', strict=False)
        time = self.vector('time')
        if time[-1] < stop * (1 - 1e-6):
            raise SpiceError(f'transient ended at {time[-1]:g} s of {stop:g} s')
        return time

    def _breakpoints(self):
        return [line.split()[0] for line in self._send('status', strict=False) if re.match(r'\s*\d+\s+stop\b', line)]

    def vector(self, name):
        if self.engine.owner is not self:
            raise SpiceError('a newer Session has taken the ngspice instance')
        pointer = self.engine.library.ngGet_Vec_Info(name.encode())
        if not pointer or pointer.contents.length <= 0:
            raise SpiceError(f'no vector {name}')
        info = pointer.contents
        if info.real:
            return np.ctypeslib.as_array(info.real, (info.length,)).copy()
        if not info.complex:
            raise SpiceError(f'vector {name} holds no data')
        pairs = np.ctypeslib.as_array(info.complex, (info.length, 2))
        values = pairs[:, 0] + 1j * pairs[:, 1]
        return values.real.copy() if info.type in (TIME, FREQUENCY) else values

    def names(self):
        plot = self.engine.library.ngSpice_CurPlot()
        array = self.engine.library.ngSpice_AllVecs(plot)
        names = []
        while array and array[len(names)]:
            names.append(array[len(names)].decode())
        return names


def run_batch(deck_path):
    path = Path(deck_path).resolve()
    if not path.is_file():
        raise SpiceError(f'no deck {path}')
    result = subprocess.run(['ngspice', '-b', path.name], cwd=path.parent, capture_output=True)
    lines = (result.stdout + result.stderr).decode(errors='replace').splitlines()
    failures = [line.strip() for line in lines if _failed(line)]
    if result.returncode or failures:
        raise SpiceError(f'ngspice -b {path.name} exited with {result.returncode}: ' + ' | '.join(failures))
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    if not figures:
        raise SpiceError(f'{path.name} printed no figures')
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f'{path.name} printed nan or inf for {", ".join(bad)}')
    return figures
