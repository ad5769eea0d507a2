import argparse
import math
import sys

from meaqf import measure
from meaqf.search import SearchError
from meaqf.spice import SpiceError
from meaqf.trim import F_MID, Q_MID, BenchError, Trim, corner_from_environment

# the thd run needs eight points per period of its ninth harmonic, the function run the accuracy of 128
STEPS_PER_PERIOD = {'thd': 80, 'function': 128}
STEP_MARGIN = 4
SETTLE_TAU = 6
THD_PERIODS = 20
LEVEL_TOLERANCE = 0.02
# the secant's slope is kept between these (below the floor the output is taken as compressed),
# and one run changes the drive by at most e^0.7
SLOPE_FLOOR = 0.2
MAX_STEP = 0.7
LEVEL_TRIES = 6
WANTED, UNWANTED = 455e3, 568.75e3
# both tones repeat every period of 113.75 kHz (4 and 5 cycles)
COMMON = 113.75e3
TONE_PEAK = 0.15
COMMON_PERIODS = 8
LONGEST_RUN = 2e-3
# an unstable or very sharp filter is given the settling time of this Q, and its figure shows the rest
SETTLE_Q_MAX = 60


def figure(name, value):
    print(f'{name} = {value:.6g}', flush=True)


def level_drive(reference, gain, output, target):
    # the drive that gives the target output amplitude where drive/output = 1/reference + beta output^2, with beta
    # from one run whose complex gain is gain at the output amplitude output
    beta = (1 / gain - 1 / reference) / output**2
    return target * abs(1 / reference + beta * target**2)


