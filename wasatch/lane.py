"""Lane deck and its readout"""

import pathlib

import numpy as np

from . import measure, spice, tx
from . import slice as rx

UI = 100e-12
WORD = rx.WORD_BITS * UI
CLOCK_SWING = 0.3
EDGE = 20e-12

# nets of rx_slice probed in every lane run
PROBES = {
    "ctle_p": "v(xslice.ctle_p)",
    "ctle_n": "v(xslice.ctle_n)",
    "tx_p": "v(tx_p)",
    "tx_n": "v(tx_n)",
    "ck5_p": "v(ck5_p)",
    "ck5_n": "v(ck5_n)",
    "ck312": "v(ck312)",
    "ivcc": "i(vvcc)",
    "ivdd": "i(vvdd)",
}


# highest harmonic of a bench clock
HARMONIC_LIMIT = 25e9

# earliest start of a bench clock
CLOCK_START = 0.5e-9


def harmonics(period, swing, edge=EDGE):
    """Odd harmonics of a trapezoid clock up to HARMONIC_LIMIT, as (order, amplitude) pairs.

    A trapezoid of linear edges takes (4 A / pi k) sinc(k edge / period) at odd k. Cut at
    25 GHz, a 5 GHz clock keeps three terms and crosses zero as fast as a 20 ps linear edge,
    and the clocks overshoot their levels by 8 to 11 %.
    """
    amplitude = swing / 2
    orders = [order for order in range(1, 1000, 2) if order / period <= HARMONIC_LIMIT * (1 + 1e-9)]
    return [(order, 4 * amplitude / (np.pi * order) * np.sinc(order * edge / period)) for order in orders]


def clock_source(name, period, start, stop, differential=True, low=-CLOCK_SWING, high=CLOCK_SWING):
    """Bench clock behind 50 ohm per side, rising at start + k*period.

    A differential clock is a sum of SIN sources, its odd harmonics, so it sets no breakpoint
    of its own. It rests at its mid level until its first falling edge, half a period before
    start, so the clock buffers' coupling capacitors keep the charge that they had at rest,
    and it runs on past stop. The single-ended CMOS clock is a PWL of 20 ps edges from start
    to stop, resting low before.
    """
    if not differential:
        return _cmos_clock(name, period, start, stop, low, high)
    first_fall = start - period / 2
    if first_fall < 0:
        raise ValueError(f"clock {name}: its first falling edge at {first_fall:.3e} s comes before time zero")
    middle = (low + high) / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        node = f"{name}_{side}"
        previous = "0"
        terms = harmonics(period, high - low)
        for index, (order, amplitude) in enumerate(terms):
            out = f"{node}src" if index == len(terms) - 1 else f"{node}h{order}"
            offset = sign * middle + 0.0 if index == 0 else 0.0
            lines.append(f"v{node}h{order} {out} {previous} "
                         f"sin({offset:.6g} {-sign * amplitude:.6g} {order / period:.6g} {first_fall:.6e} 0 0)")
            previous = out
        lines.append(f"r{node}src {node}src {node} 50")
    return "\n".join(lines)


def _cmos_clock(name, period, start, stop, low, high):
    points = [(0.0, low)]
    time = start
    while time < stop:
        points += [(time - EDGE / 2, low), (time + EDGE / 2, high)]
        fall = time + period / 2
        if fall < stop:
            points += [(fall - EDGE / 2, high), (fall + EDGE / 2, low)]
        time += period
    if points[1:] and points[1][0] < 0:
        raise ValueError(f"clock {name}: its first edge starts before time zero")
    text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return f"v{name}src {name}src 0 pwl({text})\nr{name}src {name}src {name} 50"


def earliest(first_edge, period, floor=CLOCK_START):
    """First rising edge of a clock of this period on the grid of first_edge, at or after floor."""
    return first_edge - np.floor((first_edge - floor) / period + 1e-9) * period


