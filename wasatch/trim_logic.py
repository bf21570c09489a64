"""Logic trim search on measured switching points"""

import math
from pathlib import Path

from . import model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "trim_search.sv", ROOT / "model" / "tb" / "trim_points_tb.sv")
TOP = "trim_points_tb"
PHASES = ("ev", "od")
NAMES = ("plus", "minus", "error")
SAMPLERS = tuple((phase, name) for phase in PHASES for name in NAMES)
FIELDS = ("up_mv", "down_mv", "gain_mv")
RAIL = 31
MAX_SEED = 999_999_999

# An error search takes 8 steps of 4 + 16 words, so this bounds a hung search well above a real one.
TIMEOUT_WORDS = 2000


class TrimLogicError(RuntimeError):
    pass


def build(folder):
    """Build the testbench into the shared Verilator cache and return the binary."""
    try:
        return model.build(folder, TOP, SOURCES)
    except model.ModelError as error:
        raise TrimLogicError(str(error)) from None


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimLogicError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise TrimLogicError(f"{what} is not finite: {value}")
    return value


def plusargs(points, noise_mv, seed):
    """The testbench's plusargs for six samplers' points, the noise in mV rms and the seed."""
    missing = [f"{phase}_{name}" for phase, name in SAMPLERS if (phase, name) not in points]
    if missing:
        raise TrimLogicError(f"no switching points for {', '.join(missing)}")
    unknown = [key for key in points if key not in SAMPLERS]
    if unknown:
        raise TrimLogicError(f"unknown samplers {unknown}, expected (phase, name) of {PHASES} and {NAMES}")
    arguments = {}
    for phase, name in SAMPLERS:
        label = f"{phase}_{name}"
        sampler = points[(phase, name)]
        for field in FIELDS:
            if field not in sampler:
                raise TrimLogicError(f"{label} has no {field}")
            arguments[f"{label}_{field}"] = repr(_finite(sampler[field], f"{label} {field}"))
    noise_mv = _finite(noise_mv, "noise_mv")
    if noise_mv <= 0:
        raise TrimLogicError(f"noise_mv must be positive, got {noise_mv}")
    arguments["noise_mv"] = repr(noise_mv)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed <= MAX_SEED:
        raise TrimLogicError(f"seed must be a whole number from 0 to {MAX_SEED}, got {seed!r}")
    arguments["seed"] = str(seed)
    return arguments


def figures():
    return tuple(f"{figure}_{phase}_{name}" for phase, name in SAMPLERS
                 for figure in ("code", "passed", "rail", "words"))


def _whole(values, figure, low, high):
    value = values[figure]
    if value != int(value) or not low <= value <= high:
        raise TrimLogicError(f"{TOP} printed {figure} = {value:g}, not a whole number from {low} to {high}")
    return int(value)


def run(executable, arguments, folder):
    """Run the testbench on plusargs in folder and return each sampler's search result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        values = model.run(executable, arguments, figures(), timeout_cycles=TIMEOUT_WORDS, cwd=folder)
    except model.ModelError as error:
        raise TrimLogicError(str(error)) from None

    # check that the testbench read every input as given
    for name, text in arguments.items():
        if name not in values:
            raise TrimLogicError(f"{TOP} did not echo {name}")
        if not math.isclose(values[name], float(text), rel_tol=1e-8, abs_tol=1e-12):
            raise TrimLogicError(f"{TOP} read {name} = {values[name]:g}, {text} was given")

    results = {}
    for phase, name in SAMPLERS:
        label = f"{phase}_{name}"
        results[(phase, name)] = {
            "code": _whole(values, f"code_{label}", -RAIL, RAIL),
            "passed": bool(_whole(values, f"passed_{label}", 0, 1)),
            "at_rail": bool(_whole(values, f"rail_{label}", 0, 1)),
            "words": _whole(values, f"words_{label}", 1, TIMEOUT_WORDS),
        }
    return results


def search(points, noise_mv, seed, folder):
    """Run the logic's trim search in Verilator on each sampler's switching points.

    points maps (phase, name) to up_mv, down_mv and gain_mv, the input at which
    the sampler turns to 1 after 0s and to 0 after 1s with its trim at code 0, and
    its trim gain in mV a code. Returns code, passed, at_rail and words for each.
    """
    arguments = plusargs(points, noise_mv, seed)
    folder = Path(folder)
    executable = build(folder)
    print(f"trim search in Verilator, noise {noise_mv:g} mV rms, seed {seed}, in {folder}", flush=True)
    results = run(executable, arguments, folder)
    for (phase, name), result in results.items():
        flags = ("passed" if result["passed"] else "failed") + (", at its rail" if result["at_rail"] else "")
        print(f"  {phase}_{name}: code {result['code']:+d}, {flags}, {result['words']} words", flush=True)
    return results
