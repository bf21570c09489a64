"""DAC transfer through rx_dfe"""

import argparse
import os
import pathlib
import sys

import numpy as np

from . import spice
from . import slice as rx

# every DAC of one phase: code field, width, sampler and role
DACS = (
    ("thp", 7, "plus", "th"), ("trp", 6, "plus", "trim"),
    ("thm", 7, "minus", "th"), ("trm", 6, "minus", "trim"),
    ("eth", 9, "error", "th"), ("etr", 6, "error", "trim"),
)
SAMPLERS = ("plus", "minus", "error")

# preamp outputs of each sampler inside rx_phase
PREAMPS = {"plus": ("xpair.plus_amp_p", "xpair.plus_amp_n"),
           "minus": ("xpair.minus_amp_p", "xpair.minus_amp_n"),
           "error": ("xerror.amp_p", "xerror.amp_n")}
INSTANCES = {"ev": "xdfe.xeven", "od": "xdfe.xodd"}

# timing (s): the supplies and bias come up as in the dfe bench, and the DAC bias lines
# settle before the first code slot
START = 25e-9
SLOT = 1.0e-9
SHORT_SLOT = 0.7e-9
LONG_SLOT = 1.6e-9
INPUT_SLOT = 0.5e-9
READ = 0.2e-9
READ_GUARD = 0.05e-9
SETTLE_CHECK = 0.25e-9

# Carries below SHORT_CARRIES switch a few small cells and settle within 0.3 ns, so they
# take short slots, long enough for a 32-unit cell in their place. From BRACKETED on, the lower code is read again after the upper one
# and the two reads averaged, because the long step into a carry leaves a slow drift. At
# ff_cold the error sampler's output at code 127 moved 0.43 mV (half an LSB) between the
# reads on either side of code 128.
SHORT_CARRIES = 5
BRACKETED = 4

# The carries of the 128 and 256-unit cells ring for 0.8 ns at ss_cold, so they take long slots.
LONG_CARRIES = 7

CODE_EDGE = 50e-12
INPUT_EDGE = 50e-12
STEP = 10e-12

# sampler clocks (s, V): two slow cycles, each starting with the slaves transparent, at the
# level of the clock buffers' output (680 mVppd about vcc - 0.85 V)
CLOCK_CYCLES = (12e-9, 14e-9)
CLOCK_HALF = 1e-9
CLOCK_EDGE = 20e-12
CLOCK_SWING = 0.17
CLOCK_BELOW_VCC = 0.85

# At 50 ps the run stopped at 5 ns of the bias start-up with a time step too small in the
# held sub-sampler pair, after a NaN in the HBT's self-heating. 20 ps runs through.
MAX_STEP = 20e-12

# input levels (mV) at the sampler pins, alternating in sign so the preamp pair stays
# near its balanced temperature; the first pair gives the small-signal gain
INPUT_LEVELS = (0, 10, -10, 25, -25, 50, -50, 100, -100, 150, -150, 200, -200, 250, -250,
                300, -300, 350, -350, 400, -400, 450, -450, 500, -500)
GAIN_LEVEL = 10

# a read whose output still moves by this share of an LSB over SETTLE_CHECK is unsettled,
# a fifth of the 0.5 LSB that the DNL row allows
SETTLED_LSB = 0.1

# least supply currents of the deck (mA)
SUPPLY_FLOOR_MA = {"vcc": 25.0, "vdd": 0.4}

# CPU s a simulated ns with room: 0.59 (tt) to 0.80 (ff_cold) measured
RATE = 2.0


class DacError(ValueError):
    pass


def carry_codes(width):
    """Unsigned codes that hold every carry (2^k - 1 to 2^k) and both ends, in rising order."""
    codes = {0, (1 << width) - 1}
    for k in range(width):
        codes.update(((1 << k) - 1, 1 << k))
    return sorted(codes)


