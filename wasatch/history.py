"""Sampler history on both DFE phases"""

import math
import os
import pathlib
import re
import time

import numpy as np

from . import dfe, lane, measure, spice, tx
from . import slice as rx
from .bench import BenchError, progress, report, soa_instances

UI = dfe.UI
PERIOD = dfe.PERIOD
SAMPLERS = ("plus", "minus", "error")
KEYS = tuple((phase, name) for phase in rx.PHASES for name in SAMPLERS)

# Tests of one phase in frame order. The bit before each test bit (sampled by the other phase)
# is full swing with the test's history. The phase's own bit two earlier is the same in both
# histories of a sampler, but it is often another test's level, so the sampler's own last
# decision is not held, and the latch's memory of it (about 1 mV) can add to a shift.
TESTS = (("plus", 1), ("minus", 1), ("error", 1), ("plus", 0), ("minus", 0), ("error", 0))

# frame of 26 bits: the odd phase's six tests on bits 1 to 11, the even phase's on bits 14 to 24,
# each after its full-swing bit; bits 12 and 25 are full-swing 1s. The bench stops in bit 26, the
# next frame's bit 0, after the last read and before the first test window, and sets the levels there.
FRAME_BITS = 26
FIRST_TEST = {"od": 1, "ev": 14}
STOP_BIT = 26.5

# The first frame starts 20 clock periods after the dfe bench's first bit, with the input at zero
# until then, because at ss_hot the even DAC bias line still moved 5.4 % over the frames when
# they started at that bit.
START = dfe.DATA_START + 20 * PERIOD

# Each test level is searched by halving its bracket (mV about the sampler's static threshold)
# once a frame, so FRAMES frames leave a bracket of span / 2**FRAMES, here 1.25 mV. The
# thresholds sat within 8.2 mV of their static values at the four corners; a sampler that moves
# past its bracket fails the deck.
FRAMES = 5
BRACKET_MV = {"plus": (-20.0, 20.0), "minus": (-20.0, 20.0), "error": (-20.0, 20.0)}

# top code of the error DAC
ERROR_FULL_SCALE = 255

# a decision is read this long after its sampling edge, and counts as undecided under DECIDED volts
READ_DELAY = 150e-12
DECIDED = dfe.DECIDED

# guard on one pipe command in ngspice's own CPU seconds: the start to the first stop, about
# 18 ns of transient, takes about a minute at tt
COMMAND_CPU_S = 900.0

# vectors read after each frame: phase clocks and decisions
FRAME_VECTORS = {
    "c_ev": "v(ckev_p) - v(ckev_n)",
    "c_od": "v(ckod_n) - v(ckod_p)",
    "dif": "v(ctle_p) - v(ctle_n)",
}
for _phase, _level in (("ev", "xeven"), ("od", "xodd")):
    FRAME_VECTORS[f"q_{_phase}_p"] = f"v(xdfe.{_level}.xpair.plus_q_p) - v(xdfe.{_level}.xpair.plus_q_n)"
    FRAME_VECTORS[f"q_{_phase}_m"] = f"v(xdfe.{_level}.xpair.minus_q_p) - v(xdfe.{_level}.xpair.minus_q_n)"
    FRAME_VECTORS[f"q_{_phase}_e"] = f"v({_phase}_e_p) - v({_phase}_e_n)"
OUTPUT = {"plus": "p", "minus": "m", "error": "e"}

# Clock pairs of every sampler: the collector node and the phase clock on its base. A phase's
# ck_n drives the master's track and the slave's hold pair, its ck_p the other two.
CLOCK_BASE = {"ev": {"ck_p": "ckev_p", "ck_n": "ckev_n"}, "od": {"ck_p": "ckod_n", "ck_n": "ckod_p"}}
CLOCK_PAIRS = (("master_track", "ck_n"), ("slave_hold", "ck_n"), ("master_hold", "ck_p"), ("slave_track", "ck_p"))


