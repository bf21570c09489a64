"""Plots for the datasheet"""

import argparse
import pathlib

import numpy as np

from . import frontend


def pulse_responses(folder, path, codes=range(8)):
    """Pulse response at the CTLE output for each boost code, from a blocks run folder."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for code in codes:
        t, step = frontend.read_step(pathlib.Path(folder) / f"step{code}" / "step.txt")
        t, pulse = frontend.pulse_from_step(t, step)
        peak, _ = frontend.cursors(t, pulse, frontend.step_start())
        window = (t > peak - 300e-12) & (t < peak + 1000e-12)
        axes.plot((t[window] - peak) * 1e12, pulse[window] * 1e3, label=f"code {code}")
    axes.set_xlabel("time from the peak (ps)")
    axes.set_ylabel("pulse response (mV, differential)")
    axes.set_xticks(np.arange(-200, 1001, 200))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a blocks run folder")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    pulse_responses(args.folder, args.path)


if __name__ == "__main__":
    main()
