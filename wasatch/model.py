"""Slice model parameters, build and runs"""

import fcntl
import hashlib
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import slice as rx

UI = 100e-12
PULSE_STEP = 1e-12
PULSE_FIRST_UI = -2
PULSE_LAST_UI = 40
SAMPLERS = ("ev_plus", "ev_minus", "ev_error", "od_plus", "od_minus", "od_error")

# fields of each sampler: key of a sampler table, and the parameter's name in the file
SAMPLER_FIELDS = (
    ("threshold", "threshold_{}_mv_per_code"),
    ("trim", "trim_{}_mv_per_code"),
    ("offset", "offset_{}_mv"),
    ("after_one", "after_one_{}_mv"),
    ("after_zero", "after_zero_{}_mv"),
)
PARAMETERS = (
    ("corner",)
    + tuple(name.format(sampler) for _, name in SAMPLER_FIELDS for sampler in SAMPLERS)
    + ("latency_ui", "wake_ns", "noise_mv", "jitter_ps", "seed")
)
ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "slice_model.sv"]
TESTBENCH = ROOT / "model" / "tb" / "model_tb.sv"
BUILD_CACHE = ROOT / "build" / "verilator"

# messages of a failed assertion or a fatal in Verilator and Icarus
FAILURE = re.compile(r"%(Error|Fatal)|Assertion failed|^(FATAL|ERROR)\b")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)\s*$")


class ModelError(RuntimeError):
    pass


