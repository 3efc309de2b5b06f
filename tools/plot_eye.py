"""Eye plot of a lane run"""

import pathlib
import sys

import numpy

from lane import bench, waveform
from lane.simulation import UI


def plot(run_folder, output, title):
    """Fold the preamp's differential output of one lane run on its UI grid and mark both slicers' sampling points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Read the run, each slicer's aperture and its reads
    run_folder = pathlib.Path(run_folder)
    waves = waveform.read_wrdata(run_folder / "prbs" / "lane.dat", list(bench.PROBES))
    apertures = {}
    for line in (run_folder / "model_parameters.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("slicer_aperture", "slicer_aperture_fall"):
            apertures[fields[0]] = float(fields[1])
    if len(apertures) != 2:
        raise SystemExit(f"plot_eye: {run_folder / 'model_parameters.txt'} gives not both slicers' apertures")
    printed = {}
    for line in (run_folder / "model" / "training.log").read_text().splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0] in ("gate_word_delay", "read_latency_ps"):
            printed.setdefault(fields[0], float(fields[1]))
    if len(printed) != 2:
        raise SystemExit(f"plot_eye: {run_folder / 'model' / 'training.log'} gives no gate word delay or read latency")
    _, starts = bench.read_plan({"word_delay": int(printed["gate_word_delay"]),
                                 "read_latency": printed["read_latency_ps"] * 1e-12}, 4)
    vdd = float(waves["clkr"].max())

    # Align the sent bits and take each read's data
    grid_start, grid, offsets = bench.sent_grid(starts, bench.read_data(len(starts))["victim"])
    first, _ = bench.eye_alignment(waves, grid_start, grid)
    time = waves["time"]
    difference = waves["outp"] - waves["outn"]
    begins = numpy.concatenate([first + (offset + numpy.arange(bench.READ_BITS)) * UI for offset in offsets])
    start, stop = begins[0], begins[-1] + UI

    # Fold two UI at a time, one trace a bit
    figure, axes = pyplot.subplots(figsize=(5.0, 3.8), dpi=80)
    for begin in begins:
        keep = (time >= begin - 0.5 * UI) & (time <= begin + 1.5 * UI)
        axes.plot((time[keep] - begin) * 1e12, difference[keep] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)

    # Mark each slicer's sampling points, folded onto the same grid
    # Each edge gets a tick, hollow for the first four bits of a burst, so that a burst's start shows beside the
    # steady edges, and a line marks the mean.
    burst_starts = numpy.concatenate([first + (offset + numpy.arange(0, bench.READ_BITS, bench.BURST_BITS)) * UI
                                      for offset in offsets])
    bottom = float(difference[(time >= start) & (time <= stop)].min()) * 1e3
    for row, (clock, key, colour, label) in enumerate((("clkr", "slicer_aperture", "tab:red", "rising slicer"),
                                                      ("clkf", "slicer_aperture_fall", "tab:green", "falling slicer"))):
        edges = waveform.crossings(time, waves[clock], vdd / 2, "rise")
        points = edges[(edges > start - 0.5 * UI) & (edges < stop)] + apertures[key]
        phases = ((points - start) % UI) * 1e12
        since = numpy.array([point - burst_starts[burst_starts <= point + 0.5 * UI].max()
                             if numpy.any(burst_starts <= point + 0.5 * UI) else numpy.inf for point in points])
        opening = since < 3.5 * UI
        level = bottom - 15.0 * (row + 1)
        axes.scatter(phases[~opening], numpy.full((~opening).sum(), level), marker="|", color=colour, s=40,
                     linewidths=0.8)
        axes.scatter(phases[opening], numpy.full(opening.sum(), level), marker="o", facecolors="none",
                     edgecolors=colour, s=16, linewidths=0.8, label=f"{label}, first four bits of a burst")
        turns = numpy.exp(2j * numpy.pi * (points - start) / UI).mean()
        phase = (numpy.angle(turns) % (2 * numpy.pi)) * UI / (2 * numpy.pi)
        axes.axvline(phase * 1e12, color=colour, linewidth=1.0, label=f"{label}, mean")

    # Label the plot
    axes.set_xlim(-0.5 * UI * 1e12, 1.5 * UI * 1e12)
    axes.set_xlabel("time in the unit interval (ps)")
    axes.set_ylabel("preamp output (mV)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=2, frameon=False)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_eye: wrote {output}")


def main():
    if len(sys.argv) != 4:
        print("usage: python3 -m tools.plot_eye LANE_RUN_FOLDER OUTPUT.png TITLE", file=sys.stderr)
        return 2
    plot(sys.argv[1], sys.argv[2], sys.argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())
