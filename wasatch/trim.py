"""Command bench trim: the logic's offset search on the six schematic samplers of one mismatch sample"""

import argparse
import math
import os
import pathlib
import sys
import time

import numpy as np

from . import dfe, lane, measure, spice, trim_logic
from . import slice as rx
from .bench import progress, report

DECK = spice.ROOT / "benches" / "decks" / "trim_ramp.sp"

# samplers: their kind, the flip-flop output each is read at, and its trim field
SAMPLERS = ("plus", "minus", "error")
KIND = {"plus": "speculative", "minus": "speculative", "error": "error"}
KINDS = ("speculative", "error")
INSTANCE = {"ev": "xeven", "od": "xodd"}
OUTPUT = {"plus": "v(xdfe.{instance}.xpair.plus_q_p) - v(xdfe.{instance}.xpair.plus_q_n)",
          "minus": "v(xdfe.{instance}.xpair.minus_q_p) - v(xdfe.{instance}.xpair.minus_q_n)",
          "error": "v({phase}_e_p) - v({phase}_e_n)"}
TRIM_FIELD = {"plus": "trp", "minus": "trm", "error": "etr"}
KEYS = tuple((phase, name) for phase in rx.PHASES for name in SAMPLERS)

# each phase's sampling edge: the rising crossing of its clock pair's difference (as rx_dfe wires it)
CLOCKS = {"ev": "v(ckev_p) - v(ckev_n)", "od": "v(ckod_n) - v(ckod_p)"}

# trim DAC: its rail, and the design's gain at the sampler input of each kind (mV a code)
RAIL = 31
DESIGN_GAIN_MV = {"speculative": 2.0, "error": 3.0}

# a kind's trim gain in this sample, as a share of the design's, outside which the search is not trusted
GAIN_SHARE = (0.5, 2.0)

# input noise of the deck and of the search, rms
NOISE_MV = 1.0

# decisions: one a phase each clock period, read this long after the sampling edge, and
# undecided under DECIDED volts
PERIOD = 200e-12
READ_DELAY = 150e-12
DECIDED = 0.1

# Ramp A falls over the widest trim range with room (96 mV against the error samplers' 93 mV)
# at 8 mV a decision from START, so that it crosses every offset within 40 mV after 11.4 ns.
# The latch swings grow until about 11 ns while the bias block and the clock buffers' coupling
# settle, and a ramp begun at 6 ns read offsets up to 20 mV off those of later ramps. Ramps B
# and C rise and fall at STEP[ramp] a decision within FINE[ramp] of zero and COARSE[ramp]
# beyond, up to SPAN[ramp]. B's span holds the nulling codes' misses, from ramp A's step and a
# trim gain a quarter off the design's. C's span reaches just past the 8 mV limit, so a sampler
# that never turns on it fails that limit. Each starts after SETTLE at its low end for the trim
# lines, and holds its top for HOLD.
START = 10e-9
A_SPAN = 96e-3
A_STEP = 8e-3
SPAN = {"b": 20e-3, "c": 9e-3}
FINE = {"b": 6e-3, "c": 9e-3}
STEP = {"b": 2e-3, "c": 2e-3}
COARSE = {"b": 4e-3, "c": 2e-3}
HOLD = 0.2e-9
SETTLE = 0.4e-9
STOP_AFTER = 0.2e-9
MAX_STEP = "50p"

# the noise steps halfway between the two phases' decisions
NOISE_DELAY = 50e-12

# the sub-sampling latch's clock: common mode below vcc and amplitude a side (V), as the clock
# buffers give it
SUBSAMPLE_CLOCK = (0.85, 0.17)

# guard on one pipe command in ngspice's own CPU seconds, far above a whole sample's target;
# the wall clock stops a child that uses no CPU at spice.WALL_FACTOR times this
COMMAND_CPU_S = 600.0


class TrimError(RuntimeError):
    pass


def levels(ramp):
    """Rising levels (V) of a fine-centred ramp, with the step (V a decision) from each to the next."""
    span, fine = SPAN[ramp], FINE[ramp]
    if fine >= span:
        return [(-span, STEP[ramp]), (span, None)]
    return [(-span, COARSE[ramp]), (-fine, STEP[ramp]), (fine, COARSE[ramp]), (span, None)]


