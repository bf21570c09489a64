"""Lane measurements"""

import numpy as np

from . import dacs


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform needs two equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("waveform time is not monotonic")
    return t, v


def sample(t, v, times):
    """Values of a waveform at given times, linearly interpolated."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(times, t, v)


def crossings(t, v, level=0.0, direction=+1):
    """Times where v crosses level upwards (+1) or downwards (-1)."""
    t, v = _waveform(t, v)
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def conditioned_eye(t, v, bits, t_first, ui, phase=0.0):
    """Eye height conditioned on the previous bit, at one sampling phase.

    Bit k is sampled at t_first + k*ui + phase. For each previous bit the
    opening is the lowest sample of current ones less the highest sample of
    current zeros; the smaller of the two openings is returned, in the unit
    of v. A negative result is a closed eye.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 3 or np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be a 1-D sequence of 0 and 1, three or more")
    if ui <= 0:
        raise MeasureError("unit interval must be positive")
    times = t_first + np.arange(bits.size) * ui + phase
    values = sample(t, v, times)
    previous, current, values = bits[:-1], bits[1:], values[1:]
    return _worse_opening(values, previous, current)


def _worse_opening(values, previous, current):
    """Smaller eye opening of the samples after a previous 0 and after a previous 1."""
    openings = []
    for before in (0, 1):
        ones = values[(previous == before) & (current == 1)]
        zeros = values[(previous == before) & (current == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError(f"no pair of both values after a previous {before}")
        openings.append(ones.min() - zeros.max())
    return min(openings)


def align(received, sent):
    """Best alignment of received bits inside the sent sequence.

    Returns (offset, errors, compared): received[i] is compared with
    sent[offset + i] at the offset with fewest errors.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    for name, bits in (("received", received), ("sent", sent)):
        if bits.ndim != 1 or np.any((bits != 0) & (bits != 1)):
            raise MeasureError(f"{name} bits must be a 1-D sequence of 0 and 1")
    if received.size < 8:
        raise MeasureError("fewer than 8 received bits")
    if sent.size < received.size:
        raise MeasureError("fewer bits sent than received")
    best = None
    for offset in range(sent.size - received.size + 1):
        errors = int(np.count_nonzero(sent[offset:offset + received.size] != received))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best[0], best[1], int(received.size)


def average_power(t, current, volts, t_start, t_stop):
    """Mean power drawn from one supply over a window, in W.

    current is the current delivered by the supply (positive when the supply
    sources it) and volts its voltage.
    """
    t, current = _waveform(t, current)
    if not t_start < t_stop or t_start < t[0] or t_stop > t[-1]:
        raise MeasureError("power window outside the waveform or empty")
    inside = (t >= t_start) & (t <= t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(grid, t, current)
    return volts * float(np.trapezoid(values, grid)) / (t_stop - t_start)


def crossing_margin(data_edges, capture_edges, window):
    """Smaller distance from a capture edge to the nearest data edge, as a share of the window.

    Every capture edge is checked; a margin of 0.5 is a capture in the
    middle of the data window.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    capture_edges = np.asarray(capture_edges, dtype=float)
    if data_edges.size < 2 or capture_edges.size < 1:
        raise MeasureError("a crossing needs two data edges and one capture edge")
    if window <= 0:
        raise MeasureError("window must be positive")
    worst = np.inf
    for edge in capture_edges:
        if edge < data_edges[0] or edge > data_edges[-1]:
            continue
        worst = min(worst, np.min(np.abs(data_edges - edge)))
    if not np.isfinite(worst):
        raise MeasureError("no capture edge lies among the data edges")
    return min(worst, window / 2) / window


def edge_delays(reference, edges):
    """Delay from each reference edge to the first edge at or after it.

    Reference edges after the last edge are dropped. The delay is never wrapped,
    so a path of 130 ps reads 130 ps and not 30 ps less a UI.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    if reference.ndim != 1 or edges.ndim != 1 or reference.size == 0 or edges.size == 0:
        raise MeasureError("edge delays need reference edges and edges")
    reference = reference[reference <= edges[-1]]
    if reference.size == 0:
        raise MeasureError("no reference edge has an edge after it")
    return edges[np.searchsorted(edges, reference, side="left")] - reference


def _decision_bits(sent, t_first, ui, instants):
    """Sent bit decided at each instant, its previous bit and the instants kept."""
    sent = np.asarray(sent, dtype=int)
    instants = np.asarray(instants, dtype=float)
    if sent.ndim != 1 or np.any((sent != 0) & (sent != 1)):
        raise MeasureError("sent bits must be a 1-D sequence of 0 and 1")
    if ui <= 0:
        raise MeasureError("unit interval must be positive")
    index = np.rint((instants - t_first) / ui).astype(int)
    keep = (index >= 1) & (index < sent.size)
    return sent[index[keep]], sent[index[keep] - 1], instants[keep]


def _thresholds(thresholds):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (2,) or not np.all(np.isfinite(thresholds)):
        raise MeasureError("thresholds must be two finite values, after a previous 0 and after a previous 1")
    return thresholds


def class_margins(values, previous, current, thresholds):
    """Margin of each conditioned class at its own threshold, by previous bit.

    The class after a previous b is judged at thresholds[b]: its margin is the
    smaller of its lowest one less the threshold and the threshold less its
    highest zero. A negative margin is a wrong decision.
    """
    thresholds = _thresholds(thresholds)
    margins = {}
    for before in (0, 1):
        ones = values[(previous == before) & (current == 1)]
        zeros = values[(previous == before) & (current == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError(f"no pair of both values after a previous {before}")
        margins[before] = float(min(ones.min() - thresholds[before], thresholds[before] - zeros.max()))
    return margins


def decision_margins(t, v, sent, t_first, ui, instants, thresholds, shift=0.0):
    """Class margins at the samplers' thresholds, read shift after the decision instants.

    Each instant decides the sent bit whose centre lies nearest, bit k centred at
    t_first + k*ui, whatever the shift. Returns the margins by previous bit and
    the count of instants read.
    """
    current, previous, instants = _decision_bits(sent, t_first, ui, instants)
    values = sample(t, v, instants + shift)
    return class_margins(values, previous, current, thresholds), int(instants.size)


def decision_eye(t, v, sent, t_first, ui, instants, thresholds, steps=50):
    """Eye of one phase at its samplers' thresholds: height at the instants and width about them.

    The height is twice the smaller margin of the two classes at the instants. The
    width is the span of shifts from -ui/2 to ui/2, contiguous with the instants
    themselves, where both margins stay positive, as a share of ui. Returns the
    height, the width, the margins at the instants and the count of instants read.
    """
    if steps < 4 or steps % 2:
        raise MeasureError("an eye scan needs an even count of four steps or more")
    margins, count = decision_margins(t, v, sent, t_first, ui, instants, thresholds)
    height = 2 * min(margins.values())
    if height <= 0:
        return height, 0.0, margins, count

    # widen from the instants both ways, up to -ui/2 and to one step short of ui/2
    span = 1
    for direction, last in ((+1, steps // 2 - 1), (-1, steps // 2)):
        for step in range(1, last + 1):
            shifted, _ = decision_margins(t, v, sent, t_first, ui, instants, thresholds, direction * step * ui / steps)
            if min(shifted.values()) <= 0:
                break
            span += 1
    return height, span / steps, margins, count


def _figure(figures, name, deck):
    if name not in figures:
        raise MeasureError(f"the block figures hold no {name}, which the {deck} deck gives")
    value = float(figures[name])
    if not np.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _code(codes, phase, field):
    try:
        return int(codes[phase][field])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the codes hold no {phase} {field}") from None


def _dac(figures, phase, sampler):
    try:
        return figures["dacs"][(phase, sampler)]
    except (KeyError, TypeError):
        raise MeasureError(f"the block figures hold no DAC transfer of the {phase} {sampler} sampler, "
                           "which the dac_transfer deck gives") from None


def dac_figure(figures, phase, sampler, name):
    """One figure of a sampler's DAC transfer."""
    value = _dac(figures, phase, sampler).get(name)
    if value is None or not np.isfinite(value):
        raise MeasureError(f"the DAC transfer of the {phase} {sampler} sampler holds no {name}")
    return float(value)


def _threshold(figures, codes, phase, sampler, field, trim):
    """Threshold (V) of one sampler at its phase's codes, from its measured DAC bit weights."""
    try:
        return 1e-3 * dacs.threshold_mv(_dac(figures, phase, sampler), _code(codes, phase, field),
                                        _code(codes, phase, trim))
    except dacs.DacError as error:
        raise MeasureError(f"{phase} {sampler}: {error}") from None


def sampler_thresholds(figures, codes, phases=("ev", "od")):
    """Threshold in volts of each phase's two data samplers, from their codes and the measured DACs.

    Returns by phase the pair (after a previous 0, after a previous 1), that is the
    -alpha sampler's threshold and then the +alpha sampler's. Each comes from the bit
    weights of that sampler's own threshold and trim DACs, read through rx_dfe by the
    DAC transfer deck, and the preamp's measured response.
    """
    return {phase: (_threshold(figures, codes, phase, "minus", "thm", "trm"),
                    _threshold(figures, codes, phase, "plus", "thp", "trp")) for phase in phases}


def error_thresholds(figures, codes, phases=("ev", "od")):
    """dLev of each phase's error sampler in volts, the distance from it within which a bit is not judged,
    and its move with the previous bit.

    dLev comes from the phase's own codes and its error sampler's measured DACs, as
    above. The tolerance is the sampler's offset and one code, because the offset is
    measured with the clocks held. The move after a previous 1 and after a previous 0
    is the history deck's switching point after a full-swing bit of that sign less the
    sampler's static threshold at the deck's code.
    """
    table = {}
    for phase in phases:
        tolerance = 1e-3 * (abs(dac_figure(figures, phase, "error", "offset_mv"))
                            + abs(dac_figure(figures, phase, "error", "th_mv_per_code")))
        table[phase] = (_threshold(figures, codes, phase, "error", "eth", "etr"), tolerance,
                        history_moves(figures, phase))
    return table


def history_moves(figures, phase):
    """Move (V) of a phase's error threshold after a previous 1 and a previous 0, from the history deck."""
    try:
        entry = figures["history"][(phase, "error")]
        values = {name: float(entry[name]) for name in ("after_one_mv", "after_zero_mv", "static_mv")}
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the block figures hold no history of the {phase} error sampler, "
                           "which the history deck gives") from None
    if not all(np.isfinite(list(values.values()))):
        raise MeasureError(f"the history of the {phase} error sampler is not finite")
    return {1: 1e-3 * (values["after_one_mv"] - values["static_mv"]),
            0: 1e-3 * (values["after_zero_mv"] - values["static_mv"])}


def stuck_rows(levels):
    """Indices of the rows of a 2-D array of levels that never change."""
    levels = np.asarray(levels)
    if levels.ndim != 2 or levels.shape[1] < 2:
        raise MeasureError("levels need two rows of at least two values")
    return [row for row in range(levels.shape[0]) if np.all(levels[row] == levels[row, 0])]


def latch_faults(extremes, bound):
    """Reasons that fail the latches, from each latch's extremes of differential output.

    extremes maps a latch to (most positive, most negative) over the data window
    and the largest magnitude in the word before the first read. Every latch must
    pass the bound in both signs over the window, and in the first word.
    """
    if not extremes:
        raise MeasureError("no latch extremes to judge")
    faults = []
    for name, (high, low, decided) in extremes.items():
        if not all(np.isfinite([high, low, decided])):
            raise MeasureError(f"latch {name} has an extreme that is not finite")
        if high <= 0 or low >= 0:
            faults.append(f"latch {name} never changes sign over the data words "
                          f"({1e3 * low:.3g} to {1e3 * high:.3g} mV)")
        elif min(high, -low) < bound:
            faults.append(f"latch {name} swings only {1e3 * low:.3g} to {1e3 * high:.3g} mV over the data words, "
                          f"under the {1e3 * bound:.3g} mV metastable bound")
        if decided < bound:
            faults.append(f"latch {name} is undecided in the word before the first read "
                          f"({1e3 * decided:.3g} mV at most)")
    return faults


def replay_faults(figures, expected_bits):
    """Reasons that fail the RTL replay of the lane's words."""
    missing = [name for name in ("lock", "bits", "errors", "error_slips") if name not in figures]
    if missing:
        raise MeasureError(f"the replay gave no {', '.join(missing)}")
    if expected_bits <= 0:
        raise MeasureError("the replay must compare some bits")
    faults = []
    if figures["lock"] != 1:
        faults.append("the RTL replay did not lock on the lane's words")
    if figures["bits"] < expected_bits:
        faults.append(f"the RTL replay compared {figures['bits']} of {expected_bits} bits")
    if figures["errors"]:
        faults.append(f"the RTL replay counted {figures['errors']} errors")
    if figures["error_slips"]:
        faults.append(f"the RTL capture moved {figures['error_slips']} error bits from the err pins")
    return faults
