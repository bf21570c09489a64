"""Closed-loop logic bench"""

import argparse
import functools
import importlib.util
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "model" / "tb" / "logic_tb.sv"
TYPICAL = ROOT / "model" / "typical.params"
TOP = "logic_tb"
BUDGET = ROOT / "model" / "budget.py"
PRBS_PERIOD = 127
SIDES = ("ev", "od")
CODE_NAMES = ("thp", "thm", "trp", "trm", "eth", "etr")
ERROR_FULL_SCALE = 255

CASE_FILES = ROOT / "tests" / "cases"

# each case, the figures it must print besides its failure count, and its own parameter file if it
# does not run on the bench's
CASES = (
    ("cold", ("train_us",)),
    ("wake", ("wake_us",)),
    ("scan", ("scan_points",)),
    ("offsets", ("trim_error_max",)),
    ("trim_range", ("cause", "index")),
    ("trim_stuck", ("noise_cause", "noise_index", "constant_cause", "constant_index")),
    ("reach", ("codes_at_rail",)),
    ("reset_sending", ("slot_repeats", "train_us")),
    ("sleep_trim", ("retrain_us",)),
    ("sleep_sending", ("retrain_us", "wake_us")),
    ("sleep_scan", ("wake_us",)),
    ("error_curve", ("dlev11_expected",)),
    ("dfe", ("alpha_pin_error",), CASE_FILES / "dfe_h1_plus.params"),
    ("dfe", ("alpha_pin_error",), CASE_FILES / "dfe_h1_minus.params"),
)

# a whole case runs well under this many clk312 cycles (40 us a cold bring-up, 62 us a 64-point scan)
CASE_CYCLES = 100000

# word period of the testbench (us), and the time-out of a case in us
WORD_US = 0.0032
CASE_US = CASE_CYCLES * WORD_US


class LogicError(RuntimeError):
    pass


@functools.cache
def load_budget():
    """The link budget script as a module, for its parameter reader and PRBS-7."""
    if not BUDGET.is_file():
        raise LogicError(f"link budget script {BUDGET} not found")
    spec = importlib.util.spec_from_file_location("budget", BUDGET)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def level_targets(t, pulse, g_th=1e-3):
    """dLev(1,1) and dLev(0,1) targets for a pulse (t in s, volts), in units of g_th volts (mV by default).

    A sign-sign loop settles where half of its class's samples lie above the
    threshold, so each target is the median of v over the PRBS-7 bits of the
    class rather than the mean of its levels.
    """
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if t.ndim != 1 or t.shape != pulse.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise LogicError("a pulse needs two equal 1-D arrays with rising time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pulse))):
        raise LogicError("a pulse holds a value that is not finite")
    if not g_th > 0:
        raise LogicError(f"threshold gain must be positive, got {g_th}")
    budget = load_budget()
    index, values = budget.cursors(t, pulse)

    # levels of every bit of one period at the pulse's own cursors
    bits = budget.prbs7(PRBS_PERIOD)
    symbols = bits - 0.5
    positions = np.arange(PRBS_PERIOD)
    v = np.zeros(PRBS_PERIOD)
    for k, value in zip(index, values):
        v += symbols[(positions - k) % PRBS_PERIOD] * value

    # The period is odd, so one period puts every bit in both phases.
    previous = np.roll(bits, 1)
    targets = {}
    for name, before in (("dlev11", 1), ("dlev01", 0)):
        chosen = (bits == 1) & (previous == before)
        targets[name] = float(np.median(v[chosen])) / g_th
    return targets


def file_targets(params_path):
    """Level targets in mV of a parameter file, which must hold exactly one pulse.

    The testbench turns them into each phase's codes on its own error sampler's gain.
    """
    budget = load_budget()
    try:
        params, pulses = budget.read_params(params_path)
    except budget.BudgetError as error:
        raise LogicError(str(error)) from None
    if len(pulses) != 1:
        raise LogicError(f"{params_path}: the logic bench needs exactly one pulse, the file holds {len(pulses)}")
    (t, pulse), = pulses.values()
    return level_targets(t, pulse)


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise LogicError(f"no RTL sources in {RTL}")
    return files + list(model.MODEL_SOURCES) + [TESTBENCH]


def build(folder):
    """Build the testbench once into folder and return the binary."""
    try:
        return model.build(folder, TOP, sources())
    except model.ModelError as error:
        raise LogicError(str(error)) from None


def run_case(executable, params, name, figures=(), folder=None):
    """Run one case in folder and return its figures, with `failures` among them.

    The binary is shared by every bench of a run, so a case runs in its caller's own
    folder, or in a fresh temporary one. A crash, a fatal message or a missing figure
    raises LogicError, because it is a failure of the bench and not a count of failed checks.
    """
    executable = Path(executable)
    if not executable.is_file():
        raise LogicError(f"testbench binary {executable} not found")
    if not Path(params).is_file():
        raise LogicError(f"parameter file {params} not found")
    targets = file_targets(params)
    arguments = [str(executable), f"+params={params}", f"+case={name}", f"+timeout_cycles={CASE_CYCLES}",
                 f"+dlev11_mv={targets['dlev11']:.6f}", f"+dlev01_mv={targets['dlev01']:.6f}"]
    with tempfile.TemporaryDirectory() as scratch:
        place = Path(folder) if folder is not None else Path(scratch)
        place.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(arguments, capture_output=True, text=True, cwd=place)
    output = result.stdout + result.stderr
    lines = output.splitlines()
    for line in lines:
        if line.startswith(("pass:", "FAIL:")):
            print(f"  {line}", flush=True)

    stopped = [line for line in lines if model.FAILURE.search(line)]
    if stopped:
        raise LogicError(f"case {name} stopped: " + " | ".join(stopped[:5]))
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-5:])
        raise LogicError(f"case {name} exited with {result.returncode}: {tail}")

    values = {}
    for line in lines:
        match = model.FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [figure for figure in ("failures", *figures) if figure not in values]
    if missing:
        raise LogicError(f"case {name} printed no {', '.join(missing)}")
    if values["failures"] < 0 or values["failures"] != int(values["failures"]):
        raise LogicError(f"case {name} printed failures = {values['failures']}")
    return values


