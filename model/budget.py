#!/usr/bin/env python3
"""Slice link budget"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr

UI = 100e-12
TARGET = 1e-12
ISI_BINS = 4096
SAMPLERS = ("ev_plus", "ev_minus", "ev_error", "od_plus", "od_minus", "od_error")
PARAMETERS = (
    ("corner",)
    + tuple(name.format(sampler) for name in ("threshold_{}_mv_per_code", "trim_{}_mv_per_code", "offset_{}_mv",
                                              "after_one_{}_mv", "after_zero_{}_mv") for sampler in SAMPLERS)
    + ("latency_ui", "wake_ns", "noise_mv", "jitter_ps", "seed")
)


class BudgetError(ValueError):
    pass


def read_params(path):
    """Parameters and pulse responses (t in seconds, volts) of a model parameter file."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"parameter file {path} not found")
    tokens = []
    for line in path.read_text().splitlines():
        if not line.strip().startswith("#"):
            tokens += line.split()

    def number(token, what):
        try:
            value = float(token)
        except ValueError:
            raise BudgetError(f"{path}: {what} is not a number: {token!r}") from None
        if not np.isfinite(value):
            raise BudgetError(f"{path}: {what} is not finite")
        return value

    params = {}
    pulses = {}
    position = 0
    while position < len(tokens):
        name = tokens[position]
        if name == "pulse":
            header = tokens[position + 1:position + 5]
            if len(header) != 4:
                raise BudgetError(f"{path}: pulse header cut short")
            code, t0, step, count = (number(token, "pulse header") for token in header)
            if code != int(code) or not 0 <= code < 8 or count != int(count) or count < 2 or step <= 0:
                raise BudgetError(f"{path}: bad pulse header {' '.join(header)}")
            code, count = int(code), int(count)
            if code in pulses:
                raise BudgetError(f"{path}: two pulses for boost code {code}")
            values = tokens[position + 5:position + 5 + count]
            if len(values) != count:
                raise BudgetError(f"{path}: pulse {code} has {len(values)} of {count} values")
            pulse = np.array([number(value, f"pulse {code}") for value in values])
            pulses[code] = ((t0 + step * np.arange(count)) * 1e-12, pulse)
            position += 5 + count
            continue
        if name not in PARAMETERS:
            raise BudgetError(f"{path}: unknown parameter {name!r}")
        if name in params:
            raise BudgetError(f"{path}: parameter {name} given twice")
        if position + 1 >= len(tokens):
            raise BudgetError(f"{path}: parameter {name} has no value")
        value = tokens[position + 1]
        params[name] = value if name == "corner" else number(value, name)
        position += 2

    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    if not pulses:
        raise BudgetError(f"{path}: no pulse response")
    if params["noise_mv"] < 0 or params["jitter_ps"] < 0:
        raise BudgetError(f"{path}: noise and jitter must not be negative")
    return params, pulses


def _checked(t, pulse):
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if t.ndim != 1 or t.shape != pulse.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise BudgetError("a pulse needs two equal 1-D arrays with rising time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pulse))):
        raise BudgetError("a pulse holds a value that is not finite")
    if not (t[0] <= 0 and t[-1] >= UI):
        raise BudgetError("a pulse must run from its peak to at least one UI after it")
    return t, pulse


def cursors(t, pulse, offset=0.0):
    """Cursor indices and values at an offset from the nominal instants, clamped at the table ends."""
    first = int(np.ceil(t[0] / UI - 1e-9))
    last = int(np.floor(t[-1] / UI + 1e-9))
    index = np.arange(first, last + 1)
    return index, np.interp(index * UI + offset, t, pulse)


def worst_eye(t, pulse, offset=0.0):
    """Conditioned eye with h1 removed and every other cursor at its worst, in volts."""
    t, pulse = _checked(t, pulse)
    index, values = cursors(t, pulse, offset)
    rest = (index != 0) & (index != 1)
    return float(values[index == 0][0] - np.abs(values[rest]).sum())


def prbs7(count):
    """Bits of x^7 + x^6 + 1 from the all-ones seed."""
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:count])


def prbs_eye(t, pulse, offset=0.0):
    """Conditioned eye over the repeating PRBS-7, in volts, as the model sees it on the same bits."""
    t, pulse = _checked(t, pulse)
    index, values = cursors(t, pulse, offset)
    period = 127
    bits = prbs7(period)
    symbols = bits - 0.5
    levels = np.array([sum(symbols[(bit - k) % period] * value for k, value in zip(index, values))
                       for bit in range(period)])
    previous = np.roll(bits, 1)
    openings = []
    for before in (0, 1):
        chosen = previous == before
        openings.append(levels[chosen & (bits == 1)].min() - levels[chosen & (bits == 0)].max())
    return float(min(openings))