def clocks(first_edge, stop, vdd):
    """The four aligned bench clocks; every slower edge sits on a rising 5 GHz edge.

    Each clock starts at its earliest rising edge on the grid of first_edge after CLOCK_START,
    so first_edge may fall late to place the word reads, while every clock runs from about
    the first nanosecond.
    """
    return "\n".join([
        clock_source("ck5", 2 * UI, earliest(first_edge, 2 * UI), stop),
        clock_source("ck2g5", 4 * UI, earliest(first_edge, 4 * UI), stop),
        clock_source("ck1g25", 8 * UI, earliest(first_edge, 8 * UI), stop),
        clock_source("ck312", WORD, earliest(first_edge, WORD), stop, differential=False, low=0, high=vdd),
    ])


def resting_clocks():
    """The bench clock sources, resting for the whole run."""
    return "\n".join([
        clock_source("ck5", 2 * UI, 1.0, 0.0),
        clock_source("ck2g5", 4 * UI, 1.0, 0.0),
        clock_source("ck1g25", 8 * UI, 1.0, 0.0),
        clock_source("ck312", WORD, 1.0, 0.0, differential=False, low=0, high=0),
    ])


def slice_instance():
    # The supply nets must not carry a parameter's name: ngspice drops such a net at an
    # instance of about 100 ports or more, so vdd and vcc are joined as vdd_slice and vcc_slice.
    nets = {"vss": "0", "vcc": "vcc_slice", "vdd": "vdd_slice"}
    ports = " ".join(nets.get(port, port) for port in rx.ports())
    loads = "\n".join(f"cload{index} dout{index} 0 10f" for index in range(rx.WORD_BITS))
    return f"xslice {ports} rx_slice\n{loads}\ncloaderr0 err0 0 10f\ncloaderr1 err1 0 10f\n"




def body(transmitter, codes, clock_text, start="", levels=True, sleep="vsleep sleep 0 0",
         channel="backplane.sp", supplies="vvcc vcc_slice 0 {vcc}\nvvdd vdd_slice 0 {vdd}",
         reference="iiref vcc_slice iref 100u"):
    """Everything of a lane deck but its analysis: transmitter, channel, bench clocks and sources, the slice."""
    return f""".include header.spice
.include cells.spice
{".include levels.spice" if levels else ""}
.include sg13g2_esd.lib
.include {channel}

* supplies
{supplies}

* transmitter and channel
{transmitter}
xchannel tx_p tx_n pad_p pad_n backplane

* bench clocks and reference
{clock_text}
{reference}
{sleep}

* codes
{rx.code_levels(codes)}
* slice and its loads
{slice_instance()}
* starting state
{start}
"""


# time from the start of a lane run to the first bit sent
# Its first decisions then fall at about 16 ns, as the bias line comes within 1 % of its
# operating point (13 to 17 ns over the corners).
REST = 12e-9

# largest time step of the lane transient
# The step control holds the lane at this step most of the time: 8 ps instead of 4 ps cut a
# 20 ns tt start by 16 % of its Newton iterations.
MAX_STEP = 8e-12

# bench reference: 300 uA while the CML supply comes up, then 100 uA
# The bias block copies it ten times into the nbias line, which brings the line's
# 18 pF of tail gates within 1 % of its operating point by 17 ns at every corner
# instead of 30 ns.
KICKED_REFERENCE = "iiref vcc_slice iref pwl(0 0 3n 0 3.5n 300u 8n 300u 8.5n 100u)"