def read_sequence(width):
    """Reads of one DAC in deck order, each (unsigned code, slot length): the carries in rising order, then the top code."""
    sequence = []
    for k in range(width):
        length = SHORT_SLOT if k < SHORT_CARRIES else LONG_SLOT if k >= LONG_CARRIES else SLOT
        codes = [(1 << k) - 1, 1 << k] + ([(1 << k) - 1] if k >= BRACKETED else [])
        sequence += [(code, length) for code in codes]
    return sequence + [((1 << width) - 1, SLOT)]


def bits(unsigned, width):
    """Offset-binary pin levels (LSB first) of an unsigned code."""
    if not 0 <= unsigned < (1 << width):
        raise DacError(f"code {unsigned} does not fit {width} bits")
    return [(unsigned >> k) & 1 for k in range(width)]


def schedule():
    """Slots of the deck in time order, each (start, unsigned code of each field, input mV, group), and the stop time.

    The threshold DACs of the three samplers step together, then the trims, because a DAC
    and the trim of one sampler share its injection nodes. Every other code sits at signed
    code 0. Each group opens with a lead slot that is not read, because a sampler's
    output recovers for some ns from a swing of a few hundred mV. The input staircase
    comes last, with every code at signed 0. A slot lasts until the next one starts.
    """
    widths = dict((field, width) for field, width, _, _ in DACS)
    rest = {field: 1 << (width - 1) for field, width in widths.items()}
    slots = []
    time = START
    for role in ("th", "trim"):
        sequences = {field: read_sequence(widths[field]) for field, _, _, kind in DACS if kind == role}
        longest = max(sequences.values(), key=len)
        for index, (_, length) in enumerate(longest):
            codes = dict(rest)
            for field, sequence in sequences.items():
                if index < len(sequence):
                    codes[field] = sequence[index][0]
            if index == 0:
                slots.append((time, codes, 0.0, "lead"))
                time += SLOT
            slots.append((time, codes, 0.0, role))
            time += length
    for level in INPUT_LEVELS:
        slots.append((time, dict(rest), float(level), "input"))
        time += INPUT_SLOT
    return slots, time + READ_GUARD


def slot_lengths(slots, stop):
    """Length of every slot, from the start of the next one or the stop time."""
    starts = [start for start, _, _, _ in slots] + [stop - READ_GUARD]
    return [following - start for start, following in zip(starts[:-1], starts[1:])]


def pwl(points, edge, form="{:g}".format):
    """PWL text of held levels, each (time, level), with an edge centred on every change."""
    text = [f"0 {form(points[0][1])}"]
    previous = points[0][1]
    for time, level in points[1:]:
        if level != previous:
            text.append(f"{time - edge / 2:.6e} {form(previous)} {time + edge / 2:.6e} {form(level)}")
            previous = level
    return "pwl(" + " ".join(text) + ")"


def code_sources(slots, vdd_param="{vdd}"):
    """Bench sources on every code pin of both phases, stepping with the slots."""
    lines = []
    for phase in rx.PHASES:
        for field, width in rx.CODE_FIELDS:
            for bit in range(width):
                node = f"{phase}_{field}{bit}"
                points = [(0.0, bits(slots[0][1][field], width)[bit])]
                points += [(start, bits(codes[field], width)[bit]) for start, codes, _, _ in slots]
                levels = pwl(points, CODE_EDGE, lambda level: vdd_param if level else "0")
                lines.append(f"v{node} {node} 0 {levels}")
    return "\n".join(lines)


def input_source(slots, common_below_vcc, ramp, ohms):
    """Differential input behind ohms a side about the CTLE output level, stepping with the slots."""
    points = [(0.0, 0.0)] + [(start, 1e-3 * level) for start, _, level, _ in slots]
    return "\n".join([
        f"vcm cm 0 pwl(0 0 {ramp:.3g} {{vcc-{common_below_vcc}}})",
        f"vdif dif 0 {pwl(points, INPUT_EDGE)}",
        "ein_p in_psrc cm dif 0 0.5",
        "ein_n in_nsrc cm dif 0 -0.5",
        f"rin_p in_psrc ctle_p {ohms}",
        f"rin_n in_nsrc ctle_n {ohms}",
    ])


