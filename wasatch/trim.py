"""Command bench trim: the logic's four-slot offset search on the schematic samplers

Both DFE phases, their samplers, DACs and retimers, sit on an idle line at the CTLE
output level (deck trim_search). ngspice runs in pipe mode: the transient stops at the
end of each search step, the bench reads the decisions, sets the next codes and resumes,
so one transient holds the whole search and keeps its mismatch sample throughout.

The slots are those of the logic (even +, even -, odd +, odd -). In each, the other
phase's pair is parked at full scale so that its decisions force this phase's select,
the searched samplers sit at threshold code 0, the error sampler of the other phase waits
at the data-present level, and the error sampler of this phase is searched in the + slot.
Each search follows the trim_search module step by step, one decision a step.

After the four slots the thresholds return to code 0 with the found trims, and with the clock
running the input difference ramps slowly up through zero and back down. The input at the
clock edge where each sampler's flip-flop turns is read on each ramp; the mean of the two is
the sampler's residual offset, and half their distance its memory of its last decision. The
bench prints residual_offset_mv, the worst of the six.
"""

import argparse
import math
import os
import pathlib
import re
import select
import subprocess
import sys
import time

from . import spice
from . import slice as rx
from .bench import report

DECK = spice.ROOT / "benches" / "decks" / "trim_search.sp"

# search constants of the logic (trim_search, trim_control, register_block)
RAIL = 31
PARK = 63
DETECT_CODE = 40

# timing of the transient (s): the clock starts at CLOCK_START (the deck's tclock), and the
# search at SEARCH_START, once the bias has settled and the latches have run for two of the
# HBTs' thermal time constants (about 4.9 ns for npn13G2 Nx=1), because a latch held in one
# state before its clock starts is left with a thermal offset that decays with that constant.
# Five samples run with the clock from 15 ns gave the same residuals as from 40 ns.
# Each slot's park codes settle for one step, and a step reads at its end the decisions that
# both phases made 300 ps or more after its codes changed.
CLOCK_START = 30e-9
SEARCH_START = 40e-9
STEP = 0.6e-9
READS = (0.59e-9,)
MAX_STEP = "50p"

# residual offset: the input rests at -RAMP_SPAN for RAMP_SETTLE, ramps to +RAMP_SPAN at
# RAMP_SLOPE V/s (the deck's ramp_slope, 0.8 mV a decision), rests, and ramps back down
RAMP_SETTLE = 1e-9
RAMP_SPAN = 12e-3
RAMP_SLOPE = 4e6

# first rising crossing of each phase's clock (the deck's pulse from tclock), and the period
FIRST_EDGE = {"ev": CLOCK_START + 10e-12, "od": CLOCK_START + 110e-12}
PERIOD = 200e-12

# each sampler's flip-flop output, inside rx_phase
OUTPUT_NODE = {"plus": "x{phase}.xpair.plus_q", "minus": "x{phase}.xpair.minus_q", "error": "{phase}_e"}
INSTANCE = {"ev": "even", "od": "odd"}

# a decided output is at least this far from zero (V), else the read counts as undecided
DECIDED = 0.1

# slots: searched phase, searched + or - sampler; the error sampler goes with +
SLOTS = (("ev", "plus"), ("ev", "minus"), ("od", "plus"), ("od", "minus"))
TRIM_FIELD = {"plus": "trp", "minus": "trm", "error": "etr"}

# code fields in the step trace
TRACE_FIELDS = ("thp", "thm", "eth", "trp", "trm", "etr")

# wall-clock guard on one pipe command, far above a step's few seconds
COMMAND_TIMEOUT = 900.0


class TrimError(RuntimeError):
    pass