def isi_levels(values, bins=ISI_BINS):
    """Levels and probabilities of the sum of +-v/2 over the given cursors, on a grid.

    Each cursor is split between the two nearest grid levels so that the mean
    of every term stays exact.
    """
    halves = np.sort(np.abs(np.asarray(values, dtype=float)) / 2)[::-1]
    spread = halves.sum()
    if spread == 0:
        return np.zeros(1), np.ones(1)
    step = spread / bins
    size = 2 * (bins + 4) + 1
    centre = bins + 4
    weights = np.zeros(size)
    weights[centre] = 1.0
    for half in halves:
        if half < step * 1e-6:
            continue
        whole = int(np.floor(half / step))
        fraction = half / step - whole
        new = np.zeros(size)
        for sign in (1, -1):
            for shift, share in ((whole, 1 - fraction), (whole + 1, fraction)):
                move = sign * shift
                if move >= 0:
                    new[move:] += 0.5 * share * weights[:size - move]
                else:
                    new[:move] += 0.5 * share * weights[-move:]
        weights = new
    levels = (np.arange(size) - centre) * step
    keep = weights > 0
    return levels[keep], weights[keep]


def lower_quantile(levels, weights, sigma, target=TARGET):
    """x where P(level + N(0, sigma) < x) = target."""
    cumulative = np.cumsum(weights)
    if sigma == 0:
        return float(levels[min(np.searchsorted(cumulative, target), levels.size - 1)])

    # bracket, then bisect over the levels that can matter
    high = float(levels[min(np.searchsorted(cumulative, 2 * target), levels.size - 1)])
    low = float(levels[0]) - 10 * sigma
    relevant = levels < high + 10 * sigma
    near, share = levels[relevant], weights[relevant]
    for _ in range(50):
        middle = 0.5 * (low + high)
        if np.dot(share, ndtr((middle - near) / sigma)) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def below(levels, weights, sigma, x):
    """P(level + N(0, sigma) < x), a tie counted as below when there is no noise."""
    if sigma == 0:
        return float(weights[levels <= x].sum())
    return float(np.dot(weights, ndtr((x - levels) / sigma)))


def coarse(levels, weights, bins=256):
    """The same distribution on fewer levels, for plotting."""
    if levels.size <= bins:
        return levels, weights
    edges = np.linspace(levels[0], levels[-1], bins + 1)
    totals, _ = np.histogram(levels, edges, weights=weights)
    moments, _ = np.histogram(levels, edges, weights=weights * levels)
    keep = totals > 0
    return moments[keep] / totals[keep], totals[keep]


def at_offset(t, pulse, slope, offset, noise, jitter, target=TARGET):
    """Statistical conditioned eye at one sampling offset.

    The speculative thresholds remove h1 at this offset. Random jitter enters
    as voltage noise through the slope of the pulse response: the current and
    previous bit's slopes exactly for each bit pair, the other cursors' slopes
    as their rms over random data.
    """
    index, values = cursors(t, pulse, offset)
    _, slopes = cursors(t, slope, offset)
    main = values[index == 0][0] / 2
    rest = (index != 0) & (index != 1)
    slope_main = slopes[index == 0][0] / 2
    slope_first = slopes[index == 1][0] / 2 if np.any(index == 1) else 0.0
    slope_rest = np.sum((slopes[rest] / 2) ** 2)
    levels, weights = isi_levels(values[rest])

    sigmas, quantiles, errors = [], [], []
    for sign in (1, -1):
        sigma = np.sqrt(noise**2 + jitter**2 * ((slope_main + sign * slope_first) ** 2 + slope_rest))
        sigmas.append(sigma)
        quantiles.append(lower_quantile(levels, weights, sigma, target))
        errors.append(below(levels, weights, sigma, -main))
    return {
        "offset": offset,
        "main": main,
        "height": 2 * main + sum(quantiles),
        "worst": 2 * main - np.abs(values[rest]).sum(),
        "ber": 0.5 * sum(errors),
        "levels": levels,
        "weights": weights,
        "sigmas": sigmas,
    }