def _pulse_table(t, pulse):
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if t.ndim != 1 or t.shape != pulse.shape or t.size < 2:
        raise ModelError("a pulse needs two equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pulse))) or np.any(np.diff(t) <= 0):
        raise ModelError("pulse time must rise and every value must be finite")
    points_per_ui = round(UI / PULSE_STEP)
    grid = np.arange(PULSE_FIRST_UI * points_per_ui, PULSE_LAST_UI * points_per_ui + 1) * PULSE_STEP
    if t[0] > grid[0] + 1e-15 or t[-1] < grid[-1] - 1e-15:
        raise ModelError(
            f"pulse covers {t[0] / UI:.2f} to {t[-1] / UI:.2f} UI from its peak, "
            f"{PULSE_FIRST_UI} to {PULSE_LAST_UI} UI are needed")
    return grid, np.interp(grid, t, pulse)


def _six(values, what):
    """Six floats in the order of SAMPLERS from one number, a sequence or a dict by sampler."""
    if isinstance(values, dict):
        if sorted(values) != sorted(SAMPLERS):
            raise ModelError(f"{what} needs exactly {', '.join(SAMPLERS)}")
        values = [values[name] for name in SAMPLERS]
    elif np.ndim(values) == 0:
        values = [values] * len(SAMPLERS)
    values = list(values)
    if len(values) != len(SAMPLERS):
        raise ModelError(f"six sampler {what} values are needed, got {len(values)}")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ModelError(f"a sampler {what} value is not a number") from None
    if not all(np.isfinite(values)):
        raise ModelError(f"a sampler {what} value is not finite")
    return values


def samplers(threshold_mv, trim_mv, offsets_mv, after_one_mv=0.0, after_zero_mv=0.0):
    """Sampler table of write_params from each field's one value, six values or dict by sampler."""
    given = (threshold_mv, trim_mv, offsets_mv, after_one_mv, after_zero_mv)
    columns = {field: _six(values, field) for (field, _), values in zip(SAMPLER_FIELDS, given)}
    return {name: {field: columns[field][index] for field in columns} for index, name in enumerate(SAMPLERS)}


def write_params(path, corner, pulses, sampler_table, latency_ui, wake_ns,
                 noise_mv=1.0, jitter_ps=0.8, seed=1, generator="wasatch.model.write_params"):
    """Write the model's parameter file.

    pulses maps a boost code to (t, p): the pulse response at the CTLE output
    in volts, t in seconds from the pulse's own peak. sampler_table maps each
    name of SAMPLERS to its threshold and trim gains (mV a code), its offset
    (mV, added to the signal) and the moves of its threshold after a previous
    1 and after a previous 0 (after_one and after_zero, mV), as samplers()
    builds it.
    """
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", str(corner)):
        raise ModelError(f"corner must be one word, got {corner!r}")
    if not isinstance(sampler_table, dict) or sorted(sampler_table) != sorted(SAMPLERS):
        raise ModelError(f"the sampler table needs exactly {', '.join(SAMPLERS)}")
    sampler_values = {}
    for sampler in SAMPLERS:
        entry = sampler_table[sampler]
        for field, name in SAMPLER_FIELDS:
            if field not in entry:
                raise ModelError(f"sampler {sampler} has no {field}")
            value = entry[field]
            if not isinstance(value, (int, float, np.number)) or not np.isfinite(value):
                raise ModelError(f"sampler {sampler} {field} is not a finite number: {value!r}")
            if field in ("threshold", "trim") and value <= 0:
                raise ModelError(f"sampler {sampler} {field} gain must be positive, got {value}")
            sampler_values[name.format(sampler)] = float(value)
    if not pulses:
        raise ModelError("at least one pulse response is needed")
    if int(latency_ui) != latency_ui or latency_ui < 0:
        raise ModelError(f"latency_ui must be a whole number of UI, got {latency_ui}")

    values = {"corner": corner, **sampler_values, "latency_ui": int(latency_ui), "wake_ns": wake_ns,
              "noise_mv": noise_mv, "jitter_ps": jitter_ps, "seed": int(seed)}
    lines = [f"# generated by {generator}"]
    for name in PARAMETERS:
        value = values[name]
        lines.append(f"{name} {value}" if isinstance(value, (str, int)) else f"{name} {value:.6g}")

    # resample every pulse to the model's 1 ps table
    for code in sorted(pulses):
        if not 0 <= int(code) < 8:
            raise ModelError(f"boost code {code} is not 0 to 7")
        grid, table = _pulse_table(*pulses[code])
        lines.append(f"pulse {int(code)} {grid[0] / 1e-12:.1f} {PULSE_STEP / 1e-12:.1f} {table.size}")
        for start in range(0, table.size, 8):
            lines.append(" ".join(f"{value:.6e}" for value in table[start:start + 8]))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def build(folder, top, sources, flags=(), cache=None):
    """Build a Verilator binary of top from sources and return its path.

    Builds are kept under cache (build/verilator of the project by default), one folder for
    each hash of the Verilator version, the options and the sources' text, so every bench of a
    run shares one build of each testbench and a changed source builds afresh. A lock makes
    a second builder wait for the first. folder is where the build is reported for.
    """
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on PATH, so the model cannot be built")
    sources = [Path(source) for source in sources]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"source {source} not found")
    options = ["--binary", "-O2", "--x-assign", "fast", "--x-initial", "unique", "--assert",
               "--timescale", "1ps/1ps", "--build-jobs", "1", "--top-module", top, *flags]
    version = subprocess.run([verilator, "--version"], capture_output=True, text=True).stdout.strip()
    digest = hashlib.sha256("\0".join([version, *options]).encode())
    for source in sources:
        digest.update(b"\0" + source.name.encode() + b"\0" + source.read_bytes())
    cache = Path(cache) if cache is not None else BUILD_CACHE
    cache.mkdir(parents=True, exist_ok=True)
    place = cache / f"{top}-{digest.hexdigest()[:16]}"
    executable = place / f"V{top}"

    # build once under the lock, into a fresh folder that is renamed into place whole
    with open(cache / f"{place.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if executable.is_file():
            print(f"using the Verilator build of {top} in {place} for {folder}")
            return executable
        scratch = cache / f"{place.name}.building"
        shutil.rmtree(scratch, ignore_errors=True)
        print(f"building {top} with Verilator in {place} for {folder}")
        command = [verilator, *options, "-Mdir", str(scratch), "-o", f"V{top}", *map(str, sources)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            shutil.rmtree(scratch, ignore_errors=True)
            log = (result.stdout + result.stderr).strip().splitlines()
            raise ModelError(f"Verilator build of {top} failed:\n" + "\n".join(log[-30:]))
        if not (scratch / f"V{top}").is_file():
            shutil.rmtree(scratch, ignore_errors=True)
            raise ModelError(f"Verilator build left no V{top}")
        shutil.rmtree(place, ignore_errors=True)
        scratch.rename(place)
    return executable


def build_icarus(folder, top, sources):
    """Compile top with Icarus Verilog, whose four states let the model see a floating pin."""
    iverilog = shutil.which("iverilog")
    if iverilog is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp are not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = [iverilog, "-g2012", "-s", top, "-o", str(image), *[str(source) for source in sources]]
    print(f"building {top} with Icarus Verilog in {folder}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        log = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"Icarus build of {top} failed:\n" + "\n".join(log[-30:]))
    return image


def plusargs_list(plusargs):
    if isinstance(plusargs, dict):
        return [f"+{name}" if value is None or value is True else f"+{name}={value}"
                for name, value in plusargs.items() if value is not False]
    return [item if item.startswith("+") else f"+{item}" for item in plusargs]


def run(executable, plusargs, figures=(), timeout_cycles=100000, cwd=None):
    """Run a model binary and return its `name = number` figures.

    The testbench stops itself with a fatal message at timeout_cycles. A
    non-zero exit, an assertion or fatal message, or a missing figure raises.
    """
    executable = Path(executable)
    if not executable.is_file():
        raise ModelError(f"model binary {executable} not found")
    launcher = [shutil.which("vvp") or "vvp", "-n"] if executable.suffix == ".vvp" else []
    arguments = [*launcher, str(executable), *plusargs_list(plusargs), f"+timeout_cycles={int(timeout_cycles)}"]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=cwd)
    output = result.stdout + result.stderr
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise ModelError(f"{executable.name} stopped: " + " | ".join(failures[:5]))
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-5:])
        raise ModelError(f"{executable.name} exited with {result.returncode}: {tail}")

    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in figures if name not in values]
    if missing:
        raise ModelError(f"{executable.name} printed no {', '.join(missing)}")
    return values