class Bench:
    def __init__(self, name, corner, netlists=None):
        self.name = name
        self.corner = corner
        self.notes = []
        self.trim = Trim(corner, name, netlists, log=self.notes.append)

    def trimmed(self):
        figure('v3_offset_mv', self.trim.start() * 1e3)
        fcode, qcode = self.trim.run()
        figure('f_code', fcode)
        figure('q_code', qcode)
        return fcode, qcode

    def corner_peak(self, fcode, qcode):
        peak = self.trim.peak(self.corner.conditions, fcode, qcode)
        if peak.q <= 0:
            raise BenchError(f'Q is {peak.q:.4g} at {self.corner.conditions}, so the filter is unstable there')
        return peak

    def tone(self, fcode, qcode, settle, window, frequencies, peaks, base, steps):
        # the transient is sized by its steps: base sets the step and the step count bounds the run
        stop = settle + window
        if stop > LONGEST_RUN:
            raise BenchError(f'a {stop * 1e6:.0f} us transient is past the {LONGEST_RUN * 1e6:.0f} us allowed')
        parameters = {'tb_freq': frequencies[0], 'tb_amp': peaks[0]}
        if len(frequencies) > 1:
            parameters |= {'tb_freq2': frequencies[1], 'tb_amp2': peaks[1]}
        self.trim.set(self.corner.conditions, fcode, qcode, **parameters)
        step = 1 / (base * steps)
        # two steps past the window, so that its end lies inside the data however ngspice rounds the last point
        time = self.trim.session.transient(step, stop + 2 * step, STEP_MARGIN * math.ceil(stop / step) + 1000)
        self.notes.append(f'transient to {stop * 1e6:.2f} us in {time.size} points')
        return time, self.trim.session.vector('v(outp)') - self.trim.session.vector('v(outn)')

    def thd(self, output_pp):
        fcode, qcode = self.trimmed()
        peak = self.corner_peak(fcode, qcode)
        target = output_pp / 2
        settle = SETTLE_TAU * peak.q / (math.pi * peak.f0_hz)
        window = THD_PERIODS / peak.f0_hz

        # the small-signal response at f0 is the reference for the phase at resonance
        self.trim.set(self.corner.conditions, fcode, qcode)
        reference = self.trim.response('lin', 1, peak.f0_hz, peak.f0_hz)[1][0]

        # the tone stays at the trimmed f0. The second drive comes from the cubic describing function of the first run,
        # drive/output = 1/H0 + beta |output|^2 (complex, as level both compresses and detunes); later ones from the
        # secant on log level against log drive through the last two runs: f0 falls with level, so the output grows
        # more slowly than the drive
        drive, tone = target / abs(reference), peak.f0_hz
        runs = []
        for attempt in range(LEVEL_TRIES):
            time, v = self.tone(fcode, qcode, settle, window, [tone], [drive], tone, STEPS_PER_PERIOD['thd'])
            fundamental, thd_pct = measure.thd(time, v, tone, settle, settle + window)
            gain = measure.phasors(time, v, [tone], settle, settle + window)[0][0] / (-1j * drive)
            self.notes.append(f'drive {2 * drive * 1e3:.2f} mVpp: {2 * fundamental * 1e3:.2f} mVpp, THD {thd_pct:.4f}%')
            runs.append((math.log(drive), math.log(fundamental)))
            if abs(fundamental / target - 1) <= LEVEL_TOLERANCE:
                break
            if len(runs) == 1:
                drive = min(max(level_drive(reference, gain, fundamental, target), drive * math.exp(-MAX_STEP)),
                            drive * math.exp(MAX_STEP))
                continue
            slope = 1.0
            if runs[-1][0] != runs[-2][0]:
                slope = (runs[-1][1] - runs[-2][1]) / (runs[-1][0] - runs[-2][0])
                if slope < SLOPE_FLOOR and fundamental < target:
                    raise BenchError(f'output compresses at {2 * fundamental * 1e3:.1f} mVpp (it grows as drive^{slope:.2f}), '
                                     f'so {output_pp * 1e3:.0f} mVpp is out of reach')
            slope = min(max(slope, SLOPE_FLOOR), 1.0)
            drive *= math.exp(min(max(math.log(target / fundamental) / slope, -MAX_STEP), MAX_STEP))
        else:
            raise BenchError(f'output reached {2 * fundamental * 1e3:.1f} mVpp, not {output_pp * 1e3:.0f} mVpp '
                             f'within 2%, after {LEVEL_TRIES} runs')
        # a phase p off the small-signal phase at f0 means that the resonance has moved by tan(p)/(2Q)
        detune = math.tan(math.atan2((gain / reference).imag, (gain / reference).real)) / (2 * peak.q)
        figure('thd_pct', thd_pct)
        figure('vout_mvpp', 2 * fundamental * 1e3)
        figure('vin_mvpp', 2 * drive * 1e3)
        figure('f0_shift_pct', 100 * detune)
        figure('gain_level_db', 20 * math.log10(abs(gain)))
        figure('gain_change_db', 20 * math.log10(abs(gain) / abs(reference)))
        figure('v3_offset_end_mv', self.trim.check_offset() * 1e3)

    def function(self):
        # a filter that cannot be trimmed still gets its tones, at the codes reached, so that the figure shows what
        # it does; the trim bench fails on its own for the search
        try:
            fcode, qcode = self.trimmed()
        except SearchError as error:
            if self.trim.codes is None:
                raise
            fcode, qcode = self.trim.codes
            self.notes.append(f'trim failed ({error}), so the tones run at f = {fcode}, q = {qcode}')
            figure('trim_failed', 1)
        peak = self.trim.peak(self.corner.conditions, fcode, qcode)
        period = 1 / COMMON
        settle_q = min(abs(peak.q), SETTLE_Q_MAX)
        settle = math.ceil(SETTLE_TAU * settle_q / (math.pi * peak.f0_hz) / period) * period
        window = COMMON_PERIODS * period
        time, v = self.tone(fcode, qcode, settle, window, [WANTED, UNWANTED], [TONE_PEAK, TONE_PEAK], UNWANTED,
                            STEPS_PER_PERIOD['function'])
        figure('rejection_db', measure.rejection_db(time, v, WANTED, UNWANTED, settle, settle + window))
        figure('v3_offset_end_mv', self.trim.check_offset() * 1e3)

    def trim_figures(self):
        fcode, qcode = self.trimmed()
        trimmed = self.trim.peak(self.corner.conditions, fcode, qcode)
        figure('f0_khz', trimmed.f0_hz / 1e3)
        figure('q', trimmed.q)
        figure('gain_db', trimmed.gain_db)
        middle = self.trim.peak(self.corner.conditions, F_MID, Q_MID)
        figure('f0_mid_khz', middle.f0_hz / 1e3)
        figure('q_mid', middle.q)
        figure('v3_offset_end_mv', self.trim.check_offset() * 1e3)

    def write_log(self):
        lines = self.notes + ['', *self.trim.session.output]
        (self.corner.folder / f'{self.name}.log').write_text('\n'.join(lines) + '\n')


BENCHES = {
    'trim': Bench.trim_figures,
    'thd': lambda bench: bench.thd(0.300),
    'thd480': lambda bench: bench.thd(0.480),
    'function': Bench.function,
}


def main(argv=None, netlists=None):
    parser = argparse.ArgumentParser(prog='python3 -m meaqf.bench', description='MEAQF command benches for signoff')
    parser.add_argument('name', choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    bench = None
    try:
        bench = Bench(args.name, corner_from_environment(), netlists)
        BENCHES[args.name](bench)
    except (BenchError, SpiceError, SearchError, measure.MeasureError) as error:
        print(f'{args.name} failed: {error}', file=sys.stderr, flush=True)
        return 1
    finally:
        if bench is not None:
            bench.write_log()
    return 0


if __name__ == '__main__':
    sys.exit(main())