class Search:
    """The trim_search module's sequence, one measurement at a time.

    code is the trim under measurement; update() takes the ones and samples counted at
    it. A measurement with more ones than half raises the code, as in the module.
    """

    def __init__(self):
        self.low = -RAIL
        self.high = RAIL
        self.code = 0
        self.stage = "search"
        self.result = None
        self.low_ok = False
        self.passed = False
        self.at_rail = False
        self.measured = []

    @property
    def done(self):
        return self.stage == "done"

    @staticmethod
    def clamp(value):
        return max(-RAIL, min(RAIL, value))

    def update(self, ones, samples):
        if self.done:
            raise TrimError("search already done")
        if not 0 <= ones <= samples or samples <= 0:
            raise TrimError(f"bad count: {ones} ones of {samples}")
        self.measured.append((self.code, ones, samples))
        more = 2 * ones > samples
        fewer = 2 * ones < samples
        if self.stage == "search":
            if more:
                low, high = self.code + 1, self.high
            else:
                low, high = self.low, self.code
            self.low, self.high = low, high
            if low == high:
                self.result = low
                self.code = self.clamp(low - 2)
                self.stage = "check_low"
            else:
                self.code = self.clamp((low + high) // 2)
        elif self.stage == "check_low":
            self.low_ok = more
            self.code = self.clamp(self.result + 2)
            self.stage = "check_high"
        else:
            self.passed = self.low_ok and fewer
            self.at_rail = self.result in (RAIL, -RAIL)
            self.code = self.result
            self.stage = "done"


class Pipe:
    """ngspice in pipe mode, one command batch at a time, its output kept in a log."""

    def __init__(self, folder, deck, env=None, timeout=COMMAND_TIMEOUT):
        self.folder = pathlib.Path(folder)
        self.log = open(self.folder / "trim_search.log", "w")
        self.timeout = timeout
        self.count = 0
        self.child = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env, bufsize=0)
        self.started = time.monotonic()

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
        deadline = time.monotonic() + self.timeout
        while True:
            left = deadline - time.monotonic()
            if left <= 0:
                self.kill()
                raise TrimError(f"no answer from ngspice after {self.timeout:g} s")
            ready, _, _ = select.select([self.child.stdout], [], [], min(left, 5.0))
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


def slot_codes(phase, sampler, trims):
    """Codes of every field during a slot, as trim_control sets them."""
    other = "od" if phase == "ev" else "ev"
    park = -PARK if sampler == "plus" else PARK
    codes = {}
    for name in rx.PHASES:
        codes[name] = {"thp": 0, "thm": 0, "eth": DETECT_CODE,
                       "trp": trims[name]["plus"], "trm": trims[name]["minus"], "etr": trims[name]["error"]}
    codes[other]["thp"] = park
    codes[other]["thm"] = park
    if sampler == "plus":
        codes[phase]["eth"] = 0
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