def probes():
    table = {"in_p": "v(ctle_p)", "in_n": "v(ctle_n)", "ivcc": "i(vvcc)", "ivdd": "i(vvdd)"}
    for phase, instance in INSTANCES.items():
        for sampler, (positive, negative) in PREAMPS.items():
            table[f"{phase}_{sampler}_p"] = f"v({instance}.{positive})"
            table[f"{phase}_{sampler}_n"] = f"v({instance}.{negative})"
    return table


def clock_sources(common_below_vcc, swing, ramp):
    """Sampler clocks behind 50 ohm, parked with every sampler's master transparent.

    Two slow cycles after the bias has come up give every slave and retimer a decided
    state, and the clocks then stay parked, so no latch regenerates while the codes step.
    A clock held at its crossing instead left each latch's input and hold pairs on equal
    current, and the run stopped with a time step too small as a code step turned them.
    """
    lines = [f"vckcm ckcm 0 pwl(0 0 {ramp:.3g} {{vcc-{common_below_vcc}}})"]
    points = [(0.0, 0)]
    for start in CLOCK_CYCLES:
        points += [(start, 1), (start + CLOCK_HALF, 0)]
    for clock, parked in (("ckev", -1), ("ckod", 1)):
        for side, sign in (("p", 1), ("n", -1)):
            form = lambda level, sign=sign, parked=parked: f"{sign * parked * swing * (1 - 2 * level):g}"
            lines.append(f"v{clock}_{side} {clock}_{side}src ckcm {pwl(points, CLOCK_EDGE, form)}")
            lines.append(f"r{clock}_{side} {clock}_{side}src {clock}_{side} 50")
            lines.append(f"xw{clock}_{side} {clock}_{side} 0 cparasitic c=80f")
    return "\n".join(lines)


def deck(title, slots, stop):
    from . import dfe

    columns = " ".join(probes().values())
    return f"""{title}
.include header.spice
.include cells.spice
.include dfe_levels.spice
{dfe.SUPPLIES}
* bias
xbias iref sleep nbias vterm vcas vcc_dfe vdd_dfe 0 bias
xwvcas vcas 0 cparasitic c=100f

* sampler clocks at the clock buffers' level
{clock_sources(CLOCK_BELOW_VCC, CLOCK_SWING, dfe.RAMP)}

* input at the CTLE output level
{input_source(slots, dfe.COMMON_BELOW_VCC, dfe.RAMP, dfe.SOURCE_OHMS)}

* codes
{code_sources(slots)}

* DFE and next stages
{dfe.DFE.format(codes=dfe.code_pins(), next_stages=dfe.NEXT_STAGES)}

.options klu warn=1 maxwarns=100000 method=gear trtol=1
.tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic
.control
run
linearize {columns}
set wr_singlescale
set wr_vecnames
wrdata dac_transfer.txt {columns}
.endc
.end
"""


def read_waves(path):
    """Columns of the deck's output by probe name, with time as 't'."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DacError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise DacError(f"{path}: unreadable line: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise DacError(f"{path}: too few points or a short line")
    if not np.all(np.isfinite(data)):
        raise DacError(f"{path}: a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    waves = {"t": columns.get("time")}
    for name, vector in probes().items():
        waves[name] = columns.get(vector.lower())
    missing = [name for name, wave in waves.items() if wave is None]
    if missing:
        raise DacError(f"{path}: no column for {', '.join(missing)}")
    return waves


def read_slot(t, v, start, length):
    """Mean of a wave over READ before the next slot's edge, and its move over SETTLE_CHECK before that."""
    end = start + length - READ_GUARD
    if start < t[0] or end > t[-1] + 1e-15:
        raise DacError(f"slot at {1e9 * start:.2f} ns lies outside the wave")
    inside = (t >= end - READ) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise DacError(f"slot at {1e9 * start:.2f} ns has no samples in its read window")
    level = float(np.mean(v[inside]))
    earlier = float(np.interp(end - SETTLE_CHECK, t, v))
    return level, level - earlier