def clock_pairs():
    """(label, base node, collector node) of the 24 sampler clock pairs of both phases."""
    pairs = []
    for phase, level in (("ev", "xeven"), ("od", "xodd")):
        for sampler, prefix in (("plus", "xpair.plus_"), ("minus", "xpair.minus_"), ("error", "xerror.")):
            for collector, clock in CLOCK_PAIRS:
                pairs.append((f"{phase}_{sampler}_{collector}", CLOCK_BASE[phase][clock],
                              f"xdfe.{level}.{prefix}{collector}"))
    return pairs


# vectors read once at the end: supplies, bias lines and the clock pairs' Vbc
END_VECTORS = {"s_vcc": "-i(vvcc)", "s_vdd": "-i(vvdd)", "b_nbias": "v(nbias)",
               "b_dbias": "v(xdfe.xeven.pair_dbias)"}
for _index, (_, _base, _collector) in enumerate(clock_pairs()):
    END_VECTORS[f"vbc{_index}"] = f"v({_base}) - v({_collector})"


class HistoryError(RuntimeError):
    pass


def frame_slots():
    """Each bit of a frame: ("fill",), ("prev", phase, sampler, history) or ("test", phase, sampler, history)."""
    slots = [("fill",)] * FRAME_BITS
    for phase, first in FIRST_TEST.items():
        for index, (sampler, history) in enumerate(TESTS):
            slot = first + 2 * index
            slots[slot - 1] = ("prev", phase, sampler, history)
            slots[slot] = ("test", phase, sampler, history)
    return slots


def test_slots():
    """Slot of each test in a frame, keyed (phase, sampler, history)."""
    return {slot[1:]: index for index, slot in enumerate(frame_slots()) if slot[0] == "test"}


def level_node(phase, sampler, history):
    return f"t_{phase}_{OUTPUT[sampler]}{history}"


def slot_level(slot, amplitude):
    """Differential level of a full-swing or filling bit."""
    if slot[0] == "prev" and not slot[3]:
        return -amplitude
    return amplitude


def frame_changes(frames, start, level):
    """Changes of a level given bit by bit as (centre, before, after), bit k from start + k UI.

    level(slot) gives each bit of a frame a number.
    """
    changes = []
    previous = 0.0
    for frame in range(frames):
        for index, slot in enumerate(frame_slots()):
            value = float(level(slot))
            if value != previous:
                changes.append((start + (frame * FRAME_BITS + index) * UI, previous, value))
                previous = value
    return changes


def sources(frames, amplitude, ramp=dfe.DATA_RAMP):
    """B-sources of the input: the full-swing bits, and a window of each test that its level scales.

    The windows and the full-swing pattern depend on time alone, so only their sum depends on
    the test levels. One expression in the levels themselves would carry a derivative of the
    whole pattern for each of them.
    """
    def full_swing(slot):
        return 0.0 if slot[0] == "test" else slot_level(slot, amplitude)

    lines = ["bswing swing 0 v =", tx.expression(frame_changes(frames, START, full_swing), ramp)]
    terms = ["v(swing)"]
    for key in test_slots():
        node = level_node(*key)
        lines.append(f"bw{node} w{node} 0 v =")
        lines.append(tx.expression(frame_changes(frames, START,
                                                 lambda slot, key=key: float(slot == ("test", *key))), ramp))
        terms.append(f"v({node})*v(w{node})")
    lines.append("bdif dif 0 v = " + "+".join(terms))
    return "\n".join(lines)


def frame_start(frame):
    return START + frame * FRAME_BITS * UI


def frame_stop(frame):
    return frame_start(frame) + STOP_BIT * UI


