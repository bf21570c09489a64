"""Trim search tests on measured switching points"""

import math
import re
import stat

import pytest

from wasatch import trim_logic

ROOT = trim_logic.ROOT
DATA = [key for key in trim_logic.SAMPLERS if key[1] != "error"]
ERRORS = [key for key in trim_logic.SAMPLERS if key[1] == "error"]

# six unequal samplers: up, down and gain in mV, every threshold 0.1 mV or more from zero at each code
UNEQUAL = [(5.3, 5.3, 1.0), (-7.1, -7.1, 0.9), (2.2, 1.8, 1.3), (-12.4, -12.4, 0.8), (0.45, 0.35, 1.0),
           (20.9, 20.9, 1.3)]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return trim_logic.build(tmp_path_factory.mktemp("trim_points_tb"))


def same_points(up, down, gain):
    return {key: {"up_mv": up, "down_mv": down, "gain_mv": gain} for key in trim_logic.SAMPLERS}


def first_code_above(offset, gain):
    """Result of the search on a noiseless sampler: the lowest code whose threshold is above 0."""
    return math.ceil(-offset / gain)


def steps_of(offset, gain):
    """Result and measurements of the module's interval halving on a noiseless sampler, checks included."""
    low, high, code = -trim_logic.RAIL, trim_logic.RAIL, 0
    measurements = 0
    while True:
        measurements += 1
        if offset + code * gain < 0:
            low = code + 1
        else:
            high = code
        if low == high:
            return low, measurements + 2
        code = (low + high) // 2


def register_default(name):
    text = (ROOT / "rtl" / "register_block.sv").read_text()
    match = re.search(rf"^\s*{name}\s*<=\s*\d+'d(\d+);", text, re.M)
    assert match, f"no reset value of {name} in the register block"
    return int(match.group(1))


def search_samples(instance):
    text = (ROOT / "rtl" / "trim_control.sv").read_text()
    match = re.search(rf"trim_search {instance} \(.*?\.samples\s*\(7'd(\d+)\)", text, re.S)
    assert match, f"no sample count of {instance} in the trim control"
    return int(match.group(1))


# the logic's own settings

def test_testbench_runs_with_the_register_defaults(binary, tmp_path):
    print("latency, step words and sample counts echo the register block and the trim control")
    arguments = trim_logic.plusargs(same_points(10.3, 10.3, 1.0), 0.01, 1)
    values = trim_logic.model.run(binary, arguments, ("latency_words",), trim_logic.TIMEOUT_WORDS, cwd=tmp_path)
    assert values["latency_words"] == register_default("latency")
    assert values["data_step_words"] == register_default("data_step_words")
    assert values["error_step_words"] == register_default("error_step_words")
    assert values["data_samples"] == search_samples("data_search")
    assert values["error_samples"] == search_samples("error_search")


# known answers

@pytest.mark.parametrize("offset, gain", [(10.3, 1.0), (-10.3, 1.0), (10.3, 0.5), (-3.6, 2.0)])
def test_a_quiet_sampler_lands_on_the_first_code_above_its_offset(tmp_path, offset, gain):
    expected = first_code_above(offset, gain)
    print(f"offset {offset:+g} mV at {gain:g} mV a code, 0.01 mV rms noise: code {expected:+d} on all six")
    results = trim_logic.search(same_points(offset, offset, gain), 0.01, 1, tmp_path)
    code, steps = steps_of(offset, gain)
    assert code == expected
    latency = register_default("latency")
    for key, result in results.items():
        assert result["code"] == expected, key
        assert result["passed"] and not result["at_rail"], key
    for key in DATA:
        assert results[key]["words"] == steps * (latency + register_default("data_step_words")), key
    for key in ERRORS:
        assert results[key]["words"] == steps * (latency + register_default("error_step_words")), key


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_one_millivolt_of_noise_keeps_the_code_within_one(tmp_path, seed):
    print(f"offset +10 mV at 1 mV a code, 1 mV rms, seed {seed}: -10 or -9, never further")
    results = trim_logic.search(same_points(10.0, 10.0, 1.0), 1.0, seed, tmp_path)
    for key, result in results.items():
        assert result["code"] in (-10, -9), key
        assert result["passed"] and not result["at_rail"], key


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_half_the_gain_doubles_the_code(tmp_path, seed):
    print(f"offset +10 mV at 0.5 mV a code, 1 mV rms, seed {seed}: -20 or -19")
    results = trim_logic.search(same_points(10.0, 10.0, 0.5), 1.0, seed, tmp_path)
    for key, result in results.items():
        assert result["code"] in (-20, -19), key
        assert result["passed"], key


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("up, down", [(12.0, 8.0), (13.0, 7.0)])
def test_noise_centres_a_sampler_with_memory(tmp_path, seed, up, down):
    print(f"up {up:g} mV and down {down:g} mV at 1 mV a code, 1 mV rms, seed {seed}: the middle, -10 or -9")
    results = trim_logic.search(same_points(up, down, 1.0), 1.0, seed, tmp_path)
    for key, result in results.items():
        assert result["code"] in (-10, -9), key
        assert result["passed"], key


