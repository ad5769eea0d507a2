import argparse
import math
import sys
from pathlib import Path

from meaqf.review_runs import ReportError, read_report

Q_LIMITS = (30, 41)
# Q passes through infinity at the edge of stability, so points off the axis are marked at its edge and listed
AXIS = (0, 120)


def plot(curves, out):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), figsize=(3.2 * len(curves), 3.2), dpi=80, sharey=True,
                                squeeze=False)
    for axis, (process, supplies) in zip(axes[0], curves.items()):
        axis.axhspan(*Q_LIMITS, color='tab:green', alpha=0.15, lw=0)
        if supplies is None:
            axis.text(0.5, 0.5, 'trim failed', transform=axis.transAxes, ha='center', va='center')
        else:
            off = []
            for vdd, points in sorted(supplies.items()):
                temps = [temp for temp, _ in points]
                inside = [q if AXIS[0] <= q <= AXIS[1] else math.nan for _, q in points]
                line, = axis.plot(temps, inside, marker='.', label=f'{vdd:g} V')
                edges = [(temp, AXIS[1] if q > AXIS[1] else AXIS[0]) for temp, q in points if not AXIS[0] <= q <= AXIS[1]]
                axis.plot([temp for temp, _ in edges], [y for _, y in edges], ls='none', marker='x', clip_on=False,
                          color=line.get_color())
                off += [f'{vdd:g} V, {temp:g} C: {q:.0f}' for temp, q in points if not AXIS[0] <= q <= AXIS[1]]
            if off:
                axis.text(0.97, 0.03, 'off the axis\n' + '\n'.join(off), transform=axis.transAxes, ha='right',
                          va='bottom', fontsize=6)
            axis.legend(fontsize=7, loc='upper left')
        axis.set_ylim(*AXIS)
        axis.set_title(process, fontsize=9)
        axis.set_xlabel('temperature (C)', fontsize=8)
        axis.set_xlim(0, 70)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel('signed Q, trimmed at 1.2 V and 27 C', fontsize=8)
    figure.subplots_adjust(left=0.07, right=0.98, bottom=0.16, top=0.9, wspace=0.08)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m meaqf.qtemp_plot')
    parser.add_argument('report', type=Path)
    parser.add_argument('out', type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.report.is_file():
            raise ReportError(f'no report {args.report}')
        plot(read_report(args.report.read_text()), args.out)
    except ReportError as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    print(f'wrote {args.out}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