def deck(title, transmitter, codes, first_edge, stop, vdd, probes=PROBES, step=1e-12, start="", levels=True,
         checks=""):
    """A whole lane deck that powers the slice up from zero and then runs it.

    The CML supply ramps from zero in 5 ns with the bench clocks already running, and
    every node starts at zero but those given in start. The bench reference carries
    300 uA while the supply comes up, so the bias line is settling when the data
    starts at REST. The bench sources set no breakpoint but at the edges of ck312,
    because ngspice cuts its step at each one. The warning count is raised, because the
    supply ramp alone uses up ngspice's default. Checks are control lines run after the
    transient. The lane uses KLU, which ran it about 10 % faster than the sparse solver;
    it needs no operating point, where KLU can fail on the HBTs.
    """
    supplies = "vvcc vcc_slice 0 pwl(0 0 5n {vcc})\nvvdd vdd_slice 0 {vdd}"
    return f"""{title}
{body(transmitter, codes, clocks(first_edge, stop, vdd), start, levels, supplies=supplies,
      reference=KICKED_REFERENCE)}
* Tighten the step control, not reltol. At the default trtol one Newton step at a bench clock
* edge put a NaN in the solution, after which ngspice stopped with a time step too small and
* named the netlist's last HBT (the odd error path's c2c follower), whatever the source.
* With the 8 ps step limit the same stop came at ss_cold and ff_cold after a singular matrix;
* 1 Tohm from every node to ground (rshunt, a picoamp at a volt) carried both through.
* After the samplers' neutralisation the same stop came at tt at 20.08 ns; reltol 5e-4, half
* the default, carried every corner through, where gmin, itl4 and a smaller step did not.
.options klu warn=1 maxwarns=100000 method=gear trtol=1 rshunt=1e12 reltol=5e-4
.tran {step:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic
{_readout(probes, checks)}"""


def behavioural_deck(title, transmitter, codes, first_edge, stop, vdd, probes=PROBES, step=1e-12, levels=True):
    """A lane deck around a behavioural slice, started from its operating point."""
    return f"""{title}
{body(transmitter, codes, clocks(first_edge, stop, vdd), "", levels)}
.options warn=1 maxwarns=100
.tran {step:.3e} {stop:.6e} 0 {4 * step:.3e}
{_readout(probes, "")}"""


def _readout(probes, checks, start="run"):
    vectors = " ".join(list(probes.values()) + [f"v(dout{i})" for i in range(rx.WORD_BITS)] + ["v(err0)", "v(err1)"])
    return f""".control
{start}
{checks}
linearize {vectors}
set wr_singlescale
set wr_vecnames
wrdata lane.txt {vectors}
.endc
.end
"""


def frontend_op_deck(title, transmitter, codes):
    """Operating point of the channel, pads, termination, bias, CTLE and clock buffers, as placed in the slice.

    The instance names are those of rx_slice, so each node maps to the lane as xslice.NODE.
    The latches are left out: with balanced clocks and input they have no useful DC point.
    """
    return f"""{title}
.include header.spice
.include cells.spice
.include sg13g2_esd.lib
.include backplane.sp

vvcc vcc_slice 0 {{vcc}}
vvdd vdd_slice 0 {{vdd}}
{transmitter}
xchannel tx_p tx_n pad_p pad_n backplane
{resting_clocks()}
iiref vcc_slice iref 100u
vsleep sleep 0 0
{rx.code_levels(codes)}
xslice pad_p pad_n ck5_p ck5_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n iref sleep boost0 boost1 boost2 vcc_slice vdd_slice 0 frontend
.subckt frontend pad_p pad_n ck5_p ck5_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n iref sleep boost0 boost1 boost2 vcc vdd vss
xpad pad_p pad_n in_p in_n vcc vss rx_pad
xterm in_p in_n vterm vss rx_term
xbias iref sleep nbias vterm vcas vcc vdd vss bias
xctle in_p in_n ctle_p ctle_n boost0 boost1 boost2 nbias vcc vdd vss ctle
xrck5_p ck5_p ck5_term vss rppd w=4u l=0.5u
xrck5_n ck5_n ck5_term vss rppd w=4u l=0.5u
xrck2g5_p ck2g5_p ck2g5_term vss rppd w=4u l=0.5u
xrck2g5_n ck2g5_n ck2g5_term vss rppd w=4u l=0.5u
xrck1g25_p ck1g25_p ck1g25_term vss rppd w=4u l=0.5u
xrck1g25_n ck1g25_n ck1g25_term vss rppd w=4u l=0.5u
xck5ev ck5_p ck5_n ckev_p ckev_n ckevd_p ckevd_n nbias vcc vss clkbuf_cml
xck5od ck5_p ck5_n ckod_p ckod_n ckodd_p ckodd_n nbias vcc vss clkbuf_cml
xck2g5 ck2g5_p ck2g5_n ck2_p ck2_n ck2d_p ck2d_n nbias vcc vss clkbuf_cml unit=12
xck1g25 ck1g25_p ck1g25_n ck1_p ck1_n ck1d_p ck1d_n nbias vcc vss clkbuf_cml unit=24
.ends frontend

.options warn=1
.op
.control
run
print all > op.txt
.endc
.end
"""