def deck(title, codes, amplitude, levels, frames=FRAMES):
    """The history deck: bias, clock buffers and rx_dfe as in the dfe bench, the input behind 50 ohm."""
    stop = frame_stop(frames - 1) + UI
    test_levels = "\n".join(f"v{level_node(*key)} {level_node(*key)} 0 dc {value:.6g}" for key, value in levels.items())
    return f"""{title}
.include header.spice
.include cells.spice
.include dfe_levels.spice
{dfe.SUPPLIES}
* bench clock
{lane.clock_source("ck5", PERIOD, dfe.CLOCK_START, stop)}

* test levels, set by the bench before each frame
{test_levels}

* input about the CTLE output level, behind {dfe.SOURCE_OHMS} ohm a side
vcm cm 0 pwl(0 0 {dfe.RAMP} {{vcc-{dfe.COMMON_BELOW_VCC}}})
{sources(frames, amplitude)}
bdata_p data_psrc cm v = 0.5*v(dif)
bdata_n data_nsrc cm v = -0.5*v(dif)
rdata_p data_psrc ctle_p {dfe.SOURCE_OHMS}
rdata_n data_nsrc ctle_n {dfe.SOURCE_OHMS}

* codes
{rx.code_levels(codes)}
* clock path, DFE and next stages
{dfe.CLOCK_PATH}
{dfe.DFE.format(codes=dfe.code_pins(), next_stages=dfe.NEXT_STAGES)}

* step control as in the dfe bench
.options klu warn=1 maxwarns=100000 method=gear trtol=1
.end
"""


class Search:
    """A test level's bracket about one switching point, halved at each decision (volts)."""

    def __init__(self, low, high):
        if not low < high:
            raise HistoryError(f"empty bracket {low:g} to {high:g}")
        self.low, self.high = low, high
        self.first = (low, high)
        self.ones = self.zeros = 0

    @property
    def level(self):
        return (self.low + self.high) / 2

    def decide(self, one):
        """A 1 at the level puts the switching point below it, a 0 above."""
        if one:
            self.high = self.level
            self.ones += 1
        else:
            self.low = self.level
            self.zeros += 1

    def point(self):
        """The switching point, the middle of the bracket; a search that never met both decisions fails."""
        if not self.ones:
            raise HistoryError(f"never a 1 up to {1e3 * self.first[1]:.4g} mV, the top of its bracket")
        if not self.zeros:
            raise HistoryError(f"never a 0 down to {1e3 * self.first[0]:.4g} mV, the foot of its bracket")
        return self.level


def read_table(path, names):
    """Time and the named columns of a wrdata file with one time column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HistoryError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise HistoryError(f"{path.name} is empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise HistoryError(f"{path.name}: columns {header}, expected {['time', *names]}")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise HistoryError(f"{path.name}: no table of {len(header)} columns and two rows or more")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as failure:
        raise HistoryError(f"{path.name}: {failure}") from None
    t = table[:, 0]
    if np.any(np.diff(t) <= 0):
        raise HistoryError(f"{path.name}: time does not rise")
    return t, {name: table[:, index + 1] for index, name in enumerate(names)}


# largest distance (V) of the input at a sampling edge from the test level set for it
LEVEL_ERROR = 0.005


def frame_decisions(t, waves, frame, levels=None):
    """Each test's decision in one frame, keyed (phase, sampler, history), from the phase clocks and outputs."""
    slots = test_slots()
    decisions = {}
    for phase in rx.PHASES:
        edges = measure.crossings(t, waves[f"c_{phase}"], 0.0, +1)
        edges = edges[(edges >= frame_start(frame)) & (edges < frame_start(frame + 1))]
        position = (edges - frame_start(frame)) / UI
        index = np.floor(position).astype(int)
        place = position - index
        for (test_phase, sampler, history), slot in slots.items():
            if test_phase != phase:
                continue
            found = edges[index == slot]
            if found.size != 1:
                raise HistoryError(f"frame {frame}: {found.size} sampling edges of phase {phase} in bit {slot}")
            share = float(place[index == slot][0])
            if not dfe.CENTRE_SHARE[0] <= share <= dfe.CENTRE_SHARE[1]:
                raise HistoryError(f"frame {frame}: phase {phase} samples bit {slot} at {share:.2f} of it, "
                                   "near a data edge")
            read = found[0] + READ_DELAY
            if read > t[-1]:
                raise HistoryError(f"frame {frame}: the run ends before the read of bit {slot}")
            level = float(np.interp(read, t, waves[f"q_{phase}_{OUTPUT[sampler]}"]))
            if abs(level) < DECIDED:
                raise HistoryError(f"frame {frame}: the {phase} {sampler} sampler is undecided "
                                   f"({1e3 * level:.3g} mV) on bit {slot}")
            decisions[(phase, sampler, history)] = level > 0
            if levels is not None:
                seen = float(np.interp(found[0], t, waves["dif"]))
                if abs(seen - levels[(phase, sampler, history)]) > LEVEL_ERROR:
                    raise HistoryError(f"frame {frame}: the input is {1e3 * seen:.4g} mV at the {phase} {sampler} "
                                       f"sampler's edge in bit {slot}, set to "
                                       f"{1e3 * levels[(phase, sampler, history)]:.4g} mV")
    return decisions