class Schedule:
    """The input ramp: its breakpoints, and the start and end of each slope of each ramp."""

    def __init__(self):
        self.points = [(0.0, A_SPAN), (START, A_SPAN)]
        self.slopes = {}
        self.stops = {}
        now = self._slope("a", "down", [(A_SPAN, A_STEP), (-A_SPAN, None)])
        self.stops["a"] = now + STOP_AFTER
        for ramp in ("b", "c"):
            rising = levels(ramp)
            low = rising[0][0]
            begin = self.stops["b" if ramp == "c" else "a"]
            self.points += [(begin, self.points[-1][1]), (begin + 1e-12, low), (begin + SETTLE, low)]
            top = self._slope(ramp, "up", rising)
            self.points.append((top + HOLD, rising[-1][0]))
            falling = [(rising[-1 - index][0], rising[-2 - index][1] if index < len(rising) - 1 else None)
                       for index in range(len(rising))]
            end = self._slope(ramp, "down", falling)
            self.stops[ramp] = end + STOP_AFTER

    def _slope(self, ramp, direction, knots):
        start = self.points[-1][0]
        now = start
        for (level, step), (following, _) in zip(knots, knots[1:]):
            now += abs(following - level) / step * PERIOD
            self.points.append((now, following))
        self.slopes.setdefault(ramp, []).append((direction, start, now))
        return now

    def level(self, when):
        """Ramp input (V) at the given times."""
        times, values = zip(*self.points)
        return np.interp(when, times, values)

    def source(self):
        """The deck's ramps.spice: ramp, noise and input common mode."""
        pairs = " ".join(f"{time:.6e} {value:.6g}" for time, value in self.points)
        lines = [f"vramp ramp 0 pwl({pairs})",
                 f"vnoise noise 0 dc 0 trrandom(2 {PERIOD / 2:.6g} {dfe.CLOCK_START + NOISE_DELAY:.6g} "
                 f"{1e-3 * NOISE_MV:.6g} 0)",
                 f"vcm cm 0 pwl(0 0 {dfe.RAMP:.6g} {{vcc-{dfe.COMMON_BELOW_VCC}}})"]
        return "\n".join(lines) + "\n"


def switching_point(inputs, ones):
    """Input (V) at which a sampler turns on one slope, from its count of decisions.

    inputs are the ramp's levels at the decisions, rising or falling. On the way up each 0 moves
    the point one decision, on the way down each 1 does, so noise that dithers the decisions about
    the point averages out, and the point lies halfway between the last decision counted and the
    next. A sampler that never turns on the slope lies past it: +inf when it said 0 throughout,
    -inf when it said 1 throughout.
    """
    inputs = np.asarray(inputs, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    if inputs.shape != ones.shape or inputs.size < 2:
        raise TrimError(f"{inputs.size} inputs for {ones.size} decisions")
    rising = inputs[-1] > inputs[0]
    if np.any(np.diff(inputs) <= 0 if rising else np.diff(inputs) >= 0):
        raise TrimError("the ramp's levels at the decisions are not monotonic")
    if not ones.any():
        return math.inf
    if ones.all():
        return -math.inf
    stayed = np.count_nonzero(~ones) if rising else np.count_nonzero(ones)
    return float(inputs[stayed - 1] + inputs[stayed]) / 2


def sampling_edges(t, clock, after=START - SETTLE):
    """A phase's sampling edges after a time: the rising crossings of its clock difference, a period apart.

    The clock buffers stop while the bias block's start-up kick passes, so the edges are taken
    from a nanosecond before ramp A, long after it.
    """
    edges = measure.crossings(t, clock, 0.0, +1)
    edges = edges[edges > after]
    if edges.size < 2:
        raise TrimError("fewer than two sampling edges in the clock")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - PERIOD) > 0.1 * PERIOD):
        worst = spacing[np.argmax(np.abs(spacing - PERIOD))]
        raise TrimError(f"sampling edges {1e12 * worst:.1f} ps apart, not {1e12 * PERIOD:.0f} ps")
    return edges