def run_cases(executable, params, cases=CASES, folder=None):
    """Run the cases; return the summed failures and the names of cases that broke."""
    total = 0
    broken = []
    for name, figures, *own in cases:
        case_params = own[0] if own else params
        label = f"{name} on {Path(case_params).name}" if own else name
        print(f"case {label}", flush=True)
        try:
            values = run_case(executable, case_params, name, figures, folder)
        except LogicError as error:
            print(f"  bench failure: {error}", flush=True)
            broken.append(label)
            continue
        total += int(values["failures"])
        shown = ", ".join(f"{figure} {values[figure]:g}" for figure in figures)
        print(f"  {label}: {int(values['failures'])} failed of {int(values.get('checks', 0))} checks, {shown}",
              flush=True)
    return total, broken


def reset_test(folder):
    """Run the Icarus reset test and return its count of unknown outputs."""
    command = ["make", "--no-print-directory", "-C", str(RTL), "reset", f"BUILD={Path(folder).resolve()}"]
    print("Icarus reset test", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError("make is not on PATH") from None
    output = result.stdout + result.stderr
    counts = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", output, re.M)
    if len(counts) != 1:
        tail = " | ".join(output.strip().splitlines()[-5:])
        raise LogicError(f"reset test printed no reset_unknown_outputs (exit {result.returncode}): {tail}")
    return int(counts[0])


def code_figures():
    """Names of the trained-code figures that the cold case prints."""
    return tuple(f"code_{side}_{name}" for side in SIDES for name in CODE_NAMES) + ("code_boost",)


def trained_codes(values):
    """Boost and sampler codes from the cold case's figures, as whole numbers."""
    codes = {}
    for figure in code_figures():
        value = values[figure]
        if value != int(value):
            raise LogicError(f"code figure {figure} = {value} is not a whole number")
        codes[figure] = int(value)
    return {"boost": codes["code_boost"],
            **{side: {name: codes[f"code_{side}_{name}"] for name in CODE_NAMES} for side in SIDES}}


def reach_pct(codes):
    """Larger trained dLev(1,1) of the two phases as a share of the error DAC's full scale.

    The cold case prints each error threshold as its dLev(1,1), so eth is that level.
    """
    levels = []
    for side in SIDES:
        try:
            level = codes[side]["eth"]
        except (KeyError, TypeError):
            raise LogicError(f"trained codes hold no {side} eth") from None
        if level != int(level) or abs(level) > ERROR_FULL_SCALE:
            raise LogicError(f"{side} eth {level} is not a code of the error DAC")
        levels.append(abs(int(level)))
    return 100.0 * max(levels) / ERROR_FULL_SCALE


def train(params_path, folder):
    """Build the testbench and run the cold and wake cases on a parameter file in folder.

    Returns train_us and wake_us, the failed checks of each case under
    `failures`, and the codes read after the cold bring-up. A case with a
    failed check gives no time, so that a row on it fails, and a bring-up that
    never trained gives no codes.
    """
    executable = build(folder)
    result = {"failures": {}}
    for name, figure in (("cold", "train_us"), ("wake", "wake_us")):
        print(f"case {name} on {params_path}", flush=True)
        values = run_case(executable, params_path, name, (figure,), folder)
        failed = int(values["failures"])
        result["failures"][name] = failed
        if failed == 0 and np.isfinite(values[figure]):
            result[figure] = values[figure]
            print(f"  {name}: {figure} {values[figure]:g}, every check passed", flush=True)
        else:
            print(f"  {name}: no {figure}, {failed} of its checks failed (it printed {values[figure]:g})", flush=True)
        if "fail_cause" in values:
            print(f"  {name}: stopped with cause {values['fail_cause']:g} index {values.get('fail_index', -1):g}",
                  flush=True)

        # read the codes of a cold bring-up that trained
        if name == "cold":
            missing = [code for code in code_figures() if code not in values]
            if missing and np.isfinite(values["train_us"]):
                raise LogicError(f"case cold trained but printed no {', '.join(missing)}")
            result["codes"] = None if missing else trained_codes(values)
            print(f"  codes {result['codes']}", flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(TYPICAL), help="model parameter file")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    folder = Path(args.dir or ROOT / "build" / "logic")
    print(f"# logic bench in {folder} with {args.params}", flush=True)
    status = 0
    try:
        if not Path(args.params).is_file():
            raise LogicError(f"parameter file {args.params} not found")
        executable = build(folder / "verilator")
        total, broken = run_cases(executable, args.params, folder=folder)
        if broken:
            print(f"bench failed: cases {', '.join(broken)} did not finish", file=sys.stderr)
            status = 1
        else:
            print(f"failures = {total}", flush=True)
    except LogicError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        status = 1

    try:
        print(f"reset_unknown_outputs = {reset_test(folder / 'rtl')}", flush=True)
    except LogicError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
