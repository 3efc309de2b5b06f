"""Bathtub plot of the model's 1e-12 estimate"""

import math
import re
import sys

import numpy

JITTER_PS = 3.0
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def error_rate(position, left, right, sigma):
    """Bit error rate at a sampling position, each eye edge spread by Gaussian random jitter of sigma."""
    return 0.5 * math.erfc((position - left) / (math.sqrt(2) * sigma)) + \
        0.5 * math.erfc((right - position) / (math.sqrt(2) * sigma))


def plot(log_path, output, title):
    """Plot each of DQ1's slicers' bathtub from the training top's eye edges, with 3 ps rms random jitter."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Read the eye edges around each sampling point
    figures = {}
    with open(log_path) as stream:
        for line in stream:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    wanted = [f"{name}_{edge}_dq1_ps" for edge in ("rise", "fall") for name in ("sampling_point", "eye_left", "eye_right")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SystemExit(f"plot_bathtub: {log_path} gives no {', '.join(missing)}")

    # Draw the error rate across the unit interval of each slicer
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=80)
    for edge, colour in (("rise", "tab:red"), ("fall", "tab:green")):
        point = figures[f"sampling_point_{edge}_dq1_ps"]
        left = point - figures[f"eye_left_{edge}_dq1_ps"]
        right = point + figures[f"eye_right_{edge}_dq1_ps"]
        positions = numpy.linspace(left - 30, right + 30, 400)
        rates = [max(error_rate(x, left, right, JITTER_PS), 1e-30) for x in positions]
        axes.semilogy(positions, rates, color=colour, linewidth=1.0, label=f"{edge} slicer")
        axes.axvline(point, color=colour, linewidth=0.6, linestyle="--")
    axes.axhline(1e-12, color="black", linewidth=0.6)
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("sampling position from the bit's start at the pad (ps)")
    axes.set_ylabel("bit error rate")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7, loc="upper center")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_bathtub: wrote {output}")


def main():
    if len(sys.argv) != 4:
        print("usage: python3 -m tools.plot_bathtub TRAINING_LOG OUTPUT.png TITLE", file=sys.stderr)
        return 2
    plot(sys.argv[1], sys.argv[2], sys.argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())
