"""Step and pulse response from the transmitter to the CTLE output"""

import numpy as np

from . import measure, spice, tx

UI = 100e-12
POST = 40

# The step leaves the 0 level at EDGE, from an operating point in which the channel has
# settled at that level. The peak comes 4.4 ns after the edge, so the record ends RECORD
# after it, 0.6 ns past the last cursor.
EDGE = 0.2e-9
RECORD = 9e-9
STOP = EDGE + RECORD


def step_changes(edge, sign):
    """Level change of one side of the bench transmitter, from its 0 level to its 1 level at edge."""
    level = sign * tx.SWING / 2
    return [(edge, -level, level)]


def transmitter(edge=EDGE):
    """Bench transmitter at its 0 level from the operating point, stepping to 1 at edge.

    Each side is the bench transmitter's source and 50 ohm. Its 100 nF coupling capacitor,
    which charges with a 10 us time constant, stands as the source vcouple, holding the
    charge that a balanced pattern leaves on it. The deck sets that value from an operating
    point with the transmitter open.
    """
    lines = [f"* {tx.DESCRIPTION}, at the 0 level from the operating point"]
    for side, sign in (("p", 1), ("n", -1)):
        source, resistor = f"tx_{side}_src", f"tx_{side}_r"
        lines.append(f"btx_{side} {source} 0 v =")
        lines.append(tx.expression(step_changes(edge, sign)))
        lines.append(f"rtx_{side} {source} {resistor} {tx.SOURCE_RESISTANCE:g}")
        lines.append(f"vcouple_{side} {resistor} tx_{side} 0")
    return "\n".join(lines) + "\n"


def deck(boost, load_ff):
    """Bench transmitter stepping from 0 to 1 out of a settled 0, channel, pad, term, bias, CTLE.

    The CTLE drives the slice's wire and the six samplers' input capacitance, load_ff a side.
    """
    codes = "\n".join(f"vboost{bit} boost{bit} 0 {'{vdd}' if (boost >> bit) & 1 else '0'}" for bit in range(3))
    return f"""Front-end step response, boost code {boost}
.include header.spice
.include cells.spice
.include sg13g2_esd.lib
.include backplane.sp

vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
iiref vcc iref 100u
vsleep sleep 0 0
{codes}

{transmitter()}
xchannel tx_p tx_n pad_p pad_n backplane
xpad pad_p pad_n in_p in_n vcc 0 rx_pad
xterm in_p in_n vterm 0 rx_term
xbias iref sleep nbias vterm vcas vcc vdd 0 bias
xctle in_p in_n out_p out_n boost0 boost1 boost2 nbias vcc vdd 0 ctle

* six sampler inputs, as measured on the CTLE deck, and the wire between them
xload_p out_p 0 cparasitic c={load_ff:.1f}f
xload_n out_n 0 cparasitic c={load_ff:.1f}f

* Gear integration: with the trapezoidal rule two codes crawl for about 14 minutes at ss_cold.
* The stop sits off the 1 ps grid: a run ending on it failed its last step at ss_hot.
.options warn=1 maxwarns=100 method=gear
.control
* charge the couplings to the line's level with no current in it, as the transmitter's
* common mode leaves them
alter rtx_p = 1e12
alter rtx_n = 1e12
op
let couple_p = -v(tx_p)
let couple_n = -v(tx_n)
echo couple_p_v = $&couple_p
echo couple_n_v = $&couple_n
alter vcouple_p dc = $&couple_p
alter vcouple_n dc = $&couple_n
alter rtx_p = {tx.SOURCE_RESISTANCE:g}
alter rtx_n = {tx.SOURCE_RESISTANCE:g}

tran 1p {STOP + 1.3e-12:.6e} 0 2p
linearize v(out_p) v(out_n)
set wr_singlescale
wrdata step.txt v(out_p)-v(out_n)
.endc
.end
"""


def step_start():
    """Time of the middle of the transmitter's step edge."""
    return EDGE


def read_step(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 100:
        raise measure.MeasureError(f"{path}: not a step record")
    return data[:, 0], data[:, 1]


def pulse_from_step(t, step, ui=UI):
    """Pulse response of one UI from a step response on a uniform grid."""
    t, step = measure._waveform(t, step)
    delayed = np.interp(t - ui, t, step, left=step[0])
    return t, step - delayed


def cursors(t, pulse, t_edge, ui=UI, post=POST):
    """Cursors of a pulse response: h0 at its peak, h[-1] one UI before, then post-cursors."""
    t, pulse = measure._waveform(t, pulse)
    after = t > t_edge
    if not np.any(after):
        raise measure.MeasureError("no response after the edge")
    index = int(np.argmax(np.where(after, pulse, -np.inf)))
    peak = t[index]
    times = peak + np.arange(-1, post + 1) * ui
    if times[0] < t[0] or times[-1] > t[-1]:
        raise measure.MeasureError("pulse record too short for the cursors")
    values = np.interp(times, t, pulse)
    return peak, {k: float(v) for k, v in zip(range(-1, post + 1), values)}


def predicted_eye(cursors_by_index):
    """Conditioned eye from cursors: h0 less every other cursor but h1, in the unit of the cursors."""
    if 0 not in cursors_by_index or 1 not in cursors_by_index:
        raise measure.MeasureError("cursors h0 and h1 are needed")
    rest = sum(abs(value) for index, value in cursors_by_index.items() if index not in (0, 1))
    return cursors_by_index[0] - rest


def predicted_eye_without_dfe(cursors_by_index):
    """The same eye with h1 left to the samplers as interference, as a slice without a DFE sees it."""
    return predicted_eye(cursors_by_index) - abs(cursors_by_index[1])


def around_peak(t, pulse, peak, ui=UI, before=2, after=POST, step=1e-12):
    """Pulse response on a 1 ps grid from `before` UI ahead of its peak to `after` UI behind it."""
    times = np.arange(-before * ui, after * ui + step / 2, step)
    if peak + times[0] < t[0] or peak + times[-1] > t[-1]:
        raise measure.MeasureError("pulse record too short around its peak")
    return times, np.interp(peak + times, t, pulse)


def run(folder, boost, load_ff):
    """Run the step deck for one boost code.

    Returns the peak delay from the edge, the cursors and the pulse response
    around its peak (times from the peak, volts).
    """
    spice.run(deck(boost, load_ff), folder, name=f"step{boost}")
    t, step = read_step(folder / "step.txt")
    t, pulse = pulse_from_step(t, step)
    peak, values = cursors(t, pulse, step_start())
    return peak - step_start(), values, around_peak(t, pulse, peak)
