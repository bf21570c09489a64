"""Command bench trim: the logic's offset search on the six schematic samplers of one mismatch sample

The transistors and the search are split. One transient holds both phases' samplers with their
DACs (deck trim_ramp) and runs in ngspice's pipe mode. Ramp A takes the input slowly up and down
over the whole trim range with every trim at code 0, and the count of each sampler's decisions on
each slope gives its two switching points. The bench then sets each sampler's trim to the code that
nulls its offset at the design's trim gain, and ramp B, short and fine, reads the switching points
there; with ramp A they give the sample's trim gain. The logic's trim_search module runs in
Verilator on ramp B's points taken back to code 0 along that gain, with the logic's step counts and
the same input noise (wasatch.trim_logic), and returns each code. Where a code differs from ramp
B's, ramp C reads the switching points at the codes found. The mean of a sampler's two switching
points at its code is its residual offset, and the bench prints residual_offset_mv, the worst of
the six.
"""

import argparse
import math
import os
import pathlib
import select
import subprocess
import sys
import time

import numpy as np

from . import spice, trim_logic
from . import slice as rx
from .bench import report

DECK = spice.ROOT / "benches" / "decks" / "trim_ramp.sp"

# samplers: the flip-flop output each is read at, and its trim field
SAMPLERS = ("plus", "minus", "error")
OUTPUT = {"plus": "v(x{phase}pair.plus_q_p) - v(x{phase}pair.plus_q_n)",
          "minus": "v(x{phase}pair.minus_q_p) - v(x{phase}pair.minus_q_n)",
          "error": "v({phase}_e_p) - v({phase}_e_n)"}
TRIM_FIELD = {"plus": "trp", "minus": "trm", "error": "etr"}
KEYS = tuple((phase, name) for phase in rx.PHASES for name in SAMPLERS)

# trim DAC: its rail, and the design's gain at the sampler input (circuits/trimdac.sp)
RAIL = 31
DESIGN_GAIN_MV = 1.0

# a sampler's own trim gain is taken from ramps A and B where its code is at least this far from 0
GAIN_CODES = 4

# input noise of the deck and of the search, rms
NOISE_MV = 1.0

# clock: start, period, and the first deciding crossing of each phase
TCLOCK = 6e-9
PERIOD = 200e-12
FIRST_EDGE = {"ev": TCLOCK + 10e-12, "od": TCLOCK + 110e-12}

# a decision is read this long after its clock crossing, and counts as undecided under DECIDED volts
READ_DELAY = 150e-12
DECIDED = 0.1

# ramp A spans the trim range with room: 2 mV a decision after 10 ns of clock at its low end, for the bias
# and the latches' temperatures (thermal time constant about 4.9 ns); ramps B and C take 1 mV a
# decision, each after SETTLE at its low end for the trim lines
A_START = 16e-9
A_SPAN = 40e-3
A_SLOPE = 1e7
BC_SPAN = 10e-3
BC_SLOPE = 5e6
HOLD = 0.4e-9
SETTLE = 1e-9
STOP_AFTER = 0.2e-9
MAX_STEP = "50p"

# guard on one pipe command in ngspice's own CPU seconds, far above ramp A's 100 to 260; the wall
# clock stops a child that uses no CPU at spice.WALL_FACTOR times this, as in every batch run
COMMAND_CPU_S = 900.0


class TrimError(RuntimeError):
    pass


def schedule():
    """Times (s) of the three ramps and of the stop after each."""
    times = {"tclock": TCLOCK, "a_start": A_START, "a_span": A_SPAN, "a_slope": A_SLOPE,
             "bc_span": BC_SPAN, "bc_slope": BC_SLOPE, "hold": HOLD, "noise_rms": 1e-3 * NOISE_MV}
    times["a_top"] = A_START + 2 * A_SPAN / A_SLOPE
    times["a_end"] = times["a_top"] + HOLD + 2 * A_SPAN / A_SLOPE
    times["a_stop"] = times["a_end"] + STOP_AFTER
    for ramp, after in (("b", "a_stop"), ("c", "b_stop")):
        times[f"{ramp}_start"] = times[after] + SETTLE
        times[f"{ramp}_top"] = times[f"{ramp}_start"] + 2 * BC_SPAN / BC_SLOPE
        times[f"{ramp}_end"] = times[f"{ramp}_top"] + HOLD + 2 * BC_SPAN / BC_SLOPE
        times[f"{ramp}_stop"] = times[f"{ramp}_end"] + STOP_AFTER
    return times


