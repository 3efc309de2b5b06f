"""Training trace plot"""

import sys

import numpy


def plot(trace_path, output, title):
    """Plot DQ1's codes against time from the training top's trace."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Read the trace
    with open(trace_path) as stream:
        names = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if not rows or names[0] != "time_ns":
        raise SystemExit(f"plot_training: {trace_path} holds no trace")
    values = numpy.array(rows, dtype=float)
    column = {name: values[:, index] for index, name in enumerate(names)}
    time = column["time_ns"] / 1000.0

    # Draw the codes as steps, one panel a group
    groups = [("master DLL", ["dll_code"]), ("Vref and deskew", ["vref_code", "deskew_code"]),
              ("coarse tap and phase trims", ["coarse_tap", "phase_rise", "phase_fall"])]
    figure, panels = pyplot.subplots(len(groups), 1, figsize=(5.0, 4.2), dpi=80, sharex=True)
    for axes, (label, keys) in zip(panels, groups):
        for key in keys:
            axes.step(time, column[key], where="post", linewidth=1.0, label=key.replace("_", " "))
        axes.set_ylabel("code", fontsize=8)
        axes.set_title(label, fontsize=8)
        axes.legend(fontsize=6, loc="upper right")
        axes.grid(linewidth=0.3)
        axes.tick_params(labelsize=7)
    panels[-1].set_xlabel("time from reset (us)", fontsize=8)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_training: wrote {output}")


def main():
    if len(sys.argv) != 4:
        print("usage: python3 -m tools.plot_training TRACE OUTPUT.png TITLE", file=sys.stderr)
        return 2
    plot(sys.argv[1], sys.argv[2], sys.argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())