class Bench:
    """One mismatch sample: the transient, stopped at each step."""

    OUTPUTS = {"q": ("q_p", "q_n"), "e": ("e_p", "e_n")}

    def __init__(self, folder, vdd, env=None, pipe=Pipe):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.time = 0.0
        self.reads = 0
        self.undecided = 0
        self.trims = {phase: {"plus": 0, "minus": 0, "error": 0} for phase in rx.PHASES}
        self.codes = slot_codes("ev", "plus", self.trims)
        (self.folder / "codes.spice").write_text(rx.code_levels(self.codes, vdd_param=vdd))
        self.pipe = pipe(self.folder, DECK.name, env=env)
        self.steps = 0
        self.trace = open(self.folder / "trim_trace.txt", "w")
        self.trace.write("# ns at the step's end, codes " + " ".join(TRACE_FIELDS) + " of each phase, ones of each output\n")

    def start(self, end):
        out = self.pipe.send([f"stop when time > {SEARCH_START:.6g}",
                              f"tran 2p {end:.6g} 0 {MAX_STEP} uic"])
        check(out, "bias settling")
        self.time = SEARCH_START

    def advance(self, codes, span):
        """Set codes, run span s, return the ones each output gave at the reads."""
        lines = alterations(self.codes, codes, self.vdd)
        self.codes = codes
        start = self.time
        self.time += span
        lines += ["delete all", f"stop when time > {self.time:.6g}", "resume"]
        for phase in rx.PHASES:
            for name, (p, n) in self.OUTPUTS.items():
                lines.append(f"let d_{phase}_{name} = v({phase}_{p}) - v({phase}_{n})")
                for index, read in enumerate(READS):
                    at = start + span - STEP + read
                    lines.append(f"meas tran r_{phase}_{name}_{index} find d_{phase}_{name} at={at:.6g}")
        out = self.pipe.send(lines)
        check(out, f"step ending at {self.time:.4g} s")
        values = spice.measures(out)
        decisions = {}
        for phase in rx.PHASES:
            for name in self.OUTPUTS:
                ones = 0
                for index in range(len(READS)):
                    key = f"r_{phase}_{name}_{index}"
                    if key not in values:
                        raise TrimError(f"no reading {key} at {self.time:.4g} s")
                    self.reads += 1
                    self.undecided += abs(values[key]) < DECIDED
                    ones += values[key] > 0
                decisions[(phase, name)] = ones
        self.steps += 1
        self.trace.write(f"{self.time * 1e9:8.2f} "
                         + " ".join(f"{phase}:{''.join(str(codes[phase][f]).rjust(4) for f in TRACE_FIELDS)}"
                                    for phase in rx.PHASES)
                         + " decisions " + " ".join(f"{phase}_{name}={ones}" for (phase, name), ones in decisions.items())
                         + "\n")
        self.trace.flush()
        return decisions

    def slot(self, phase, sampler):
        """Search one slot; return each searched sampler's search."""
        searched = [sampler] + (["error"] if sampler == "plus" else [])
        output = {"plus": "q", "minus": "q", "error": "e"}
        self.advance(slot_codes(phase, sampler, self.trims), STEP)
        searches = {name: Search() for name in searched}
        while not all(search.done for search in searches.values()):
            trial = slot_codes(phase, sampler, self.trims)
            for name, search in searches.items():
                trial[phase][TRIM_FIELD[name]] = search.code
            decisions = self.advance(trial, STEP)
            for name, search in searches.items():
                if not search.done:
                    search.update(decisions[(phase, output[name])], len(READS))
        for name, search in searches.items():
            self.trims[phase][name] = search.code
        return searches

    def residuals(self):
        """Each sampler's switching points (V) on the ramp up and down, None where it never turned."""
        codes = {phase: {"thp": 0, "thm": 0, "eth": 0, "trp": self.trims[phase]["plus"],
                         "trm": self.trims[phase]["minus"], "etr": self.trims[phase]["error"]}
                 for phase in rx.PHASES}
        lines = alterations(self.codes, codes, self.vdd)
        self.codes = codes
        run = 2 * RAMP_SPAN / RAMP_SLOPE
        starts = {}
        for turn, sign in (("up", 1), ("down", -1)):
            starts[turn] = self.time + RAMP_SETTLE
            self.time = starts[turn] + run
            lines += [f"alter vdif_dc dc={-sign * RAMP_SPAN:.6g}", "alter vramp_on dc=0", "delete all",
                      f"stop when time > {starts[turn]:.6g}", "resume"]
            out = self.pipe.send(lines)
            check(out, f"offset ramp {turn}, rest")
            lines = [f"alter vramp_t0 dc={starts[turn]:.6g}", f"alter vramp_on dc={sign}", "delete all",
                     f"stop when time > {self.time:.6g}", "resume"]
            out = self.pipe.send(lines)
            check(out, f"offset ramp {turn}")
            lines = []
        for phase in rx.PHASES:
            for name, node in OUTPUT_NODE.items():
                path = node.format(phase=INSTANCE[phase] if node.startswith("x") else phase)
                lines.append(f"let o_{phase}_{name} = v({path}_p) - v({path}_n)")
                lines.append(f"meas tran up_{phase}_{name} when o_{phase}_{name}=0 rise=1 td={starts['up']:.6g}")
                lines.append(f"meas tran down_{phase}_{name} when o_{phase}_{name}=0 fall=1 td={starts['down']:.6g}")
        values = spice.measures(self.pipe.send(lines))
        points = {}
        for phase in rx.PHASES:
            for name in OUTPUT_NODE:
                for turn, sign in (("up", 1), ("down", -1)):
                    crossing = values.get(f"{turn}_{phase}_{name}")
                    if crossing is None:
                        points[(phase, name, turn)] = None
                        continue
                    edge = FIRST_EDGE[phase] + PERIOD * ((crossing - FIRST_EDGE[phase]) // PERIOD)
                    points[(phase, name, turn)] = -sign * RAMP_SPAN + sign * RAMP_SLOPE * (edge - starts[turn])
        return points

    def close(self):
        self.trace.close()
        self.pipe.close()


def transient_end():
    """Upper bound of the transient's end: every slot at its longest, then the ramp."""
    per_slot = STEP * (1 + 8)
    return SEARCH_START + len(SLOTS) * per_slot + 2 * (RAMP_SETTLE + 2 * RAMP_SPAN / RAMP_SLOPE) + 5e-9


def deck_param(text, name):
    """Value of a deck's `.param name=value` line, with an optional n or p suffix; None if absent."""
    match = re.search(rf"^\.param {name}=([-+0-9.eE]+)([np]?)\s*$", text, re.M)
    if not match:
        return None
    return float(match.group(1)) * {"": 1.0, "n": 1e-9, "p": 1e-12}[match.group(2)]


def same(value, expected):
    return value is not None and math.isclose(value, expected, rel_tol=1e-9)


def run(folder, corner, header=None, netlist=None):
    folder = spice.prepare(pathlib.Path(folder) / "trim_search", header=header, netlist=netlist, corner=corner)
    text = DECK.read_text()
    if not same(deck_param(text, "tclock"), CLOCK_START):
        raise TrimError(f"{DECK.name} does not start its clock at CLOCK_START, {CLOCK_START:g} s")
    if not same(deck_param(text, "ramp_slope"), RAMP_SLOPE):
        raise TrimError(f"{DECK.name} does not ramp at RAMP_SLOPE, {RAMP_SLOPE:g} V/s")
    (folder / DECK.name).write_text(text)
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.corners()[corner]["vdd"]))
    env = dict(os.environ, PDK=spice.KIT, PDK_ROOT=str(spice.MODELS.parents[3]), OMP_NUM_THREADS="1")
    started = time.monotonic()
    bench = Bench(folder, vdd, env=env)
    searches = {}
    try:
        bench.start(transient_end())
        for phase, sampler in SLOTS:
            for name, search in bench.slot(phase, sampler).items():
                searches[(phase, name)] = search
        points = bench.residuals()
    finally:
        bench.close()
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    return summarise(bench, searches, points, cpu, time.monotonic() - started)