def transfer(levels, width, steps=None):
    """DNL at the carries and monotonicity of one DAC from its levels by unsigned code.

    levels maps every code of carry_codes(width) to the threshold it gives, in any unit
    that rises with the code, and steps, where given, maps each carry k to its own measured
    step from 2^k - 1 to 2^k. Returns the LSB, the DNL of each carry in LSB, the worst DNL by
    magnitude and whether the threshold rises at every measured step. A DAC whose levels
    fall with the code is not monotonic.
    """
    codes = carry_codes(width)
    missing = [code for code in codes if code not in levels]
    if missing:
        raise DacError(f"no level at codes {missing}")
    values = np.array([float(levels[code]) for code in codes])
    if not np.all(np.isfinite(values)):
        raise DacError("a level is not finite")
    if steps is None:
        steps = {k: levels[1 << k] - levels[(1 << k) - 1] for k in range(width)}
    if sorted(steps) != list(range(width)) or not np.all(np.isfinite([float(step) for step in steps.values()])):
        raise DacError(f"the carry steps do not hold a finite step for each of the {width} carries")
    top = (1 << width) - 1
    lsb = (levels[top] - levels[0]) / top
    if lsb == 0:
        raise DacError("the DAC does not move between its end codes")
    dnl = {k: steps[k] / lsb - 1 for k in range(width)}
    worst = max(dnl.values(), key=abs)

    # carries from their own steps, the spans between them from the levels
    rises = []
    for low, high in zip(codes[:-1], codes[1:]):
        carry = high == low + 1 and high & low == 0
        rises.append(steps[high.bit_length() - 1] if carry else levels[high] - levels[low])
    monotonic = bool(lsb > 0 and all(rise > 0 for rise in rises))
    return lsb, dnl, worst, monotonic


def weights(levels, width):
    """Weight of each bit from the one-hot codes, in the unit of levels."""
    return [float(levels[1 << k] - levels[0]) for k in range(width)]


def response(levels, inputs, outputs):
    """Preamp response to the input staircase, relative to its zero level, as arrays sorted by input.

    levels are the staircase's nominal levels, inputs the differences measured at the
    sampler pins and outputs the preamp outputs, all in mV. Returns the input moves, the
    output moves and the small-signal gain between the two levels at +-GAIN_LEVEL. The
    response must rise with the input.
    """
    levels, inputs, outputs = (np.asarray(values, dtype=float) for values in (levels, inputs, outputs))
    if not levels.shape == inputs.shape == outputs.shape or levels.size < 3:
        raise DacError("the input staircase needs three levels or more, each with its input and output")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise DacError("the input staircase holds a value that is not finite")
    marks = {}
    for name, level in (("zero", 0.0), ("up", GAIN_LEVEL), ("down", -GAIN_LEVEL)):
        found = np.flatnonzero(levels == level)
        if found.size != 1:
            raise DacError(f"the input staircase has {found.size} levels at {level:g} mV")
        marks[name] = found[0]
    inputs = inputs - inputs[marks["zero"]]
    outputs = outputs - outputs[marks["zero"]]
    gain = (outputs[marks["up"]] - outputs[marks["down"]]) / (inputs[marks["up"]] - inputs[marks["down"]])
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if not (np.all(np.diff(inputs) > 0) and np.all(np.diff(outputs) > 0)):
        raise DacError("the preamp output does not rise with the input at every level")
    return inputs, outputs, float(gain)