def ramp_params(times):
    """The deck's ramps.spice: one .param line a time of the schedule."""
    return "".join(f".param {name}={value:.9g}\n" for name, value in times.items())


def slopes(times, ramp):
    """The two slopes of a ramp: (direction, start, end, input at start, V/s)."""
    if ramp == "a":
        span, slope = A_SPAN, A_SLOPE
    else:
        span, slope = BC_SPAN, BC_SLOPE
    top = times[f"{ramp}_top"]
    return (("up", times[f"{ramp}_start"], top, -span, slope),
            ("down", top + HOLD, times[f"{ramp}_end"], span, -slope))


def decisions(t, output, phase, start, end):
    """Edges of one phase inside [start, end) and the output read after each."""
    first = FIRST_EDGE[phase]
    index = np.arange(math.ceil((start - first) / PERIOD - 1e-9), math.floor((end - first) / PERIOD - 1e-9) + 1)
    edges = first + PERIOD * index
    edges = edges[(edges >= start) & (edges < end)]
    if edges.size < 2:
        raise TrimError(f"fewer than two decisions of phase {phase} between {start:.4g} and {end:.4g} s")
    if t.size == 0 or edges[-1] + READ_DELAY > t[-1]:
        raise TrimError(f"the transient ends at {t[-1] if t.size else 0:.4g} s, before the last read at "
                        f"{edges[-1] + READ_DELAY:.4g} s")
    return edges, np.interp(edges + READ_DELAY, t, output)


def switching_point(first_input, step, ones):
    """Input (V) at which a sampler turns on one slope, from its count of decisions.

    first_input is the input at the first decision and step the change a decision (negative on the
    way down). On the way up each 0 moves the point one step, on the way down each 1 does, so noise
    that dithers the decisions about the point averages out. A sampler that never turns on the
    slope lies past it: +inf when it said 0 throughout, -inf when it said 1 throughout.
    """
    ones = np.asarray(ones, dtype=bool)
    if not ones.any():
        return math.inf
    if ones.all():
        return -math.inf
    stayed = np.count_nonzero(~ones) if step > 0 else np.count_nonzero(ones)
    return first_input + (stayed - 0.5) * step


def read_points(t, outputs, times, ramp):
    """Each sampler's switching points (V) on a ramp's two slopes, its undecided reads and all reads."""
    points = {}
    undecided = 0
    reads = 0
    for direction, start, end, low, slope in slopes(times, ramp):
        for phase, name in KEYS:
            edges, levels = decisions(t, outputs[(phase, name)], phase, start, end)
            undecided += int(np.count_nonzero(np.abs(levels) < DECIDED))
            reads += levels.size
            first_input = low + slope * (edges[0] - start)
            points[(phase, name, direction)] = switching_point(first_input, slope * PERIOD, levels > 0)
    return points, undecided, reads


def middle(points, key):
    """Mean of a sampler's two switching points, infinite where it never turned on a slope."""
    up, down = points[(*key, "up")], points[(*key, "down")]
    if math.isinf(up) or math.isinf(down):
        return up if math.isinf(up) else down
    return (up + down) / 2


def clamp(code):
    return max(-RAIL, min(RAIL, int(code)))


def nulling_code(points, key):
    """Trim code that nulls a sampler's offset at the design's gain, from its ramp A points.

    A sampler that never turned on a slope sits past the ramp, so its code goes to the rail.
    """
    centre = middle(points, key)
    if math.isinf(centre):
        return -RAIL if centre > 0 else RAIL
    return clamp(round(-1e3 * centre / DESIGN_GAIN_MV))


