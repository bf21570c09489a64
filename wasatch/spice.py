"""ngspice runs in their own folders"""

import math
import os
import pathlib
import re
import select
import shutil
import subprocess
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
LIMITS = ROOT / "signoff" / "slice.limits.toml"

# leaf blocks, then the levels above, in include order
LEAVES = [
    "rx_pad", "rx_term", "ctle", "spec_pair", "err_sampler", "thdac", "thdac7", "trimdac", "retimer", "relaunch",
    "demux12", "subsample", "c2c", "deser4", "wordclk", "clkbuf_cml", "bias",
]
LEVELS = ["rx_phase", "rx_dfe", "rx_slice"]

# watchdog on simulated time
# Time-outs and stall windows count the child's own CPU seconds, so that a run on a loaded
# or smaller machine meets the same limits. A child that uses no CPU at all is stopped once
# the wall clock passes WALL_FACTOR times its limit.
WATCH_POLL = 30.0
STALL_ADVANCE = 0.05e-9
TIMEOUT_FACTOR = 1.5
WALL_FACTOR = 8.0

REFERENCE = re.compile(r"Reference value\s*:[ \t]*([^\r\n]*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

_record = threading.local()


class SpiceError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name):
    """Model header of one corner, as the sign-off command writes it."""
    return model_header(name, corners()[name])


def model_header(name, corner):
    """Model header of a corner given as a table (process, res, cap, hbt, temp, vdd, params)."""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    diode = {"tt": "tt", "ss": "ss", "ff": "ff"}[process]
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cell_netlist(names=None):
    """Every block netlist, leaves first, as one text."""
    names = names or LEAVES + LEVELS
    parts = []
    for name in names:
        path = ROOT / "circuits" / f"{name}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def spiceinit():
    text = (MODELS.parent / ".spiceinit").read_text()
    return text + "\nset num_threads=1\nset ngbehavior=hsa\n"