def entry(th_levels, trim_levels, th_width, trim_width, staircase, th_steps=None, trim_steps=None):
    """Figures of one sampler from its preamp outputs (mV) at zero input.

    th_levels and trim_levels map unsigned codes to the preamp output with the other DAC at
    signed code 0, and th_steps and trim_steps, where given, each carry's own step of that
    output; staircase holds (nominal level, input at the sampler pins, output) in mV for
    every input level. The preamp inverts a DAC's output: a code that lowers the output
    raises the threshold.
    """
    inputs, moves, gain = response(*zip(*staircase))
    result = {"th_width": th_width, "trim_width": trim_width, "gain": gain,
              "inputs_mv": inputs.tolist(), "response_mv": moves.tolist()}
    for role, levels, steps, width in (("th", th_levels, th_steps, th_width),
                                       ("trim", trim_levels, trim_steps, trim_width)):
        referred = {code: -float(value) / gain for code, value in levels.items()}
        referred_steps = None if steps is None else {k: -float(step) / gain for k, step in steps.items()}
        lsb, dnl, worst, monotonic = transfer(referred, width, referred_steps)
        result[f"{role}_mv_per_code"] = lsb
        result[f"{role}_dnl"] = dnl
        result[f"{role}_worst_dnl"] = worst
        result[f"{role}_monotonic"] = monotonic
        result[f"{role}_weights_out_mv"] = weights(levels, width)
        result[f"{role}_zero_out_mv"] = float(levels[0])
        result[f"{role}_middle_out_mv"] = float(levels[1 << (width - 1)])
    result["offset_mv"] = threshold_mv(result, 0, 0)
    return result


def output_mv(figures, code, trim):
    """Preamp output at zero input for a signed threshold code and trim code, from the bit weights."""
    total = 0.0
    for role, value in (("th", code), ("trim", trim)):
        width = int(figures[f"{role}_width"])
        if int(value) != value or not -(1 << (width - 1)) <= value < (1 << (width - 1)):
            raise DacError(f"signed {role} code {value} does not fit {width} bits")
        levels = bits(int(value) + (1 << (width - 1)), width)
        total += sum(level * weight for level, weight in zip(levels, figures[f"{role}_weights_out_mv"]))
    # threshold DAC from code 0, trim as a move from its own signed code 0
    total += figures["th_zero_out_mv"] + figures["trim_zero_out_mv"] - figures["trim_middle_out_mv"]
    return total


def threshold_mv(figures, code, trim):
    """Input-referred threshold (mV) of one sampler at a signed threshold code and trim code.

    The output at zero input is built from the measured bit weights of both DACs, and the
    threshold is the input whose response cancels it, along the measured staircase.
    """
    try:
        inputs = np.asarray(figures["inputs_mv"], dtype=float)
        moves = np.asarray(figures["response_mv"], dtype=float)
        target = -output_mv(figures, code, trim)
    except KeyError as missing:
        raise DacError(f"the DAC figures hold no {missing}") from None
    if not moves[0] <= target <= moves[-1]:
        raise DacError(f"codes {code} and {trim} need an input past the measured {inputs[0]:g} to {inputs[-1]:g} mV")
    return float(np.interp(target, moves, inputs))


def ideal(th_mv_per_code, trim_mv_per_code, offset_mv, th_width, trim_width, gain=1.0, span_mv=600.0):
    """Figures of a sampler with exact binary DACs and a linear preamp, in the form entry() gives."""
    result = {"th_width": th_width, "trim_width": trim_width, "gain": gain,
              "inputs_mv": [-span_mv, 0.0, span_mv], "response_mv": [-gain * span_mv, 0.0, gain * span_mv],
              "th_mv_per_code": th_mv_per_code, "trim_mv_per_code": trim_mv_per_code, "offset_mv": offset_mv}
    for role, lsb, width in (("th", th_mv_per_code, th_width), ("trim", trim_mv_per_code, trim_width)):
        result[f"{role}_weights_out_mv"] = [-gain * lsb * (1 << k) for k in range(width)]
        result[f"{role}_zero_out_mv"] = -gain * (offset_mv - lsb * (1 << (width - 1)))
        result[f"{role}_middle_out_mv"] = -gain * offset_mv
        result[f"{role}_dnl"] = {k: 0.0 for k in range(width)}
        result[f"{role}_worst_dnl"] = 0.0
        result[f"{role}_monotonic"] = True
    return result