def eye_width(offsets, heights):
    """Span of offsets, contiguous with the best one, where the height stays positive."""
    offsets = np.asarray(offsets, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if offsets.ndim != 1 or offsets.shape != heights.shape or offsets.size < 2:
        raise BudgetError("offsets and heights must be equal 1-D arrays")
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return 0.0

    def edge(step):
        index = best
        while 0 <= index + step < offsets.size and heights[index + step] > 0:
            index += step
        if not 0 <= index + step < offsets.size:
            return offsets[index]
        inner, outer = heights[index], heights[index + step]
        return offsets[index] + (offsets[index + step] - offsets[index]) * inner / (inner - outer)

    return float(edge(1) - edge(-1))


def budget(t, pulse, noise, jitter, target=TARGET, step=1e-12):
    """Statistical eye, bathtub and eye width over one UI about the nominal instant.

    noise in volts rms, jitter in seconds rms.
    """
    t, pulse = _checked(t, pulse)
    if noise < 0 or jitter < 0:
        raise BudgetError("noise and jitter must not be negative")
    slope = np.gradient(pulse, t)
    offsets = np.arange(-UI / 2, UI / 2 + step / 2, step)
    points = [at_offset(t, pulse, slope, offset, noise, jitter, target) for offset in offsets]
    heights = np.array([point["height"] for point in points])
    nominal = at_offset(t, pulse, slope, 0.0, noise, jitter, target)
    return {
        "offsets": offsets,
        "heights": heights,
        "worst": np.array([point["worst"] for point in points]),
        "ber": np.array([point["ber"] for point in points]),
        "points": points,
        "width_ui": eye_width(offsets, heights) / UI,
        "height": nominal["height"],
        "worst_height": nominal["worst"],
        "target": target,
        "noise": noise,
        "jitter": jitter,
    }


def plot(result, path):
    """Statistical eye and bathtub as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = result["offsets"] / 1e-12
    span = max(point["main"] for point in result["points"]) * 1.6
    voltages = np.linspace(-span, span, 121)
    image = np.empty((voltages.size, offsets.size))
    for column, point in enumerate(result["points"]):
        levels, weights = coarse(point["levels"], point["weights"])
        main = point["main"]

        # zeros above v mirror ones below -v, because the ISI and noise are symmetric
        for row, v in enumerate(voltages):
            miss = [below(levels, weights, sigma, v - main) + below(levels, weights, sigma, -v - main)
                    for sigma in point["sigmas"]]
            image[row, column] = 0.25 * sum(miss)

    figure, (eye, tub) = plt.subplots(1, 2, figsize=(8, 3.2))
    levels = np.log10(np.clip(image, 1e-18, 1))
    shown = eye.contourf(offsets, voltages * 1e3, levels, levels=np.arange(-18, 0.5, 1), cmap="viridis")
    eye.contour(offsets, voltages * 1e3, levels, levels=[np.log10(result["target"])], colors="white")
    figure.colorbar(shown, ax=eye, label="log10 error probability")
    eye.set_xlabel("sampling offset (ps)")
    eye.set_ylabel("conditioned v (mV)")
    eye.set_title("statistical eye")
    tub.semilogy(offsets, np.clip(result["ber"], 1e-18, 1))
    tub.axhline(result["target"], color="grey", linestyle="--")
    tub.set_ylim(1e-18, 1)
    tub.set_xlabel("sampling offset (ps)")
    tub.set_ylabel("error probability")
    tub.set_title("bathtub")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Link budget from a slice model parameter file")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--boost", type=int, default=7, help="boost code (default 7)")
    parser.add_argument("--plot", help="PNG of the statistical eye and bathtub")
    arguments = parser.parse_args(argv)

    try:
        params, pulses = read_params(arguments.params)
        if arguments.boost not in pulses:
            raise BudgetError(f"no pulse response for boost code {arguments.boost}")
        noise = params["noise_mv"] * 1e-3
        jitter = params["jitter_ps"] * 1e-12
        print(f"budget: corner {params['corner']}, boost code {arguments.boost}")
        result = budget(*pulses[arguments.boost], noise, jitter)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print(f"model_eye_width_ui = {result['width_ui']:.4f}")
    print(f"model_eye_height_mv = {result['worst_height'] * 1e3:.3f}")
    print(f"model_eye_height_1e12_mv = {result['height'] * 1e3:.3f}")
    print(f"estimate at {result['target']:.0e} with {params['noise_mv']:.2f} mV rms noise "
          f"and {params['jitter_ps']:.2f} ps rms random jitter")
    if arguments.plot:
        plot(result, arguments.plot)
        print(f"budget: plot in {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