def decisions(t, output, edges, start, end):
    """The edges inside [start, end) and the output read after each."""
    inside = edges[(edges >= start) & (edges < end)]
    if inside.size < 2:
        raise TrimError(f"fewer than two decisions between {start:.4g} and {end:.4g} s")
    if inside[-1] + READ_DELAY > t[-1]:
        raise TrimError(f"the transient ends at {t[-1]:.4g} s, before the last read at {inside[-1] + READ_DELAY:.4g} s")
    return inside, np.interp(inside + READ_DELAY, t, output)


def read_points(t, outputs, edges, schedule, ramp):
    """Each sampler's switching points (V) on a ramp's slopes, its undecided reads and all reads."""
    points = {}
    undecided = 0
    reads = 0
    for direction, start, end in schedule.slopes[ramp]:
        for phase, name in KEYS:
            inside, read = decisions(t, outputs[(phase, name)], edges[phase], start, end)
            undecided += int(np.count_nonzero(np.abs(read) < DECIDED))
            reads += read.size
            points[(phase, name, direction)] = switching_point(schedule.level(inside), read > 0)
    return points, undecided, reads


def middle(points, key):
    """Mean of a sampler's two switching points, infinite where it never turned on a slope."""
    up, down = points[(*key, "up")], points[(*key, "down")]
    if math.isinf(up) or math.isinf(down):
        return up if math.isinf(up) else down
    return (up + down) / 2


def code0_offset(points_a, later, key):
    """A sampler's offset (V) at code 0, or None where no ramp gives it.

    Ramp A's falling point lies one memory below the offset. The memory is half the distance of
    the two points on the first of the later ramps (the last one first) where the sampler turned
    both ways, because a trim moves both points alike.
    """
    down = points_a[(*key, "down")]
    if math.isinf(down):
        return None
    for points in later:
        up, last = points[(*key, "up")], points[(*key, "down")]
        if not math.isinf(up) and not math.isinf(last):
            return down + (up - last) / 2
    return None


def clamp(code):
    return max(-RAIL, min(RAIL, int(code)))


def design_gain(key):
    return DESIGN_GAIN_MV[KIND[key[1]]]


def nulling_code(points_a, key):
    """Trim code that nulls a sampler's ramp A point at the design's gain of its kind.

    A sampler that never turned on ramp A sits past it, so its code goes to the rail.
    """
    point = points_a[(*key, "down")]
    if math.isinf(point):
        return -RAIL if point > 0 else RAIL
    return clamp(round(-1e3 * point / design_gain(key)))


def bounded(value):
    """A switching point within ramp A, for the search: past the ramp is at its end."""
    return max(-A_SPAN, min(A_SPAN, value))


def gain_moves(points_a, points_b, codes):
    """Each sampler's move (mV) of its falling point from ramp A to ramp B, with its code, where both turned.

    The falling points carry the same memory at both codes, so it drops out of the move.
    """
    moves = {}
    for key in KEYS:
        a, b = points_a[(*key, "down")], points_b[(*key, "down")]
        if codes[key] != 0 and not math.isinf(a) and not math.isinf(b):
            moves[key] = (1e3 * (b - a), codes[key])
    return moves


def kind_gains(points_a, points_b, codes):
    """Each kind's trim gain (mV a code) in this sample, a least-squares fit of its samplers' moves.

    One gain serves a kind because its samplers' own gains differ by less than the error of
    reading each from a few codes; a kind whose codes are all 0 keeps the design's gain.
    """
    moves = gain_moves(points_a, points_b, codes)
    gains = {}
    for kind in KINDS:
        pairs = [moves[key] for key in moves if KIND[key[1]] == kind]
        weight = sum(code * code for _, code in pairs)
        gains[kind] = sum(move * code for move, code in pairs) / weight if weight else DESIGN_GAIN_MV[kind]
    return gains


def search_points(points_a, points_b, codes, gains):
    """Each sampler's switching points at code 0 for the search, in mV.

    They are taken back from ramp B at the sampler's code along its kind's gain, because ramp B
    reads them finer and near the code that the search ends on, so the gain's error hardly
    moves the result; a sampler that never turned on ramp B takes its ramp A point for both,
    held within the ramp.
    """
    points = {}
    for key in KEYS:
        gain = gains[KIND[key[1]]]
        if math.isinf(middle(points_b, key)):
            up = down = bounded(points_a[(*key, "down")])
            shift = 0.0
        else:
            up, down = points_b[(*key, "up")], points_b[(*key, "down")]
            shift = 1e-3 * gain * codes[key]
        points[key] = {"up_mv": 1e3 * (up - shift), "down_mv": 1e3 * (down - shift), "gain_mv": gain}
    return points