def carry_reads(reads, width, lsb):
    """Levels by code, each carry's step and the worst settling error (LSB) from one DAC's reads.

    reads holds (code, level, move over SETTLE_CHECK, start) in the order of
    read_sequence(width). A carry's step is the upper read less the lower one, or less the
    mean of the two lower reads where the lower code is read on either side. Each read's
    move is judged against the drift between those two lower reads, and the top code's
    move counts divided by the codes between the ends, because only the LSB takes it.
    """
    sequence = [code for code, _ in read_sequence(width)]
    codes = [read[0] for read in reads]
    if codes != sequence:
        raise DacError(f"read codes {codes}, not {sequence}")
    levels = {}
    for code, level, _, _ in reads:
        levels.setdefault(code, []).append(level)
    levels = {code: float(np.mean(values)) for code, values in levels.items()}
    steps = {}
    worst = 0.0
    index = 0
    for k in range(width):
        count = 3 if k >= BRACKETED else 2
        group = reads[index: index + count]
        index += count
        if count == 3:
            (_, before, _, first), (_, upper, _, _), (_, after, _, last) = group
            steps[k] = upper - (before + after) / 2
            drift = (after - before) / (last - first) * SETTLE_CHECK
        else:
            steps[k] = group[1][1] - group[0][1]
            drift = 0.0
        worst = max(worst, *(abs(move - drift) for _, _, move, _ in group))
    worst = max(worst, abs(reads[-1][2]) / ((1 << width) - 1))
    return levels, steps, worst / abs(lsb)


def figures_from_waves(waves, slots, stop):
    """Figures of every sampler of both phases from the deck's waves, and the reads that had not settled."""
    t = waves["t"]
    lengths = slot_lengths(slots, stop)
    table = {}
    unsettled = []
    for phase in rx.PHASES:
        for sampler in SAMPLERS:
            v = 1e3 * (waves[f"{phase}_{sampler}_p"] - waves[f"{phase}_{sampler}_n"])
            fields = {kind: (field, width) for field, width, owner, kind in DACS if owner == sampler}
            reads = {"th": [], "trim": []}
            staircase = []
            for (start, codes, level, group), length in zip(slots, lengths):
                if group == "lead":
                    continue
                if group == "input":
                    value, _ = read_slot(t, v, start, length)
                    staircase.append((level, measured_input(waves, start, length), value))
                    continue
                field, width = fields[group]
                if len(reads[group]) < len(read_sequence(width)):
                    reads[group].append((codes[field], *read_slot(t, v, start, length), start))

            # rough output LSB from the end codes, for the settling figure
            carries = {}
            for group in ("th", "trim"):
                field, width = fields[group]
                ends = {read[0]: read[1] for read in reads[group]}
                if 0 not in ends or (1 << width) - 1 not in ends:
                    raise DacError(f"{phase} {field}: no read at an end code")
                lsb = (ends[(1 << width) - 1] - ends[0]) / ((1 << width) - 1)
                if lsb == 0:
                    raise DacError(f"{phase} {field}: the output does not move between the end codes")
                try:
                    carries[group] = carry_reads(reads[group], width, lsb)
                except DacError as error:
                    raise DacError(f"{phase} {field}: {error}") from None
            result = entry(carries["th"][0], carries["trim"][0], fields["th"][1], fields["trim"][1], staircase,
                           carries["th"][1], carries["trim"][1])
            for group in ("th", "trim"):
                field, _ = fields[group]
                worst = carries[group][2]
                if worst > SETTLED_LSB:
                    unsettled.append(f"{phase} {field} moves {worst:.3g} LSB past its drift in the last {1e12 * SETTLE_CHECK:.0f} ps")
                result[f"{group}_settle_lsb"] = worst
            table[(phase, sampler)] = result
    return table, unsettled


def measured_input(waves, start, length):
    """Input difference (mV) at the sampler pins over the read window of an input slot."""
    value, _ = read_slot(waves["t"], 1e3 * (waves["in_p"] - waves["in_n"]), start, length)
    return value


