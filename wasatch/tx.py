"""Bench transmitter"""

import numpy as np

UI = 100e-12
SWING = 0.8
EDGE = 30e-12
RAMP = EDGE / 0.6
SOURCE_RESISTANCE = 50.0
COUPLING = 100e-9

DESCRIPTION = (
    "bench transmitter: PWL voltage source behind 50 ohm per side, 1.6 Vppd open circuit "
    "(800 mVppd into 50 ohm per side), 50 ps linear 0-100% ramps (30 ps 20-80%), "
    "common mode 0, 100 nF series coupling per side"
)


class TxError(ValueError):
    pass


def _bits(bits):
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all((values == 0) | (values == 1)):
        raise TxError("bits must be a nonempty sequence of 0 and 1")
    return values.astype(int)


def points(bits, ui=UI, swing=SWING, ramp=RAMP, idle=0.0, delay=0.0, sign=1):
    """Corners of the open-circuit PWL of one side, as (time, volts) pairs.

    Both sides rest at the common mode until delay + idle, where the first bit starts.
    Each edge is a linear ramp centred on its bit boundary.
    """
    levels = _bits(bits)
    if not 0 < ramp < ui:
        raise TxError(f"ramp {ramp} must lie between 0 and one UI")
    if idle < 0 or delay < 0:
        raise TxError("idle and delay must not be negative")

    # open circuit is twice the launch, half of it per side
    amplitude = sign * swing / 2
    start = delay + idle
    corners = [(0.0, 0.0)]
    previous = 0.0
    for index, bit in enumerate(levels):
        level = amplitude if bit else -amplitude
        if level != previous:
            edge = start + index * ui
            corners.append((edge - ramp / 2, previous))
            corners.append((edge + ramp / 2, level))
            previous = level
    if corners[1][0] < 0:
        raise TxError("the first edge starts before time 0; give an idle or delay of half a ramp")
    return corners


def pwl(corners):
    """ngspice PWL text of (time, volts) pairs, a few pairs a line."""
    pairs = [f"{time * 1e12:.3f}p {volts:.6g}" for time, volts in corners]
    lines = ["pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def netlist(bits, out_p="a_p", out_n="a_n", name="tx", **timing):
    """Source, 50 ohm and coupling capacitor for each side, as deck lines."""
    lines = [f"* {DESCRIPTION}"]
    for side, node, sign in (("p", out_p, 1), ("n", out_n, -1)):
        source, resistor = f"{name}_{side}_src", f"{name}_{side}_r"
        lines.append(f"v{name}_{side} {source} 0 " + pwl(points(bits, sign=sign, **timing)))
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