def test_a_quiet_sampler_with_memory_keeps_its_last_decision(tmp_path):
    # Without noise the sampler holds its state between its two points, and the search reaches
    # that band from the ones, so it stops where the down point crosses zero.
    print("up 12 mV and down 8 mV at 1 mV a code, 0.01 mV rms: -8, the down point's code")
    results = trim_logic.search(same_points(12.0, 8.0, 1.0), 0.01, 1, tmp_path)
    for key, result in results.items():
        assert result["code"] == -8, key
        assert result["passed"], key


def test_memory_wider_than_the_check_fails_it(tmp_path):
    # With 6 mV of memory either side and 1 mV of noise, a sampler keeps its last decision at
    # two codes either side of its middle, so the check of those codes fails.
    print("up 16 mV and down 4 mV at 1 mV a code, 1 mV rms: a code at the edge of the band, not passed")
    results = trim_logic.search(same_points(16.0, 4.0, 1.0), 1.0, 1, tmp_path)
    for key in DATA:
        assert results[key]["code"] == -7 and not results[key]["passed"], key
    for key in ERRORS:
        assert results[key]["code"] in (-12, -7) and not results[key]["passed"], key


@pytest.mark.parametrize("offset, rail", [(40.0, -31), (-40.0, 31)])
def test_an_offset_beyond_the_range_is_at_the_rail(tmp_path, offset, rail):
    print(f"offset {offset:+g} mV at 1 mV a code: code {rail:+d}, at the rail, not passed")
    results = trim_logic.search(same_points(offset, offset, 1.0), 1.0, 1, tmp_path)
    for key, result in results.items():
        assert result["code"] == rail and result["at_rail"] and not result["passed"], key


@pytest.mark.parametrize("offset, rail", [(10.3, -31), (-10.3, 31)])
def test_a_negative_gain_runs_the_search_to_a_rail(tmp_path, offset, rail):
    # The search raises the code on more ones than half, which lowers the threshold of a trim of
    # the wrong sign, so it walks away from the offset and ends at the far rail.
    print(f"offset {offset:+g} mV at -1 mV a code: code {rail:+d}, at the rail, not passed")
    results = trim_logic.search(same_points(offset, offset, -1.0), 0.01, 1, tmp_path)
    for key, result in results.items():
        assert result["code"] == rail and result["at_rail"] and not result["passed"], key


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_unequal_samplers_keep_their_own_codes(tmp_path, order):
    chosen = UNEQUAL if order == "forward" else UNEQUAL[::-1]
    points = {key: {"up_mv": up, "down_mv": down, "gain_mv": gain}
              for key, (up, down, gain) in zip(trim_logic.SAMPLERS, chosen)}
    expected = {key: first_code_above((up + down) / 2, gain)
                for key, (up, down, gain) in zip(trim_logic.SAMPLERS, chosen)}
    assert len(set(expected.values())) == len(expected)
    print(f"six unequal samplers, {order}: {expected}")
    results = trim_logic.search(points, 0.01, 1, tmp_path)
    assert {key: result["code"] for key, result in results.items()} == expected
    assert all(result["passed"] for result in results.values())