def prepare(folder, header=None, netlist=None, corner="tt"):
    """Lay out a run folder with its corner header, cells, channel and .spiceinit.

    cells.spice holds the leaf blocks (the sign-off netlist where one is given)
    and levels.spice the levels above them, which a lane deck includes.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header:
        shutil.copyfile(header, folder / "header.spice")
    else:
        (folder / "header.spice").write_text(corner_header(corner))
    if netlist:
        shutil.copyfile(netlist, folder / "cells.spice")
    else:
        (folder / "cells.spice").write_text(cell_netlist(LEAVES))
    (folder / "levels.spice").write_text(cell_netlist(LEVELS))
    (folder / ".spiceinit").write_text(spiceinit())
    shutil.copyfile(ROOT / "channel" / "backplane.sp", folder / "backplane.sp")
    return folder


def run(deck_text, folder, name="deck", timeout=3600, stop_time=None, stall=None, poll=WATCH_POLL, mark=None):
    """Run one deck in batch mode and return its log; any error raises.

    timeout is a budget of ngspice's CPU seconds and stop_time the end of the deck's
    transient in seconds. With stall set, the run is stopped once simulated time gains less
    than STALL_ADVANCE while ngspice uses stall times poll CPU seconds.
    With mark set, the record also gives the CPU rate from that simulated time to the end.
    """
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(MODELS.parents[3]), OMP_NUM_THREADS="1")
    code = follow(["ngspice", "-b", deck.name], log, label=deck, env=env, timeout=timeout,
                  stop_time=stop_time, stall=stall, poll=poll, mark=mark)
    text = log.read_text(errors="replace")
    bad = re.findall(r"^.*(?:Error|error:|failed|Fatal|not found|singular|Timestep too small).*$", text, re.M)
    bad = [line for line in bad if "warning" not in line.lower()]
    if code != 0 or bad:
        raise SpiceError(f"{deck}: ngspice exit {code}: " + "; ".join(bad[:5]))
    return text


class Progress:
    """Simulated time read from the `Reference value` fragments of a log."""

    def __init__(self):
        self.last = None
        self.highest = None
        self.advance = 0.0
        self.rest = ""

    def feed(self, text, final=False):
        text = self.rest + text
        cut = len(text) if final else max(text.rfind("\r"), text.rfind("\n")) + 1
        self.rest = text[cut:]
        for match in REFERENCE.finditer(text[:cut]):
            value = match.group(1).strip()
            if not NUMBER.fullmatch(value) or float(value) < 0:
                continue
            value = float(value)

            # count a fall as a new analysis that starts from zero
            previous = self.last or 0.0
            self.advance += value - previous if value >= previous else value
            self.last = value
            self.highest = max(value, self.highest or 0.0)


def follow(command, log, label=None, env=None, timeout=None, stop_time=None, stall=None, poll=WATCH_POLL,
           mark=None):
    """Run a simulator command with its output to log, following its simulated time; return its exit code.

    timeout is a budget of the child's CPU seconds, and stall a count of polls whose CPU
    seconds (stall times poll) must bring STALL_ADVANCE of simulated time. At every poll the
    child's CPU time is sampled against its simulated time, so that a run with a mark
    (simulated seconds) also records its CPU rate from the mark to its end.
    """
    log = pathlib.Path(log)
    label = label or log
    if stall is not None and not stall >= 1:
        raise ValueError(f"stall must be a count of polls, not {stall!r}")
    if stop_time is not None and not (math.isfinite(stop_time) and stop_time > 0):
        raise ValueError(f"stop_time must be a positive time in seconds, not {stop_time!r}")
    if not poll > 0:
        raise ValueError(f"poll must be a positive interval in seconds, not {poll!r}")
    if mark is not None and not (math.isfinite(mark) and mark > 0):
        raise ValueError(f"mark must be a positive time in seconds, not {mark!r}")

    progress = Progress()
    history = [(0.0, 0.0, 0.0)]
    samples = [(0.0, 0.0)]
    reason = None
    ended = "exit"
    started = time.monotonic()
    next_poll = started + poll
    pause = 0.005
    with open(log, "wb") as out, open(log, "rb") as reader:
        child = subprocess.Popen(command, cwd=log.parent, stdout=out, stderr=subprocess.STDOUT, env=env)
        try:
            while True:
                # reap with wait4, which gives this child's own CPU time
                pid, status, usage = os.wait4(child.pid, os.WNOHANG)
                if pid:
                    break
                now = time.monotonic()
                used = child_cpu(child.pid) if timeout is not None or now >= next_poll else None
                if timeout is not None and used is not None and used >= timeout:
                    reason, ended = f"no end after {timeout:g} CPU s", "time-out"
                elif timeout is not None and now - started >= WALL_FACTOR * timeout:
                    reason, ended = f"no end after {WALL_FACTOR * timeout:g} s of wall clock", "time-out"
                elif now >= next_poll:
                    next_poll = now + poll
                    progress.feed(reader.read().decode("latin-1"))
                    history.append((now - started, used if used is not None else now - started, progress.advance))
                    if used is not None and progress.highest is not None:
                        samples.append((progress.highest, used))
                    reason = stalled(progress, history, stop_time, stall, poll)
                    ended = "stall" if reason else ended
                if reason:
                    child.kill()
                    pid, status, usage = os.wait4(child.pid, 0)
                    break
                wake = min(next_poll, started + WALL_FACTOR * timeout) if timeout is not None else next_poll
                time.sleep(max(0.0, min(pause, wake - now)))
                pause = min(2 * pause, 0.25)
            child.returncode = os.waitstatus_to_exitcode(status)
        finally:
            if child.returncode is None:
                child.kill()
                child.wait()
        progress.feed(reader.read().decode("latin-1"), final=True)

    # record the run
    cpu = usage.ru_utime + usage.ru_stime
    finished = ended == "exit" and child.returncode == 0
    simulated = stop_time if stop_time and finished else progress.highest
    rate = cpu / (1e9 * simulated) if stop_time and simulated else None
    after = None
    if mark is not None and finished and simulated and simulated > mark:
        # The log prints time to six digits, so its last value can round past stop_time.
        samples.append((max(simulated, samples[-1][0]), cpu))
        after = rate_after(samples, mark)
    _record.last = dict(label=str(label), ended=ended, cpu_s=cpu, wall_s=time.monotonic() - started,
                        sim_time=progress.highest, stop_time=stop_time, cpu_s_per_ns=rate, mark=mark,
                        cpu_s_per_ns_after_mark=after)
    if reason:
        raise SpiceError(f"{label}: {reason}")
    return child.returncode


def child_cpu(pid):
    """CPU seconds that a running child has used, from /proc, or None where it cannot be read."""
    try:
        fields = pathlib.Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return None


def rate_after(samples, mark):
    """CPU s per simulated ns from mark to the last of (simulated s, CPU s) samples in time order.

    The CPU time at the mark is interpolated between the samples on either side of it.
    """
    times = [simulated for simulated, _ in samples]
    if len(samples) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("samples must be two or more, in order of simulated time")
    end_time, end_cpu = samples[-1]
    if not times[0] <= mark < end_time:
        raise ValueError(f"mark {mark!r} lies outside the samples")
    index = next(index for index, simulated in enumerate(times) if simulated >= mark)
    (t0, c0), (t1, c1) = samples[max(index - 1, 0)], samples[index]
    at_mark = c1 if t1 == t0 else c0 + (c1 - c0) * (mark - t0) / (t1 - t0)
    return (end_cpu - at_mark) / (1e9 * (end_time - mark))


def stalled(progress, history, stop_time, stall, poll):
    """Reason to stop a run whose simulated time gained too little, else None.

    history holds (wall s, CPU s, simulated advance) at each poll. The run has stalled when
    it gained less than STALL_ADVANCE while the child used stall times poll CPU seconds, or
    while WALL_FACTOR times as many wall seconds passed.
    """
    if not stall or len(history) < 2:
        return None

    # Leave the watch once the transient has come within STALL_ADVANCE of its end, because
    # the control block after it prints no time (or a single 0 for an operating point).
    if stop_time and progress.highest is not None and progress.highest >= stop_time - STALL_ADVANCE:
        return None
    wall, cpu, advance = history[-1]
    window = stall * poll
    for column, span, unit in ((1, window, "CPU s"), (0, WALL_FACTOR * window, "s of wall clock")):
        earlier = [entry for entry in history if entry[column] <= history[-1][column] - span]
        if earlier and advance - earlier[-1][2] < STALL_ADVANCE:
            where = f"at {progress.last:.6g} s" if progress.last is not None else "before any time was printed"
            return f"simulated time stalled {where}, less than {STALL_ADVANCE:g} s gained in {span:g} {unit}"
    return None


def run_info():
    """Last run in this thread: label, ended, cpu_s, wall_s, highest sim_time, stop_time, cpu_s_per_ns,
    mark and cpu_s_per_ns_after_mark."""
    last = getattr(_record, "last", None)
    if last is None:
        raise SpiceError("no run recorded")
    return dict(last)


def timeout_from_rate(rate, stop_time):
    """CPU-second budget of a transient to stop_time (s) at a recorded rate in CPU s per simulated ns."""
    if not (math.isfinite(rate) and rate > 0):
        raise ValueError(f"rate must be positive CPU s per simulated ns, not {rate!r}")
    if not (math.isfinite(stop_time) and stop_time > 0):
        raise ValueError(f"stop_time must be a positive time in seconds, not {stop_time!r}")
    return TIMEOUT_FACTOR * rate * 1e9 * stop_time


def measures(log_text):
    """Values of `name = number` lines in an ngspice log."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log_text, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