def summarise(bench, searches, points, cpu, wall):
    """Print each sampler's code, switching points, offset and memory and the worst offset; return it in mV."""
    worst = 0.0
    failures = []
    beyond = False
    for (phase, name), search in searches.items():
        label = f"{phase}_{name}"
        report(f"trim_code_{label}", search.code)
        up, down = points[(phase, name, "up")], points[(phase, name, "down")]
        if up is None or down is None:
            failures.append(f"{label}: no turn within the ramp of +-{1e3 * RAMP_SPAN:g} mV")
            worst = max(worst, 1e3 * RAMP_SPAN)
            beyond = True
        else:
            report(f"switch_up_{label}_mv", 1e3 * up)
            report(f"switch_down_{label}_mv", 1e3 * down)
            report(f"memory_{label}_mv", 1e3 * (up - down) / 2, "half the distance between the switching points")
            offset = 1e3 * (up + down) / 2
            report(f"residual_{label}_mv", offset, "mean of the switching points")
            worst = max(worst, abs(offset))
        if not search.passed:
            failures.append(f"{label}: the ones did not cross 50 % within two codes of {search.code}")
        if search.at_rail:
            failures.append(f"{label}: trim at its rail")
    report("trim_steps", bench.steps)
    report("undecided_reads", bench.undecided, f"of {bench.reads}")
    report("trim_failures", len(failures))
    for failure in failures:
        print(f"# {failure}", flush=True)
    report("trim_cpu_s", cpu)
    report("trim_sim_ns", 1e9 * bench.time)
    report("trim_wall_s", wall)
    report("residual_offset_mv", worst, "worst of the six samplers after trim, clocked at 5 GHz"
           + ("; at least, a sampler never turned on the ramp" if beyond else ""))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir or spice.ROOT / "build" / "bench" / f"trim.{args.corner}")
    print(f"# bench trim at {args.corner} in {folder}, sample seed {os.environ.get('SIGNOFF_SEED', 'none')}",
          flush=True)
    try:
        run(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    except (TrimError, spice.SpiceError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