def supply_currents(waves, slots):
    """Mean current (mA) drawn from each supply over the code slots."""
    t = waves["t"]
    window = (t >= slots[0][0]) & (t <= slots[-1][0])
    if np.count_nonzero(window) < 2:
        raise DacError("no samples over the code slots")
    return {supply: -1e3 * float(np.mean(waves[f"i{supply}"][window])) for supply in ("vcc", "vdd")}


def summary(table):
    """Worst DNL (LSB, by magnitude) and the count of non-monotonic DACs over every DAC."""
    worst = 0.0
    broken = 0
    for result in table.values():
        for role in ("th", "trim"):
            value = result[f"{role}_worst_dnl"]
            worst = value if abs(value) > abs(worst) else worst
            broken += 0 if result[f"{role}_monotonic"] else 1
    return abs(worst), broken


def measure_transfer(runner):
    """The DAC transfer deck at the runner's corner; prints its figures and returns them by (phase, sampler)."""
    from .bench import progress, report

    slots, stop = schedule()
    folder = runner.prepare("dac_transfer")
    (folder / "dfe_levels.spice").write_text(spice.cell_netlist(["rx_phase", "rx_dfe"]))
    progress(f"DAC transfer, {len(slots)} slots to {1e9 * stop:.1f} ns")
    text = deck(f"DAC transfer of both phases at {runner.corner}", slots, stop)
    folder, _, _ = runner.run("dac_transfer", text, prepare=False, stop_time=stop, stall=8,
                              timeout=spice.timeout_from_rate(RATE, stop))
    waves = read_waves(folder / "dac_transfer.txt")
    currents = supply_currents(waves, slots)
    for supply, current in currents.items():
        report(f"dac_transfer_i{supply}_ma", current)
        if not current >= SUPPLY_FLOOR_MA[supply]:
            raise DacError(f"{supply} draws {current:.3g} mA, under {SUPPLY_FLOOR_MA[supply]} mA")
    table, unsettled = figures_from_waves(waves, slots, stop)

    names = {"th": {s: f for f, _, s, k in DACS if k == "th"}, "trim": {s: f for f, _, s, k in DACS if k == "trim"}}
    for (phase, sampler), result in table.items():
        prefix = f"{phase}_{sampler}"
        report(f"{prefix}_preamp_gain", result["gain"], "preamp output over input, +-10 mV")
        report(f"{prefix}_th_mv_per_code", result["th_mv_per_code"], "threshold DAC, end codes")
        report(f"{prefix}_trim_mv_per_code", result["trim_mv_per_code"], "trim DAC, end codes")
        report(f"{prefix}_offset_mv", result["offset_mv"], "threshold at signed code 0 of both DACs")
        for role in ("th", "trim"):
            field = f"{phase}_{names[role][sampler]}"
            report(f"{field}_worst_dnl_lsb", result[f"{role}_worst_dnl"], "at the carries")
            report(f"{field}_monotonic", int(result[f"{role}_monotonic"]))
            report(f"{field}_settle_lsb", result[f"{role}_settle_lsb"],
                   f"largest move of a read past its carry's drift over its last {1e12 * SETTLE_CHECK:.0f} ps")

    # Withhold the two summary figures when a read had not settled, so their rows fail as
    # unmeasured while the other block figures are still judged.
    if unsettled:
        progress("unsettled reads, so no worst DNL or monotonic count: " + "; ".join(unsettled))
        return table
    worst, broken = summary(table)
    report("dac_worst_dnl_lsb", worst, "largest DNL magnitude at the carries of the twelve DACs")
    report("dac_nonmonotonic", broken, "DACs of the twelve whose threshold does not rise at every carry")
    return table


def main(argv=None):
    from .bench import Runner, progress

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir or spice.ROOT / "build" / "bench" / f"dac_transfer.{args.corner}")
    runner = Runner(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    progress(f"DAC transfer at {args.corner} in {folder}")
    try:
        table = measure_transfer(runner)
    except (DacError, spice.SpiceError, OSError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        return 1
    if any(result[f"{role}_settle_lsb"] > SETTLED_LSB for result in table.values() for role in ("th", "trim")):
        print("bench failed: a read had not settled", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