class Pipe:
    """ngspice in pipe mode, one command batch at a time, its output kept in a log.

    A subclass names the error it raises. The time-out counts ngspice's own CPU seconds for
    each batch, with a wall-clock backstop for a child that uses none.
    """

    error = RuntimeError

    def __init__(self, folder, deck, log_name, timeout, env=None):
        self.folder = pathlib.Path(folder)
        self.log_path = self.folder / log_name
        self.log = open(self.log_path, "w")
        self.timeout = timeout
        self.count = 0
        self.child = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env, bufsize=0)

    def send(self, lines):
        """Send commands; return their output, up to a marker echoed after them."""
        self.count += 1
        marker = f"@@end{self.count}@@"
        try:
            self.child.stdin.write("".join(f"{line}\n" for line in [*lines, f"echo {marker}"]).encode())
            self.child.stdin.flush()
        except BrokenPipeError as failure:
            raise self.error(f"ngspice ended: {failure}") from failure
        out, buffer = [], b""
        first_cpu = child_cpu(self.child.pid) or 0.0
        deadline = time.monotonic() + WALL_FACTOR * self.timeout
        while True:
            used = (child_cpu(self.child.pid) or first_cpu) - first_cpu
            if used > self.timeout or time.monotonic() > deadline:
                self.kill()
                raise self.error(f"no answer from ngspice after {used:.0f} CPU s (limit {self.timeout:g})")
            ready, _, _ = select.select([self.child.stdout], [], [], 5.0)
            if not ready:
                if self.child.poll() is not None:
                    raise self.error(f"ngspice ended with exit {self.child.returncode}")
                continue
            chunk = os.read(self.child.stdout.fileno(), 65536)
            if not chunk:
                raise self.error(f"ngspice ended with exit {self.child.wait()}")
            buffer += chunk
            *done, buffer = buffer.split(b"\n")
            for raw in done:
                line = raw.decode("latin-1").rstrip("\r")
                self.log.write(line + "\n")
                if line.strip() == marker:
                    self.log.flush()
                    return "\n".join(out)
                out.append(line)

    def cpu(self):
        return child_cpu(self.child.pid)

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