def bounded(value):
    """A switching point within ramp A, for the search: past the ramp is at its end."""
    return max(-A_SPAN, min(A_SPAN, value))


def gain_moves(points_a, points_b, codes):
    """Each sampler's move (mV) from ramp A's centre to ramp B's, with its code, where both turned."""
    moves = {}
    for key in KEYS:
        a, b = middle(points_a, key), middle(points_b, key)
        if codes[key] != 0 and not math.isinf(a) and not math.isinf(b):
            moves[key] = (1e3 * (b - a), codes[key])
    return moves


def trim_gains(points_a, points_b, codes):
    """Each sampler's trim gain (mV a code) from its ramp A and B centres; None where it can't be read."""
    moves = gain_moves(points_a, points_b, codes)
    return {key: moves[key][0] / moves[key][1] if key in moves and abs(codes[key]) >= GAIN_CODES else None
            for key in KEYS}


def sample_gain(points_a, points_b, codes):
    """The sample's trim gain (mV a code), a least-squares fit of every sampler's move from ramp A to B.

    One gain serves the whole sample because the samplers' own gains differ by less than the error of
    reading each from a few codes; with every code at 0 the design's gain stands.
    """
    moves = gain_moves(points_a, points_b, codes).values()
    weight = sum(code * code for _, code in moves)
    if weight == 0:
        return DESIGN_GAIN_MV
    return sum(move * code for move, code in moves) / weight


def search_points(points_a, points_b, codes, gain):
    """Each sampler's switching points at code 0 for the search, in mV.

    They are taken back from ramp B at the sampler's code along the gain, because ramp B reads
    them finer and near the code that the search ends on, so the gain's error hardly moves the
    result; a sampler that never turned on ramp B keeps its ramp A points, held within the ramp.
    """
    points = {}
    for key in KEYS:
        if math.isinf(middle(points_b, key)):
            up, down = bounded(points_a[(*key, "up")]), bounded(points_a[(*key, "down")])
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


class Pipe:
    """ngspice in pipe mode, one command batch at a time, its output kept in a log."""

    def __init__(self, folder, deck, env=None, timeout=COMMAND_CPU_S):
        self.folder = pathlib.Path(folder)
        self.log = open(self.folder / "trim_ramp.log", "w")
        self.timeout = timeout
        self.count = 0
        self.child = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env, bufsize=0)

    def send(self, lines):
        """Send commands; return their output, up to a marker echoed after them."""
        self.count += 1
        marker = f"@@end{self.count}@@"
        text = "".join(f"{line}\n" for line in [*lines, f"echo {marker}"])
        try:
            self.child.stdin.write(text.encode())
            self.child.stdin.flush()
        except BrokenPipeError as error:
            raise TrimError(f"ngspice ended: {error}") from error
        out = []
        buffer = b""
        first_cpu = spice.child_cpu(self.child.pid) or 0.0
        deadline = time.monotonic() + spice.WALL_FACTOR * self.timeout
        while True:
            used = (spice.child_cpu(self.child.pid) or first_cpu) - first_cpu
            if used > self.timeout or time.monotonic() > deadline:
                self.kill()
                raise TrimError(f"no answer from ngspice after {used:.0f} CPU s (limit {self.timeout:g})")
            ready, _, _ = select.select([self.child.stdout], [], [], 5.0)
            if not ready:
                if self.child.poll() is not None:
                    raise TrimError(f"ngspice ended with exit {self.child.returncode}")
                continue
            chunk = os.read(self.child.stdout.fileno(), 65536)
            if not chunk:
                raise TrimError(f"ngspice ended with exit {self.child.wait()}")
            buffer += chunk
            *lines_done, buffer = buffer.split(b"\n")
            for raw in lines_done:
                line = raw.decode("latin-1").rstrip("\r")
                self.log.write(line + "\n")
                if line.strip() == marker:
                    self.log.flush()
                    return "\n".join(out)
                out.append(line)

    def close(self):
        if self.child.poll() is None:
            try:
                self.child.stdin.write(b"quit\n")
                self.child.stdin.flush()
            except BrokenPipeError:
                pass
        try:
            rest, _ = self.child.communicate(timeout=60)
            self.log.write(rest.decode("latin-1"))
        except subprocess.TimeoutExpired:
            self.kill()
        self.log.close()

    def kill(self):
        if self.child.poll() is None:
            self.child.kill()
            self.child.wait()