def code_set(trims):
    """Every code field of both phases: thresholds at code 0, the trims given."""
    codes = {}
    for phase in rx.PHASES:
        codes[phase] = {"thp": 0, "thm": 0, "eth": 0}
        for name in SAMPLERS:
            codes[phase][TRIM_FIELD[name]] = trims[(phase, name)]
    return codes


def alterations(old, new, vdd):
    """alter commands for the code pins that change between two code sets."""
    lines = []
    for phase in rx.PHASES:
        for field, width in rx.CODE_FIELDS:
            before = rx.offset_binary(old[phase][field], width)
            after = rx.offset_binary(new[phase][field], width)
            for bit, (a, b) in enumerate(zip(before, after)):
                if a != b:
                    lines.append(f"alter v{phase}_{field}{bit} dc={vdd if b else 0}")
    return lines


class Pipe(spice.Pipe):
    """The trim deck in ngspice's pipe mode."""

    error = TrimError

    def __init__(self, folder, deck, env=None, timeout=COMMAND_CPU_S):
        super().__init__(folder, deck, "trim_ramp.log", timeout, env)



BAD = ("error", "timestep too small", "aborted", "singular", "fatal")


def check(text, what):
    bad = [line for line in text.splitlines()
           if any(word in line.lower() for word in BAD) and "warning" not in line.lower()]
    if bad:
        raise TrimError(f"{what}: " + "; ".join(bad[:3]))


# Next stages: the demultiplexer's master pairs on ev_q held on as in the dfe bench, and the
# odd error output on its own sub-sampling latch, clocked at 2.5 GHz by a sine at the clock
# buffers' level behind 50 ohm. The dfe bench's held pair in that place (xqsubodm) stopped
# every trial sample at the default reltol with a time step too small after a NaN in its HBT's
# self-heating.
NEXT_STAGES = "\n".join([
    dfe.next_stage("demuxfm", "ev_q_p", "ev_q_n", 6, 500),
    dfe.next_stage("demuxrm", "ev_q_p", "ev_q_n", 6, 500),
    f"vck1cm ck1cm 0 pwl(0 0 {dfe.RAMP:.3g} {{vcc-{SUBSAMPLE_CLOCK[0]}}})",
    f"vck1_p ck1_psrc ck1cm sin(0 {SUBSAMPLE_CLOCK[1]} {1 / (2 * PERIOD):.6g})",
    f"vck1_n ck1_nsrc ck1cm sin(0 {-SUBSAMPLE_CLOCK[1]} {1 / (2 * PERIOD):.6g})",
    "rck1_p ck1_psrc ck1_p 50",
    "rck1_n ck1_nsrc ck1_n 50",
    "xsubodm od_e_p od_e_n ck1_p ck1_n od_em_p od_em_n nbias vcc_dfe 0 subsample",
])


def slice_netlist(stop):
    """Supplies, bench clock, clock path, rx_dfe and next stages, as the dfe bench joins them."""
    return "\n".join([
        dfe.SUPPLIES,
        "* bench clock",
        lane.clock_source("ck5", PERIOD, dfe.CLOCK_START, stop),
        "* clock path, DFE and next stages",
        dfe.CLOCK_PATH,
        dfe.DFE.format(codes=dfe.code_pins(), next_stages=NEXT_STAGES),
    ]) + "\n"