def test_a_seed_repeats_and_seeds_split_an_even_count(tmp_path):
    # At -10 the threshold sits on the line's mean, so each search keeps -10 or moves on to -9
    # at even odds, on the error samplers' 4 counted decisions a word as on the data samplers' 64.
    print("offset +10 mV at 1 mV a code, 1 mV rms: seed 1 repeats, seeds 1 to 5 give both -10 and -9")
    points = same_points(10.0, 10.0, 1.0)
    runs = [trim_logic.search(points, 1.0, seed, tmp_path / str(seed)) for seed in (1, 1, 2, 3, 4, 5)]
    assert runs[0] == runs[1]
    for kind in (DATA, ERRORS):
        assert {run[key]["code"] for run in runs[1:] for key in kind} == {-10, -9}


# refused inputs

def test_a_missing_or_bad_input_is_refused_before_the_run(tmp_path):
    print("a missing sampler or field, a stray sampler, a non-finite value, no noise or a bad seed fail")
    points = same_points(10.3, 10.3, 1.0)
    del points[("od", "error")]
    with pytest.raises(trim_logic.TrimLogicError, match="od_error"):
        trim_logic.search(points, 1.0, 1, tmp_path)

    points = same_points(10.3, 10.3, 1.0)
    del points[("ev", "minus")]["gain_mv"]
    with pytest.raises(trim_logic.TrimLogicError, match="ev_minus has no gain_mv"):
        trim_logic.search(points, 1.0, 1, tmp_path)

    points = same_points(10.3, 10.3, 1.0)
    points[("odd", "plus")] = points[("od", "plus")]
    with pytest.raises(trim_logic.TrimLogicError, match="unknown"):
        trim_logic.search(points, 1.0, 1, tmp_path)

    for value in (math.nan, math.inf, "ten"):
        points = same_points(10.3, 10.3, 1.0)
        points[("ev", "plus")]["up_mv"] = value
        with pytest.raises(trim_logic.TrimLogicError, match="ev_plus up_mv"):
            trim_logic.search(points, 1.0, 1, tmp_path)

    for noise in (0.0, -1.0, math.nan):
        with pytest.raises(trim_logic.TrimLogicError, match="noise_mv"):
            trim_logic.search(same_points(10.3, 10.3, 1.0), noise, 1, tmp_path)
    for seed in (-1, 1.5, True, trim_logic.MAX_SEED + 1):
        with pytest.raises(trim_logic.TrimLogicError, match="seed"):
            trim_logic.search(same_points(10.3, 10.3, 1.0), 1.0, seed, tmp_path)


@pytest.mark.parametrize("name, text, message", [
    ("od_error_down_mv", None, "no \\+od_error_down_mv"),
    ("ev_plus_gain_mv", None, "no \\+ev_plus_gain_mv"),
    ("seed", None, "no \\+seed"),
    ("noise_mv", None, "no \\+noise_mv"),
    ("ev_minus_up_mv", "nan", "not a number"),
    ("od_plus_down_mv", "inf", "not a number"),
    ("od_plus_down_mv", "1e999", "not finite"),
    ("ev_error_up_mv", "abc", "not a number"),
    ("ev_error_up_mv", "", "not a number"),
    ("ev_error_up_mv", "1.5.2", "not a number"),
    ("noise_mv", "0", "must be positive"),
    ("seed", "-3", "not a count"),
])
def test_the_testbench_stops_on_a_missing_or_garbled_plusarg(binary, tmp_path, name, text, message):
    print(f"+{name}={text}: the testbench stops with a fatal message")
    arguments = trim_logic.plusargs(same_points(10.3, 10.3, 1.0), 1.0, 1)
    if text is None:
        del arguments[name]
    else:
        arguments[name] = text
    with pytest.raises(trim_logic.TrimLogicError, match=message):
        trim_logic.run(binary, arguments, tmp_path)


