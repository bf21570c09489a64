"""Plots for the datasheet"""

import argparse
import pathlib

import numpy as np

from . import frontend, lane, prbs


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


def eye(folder, path, title, t_data=lane.REST, skip=12e-9):
    """Eye at the CTLE output of a transistor lane run, two UI wide about each bit's centre."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    from . import bench

    probes = dict(lane.PROBES)
    for name in ("ckev_p", "ckev_n", "ckod_p", "ckod_n"):
        probes[name] = f"v(xslice.{name})"
    waves = lane.read_waves(pathlib.Path(folder) / "lane.txt", probes)
    t, v = waves["t"], waves["ctle_p"] - waves["ctle_n"]
    bits = prbs.generate(int((t[-1] - t_data) / lane.UI) + 1, seed=0x5A)
    latency = bench.correlation_latency(t, v, bits, t_data)

    # overlay every bit after the start-up
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    centre = t_data + latency
    for index in range(int((skip + latency) / lane.UI), int((t[-1] - centre) / lane.UI) - 1):
        times = centre + index * lane.UI + offsets
        axes.plot(offsets * 1e12, np.interp(times, t, v) * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlabel("time from the bit centre (ps)")
    axes.set_ylabel("CTLE output (mV, differential)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["pulse", "eye"])
    parser.add_argument("folder", help="a blocks run folder, or a lane run folder for the eye")
    parser.add_argument("path")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if args.kind == "pulse":
        pulse_responses(args.folder, args.path)
    else:
        eye(args.folder, args.path, args.title)


if __name__ == "__main__":
    main()