def operating_points(figures):
    """Codes, full-swing amplitude and each sampler's static threshold (V) from the block figures.

    The previous bit swings to (h0 + |h1|) / 2 of the front end's pulse at the chosen boost code,
    the level of a bit after one of its own sign. The speculative samplers sit at +-alpha,
    alpha = |h1| / 2 in their codes. The error sampler sits at the full-swing level, about where
    training puts dLev(1,1), so its test after a 0 is a (0,1) bit at dLev.
    """
    def figure(name):
        if name not in figures:
            raise HistoryError(f"the block figures hold no {name}")
        value = float(figures[name])
        if not math.isfinite(value):
            raise HistoryError(f"{name} is {value}")
        return value

    cursors = figures.get("cursors")
    if not isinstance(cursors, dict) or 0 not in cursors or 1 not in cursors:
        raise HistoryError("the block figures hold no h0 and h1 of the chosen boost code")
    h0, h1 = float(cursors[0]), abs(float(cursors[1]))
    if not (math.isfinite(h0) and math.isfinite(h1) and h0 > h1):
        raise HistoryError(f"cursors h0 {h0:g} and h1 {h1:g} V give no full-swing bit")
    amplitude = (h0 + h1) / 2
    gains = {name: figure(f"{name}_mv_per_code") for name in ("plus", "minus", "err")}
    offsets = {name: figure(f"{name}_offset_mv") for name in ("plus", "minus", "err")}
    if min(gains.values()) <= 0:
        raise HistoryError("a threshold DAC has no positive volts a code")
    alpha = max(1, min(dfe.CODE_RAIL, round(1e3 * h1 / 2 / np.mean([gains["plus"], gains["minus"]]))))
    # Hold the error code within its DAC, so a DAC too weak for the full swing still gives the
    # model its figures and fails the training rows rather than stopping the bench.
    wanted = round(1e3 * amplitude / gains["err"])
    error = max(1, min(ERROR_FULL_SCALE, wanted))
    if error != wanted:
        progress(f"history: the full swing needs error code {wanted}, so the error samplers sit at code {error}")
    phase_codes = dfe.phase_codes(alpha, error)
    static = {"plus": 1e-3 * (alpha * gains["plus"] + offsets["plus"]),
              "minus": 1e-3 * (-alpha * gains["minus"] + offsets["minus"]),
              "error": 1e-3 * (error * gains["err"] + offsets["err"])}
    return {phase: dict(phase_codes) for phase in rx.PHASES}, amplitude, static


def brackets(static):
    """The search of each test, about its sampler's static threshold."""
    searches = {}
    for phase, sampler in KEYS:
        low, high = BRACKET_MV[sampler]
        for history in (1, 0):
            searches[(phase, sampler, history)] = Search(static[sampler] + 1e-3 * low, static[sampler] + 1e-3 * high)
    return searches