def test_the_testbench_stops_at_its_time_out(binary, tmp_path):
    print("a word limit shorter than an error search ends in a fatal time-out")
    arguments = trim_logic.plusargs(same_points(10.3, 10.3, 1.0), 1.0, 1)
    with pytest.raises(trim_logic.model.ModelError, match="time-out"):
        trim_logic.model.run(binary, arguments, (), timeout_cycles=100, cwd=tmp_path)


# a broken testbench

def good_lines(arguments, code=-10):
    lines = [f"{name} = {value}" for name, value in arguments.items()]
    for phase, name in trim_logic.SAMPLERS:
        label = f"{phase}_{name}"
        lines += [f"code_{label} = {code}", f"passed_{label} = 1", f"rail_{label} = 0", f"words_{label} = 40"]
    return lines


def fake_binary(folder, lines, exit_code=0):
    script = folder / "Vtrim_points_tb"
    script.write_text("#!/usr/bin/env python3\nimport sys\n"
                      f"print({chr(10).join(lines)!r})\nsys.exit({exit_code})\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_a_well_formed_output_is_read_by_sampler(tmp_path):
    print("a stand-in printing every figure gives six results with whole codes and flags")
    arguments = trim_logic.plusargs(same_points(10.3, 10.3, 1.0), 1.0, 7)
    lines = good_lines(arguments)
    lines[lines.index("code_od_minus = -10")] = "code_od_minus = 4"
    results = trim_logic.run(fake_binary(tmp_path, lines), arguments, tmp_path / "run")
    assert results[("od", "minus")] == {"code": 4, "passed": True, "at_rail": False, "words": 40}
    assert results[("ev", "plus")]["code"] == -10


@pytest.mark.parametrize("change, message", [
    ("drop code_ev_error", "printed no code_ev_error"),
    ("drop od_plus_gain_mv", "did not echo od_plus_gain_mv"),
    ("fatal", "stopped"),
    ("exit", "exited with 3"),
    ("code 40", "code_ev_plus = 40"),
    ("code half", "code_ev_plus = -9.5"),
    ("flag 2", "passed_od_error = 2"),
    ("echo swapped", "read ev_plus_up_mv"),
])
def test_a_broken_output_fails(tmp_path, change, message):
    print(f"a stand-in testbench with {change} fails")
    arguments = trim_logic.plusargs(same_points(10.3, 10.3, 1.0), 1.0, 7)
    lines = good_lines(arguments)
    exit_code = 0
    if change.startswith("drop"):
        lines = [line for line in lines if not line.startswith(change.split()[1] + " ")]
    elif change == "fatal":
        lines.append("[0] %Fatal: trim_points_tb.sv:1: Assertion failed")
    elif change == "exit":
        exit_code = 3
    elif change == "code 40":
        lines[lines.index("code_ev_plus = -10")] = "code_ev_plus = 40"
    elif change == "code half":
        lines[lines.index("code_ev_plus = -10")] = "code_ev_plus = -9.5"
    elif change == "flag 2":
        lines[lines.index("passed_od_error = 1")] = "passed_od_error = 2"
    else:
        lines[lines.index("ev_plus_up_mv = 10.3")] = "ev_plus_up_mv = 10.3e-3"
    with pytest.raises(trim_logic.TrimLogicError, match=message):
        trim_logic.run(fake_binary(tmp_path, lines, exit_code), arguments, tmp_path / "run")


def test_a_missing_binary_or_source_fails(tmp_path, monkeypatch):
    print("a missing testbench binary or source file fails")
    arguments = trim_logic.plusargs(same_points(10.3, 10.3, 1.0), 1.0, 1)
    with pytest.raises(trim_logic.TrimLogicError, match="not found"):
        trim_logic.run(tmp_path / "Vtrim_points_tb", arguments, tmp_path)
    monkeypatch.setattr(trim_logic, "SOURCES", (tmp_path / "trim_search.sv",) + trim_logic.SOURCES[1:])
    with pytest.raises(trim_logic.TrimLogicError, match="not found"):
        trim_logic.search(same_points(10.3, 10.3, 1.0), 1.0, 1, tmp_path)
