"""Bench transmitter"""

import math
import re

import numpy as np

UI = 100e-12
SWING = 0.8
EDGE = 30e-12
SOURCE_RESISTANCE = 50.0
COUPLING = 100e-9

# share of a cubic smoothstep's span between its 20 % and 80 % points
SPAN_20_80 = 2 * math.sin(math.asin(0.6) / 3)
RAMP = EDGE / SPAN_20_80

DESCRIPTION = (
    "bench transmitter: behavioural voltage source behind 50 ohm per side, 1.6 Vppd open circuit "
    "(800 mVppd into 50 ohm per side), cubic smoothstep edges of 70 ps (30 ps 20-80%) centred on the "
    "bit boundaries and settled within them, common mode 0, 100 nF series coupling per side"
)


class TxError(ValueError):
    pass


def _bits(bits):
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all((values == 0) | (values == 1)):
        raise TxError("bits must be a nonempty sequence of 0 and 1")
    return values.astype(int)


def edges(bits, ui=UI, swing=SWING, ramp=RAMP, idle=0.0, delay=0.0, sign=1):
    """Level changes of the open-circuit voltage of one side, as (centre, before, after) triples.

    Both sides rest at the common mode until delay + idle, where the first bit starts.
    Each change is a cubic smoothstep of length ramp centred on its bit boundary.
    """
    levels = _bits(bits)
    if not 0 < ramp < ui:
        raise TxError(f"ramp {ramp} must lie between 0 and one UI")
    if idle < 0 or delay < 0:
        raise TxError("idle and delay must not be negative")

    # open circuit is twice the launch, half of it per side
    amplitude = sign * swing / 2
    start = delay + idle
    changes = []
    previous = 0.0
    for index, bit in enumerate(levels):
        level = amplitude if bit else -amplitude
        if level != previous:
            changes.append((start + index * ui, previous, level))
            previous = level
    if changes[0][0] - ramp / 2 < 0:
        raise TxError("the first edge starts before time 0; give an idle or delay of half a ramp")
    return changes


def smoothstep(x):
    x = np.clip(x, 0.0, 1.0)
    return x * x * (3 - 2 * x)


def waveform(time, changes, ramp=RAMP):
    """Open-circuit volts of one side at the given times, as the deck's source gives them."""
    time = np.asarray(time, dtype=float)
    volts = np.zeros_like(time)
    for centre, before, after in changes:
        volts += (after - before) * smoothstep((time - centre) / ramp + 0.5)
    return volts


def _term(change, ramp):
    centre, before, after = change
    start = centre - ramp / 2
    head = f"uramp(time*{1 / ramp:.10g}-{start / ramp:.10g})"
    tail = f"uramp(time*{1 / ramp:.10g}-{start / ramp + 1:.10g})"
    return f"{before:.6g}{after - before:+.6g}*({head}*{head}*(3-2*{head})+{tail}*{tail}*(3+2*{tail}))"


def _tree(changes, ramp):
    if len(changes) == 1:
        return _term(changes[0], ramp)
    middle = len(changes) // 2
    boundary = (changes[middle - 1][0] + changes[middle][0]) / 2
    left, right = _tree(changes[:middle], ramp), _tree(changes[middle:], ramp)
    return f"(time<{boundary * 1e12:.4f}p?{left}:{right})"


def expression(changes, ramp=RAMP):
    """ngspice expression of the open-circuit voltage of one side, a few lines of text.

    Each change is the smoothstep of x = (time - start) / ramp, built from truncated powers
    of x and x - 1 with uramp, so the source sets no breakpoint. The changes sit in a binary
    tree of conditions on time, halfway between changes, so that each evaluation costs a few
    terms and not one for every change.
    """
    # break lines only after a condition's ? or :, never inside a number
    lines, line = [], ""
    for piece in re.split(r"(?<=[?:])", _tree(changes, ramp)):
        if line and len(line) + len(piece) > 240:
            lines.append("+ " + line)
            line = ""
        line += piece
    lines.append("+ " + line)
    return "\n".join(lines)


def netlist(bits, out_p="a_p", out_n="a_n", name="tx", **timing):
    """Source, 50 ohm and coupling capacitor for each side, as deck lines."""
    ramp = timing.get("ramp", RAMP)
    lines = [f"* {DESCRIPTION}"]
    for side, node, sign in (("p", out_p, 1), ("n", out_n, -1)):
        source, resistor = f"{name}_{side}_src", f"{name}_{side}_r"
        lines.append(f"b{name}_{side} {source} 0 v =")
        lines.append(expression(edges(bits, sign=sign, **timing), ramp))
        lines.append(f"r{name}_{side} {source} {resistor} {SOURCE_RESISTANCE:g}")
        lines.append(f"c{name}_{side} {resistor} {node} {COUPLING:g}")
    return "\n".join(lines) + "\n"


def launched_swing_mvppd(time, volts, start, ui=UI, bits=None):
    """Differential swing at the bit centres in mVppd, mean high level less mean low level."""
    try:
        time = np.asarray(time, dtype=float)
        volts = np.asarray(volts, dtype=float)
    except (TypeError, ValueError) as error:
        raise TxError(f"waveform is not numeric: {error}") from None
    if time.ndim != 1 or time.size < 2 or time.shape != volts.shape:
        raise TxError("time and volts must be 1-D arrays of the same nonzero length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise TxError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise TxError("time must increase")

    # sample every whole bit inside the record
    count = int(np.floor((time[-1] - start) / ui))
    if bits is not None:
        count = min(count, len(_bits(bits)))
    if start < time[0] or count < 2:
        raise TxError("the record holds fewer than two bits after the start")
    centres = start + (np.arange(count) + 0.5) * ui
    samples = np.interp(centres, time, volts)

    # split by the bits sent, or by sign when they are not given
    high = samples > 0 if bits is None else _bits(bits)[:count] == 1
    if high.all() or not high.any():
        raise TxError("the record needs both levels to give a swing")
    return 1000 * (samples[high].mean() - samples[~high].mean())