def summarise(points, amplitude, static):
    """Each sampler's thresholds after a 1 and a 0, shift and own h1 (% of h0); the worst shift and h1 difference.

    The shift is the threshold after a previous 1 less the one after a previous 0. A sampler
    that adds its own post cursor h1 (a share of its main cursor) to the input moves its threshold
    by -h1 times the previous bit, so h1 = -shift / (2 * amplitude).
    """
    if not amplitude > 0:
        raise HistoryError("the full-swing amplitude must be positive")
    history = {}
    for phase, sampler in KEYS:
        try:
            after_one, after_zero = points[(phase, sampler, 1)], points[(phase, sampler, 0)]
        except KeyError:
            raise HistoryError(f"no switching points of the {phase} {sampler} sampler") from None
        if not (math.isfinite(after_one) and math.isfinite(after_zero)):
            raise HistoryError(f"the {phase} {sampler} sampler has a switching point that is not finite")
        shift = after_one - after_zero
        history[(phase, sampler)] = {"after_one_mv": 1e3 * after_one, "after_zero_mv": 1e3 * after_zero,
                                     "static_mv": 1e3 * static[sampler], "shift_mv": 1e3 * shift,
                                     "h1_pct": -100 * shift / (2 * amplitude) + 0.0}
    worst_shift = max(abs(entry["shift_mv"]) for entry in history.values())
    differences = {}
    for phase in rx.PHASES:
        error = history[(phase, "error")]["h1_pct"]
        differences[phase] = max(abs(error - history[(phase, name)]["h1_pct"]) for name in ("plus", "minus"))
    return history, worst_shift, differences


def clock_vbc(t, waves, after):
    """Largest forward Vbc of each clock pair after a time, and the pair with the most."""
    keep = t >= after
    if np.count_nonzero(keep) < 2:
        raise HistoryError("no clock pair samples after the data start")
    most = {}
    for index, (label, _, _) in enumerate(clock_pairs()):
        name = f"vbc{index}"
        if name not in waves:
            raise HistoryError(f"no Vbc of clock pair {label}")
        most[label] = float(np.max(waves[name][keep]))
    worst = max(most, key=most.get)
    return most[worst], worst


class Pipe(spice.Pipe):
    """The history deck in ngspice's pipe mode."""

    error = HistoryError

    def __init__(self, folder, deck_name, env=None, timeout=COMMAND_CPU_S):
        super().__init__(folder, deck_name, "history.log", timeout, env)



BAD = ("error", "timestep too small", "aborted", "singular", "fatal")
PROMPT = re.compile(r"^ngspice \d+ ->")


def check(text, what):
    """Fail on a simulator complaint in a command's output; the echoed commands are left out."""
    bad = [line for line in text.splitlines()
           if not PROMPT.match(line) and any(word in line.lower() for word in BAD) and "warning" not in line.lower()]
    if bad:
        raise HistoryError(f"{what}: " + "; ".join(bad[:3]))


def write_vectors(pipe, vectors, name):
    """Write named vectors to a file in the run folder and read them back."""
    path = pipe.folder / name
    path.unlink(missing_ok=True)
    lines = ["set wr_singlescale", "set wr_vecnames"]
    lines += [f"let {vector} = {expression}" for vector, expression in vectors.items()]
    lines.append(f"wrdata {name} {' '.join(vectors)}")
    check(pipe.send(lines), f"writing {name}")
    return read_table(path, list(vectors))