def read_op(path):
    """Node voltages of an operating point printed by `print all`, by lower-case name."""
    values = spice.measures(pathlib.Path(path).read_text())
    if not values:
        raise measure.MeasureError(f"{path}: no operating point")
    return values


def read_waves(path, probes=PROBES):
    """Columns of a lane run by probe name, with time as 't'."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[0] < 10:
        raise measure.MeasureError(f"{path}: too few points")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    waves = {"t": columns["time"]}
    for name, vector in probes.items():
        waves[name] = columns[vector.lower()]
    for index in range(rx.WORD_BITS):
        waves[f"dout{index}"] = columns[f"v(dout{index})"]
    waves["err0"] = columns["v(err0)"]
    waves["err1"] = columns["v(err1)"]
    return waves


def words(waves, first_edge, vdd, settle):
    """Captured words in time order: dout read at each rising edge of the bench ck312.

    Returns the read instants, the words in time order, the error bits and the
    smaller distance from a read instant to a dout transition, as a share of a word.
    """
    t = waves["t"]
    times = np.arange(first_edge, t[-1] - UI, WORD)
    times = times[times > settle]
    if times.size < 2:
        raise measure.MeasureError("fewer than two words captured")
    levels = np.array([measure.sample(t, waves[f"dout{index}"], times) for index in range(rx.WORD_BITS)])
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise measure.MeasureError("a dout level lies between the rails at its sampling time")
    bits = (levels > vdd / 2).astype(int)
    errs = np.array([measure.sample(t, waves[f"err{phase}"], times) > vdd / 2 for phase in (0, 1)]).astype(int)
    inside = (t > times[0] - WORD) & (t < times[-1] + WORD / 2)
    transitions = [times[0] - WORD, times[-1] + WORD]
    for name in [f"dout{index}" for index in range(rx.WORD_BITS)] + ["err0", "err1"]:
        for direction in (+1, -1):
            transitions += list(measure.crossings(t[inside], waves[name][inside], vdd / 2, direction))
    margin = measure.crossing_margin(transitions, times, WORD)
    return times, [rx.word_to_bits(list(bits[:, column])) for column in range(times.size)], errs, margin


def received_stream(word_list):
    return np.concatenate([np.asarray(word) for word in word_list])


def error_bit_check(waves, errs, offset, t_data, decision_offsets, thresholds):
    """Sub-sampled error bits against the error decision recomputed from the CTLE output.

    Error bit of phase p in word w belongs to the received bit 32*w + ERR_INDEX[p],
    that is sent bit offset + 32*w + ERR_INDEX[p], read at its decision instant
    t_data + bit*UI + decision_offsets[p]. thresholds[p] holds the phase's dLev, the
    tolerance within which a level is not judged, because a real sampler may resolve
    it either way, and the move of dLev after a previous 1 and after a previous 0,
    keyed 1 and 0. The previous bit is the sign of the CTLE output one UI before.
    Returns by phase the mismatches, the bits left unjudged, the bits checked and how
    many of those the CTLE output puts above their threshold.
    """
    t = waves["t"]
    v = waves["ctle_p"] - waves["ctle_n"]
    errs = np.asarray(errs)
    if errs.ndim != 2 or errs.shape[0] != 2 or errs.shape[1] < 1:
        raise measure.MeasureError("error bits need two rows, one a phase")
    counts = {}
    for phase in (0, 1):
        if phase not in thresholds or phase not in decision_offsets:
            raise measure.MeasureError(f"no dLev or decision instant for error phase {phase}")
        try:
            dlev, tolerance, moves = thresholds[phase]
            moves = {previous: float(moves[previous]) for previous in (0, 1)}
        except (TypeError, ValueError, KeyError):
            raise measure.MeasureError(f"error phase {phase} needs dLev, a tolerance and its moves after a 0 "
                                       "and a 1") from None
        mismatches = ambiguous = checked = ones = 0
        for word in range(errs.shape[1]):
            bit = offset + rx.WORD_BITS * word + rx.ERR_INDEX[phase]
            instant = t_data + bit * UI + decision_offsets[phase]
            if instant > t[-1]:
                continue
            level, before = measure.sample(t, v, [instant, instant - UI])
            threshold = dlev + moves[int(before > 0)]
            if abs(level - threshold) < tolerance:
                ambiguous += 1
                continue
            checked += 1
            ones += int(level > threshold)
            mismatches += int((level > threshold) != bool(errs[phase, word]))
        counts[phase] = (mismatches, ambiguous, checked, ones)
    if not any(checked for _, _, checked, _ in counts.values()):
        raise measure.MeasureError("no error bit could be checked")
    return counts


def error_path_faults(errs, counts):
    """Reasons that fail the error path: an err pin that never toggles, or error bits unlike the CTLE output.

    A pin that never toggles fails where the CTLE output puts its checked bits on both
    sides of dLev. Where they all lie on one side, a pin stuck at that level cannot be
    told from a live one in this run; error_toggle_undecided names those pins.
    """
    faults = []
    for phase in measure.stuck_rows(errs):
        _, _, checked, ones = counts[phase]
        if 0 < ones < checked:
            faults.append(f"err{phase} never toggles over the {np.asarray(errs).shape[1]} words compared")
    for phase, (mismatches, ambiguous, checked, _) in sorted(counts.items()):
        if checked == 0:
            faults.append(f"no err{phase} bit lies outside the tolerance about dLev, so none was checked")
        elif mismatches:
            faults.append(f"err{phase} disagrees with the CTLE output on {mismatches} of {checked} bits "
                          "outside the tolerance about dLev")
    return faults


def error_toggle_undecided(errs, counts):
    """Pins that never toggle while every checked bit of theirs lies on one side of dLev."""
    return [phase for phase in measure.stuck_rows(errs) if counts[phase][3] in (0, counts[phase][2])]


def _subcircuits(text):
    """Body lines of each subcircuit in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    blocks, current = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            blocks[current] = {"ports": ports, "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            blocks[current]["lines"].append([word.lower() for word in words])
    return blocks


def load_nodes(netlist_text, top="rx_slice", prefix="xslice"):
    """Hierarchical names of every CML load pair (resistors from vcc) under the top cell.

    Returns (p, n, block) triples, a node ending _p with its partner ending _n,
    and the subcircuit that holds the resistors.
    """
    blocks = _subcircuits(netlist_text)
    pairs = []

    def walk(name, path, mapping):
        block = blocks[name]
        loads = set()
        for words in block["lines"]:
            if words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                child = nodes[-1]
                if child in blocks:
                    inner = dict(zip(blocks[child]["ports"], nodes[:-1]))
                    walk(child, f"{path}.{words[0]}", {port: mapping.get(net, f"{path}.{net}") for port, net in inner.items()})
                elif child in ("rppd", "rhigh", "rsil") and len(nodes) >= 3 and nodes[0] == "vcc":
                    loads.add(nodes[1])
        for node in sorted(loads):
            if node.endswith("_p") and node[:-2] + "_n" in loads:
                partner = node[:-2] + "_n"
                pairs.append((mapping.get(node, f"{path}.{node}"), mapping.get(partner, f"{path}.{partner}"), name))

    walk(top, prefix, {})
    return sorted(set(pairs))


# blocks whose load pairs are linear and find their own level
LINEAR = ("ctle", "clkbuf_cml")


def latch_pairs(netlist_text):
    """Load pairs of every CML latch, linear stages left out.

    The limiting gain stage ahead of each master latch is left out too. The error
    sampler's stage is driven positive only by as much as a one passes dLev, which
    can be a few millivolts, so it need not reach the metastable bound, and the
    master latch behind it is checked.
    """
    return [(positive, negative, block) for positive, negative, block in load_nodes(netlist_text)
            if block not in LINEAR and not any(stage in positive.rsplit(".", 1)[-1] for stage in ("amp_", "gain_"))]


LATCH_FILE = "latches.txt"
EXTREMES = ("high", "low", "decided")


def latch_name(positive):
    """Name of a latch from its positive node, without the slice's instance."""
    return positive.split(".", 1)[-1][:-2].replace(".", "_")


def latch_checks(netlist_text, start, stop):
    """Control lines that check every CML latch over the data words.

    Each latch's largest output swing from start to stop is measured. Its most
    positive and most negative differential output from start to the end of the
    run, and its largest magnitude from start to stop, go to LATCH_FILE. They are
    reduced with vector masks rather than measures, so a window without points
    shows as a point count of zero instead of a measure that kept an old value.
    """
    pairs = latch_pairs(netlist_text)
    lines = []
    for index, (positive, negative, block) in enumerate(pairs):
        lines.append(f"let latch_{index} = abs(v({positive}) - v({negative}))")
        lines.append(f"meas tran latch_swing_{index} max latch_{index} from={start:.6e} to={stop:.6e}")

    # extremes over the data words, and the word before the first read
    lines.append(f"let latch_data = time ge {start:.6e}")
    lines.append(f"let latch_first = latch_data * (time le {stop:.6e})")
    lines.append("let latch_data_points = mean(latch_data) * length(latch_data)")
    lines.append("let latch_first_points = mean(latch_first) * length(latch_first)")
    lines.append(f"let latch_count = {len(pairs)}")
    names = ["latch_count", "latch_data_points", "latch_first_points"]
    for positive, negative, block in pairs:
        name = latch_name(positive)
        lines.append(f"let latch_difference = v({positive}) - v({negative})")
        lines.append(f"let latch_high_{name} = vecmax(latch_difference * latch_data - 10 * (1 - latch_data))")
        lines.append(f"let latch_low_{name} = vecmin(latch_difference * latch_data + 10 * (1 - latch_data))")
        lines.append(f"let latch_decided_{name} = vecmax(abs(latch_difference) * latch_first)")
        names += [f"latch_{extreme}_{name}" for extreme in EXTREMES]
    lines.append(f"print {' '.join(names)} > {LATCH_FILE}")
    return "\n".join(lines)


def read_latch_extremes(path):
    """Each latch's extremes from LATCH_FILE, by latch name: most positive, most negative, first word."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} not found, so the latches were not checked")
    values = spice.measures(path.read_text())
    for name in ("latch_count", "latch_data_points", "latch_first_points"):
        if name not in values:
            raise measure.MeasureError(f"{path} holds no {name}")
    for name in ("latch_data_points", "latch_first_points"):
        if values[name] < 2:
            raise measure.MeasureError(f"{path}: {name} is {values[name]:g}, so a latch window holds no data")
    latches = sorted({name[len("latch_high_"):] for name in values if name.startswith("latch_high_")})
    extremes = {}
    for latch in latches:
        missing = [extreme for extreme in EXTREMES if f"latch_{extreme}_{latch}" not in values]
        if missing:
            raise measure.MeasureError(f"{path} holds no {', '.join(missing)} extreme of latch {latch}")
        extremes[latch] = tuple(values[f"latch_{extreme}_{latch}"] for extreme in EXTREMES)
    if not latches or len(latches) != values["latch_count"]:
        raise measure.MeasureError(f"{path} holds {len(latches)} latches of {values['latch_count']:g}")
    return extremes