BAD = ("error", "timestep too small", "aborted", "singular", "fatal")


def check(text, what):
    bad = [line for line in text.splitlines()
           if any(word in line.lower() for word in BAD) and "warning" not in line.lower()]
    if bad:
        raise TrimError(f"{what}: " + "; ".join(bad[:3]))


class Bench:
    """One mismatch sample: the transient, stopped after each ramp."""

    def __init__(self, folder, vdd, env=None, pipe=Pipe):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.times = schedule()
        self.undecided = 0
        self.reads = 0
        self.trims = {key: 0 for key in KEYS}
        self.codes = code_set(self.trims)
        (self.folder / "codes.spice").write_text(rx.code_levels(self.codes, vdd_param=vdd))
        (self.folder / "ramps.spice").write_text(ramp_params(self.times))
        self.pipe = pipe(self.folder, DECK.name, env=env)
        self.end = 0.0

    def ramp(self, ramp, trims):
        """Set the trims, run to the stop after a ramp, and return its switching points."""
        self.trims = dict(trims)
        codes = code_set(self.trims)
        lines = alterations(self.codes, codes, self.vdd)
        self.codes = codes
        stop = self.times[f"{ramp}_stop"]
        if ramp == "a":
            lines += [f"stop when time > {stop:.9g}", f"tran 2p {self.times['c_stop']:.9g} 0 {MAX_STEP} uic"]
        else:
            lines += ["delete all", f"stop when time > {stop:.9g}", "resume"]
        check(self.pipe.send(lines), f"ramp {ramp.upper()}")
        self.end = stop
        t, outputs = self.outputs()
        points, undecided, reads = read_points(t, outputs, self.times, ramp)
        self.undecided += undecided
        self.reads += reads
        return points

    def outputs(self):
        """Every sampler's output difference against time, so far."""
        path = self.folder / "outputs.txt"
        path.unlink(missing_ok=True)
        names = []
        lines = ["set wr_singlescale", "set wr_vecnames"]
        for phase, name in KEYS:
            vector = vector_name(phase, name)
            names.append(vector)
            lines.append(f"let {vector} = {OUTPUT[name].format(phase=phase)}")
        lines.append(f"wrdata {path.name} {' '.join(names)}")
        check(self.pipe.send(lines), "outputs")
        if not path.is_file():
            raise TrimError(f"ngspice wrote no {path.name}")
        return read_outputs(path)

    def close(self):
        self.pipe.close()


def vector_name(phase, name):
    """ngspice vector of a sampler's output; whole sampler names would trip the check for errors in the log."""
    return f"o_{phase}_{name[0]}"


def read_outputs(path):
    """Time and each sampler's output from a wrdata file with one time column."""
    text = pathlib.Path(path).read_text().splitlines()
    if not text:
        raise TrimError(f"{path} is empty")
    header = text[0].split()
    wanted = ["time"] + [vector_name(phase, name) for phase, name in KEYS]
    if header != wanted:
        raise TrimError(f"{path}: columns {header}, expected {wanted}")
    try:
        table = np.array([[float(value) for value in line.split()] for line in text[1:]])
    except ValueError as error:
        raise TrimError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(wanted):
        raise TrimError(f"{path}: no table of {len(wanted)} columns")
    t = table[:, 0]
    if np.any(np.diff(t) <= 0):
        raise TrimError(f"{path}: time does not rise")
    return t, {key: table[:, index + 1] for index, key in enumerate(KEYS)}