def _rows(path, columns, what):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{what} {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ModelError(f"{path}:{number}: {columns} fields expected, got {len(fields)}")
        rows.append(fields)
    if not rows:
        raise ModelError(f"{what} {path} holds no rows")
    return rows


def read_eye(path):
    """Index, bit, previous bit and v of every row of an eye file."""
    try:
        rows = [(int(a), int(b), int(c), float(d)) for a, b, c, d in _rows(path, 4, "eye file")]
    except ValueError as error:
        raise ModelError(f"{path}: garbled eye file: {error}") from None
    index, bit, previous, v = (np.array(column) for column in zip(*rows))
    if np.any((bit != 0) & (bit != 1)) or np.any((previous != 0) & (previous != 1)):
        raise ModelError(f"{path}: bits must be 0 or 1")
    if not np.all(np.isfinite(v)):
        raise ModelError(f"{path}: v must be finite")
    return index, bit, previous, v


def eye_openings(path):
    """Conditioned opening in volts for each parity of the bit index and each previous bit."""
    index, bit, previous, v = read_eye(path)
    openings = {}
    for parity in (0, 1):
        for before in (0, 1):
            chosen = (index % 2 == parity) & (previous == before)
            ones = v[chosen & (bit == 1)]
            zeros = v[chosen & (bit == 0)]
            if ones.size == 0 or zeros.size == 0:
                raise ModelError(f"{path}: no ones and zeros after a {before} on the {'even' if parity == 0 else 'odd'} bits")
            openings[(parity, before)] = float(ones.min() - zeros.max())
    return openings


def even_phase(index, latency_ui):
    """True where the model decides sent bit index on the even phase: index + latency_ui odd, as in its decide task."""
    if int(latency_ui) != latency_ui:
        raise ModelError(f"latency_ui must be a whole number of UI, got {latency_ui}")
    return (np.asarray(index) + int(latency_ui)) % 2 == 1


def eye_margins(path, thresholds, latency_ui):
    """Margin in volts of each phase's two conditioned classes at their samplers' thresholds.

    thresholds maps ev and od to (after a previous 0, after a previous 1) in volts.
    A class's margin is the smaller of its lowest one less its threshold and its
    threshold less its highest zero.
    """
    index, bit, previous, v = read_eye(path)
    even = even_phase(index, latency_ui)
    margins = {}
    for phase, on_phase in (("ev", even), ("od", ~even)):
        if phase not in thresholds or len(thresholds[phase]) != 2:
            raise ModelError(f"no pair of thresholds for the {phase} phase")
        for before in (0, 1):
            threshold = float(thresholds[phase][before])
            if not np.isfinite(threshold):
                raise ModelError(f"the {phase} threshold after a {before} is not finite")
            chosen = on_phase & (previous == before)
            ones = v[chosen & (bit == 1)]
            zeros = v[chosen & (bit == 0)]
            if ones.size == 0 or zeros.size == 0:
                raise ModelError(f"{path}: no ones and zeros after a {before} on the {phase} phase")
            margins[(phase, before)] = float(min(ones.min() - threshold, threshold - zeros.max()))
    return margins


def eye_from_file(path, thresholds=None, latency_ui=None):
    """Conditioned eye height in volts.

    Without thresholds it is the smallest of the four openings. With them it is
    twice the smallest margin of eye_margins, the definition of the lane's eye.
    """
    if thresholds is None:
        return min(eye_openings(path).values())
    if latency_ui is None:
        raise ModelError("an eye at the samplers' thresholds needs the model's latency")
    return 2 * min(eye_margins(path, thresholds, latency_ui).values())


def read_words(path):
    """Word index, dout and err of every row of a testbench word file."""
    try:
        rows = [(int(a), int(b, 16), int(c)) for a, b, c in _rows(path, 3, "word file")]
    except ValueError as error:
        raise ModelError(f"{path}: garbled word file: {error}") from None
    index, dout, err = (np.array(column, dtype=np.int64) for column in zip(*rows))
    if np.any(np.diff(index) != 1):
        raise ModelError(f"{path}: word indices are not consecutive")
    return index, dout, err


def received_bits(dout, err):
    """Bits of consecutive words in time order, and each word's two error bits."""
    dout = np.asarray(dout, dtype=np.int64)
    places = np.array([rx.dout_index(bit) for bit in range(rx.WORD_BITS)])
    bits = np.zeros((dout.size, rx.WORD_BITS), dtype=np.int8)
    for bit in range(rx.WORD_BITS):
        bits[:, places[bit]] = (dout >> bit) & 1
    err = np.asarray(err, dtype=np.int64)
    errors = np.stack([(err >> phase) & 1 for phase in (0, 1)], axis=1).astype(np.int8)
    return bits.reshape(-1), errors