def run(runner, figures, frames=FRAMES):
    """The history deck at one corner: every sampler's thresholds after a full-swing 1 and 0; returns the figures."""
    codes, amplitude, static = operating_points(figures)
    searches = brackets(static)
    report("history_full_swing_mv", 1e3 * amplitude, "previous bit, (h0 + |h1|) / 2 at the chosen boost code")
    report("history_alpha_code", codes["ev"]["thp"], "speculative samplers at +-alpha, alpha = |h1| / 2")
    report("history_dlev_code", codes["ev"]["eth"], "error sampler at about the full-swing level")
    for sampler in SAMPLERS:
        report(f"history_{sampler}_static_mv", 1e3 * static[sampler], "code times volts a code plus offset")

    folder = runner.prepare("history")
    (folder / "dfe_levels.spice").write_text(spice.cell_netlist(["rx_phase", "rx_dfe"]))
    levels = {key: search.level for key, search in searches.items()}
    (folder / "history.sp").write_text(deck(f"Sampler history at {runner.corner}", codes, amplitude, levels, frames))
    env = dict(os.environ, PDK=spice.KIT, PDK_ROOT=str(spice.MODELS.parents[3]), OMP_NUM_THREADS="1")
    progress(f"history deck: {frames} frames of {FRAME_BITS} bits from {1e9 * START:.2f} ns")
    started = time.time()
    pipe = Pipe(folder, "history.sp", env=env)
    cpu = None
    try:
        first = [f"stop when time > {frame_stop(0):.9g}",
                 f"tran {dfe.STEP:.3e} {frame_stop(frames - 1) + UI:.9g} 0 {dfe.MAX_STEP:.3e} uic"]
        check(pipe.send(first), "transient to the first frame's end")
        for frame in range(frames):
            t, waves = write_vectors(pipe, FRAME_VECTORS, "frame.txt")
            if t[-1] < frame_stop(frame) - UI:
                raise HistoryError(f"the transient stopped at {t[-1]:.4g} s, before frame {frame} ended")
            levels = {key: search.level for key, search in searches.items()}
            for key, one in frame_decisions(t, waves, frame, levels).items():
                searches[key].decide(one)
            progress(f"frame {frame} read at {1e9 * t[-1]:.3f} ns, {pipe.cpu() or 0.0:.1f} CPU s")
            if frame + 1 < frames:
                lines = ["delete all"]
                lines += [f"alter v{level_node(*key)} dc={search.level:.9g}" for key, search in searches.items()]
                lines += [f"stop when time > {frame_stop(frame + 1):.9g}", "resume"]
                check(pipe.send(lines), f"frame {frame + 1}")
        t, ends = write_vectors(pipe, END_VECTORS, "end.txt")
        cpu = pipe.cpu()
    finally:
        pipe.close()
    log = pipe.log_path.read_text(errors="replace")
    runner.soa.update(f"history:{instance}" for instance in soa_instances(log, dfe.DATA_START))
    wall = time.time() - started
    runner.runs.append(("history", wall, cpu or 0.0))
    progress(f"history took {wall:.1f} s, {cpu or 0.0:.1f} CPU s")

    # bias lines settled and every supply live over the frames
    settled = dfe.unsettled({"t": t, "nbias": ends["b_nbias"], "ev_dbias": ends["b_dbias"]},
                            frame_start(0), frame_stop(frames - 1))
    if settled:
        raise BenchError("history: the frames start before the bias has settled: " + "; ".join(settled))
    for supply, volts in (("vcc", runner.vcc), ("vdd", runner.vdd)):
        current = 1e3 * measure.average_power(t, ends[f"s_{supply}"], volts, frame_start(0),
                                              frame_stop(frames - 1)) / volts
        report(f"history_i{supply}_ma", current)
        if current < dfe.SUPPLY_FLOOR_MA[supply]:
            raise BenchError(f"history: {supply} draws {current:.3g} mA, under {dfe.SUPPLY_FLOOR_MA[supply]} mA")

    # thresholds, shifts and own h1
    points = {}
    for key, search in searches.items():
        try:
            points[key] = search.point()
        except HistoryError as failure:
            raise HistoryError(f"the {key[0]} {key[1]} sampler after a {key[2]}: {failure}") from None
    history, worst_shift, differences = summarise(points, amplitude, static)
    for (phase, sampler), entry in history.items():
        label = f"history_{phase}_{sampler}"
        report(f"{label}_after_one_mv", entry["after_one_mv"], "switching point after a full-swing 1")
        report(f"{label}_after_zero_mv", entry["after_zero_mv"], "switching point after a full-swing 0")
        report(f"{label}_shift_mv", entry["shift_mv"], "after a 1 less after a 0")
        report(f"{label}_h1_pct", entry["h1_pct"], "the sampler's own post cursor, share of its main cursor")
    for phase, difference in differences.items():
        report(f"history_h1_difference_{phase}_pct", difference, "error sampler's own h1 against each speculative one's")
    report("sampler_history_mv", worst_shift, "worst of the six samplers, after a 1 less after a 0")
    report("sampler_h1_difference_pct", max(differences.values()), "worse phase, share of h0")
    vbc, pair = clock_vbc(t, ends, frame_start(0))
    report("clock_vbc_v", vbc, f"largest forward base-collector voltage of the 24 sampler clock pairs ({pair})")
    return {"history": history, "clock_vbc_v": vbc}