def run(folder, corner, seed, header=None, netlist=None, search=trim_logic.search, pipe=Pipe):
    """One mismatch sample: ramps A and B, the search, ramp C where needed; returns the figures."""
    folder = spice.prepare(pathlib.Path(folder) / "trim_ramp", header=header, netlist=netlist, corner=corner)
    (folder / DECK.name).write_text(DECK.read_text())
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.corners()[corner]["vdd"]))
    env = dict(os.environ, PDK=spice.KIT, PDK_ROOT=str(spice.MODELS.parents[3]), OMP_NUM_THREADS="1")
    started = time.monotonic()
    bench = Bench(folder, vdd, env=env, pipe=pipe)
    try:
        points_a = bench.ramp("a", {key: 0 for key in KEYS})
        nulling = {key: nulling_code(points_a, key) for key in KEYS}
        points_b = bench.ramp("b", nulling)
        gains = trim_gains(points_a, points_b, nulling)
        gain = sample_gain(points_a, points_b, nulling)
        searched = search(search_points(points_a, points_b, nulling, gain), NOISE_MV, seed, folder)
        found = {key: searched[key]["code"] for key in KEYS}
        if found == nulling:
            points_final = points_b
            final_ramp = "b"
        else:
            points_final = bench.ramp("c", found)
            final_ramp = "c"
    finally:
        bench.close()
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    return summarise(points_a, points_final, final_ramp, nulling, gains, gain, searched, bench, cpu,
                     time.monotonic() - started)


def summarise(points_a, points_final, final_ramp, nulling, gains, gain, searched, bench, cpu, wall):
    """Print each sampler's offset, memory, gain, code and residual and the worst residual; return it in mV."""
    worst = 0.0
    beyond = False
    failures = []
    for key in KEYS:
        label = f"{key[0]}_{key[1]}"
        up, down = points_a[(*key, "up")], points_a[(*key, "down")]
        if math.isinf(up) or math.isinf(down):
            failures.append(f"{label}: no turn within +-{1e3 * A_SPAN:g} mV at code 0")
        else:
            report(f"offset_{label}_mv", 1e3 * (up + down) / 2, "code 0, mean of the switching points of ramp A")
            report(f"memory_{label}_mv", 1e3 * (up - down) / 2, "code 0, half their distance")
        if gains[key] is not None:
            report(f"trim_gain_{label}_mv", gains[key], f"a code, from code 0 and code {nulling[key]}")
        result = searched[key]
        report(f"trim_code_{label}", result["code"])
        report(f"search_words_{label}", result["words"])
        if not result["passed"]:
            failures.append(f"{label}: the logic's check of two codes either side of {result['code']} failed")
        if result["at_rail"]:
            failures.append(f"{label}: trim at its rail")
        centre = middle(points_final, key)
        if math.isinf(centre):
            beyond = True
            worst = max(worst, 1e3 * BC_SPAN)
            failures.append(f"{label}: no turn within +-{1e3 * BC_SPAN:g} mV at code {result['code']}")
            continue
        up, down = points_final[(*key, "up")], points_final[(*key, "down")]
        report(f"residual_{label}_mv", 1e3 * centre, f"at code {result['code']}, ramp {final_ramp.upper()}")
        report(f"residual_memory_{label}_mv", 1e3 * (up - down) / 2)
        worst = max(worst, abs(1e3 * centre))
    report("trim_gain_mv", gain, "a code, the sample's, which the search takes")
    report("undecided_reads", bench.undecided, f"of {bench.reads}")
    if bench.undecided:
        failures.append(f"{bench.undecided} reads within {DECIDED:g} V of zero")
    report("trim_failures", len(failures),
           "searches that the logic would stop, samplers past a ramp, and undecided reads")
    for failure in failures:
        print(f"# {failure}", flush=True)
    report("trim_cpu_s", cpu)
    report("trim_sim_ns", 1e9 * bench.end)
    report("trim_wall_s", wall)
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
    print(f"# bench trim at {args.corner} in {folder}, sample seed {args.seed}", flush=True)
    try:
        run(folder, args.corner, args.seed, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    except (TrimError, trim_logic.TrimLogicError, spice.SpiceError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