class Bench:
    """One mismatch sample: the transient, stopped after each ramp."""

    def __init__(self, folder, vdd, env=None, pipe=Pipe):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.schedule = Schedule()
        self.undecided = 0
        self.reads = 0
        self.trims = {key: 0 for key in KEYS}
        self.codes = code_set(self.trims)
        (self.folder / "codes.spice").write_text(rx.code_levels(self.codes, vdd_param=vdd))
        (self.folder / "ramps.spice").write_text(self.schedule.source())
        (self.folder / "slice.spice").write_text(slice_netlist(self.schedule.stops["c"]))
        (self.folder / "trim_levels.spice").write_text(spice.cell_netlist(["rx_phase", "rx_dfe"]))
        self.pipe = pipe(self.folder, DECK.name, env=env)
        self.end = 0.0

    def ramp(self, ramp, trims):
        """Set the trims, run to the stop after a ramp, and return its switching points."""
        self.trims = dict(trims)
        codes = code_set(self.trims)
        lines = alterations(self.codes, codes, self.vdd)
        self.codes = codes
        stop = self.schedule.stops[ramp]
        if ramp == "a":
            lines += [f"stop when time > {stop:.9g}",
                      f"tran 2p {self.schedule.stops['c']:.9g} 0 {MAX_STEP} uic"]
        else:
            lines += ["delete all", f"stop when time > {stop:.9g}", "resume"]
        check(self.pipe.send(lines), f"ramp {ramp.upper()}")
        self.end = stop
        t, outputs, clocks = self.outputs()
        edges = {phase: sampling_edges(t, clocks[phase]) for phase in rx.PHASES}
        points, undecided, reads = read_points(t, outputs, edges, self.schedule, ramp)
        self.undecided += undecided
        self.reads += reads
        return points

    def outputs(self):
        """Every sampler's output difference and each phase's clock difference against time, so far."""
        path = self.folder / "outputs.txt"
        path.unlink(missing_ok=True)
        lines = ["set wr_singlescale", "set wr_vecnames"]
        for phase, name in KEYS:
            lines.append(f"let {vector_name(phase, name)} = "
                         f"{OUTPUT[name].format(phase=phase, instance=INSTANCE[phase])}")
        for phase in rx.PHASES:
            lines.append(f"let {clock_name(phase)} = {CLOCKS[phase]}")
        lines.append(f"wrdata {path.name} {' '.join(columns()[1:])}")
        check(self.pipe.send(lines), "outputs")
        if not path.is_file():
            raise TrimError(f"ngspice wrote no {path.name}")
        return read_outputs(path)

    def close(self):
        self.pipe.close()


def vector_name(phase, name):
    """ngspice vector of a sampler's output; whole sampler names would trip the check for errors in the log."""
    return f"o_{phase}_{name[0]}"


def clock_name(phase):
    return f"c_{phase}"


def columns():
    return ["time"] + [vector_name(phase, name) for phase, name in KEYS] + [clock_name(phase) for phase in rx.PHASES]


def read_outputs(path):
    """Time, each sampler's output and each phase's clock from a wrdata file with one time column."""
    text = pathlib.Path(path).read_text().splitlines()
    if not text:
        raise TrimError(f"{path} is empty")
    header = text[0].split()
    wanted = columns()
    if header != wanted:
        raise TrimError(f"{path}: columns {header}, expected {wanted}")
    try:
        table = np.array([[float(value) for value in line.split()] for line in text[1:]])
    except ValueError as error:
        raise TrimError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(wanted):
        raise TrimError(f"{path}: no table of {len(wanted)} columns")
    if not np.all(np.isfinite(table)):
        raise TrimError(f"{path}: a value that is not finite")
    t = table[:, 0]
    if np.any(np.diff(t) <= 0):
        raise TrimError(f"{path}: time does not rise")
    outputs = {key: table[:, index + 1] for index, key in enumerate(KEYS)}
    clocks = {phase: table[:, len(KEYS) + 1 + index] for index, phase in enumerate(rx.PHASES)}
    return t, outputs, clocks


def run(folder, corner, seed, header=None, netlist=None, search=trim_logic.search, pipe=Pipe):
    """One mismatch sample: ramps A and B, the search, ramp C where needed; returns the figures."""
    folder = spice.prepare(pathlib.Path(folder) / "trim_ramp", header=header, netlist=netlist, corner=corner)
    (folder / DECK.name).write_text(DECK.read_text())
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.corners()[corner]["vdd"]))
    env = dict(os.environ, PDK=spice.KIT, PDK_ROOT=str(spice.MODELS.parents[3]), OMP_NUM_THREADS="1")
    started = time.monotonic()
    bench = Bench(folder, vdd, env=env, pipe=pipe)
    try:
        progress("ramp A at code 0")
        points_a = bench.ramp("a", {key: 0 for key in KEYS})
        nulling = {key: nulling_code(points_a, key) for key in KEYS}
        progress("ramp B at the nulling codes " + ", ".join(f"{key[0]}_{key[1]} {nulling[key]:+d}" for key in KEYS))
        points_b = bench.ramp("b", nulling)
        gains = kind_gains(points_a, points_b, nulling)
        progress("trim gains of this sample: " + ", ".join(f"{kind} {gains[kind]:.3f}" for kind in KINDS)
                 + " mV a code")
        searched = search(search_points(points_a, points_b, nulling, gains), NOISE_MV, seed, folder)
        found = {key: searched[key]["code"] for key in KEYS}
        if found == nulling:
            points_final = points_b
            final_ramp = "b"
        else:
            progress("ramp C at the codes found")
            points_final = bench.ramp("c", found)
            final_ramp = "c"
    finally:
        bench.close()
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    return summarise(points_a, points_b, points_final, final_ramp, gains, searched, bench, cpu,
                     time.monotonic() - started)


def summarise(points_a, points_b, points_final, final_ramp, gains, searched, bench, cpu, wall):
    """Print each sampler's offset at code 0 and residual, the worst residual and the failures; return the worst in mV."""
    worst = 0.0
    beyond = False
    failures = []
    for kind in KINDS:
        low, high = GAIN_SHARE[0] * DESIGN_GAIN_MV[kind], GAIN_SHARE[1] * DESIGN_GAIN_MV[kind]
        if not low <= gains[kind] <= high:
            failures.append(f"{kind} trim gain {gains[kind]:.3f} mV a code, outside {low:g} to {high:g}")
    span = 1e3 * SPAN[final_ramp]
    for key in KEYS:
        label = f"{key[0]}_{key[1]}"
        result = searched[key]
        code = result["code"]
        progress(f"{label}: code {code:+d}, search {'passed' if result['passed'] else 'failed'} "
                 f"in {result['words']} words")
        if not result["passed"]:
            failures.append(f"{label}: the logic's check of two codes either side of {code} failed")
        if result["at_rail"]:
            failures.append(f"{label}: trim at its rail")
        centre = middle(points_final, key)
        if math.isinf(centre):
            beyond = True
            worst = max(worst, span)
            failures.append(f"{label}: no turn within +-{span:g} mV at code {code}")
        else:
            up, down = points_final[(*key, "up")], points_final[(*key, "down")]
            report(f"residual_{label}_mv", 1e3 * centre, f"at code {code}, ramp {final_ramp.upper()}")
            progress(f"{label}: memory {0.5e3 * (up - down):.2f} mV at code {code}")
            worst = max(worst, abs(1e3 * centre))
        offset = code0_offset(points_a, (points_final, points_b), key)
        if math.isinf(points_a[(*key, "down")]):
            failures.append(f"{label}: no turn within +-{1e3 * A_SPAN:g} mV at code 0")
        elif offset is None:
            failures.append(f"{label}: no turn both ways on ramp B or C, so no offset at code 0")
        else:
            report(f"offset_code0_{label}_mv", 1e3 * offset,
                   f"ramp A's falling point plus the sampler's memory, to +-{0.5e3 * A_STEP:g} mV")
    progress(f"undecided reads: {bench.undecided} of {bench.reads}")
    if bench.undecided:
        failures.append(f"{bench.undecided} reads within {DECIDED:g} V of zero")
    for failure in failures:
        progress(failure)
    report("trim_failures", len(failures), "searches that the logic would stop, trims at a rail, samplers past a ramp, "
           "trim gains far off the design's, and undecided reads")
    progress(f"{1e9 * bench.end:.1f} ns simulated, {wall:.0f} s wall")
    report("cpu_s", cpu, "CPU seconds of the sample, ngspice and Verilator")
    report("residual_offset_mv", worst, "worst of the six samplers after trim, clocked at 5 GHz"
           + ("; at least, a sampler never turned on the last ramp" if beyond else ""))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", "1")))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir or spice.ROOT / "build" / "bench" / f"trim.{args.corner}")
    progress(f"bench trim at {args.corner} in {folder}, sample seed {args.seed}")
    try:
        run(folder, args.corner, args.seed, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    except (TrimError, trim_logic.TrimLogicError, spice.SpiceError, OSError) as error:
        print(f"bench failed on sample seed {args.seed}: {error}", file=sys.stderr)
        print(f"# bench failed on sample seed {args.seed}: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
