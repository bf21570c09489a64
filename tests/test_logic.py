"""Logic bench tests"""

import importlib.util
import os
import stat
import tempfile
from pathlib import Path

import numpy as np
import pytest

from pulses import nyquist_pulse
from wasatch import logic, model

# parameter files the tests write, in a folder of their own
CASES = Path(tempfile.mkdtemp(prefix="wasatch_logic_cases_"))
GENERATOR = "tests/test_logic.py through wasatch.model.write_params"
UI = 100e-12
BOOST = 5
CURSORS = {-1: 0.010, 0: 0.200, 1: 0.100, 2: 0.020, 3: -0.008, 4: 0.004}
TRIM_MV = [2.0, 2.0, 3.0] * 2


def write_params(name="logic.params", cursors=CURSORS, g_th_mv=2.0):
    return model.write_params(CASES / name, "tt", {BOOST: nyquist_pulse(cursors)},
                              model.samplers(g_th_mv, TRIM_MV, 0.0), 111, 30.0, noise_mv=1.0, jitter_ps=0.8, seed=1,
                              generator=GENERATOR)


def fake_binary(folder, outputs, exit_codes=None):
    """A stand-in testbench that prints the lines given for each +case and exits with its code."""
    script = folder / "Vlogic_tb"
    table = {name: "\n".join(lines) for name, lines in outputs.items()}
    script.write_text(
        "#!/usr/bin/env python3\n"
        "import sys\n"
        f"table = {table!r}\n"
        f"codes = {dict(exit_codes or {})!r}\n"
        "name = next(a[6:] for a in sys.argv if a.startswith('+case='))\n"
        "print(table.get(name, ''))\n"
        "sys.exit(codes.get(name, 0))\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


# level targets

def test_targets_of_a_two_cursor_pulse_are_the_means():
    print("h0 200 mV and h1 60 mV: medians (h0 + h1) / 2 and (h0 - h1) / 2, 130 and 70 mV")
    targets = logic.file_targets(write_params("two_cursors.params", {0: 0.200, 1: 0.060}))
    print(f"  {targets}")
    assert targets["dlev11"] == pytest.approx(130.0, abs=2e-3)
    assert targets["dlev01"] == pytest.approx(70.0, abs=2e-3)


@pytest.mark.parametrize("h2, h3", [(0.040, -0.016), (-0.040, 0.016)])
def test_second_and_third_cursors_in_both_signs_keep_the_medians(h2, h3):
    # The PRBS-7 period holds every pattern of the two bits before a pair equally often, so each
    # class has the four levels A +- h2 / 2 +- h3 / 2 eight times each, and its median stays at A.
    print(f"h2 {1e3 * h2:+.0f} mV and h3 {1e3 * h3:+.0f} mV: medians stay at 130 and 70 mV")
    targets = logic.file_targets(write_params("four_cursors.params", {0: 0.200, 1: 0.060, 2: h2, 3: h3}))
    print(f"  {targets}")
    assert targets["dlev11"] == pytest.approx(130.0, abs=2e-3)
    assert targets["dlev01"] == pytest.approx(70.0, abs=2e-3)


def test_skewed_class_gives_the_median_and_not_the_mean():
    # With b(n) = b(n-6) xor b(n-7), the bit after a pair is b(n-5) xor b(n-6), so equal cursors of
    # 20 mV at -1, 5 and 6 add -30 mV to a quarter of each class and +10 mV to the rest. The mean
    # stays put and the median moves up 10 mV.
    print("cursors of 20 mV at -1, 5 and 6: medians 140 and 80 mV where the means are 130 and 70")
    cursors = {-1: 0.020, 0: 0.200, 1: 0.060, 5: 0.020, 6: 0.020}
    targets = logic.file_targets(write_params("skewed.params", cursors))
    print(f"  {targets}")
    assert targets["dlev11"] == pytest.approx(140.0, abs=2e-3)
    assert targets["dlev01"] == pytest.approx(80.0, abs=2e-3)

    print("the file's DAC gains leave the targets in mV alone, and 2 mV a code gives 70 and 40 codes")
    coarse = logic.file_targets(write_params("skewed_coarse.params", cursors, g_th_mv=4.0))
    assert coarse == pytest.approx(targets)
    codes = logic.level_targets(*nyquist_pulse(cursors), 2e-3)
    assert codes["dlev11"] == pytest.approx(70.0, abs=1e-3)
    assert codes["dlev01"] == pytest.approx(40.0, abs=1e-3)


def test_targets_refuse_a_missing_garbled_or_ambiguous_file(tmp_path):
    print("a missing file, a garbled pulse, two pulses or a zero threshold gain fail")
    with pytest.raises(logic.LogicError, match="not found"):
        logic.file_targets(tmp_path / "none.params")

    text = write_params().read_text()
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text.replace("pulse 5", "pulse five"))
    with pytest.raises(logic.LogicError):
        logic.file_targets(garbled)

    two = model.write_params(tmp_path / "two.params", "tt", {4: nyquist_pulse(CURSORS), BOOST: nyquist_pulse(CURSORS)},
                             model.samplers(2.0, TRIM_MV, 0.0), 111, 30.0, generator=GENERATOR)
    with pytest.raises(logic.LogicError, match="exactly one pulse"):
        logic.file_targets(two)

    t, pulse = nyquist_pulse(CURSORS)
    with pytest.raises(logic.LogicError, match="gain"):
        logic.level_targets(t, pulse, 0.0)


def test_run_case_passes_the_targets(tmp_path):
    print("run_case hands the file's targets to the testbench as +dlev11_mv and +dlev01_mv")
    params = write_params()
    script = tmp_path / "Vlogic_tb"
    script.write_text(
        "#!/usr/bin/env python3\n"
        "import sys\n"
        "for argument in sys.argv[1:]:\n"
        "    if argument.startswith(('+dlev11_mv=', '+dlev01_mv=')):\n"
        "        name, value = argument[1:].split('_mv=')\n"
        "        print(f'{name}_given = {value}')\n"
        "print('failures = 0')\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    values = logic.run_case(script, params, "cold", ("dlev11_given", "dlev01_given"))
    targets = logic.file_targets(params)
    assert values["dlev11_given"] == pytest.approx(targets["dlev11"], abs=1e-5)
    assert values["dlev01_given"] == pytest.approx(targets["dlev01"], abs=1e-5)


def test_run_case_runs_in_its_own_folder(tmp_path):
    print("a case runs in the folder it is given, never beside the shared binary")
    params = write_params()
    shared = tmp_path / "shared"
    shared.mkdir()
    script = shared / "Vlogic_tb"
    script.write_text(
        "#!/usr/bin/env python3\n"
        "import pathlib\n"
        "pathlib.Path('written').write_text('x')\n"
        "print('failures = 0')\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    logic.run_case(script, params, "cold", folder=tmp_path / "run")
    assert (tmp_path / "run" / "written").is_file() and not (shared / "written").exists()
    logic.run_case(script, params, "cold")
    assert not (shared / "written").exists()


# bench

def test_failures_of_every_case_are_summed_in_either_order(tmp_path):
    print("failed checks of two cases sum, whichever case comes first")
    params = write_params()
    binary = fake_binary(tmp_path, {
        "alpha": ["FAIL: one", "train_us = 25.5", "checks = 4", "failures = 2"],
        "beta": ["FAIL: two", "wake_us = 2.2", "checks = 5", "failures = 3"],
        "gamma": ["pass: three", "wake_us = 2.2", "checks = 1", "failures = 0"],
    })
    cases = [("alpha", ("train_us",)), ("beta", ("wake_us",)), ("gamma", ("wake_us",))]
    for order in (cases, cases[::-1]):
        total, broken = logic.run_cases(binary, params, order)
        assert total == 5 and broken == []


@pytest.mark.parametrize("lines, exit_code, message", [
    (["checks = 3", "failures = 0"], 0, "printed no train_us"),
    (["train_us = 25.5", "checks = 3"], 0, "printed no failures"),
    (["%Error: logic_tb.sv:10: something broke", "train_us = 25.5", "failures = 0"], 0, "stopped"),
    (["train_us = 25.5", "failures = 0"], 3, "exited with 3"),
    (["train_us = 25.5", "failures = 1.5"], 0, "failures = 1.5"),
])
def test_missing_figure_or_crash_is_a_bench_failure(tmp_path, lines, exit_code, message):
    print(f"a case that ends with {message!r} breaks the bench instead of counting")
    params = write_params()
    binary = fake_binary(tmp_path, {"alpha": lines, "beta": ["train_us = 20", "failures = 4"]}, {"alpha": exit_code})
    with pytest.raises(logic.LogicError, match=message):
        logic.run_case(binary, params, "alpha", ("train_us",))
    total, broken = logic.run_cases(binary, params, [("alpha", ("train_us",)), ("beta", ("train_us",))])
    assert broken == ["alpha"] and total == 4


def test_missing_binary_or_parameter_file_fails(tmp_path):
    print("a missing testbench binary or parameter file is refused")
    params = write_params()
    binary = fake_binary(tmp_path, {"alpha": ["failures = 0"]})
    with pytest.raises(logic.LogicError, match="not found"):
        logic.run_case(tmp_path / "none", params, "alpha")
    with pytest.raises(logic.LogicError, match="not found"):
        logic.run_case(binary, tmp_path / "none.params", "alpha")


def test_bench_exits_non_zero_without_a_total_when_a_case_breaks(tmp_path, monkeypatch, capsys):
    print("a broken case or a failed build gives a non-zero exit and no failures figure")
    params = write_params()
    binary = fake_binary(tmp_path, {name: ["failures = 0"] for name, *_ in logic.CASES})
    monkeypatch.setattr(logic, "build", lambda folder: binary)
    monkeypatch.setattr(logic, "reset_test", lambda folder: 0)
    assert logic.main(["--params", str(params), "--dir", str(tmp_path / "bench")]) == 1
    output = capsys.readouterr().out
    assert "failures =" not in output and "reset_unknown_outputs = 0" in output

    def broken_build(folder):
        raise logic.LogicError("Verilator build of logic_tb failed")
    monkeypatch.setattr(logic, "build", broken_build)
    assert logic.main(["--params", str(params), "--dir", str(tmp_path / "bench")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_bench_prints_the_sum_and_the_reset_count(tmp_path, monkeypatch, capsys):
    print("every case finishing gives the summed failures and the reset count")
    params = write_params()
    names = list(dict.fromkeys(name for name, *_ in logic.CASES))
    outputs = {}
    for name, figures, *_ in logic.CASES:
        outputs[name] = [f"{figure} = 1" for figure in figures] + [f"failures = {names.index(name) % 3}"]
    binary = fake_binary(tmp_path, outputs)
    monkeypatch.setattr(logic, "build", lambda folder: binary)
    monkeypatch.setattr(logic, "reset_test", lambda folder: 2)
    assert logic.main(["--params", str(params), "--dir", str(tmp_path / "bench")]) == 0
    output = capsys.readouterr().out
    expected = sum(names.index(name) % 3 for name, *_ in logic.CASES)
    assert f"failures = {expected}\n" in output
    assert "reset_unknown_outputs = 2\n" in output


def test_case_with_its_own_file_runs_on_it(tmp_path, capsys):
    print("a case listed with a parameter file gets that file's targets, the others the bench's")
    params = write_params()
    own = write_params("own.params", {0: 0.300, 1: 0.060})
    script = tmp_path / "Vlogic_tb"
    script.write_text(
        "#!/usr/bin/env python3\n"
        "import sys\n"
        "for argument in sys.argv[1:]:\n"
        "    if argument.startswith('+dlev11_mv='):\n"
        "        print(f'dlev11_given = {argument[11:]}')\n"
        "print('failures = 0')\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    total, broken = logic.run_cases(script, params, [("alpha", ("dlev11_given",)),
                                                     ("beta", ("dlev11_given",), own)])
    output = capsys.readouterr().out
    assert total == 0 and broken == []
    assert f"alpha: 0 failed of 0 checks, dlev11_given {logic.file_targets(params)['dlev11']:g}" in output
    assert "beta on own.params: 0 failed of 0 checks, dlev11_given 180" in output


def test_dfe_files_are_the_generator_output(tmp_path):
    print("the DFE cases' parameter files are what their committed generator writes")
    generator = Path(__file__).parent / "cases" / "make_dfe_pulses.py"
    spec = importlib.util.spec_from_file_location("make_dfe_pulses", generator)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    written = module.write(tmp_path)
    files = {path for _, _, *own in logic.CASES for path in own}
    assert {path.name for path in written} == {Path(path).name for path in files}
    for path in written:
        assert (logic.CASE_FILES / path.name).read_text() == path.read_text()

    print("h1 of +60 and -60 mV: dLev(1,1) and dLev(0,1) swap, 180 and 120 mV")
    plus = logic.file_targets(logic.CASE_FILES / "dfe_h1_plus.params")
    minus = logic.file_targets(logic.CASE_FILES / "dfe_h1_minus.params")
    assert plus["dlev11"] == pytest.approx(180, abs=0.1)
    assert plus["dlev01"] == pytest.approx(120, abs=0.1)
    assert minus["dlev11"] == pytest.approx(plus["dlev01"], abs=1e-6)
    assert minus["dlev01"] == pytest.approx(plus["dlev11"], abs=1e-6)


@pytest.mark.parametrize("printed, count", [("reset_unknown_outputs = 0", 0), ("reset_unknown_outputs = 7", 7),
                                            ("iverilog: syntax error", None)])
def test_reset_count_is_read_from_make(tmp_path, monkeypatch, printed, count):
    print(f"reset test output {printed!r}")
    make = tmp_path / "make"
    make.write_text(f"#!/bin/sh\necho '{printed}'\nexit {0 if count == 0 else 2}\n")
    make.chmod(make.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    if count is None:
        with pytest.raises(logic.LogicError, match="no reset_unknown_outputs"):
            logic.reset_test(tmp_path / "rtl")
    else:
        assert logic.reset_test(tmp_path / "rtl") == count


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return logic.build(tmp_path_factory.mktemp("logic_tb"))


def test_trim_range_case_end_to_end(binary):
    print("trim_range on a clean pulse at boost code 5: TRIM_RANGE on sampler 3, every check passing")
    values = logic.run_case(binary, write_params(), "trim_range", ("cause", "index"))
    assert values["failures"] == 0 and values["checks"] >= 5
    assert values["cause"] == 2 and values["index"] == 3


def code_lines(**changes):
    codes = {figure: 0 for figure in logic.code_figures()}
    codes.update(code_ev_thp=4, code_ev_thm=-4, code_od_eth=-3, code_boost=BOOST, **changes)
    return [f"{figure} = {value}" for figure, value in codes.items()]


def test_trained_codes_are_read_from_the_cold_case(tmp_path, monkeypatch):
    print("train() gathers the cold case's code figures by phase, signs kept")
    binary = fake_binary(tmp_path, {"cold": ["train_us = 25.5", *code_lines(), "failures = 0"],
                                    "wake": ["wake_us = 1.9", "failures = 0"]})
    monkeypatch.setattr(logic, "build", lambda folder: binary)
    result = logic.train(write_params(), tmp_path)
    assert result["train_us"] == 25.5 and result["wake_us"] == 1.9
    assert result["codes"]["boost"] == BOOST
    assert result["codes"]["ev"]["thp"] == 4 and result["codes"]["ev"]["thm"] == -4
    assert result["codes"]["od"]["eth"] == -3 and result["codes"]["od"]["thp"] == 0
    assert set(result["codes"]["ev"]) == set(logic.CODE_NAMES)


def test_missing_or_fractional_codes_fail(tmp_path, monkeypatch):
    print("a trained cold case without its codes, or with a code that is not whole, fails")
    wake = ["wake_us = 1.9", "failures = 0"]
    lines = [line for line in code_lines() if not line.startswith("code_od_trm")]
    binary = fake_binary(tmp_path, {"cold": ["train_us = 25.5", *lines, "failures = 0"], "wake": wake})
    monkeypatch.setattr(logic, "build", lambda folder: binary)
    with pytest.raises(logic.LogicError, match="code_od_trm"):
        logic.train(write_params(), tmp_path)

    binary = fake_binary(tmp_path, {"cold": ["train_us = 25.5", *code_lines(code_ev_trp=1.5), "failures = 0"],
                                    "wake": wake})
    with pytest.raises(logic.LogicError, match="code_ev_trp"):
        logic.train(write_params(), tmp_path)

    print("a bring-up that never trained gives no time and no codes")
    binary = fake_binary(tmp_path, {"cold": ["train_us = inf", "fail_cause = 7", "fail_index = 0", "failures = 1"],
                                    "wake": ["wake_us = inf", "failures = 1"]})
    result = logic.train(write_params(), tmp_path)
    assert "train_us" not in result and "wake_us" not in result and result["codes"] is None
    assert result["failures"] == {"cold": 1, "wake": 1}


@pytest.mark.parametrize("cold_failures, wake_failures", [(1, 0), (0, 2)])
def test_a_case_with_a_failed_check_gives_no_time(tmp_path, monkeypatch, cold_failures, wake_failures):
    print(f"cold with {cold_failures} and wake with {wake_failures} failed checks: only a clean case gives its time")
    binary = fake_binary(tmp_path, {"cold": ["train_us = 25.5", *code_lines(), f"failures = {cold_failures}"],
                                    "wake": ["wake_us = 1.9", f"failures = {wake_failures}"]})
    monkeypatch.setattr(logic, "build", lambda folder: binary)
    result = logic.train(write_params(), tmp_path)
    assert ("train_us" in result) == (cold_failures == 0)
    assert ("wake_us" in result) == (wake_failures == 0)
    assert result.get("train_us", 25.5) == 25.5 and result.get("wake_us", 1.9) == 1.9
    assert result["failures"] == {"cold": cold_failures, "wake": wake_failures}
    assert result["codes"]["ev"]["thp"] == 4


@pytest.mark.parametrize("even, odd", [(200, 150), (150, 200), (-200, 150)])
def test_reach_is_the_larger_level_over_full_scale(even, odd):
    print(f"dLev(1,1) {even} and {odd} codes: reach 200 / 255 = 78.4 %")
    codes = {"ev": {"eth": even}, "od": {"eth": odd}}
    assert logic.reach_pct(codes) == pytest.approx(100 * 200 / 255, abs=1e-9)


@pytest.mark.parametrize("codes", [{"ev": {"eth": 100}}, {"ev": {"eth": 100}, "od": {"thp": 3}},
                                   {"ev": {"eth": 100}, "od": {"eth": 256}}, {"ev": {"eth": 1.5}, "od": {"eth": 9}},
                                   None])
def test_reach_refuses_missing_or_garbled_codes(codes):
    print(f"reach of {codes} fails")
    with pytest.raises(logic.LogicError):
        logic.reach_pct(codes)


def test_train_gives_both_times_and_the_codes(binary, tmp_path, monkeypatch):
    print("train() on a clean pulse: cold training and warm wake near the logic's schedule, codes as trained")
    monkeypatch.setattr(logic, "build", lambda folder: binary)
    result = logic.train(write_params(), tmp_path)
    print(f"  train_us {result['train_us']:.2f}, wake_us {result['wake_us']:.2f}, codes {result['codes']}")
    assert set(result) == {"train_us", "wake_us", "codes", "failures"}
    assert result["failures"] == {"cold": 0, "wake": 0}
    assert 20.0 < result["train_us"] < 32.0
    assert 1.5 < result["wake_us"] < 3.0
    codes = result["codes"]
    assert codes["boost"] == BOOST
    for side in ("ev", "od"):
        assert codes[side]["thp"] == -codes[side]["thm"] > 0
        assert all(abs(codes[side][name]) <= 31 for name in ("trp", "trm", "etr"))
        assert 0 < codes[side]["eth"] <= 255


@pytest.mark.parametrize("name, sign", [("dfe_h1_plus.params", 1), ("dfe_h1_minus.params", -1)])
def test_dfe_case_end_to_end(binary, name, sign):
    print(f"dfe on {name}: speculative pins at {sign:+d} x 15.4 codes, every check passing")
    values = logic.run_case(binary, logic.CASE_FILES / name, "dfe", ("alpha_pin_error", "alpha"))
    assert values["failures"] == 0 and values["checks"] >= 20
    assert values["alpha_pin_error"] <= 2.5
    assert values["alpha"] == pytest.approx(sign * 60 / 2 / 1.93293, abs=2.5)


def test_cold_case_that_cannot_reach_its_level_stops_at_the_rail(binary, tmp_path):
    # At 0.5 mV a code the 286 mV level of this pulse needs 572 codes, past the DAC's 255.
    print("h0 + h1 of 572 mV at 0.5 mV a code: the cold case stops with CODE_RAIL and gives no time")
    params = model.write_params(tmp_path / "quarter.params", "tt", {BOOST: nyquist_pulse({0: 0.512, 1: 0.060})},
                                model.samplers(0.5, TRIM_MV, 0.0), 111, 30.0, noise_mv=1.0, jitter_ps=0.8, seed=1,
                                generator=GENERATOR)
    values = logic.run_case(binary, params, "cold", ("train_us", "fail_cause", "fail_index"))
    assert values["failures"] > 0 and values["train_us"] == float("inf")
    assert values["fail_cause"] == 7 and values["fail_index"] in (0, 2)


@pytest.mark.parametrize("failures, codes, printed, absent", [
    ({"cold": 1, "wake": 0}, {"ev": {"eth": 120}, "od": {"eth": 200}},
     ["wake_us = 1.9  (", "train_us = 320  (model, 1 failed", "reach_pct = 78.4314"], ["train_us = 25.5"]),
    ({"cold": 0, "wake": 3}, {"ev": {"eth": 200}, "od": {"eth": 120}},
     ["train_us = 25.5  (", "wake_us = 320  (model, 3 failed", "reach_pct = 78.4314"], ["wake_us = 1.9"]),
    ({"cold": 1, "wake": 1}, None, ["train_us = 320  (", "wake_us = 320  ("], ["reach_pct ="]),
])
def test_blocks_prints_clean_times_or_the_case_time_out(monkeypatch, capsys, tmp_path, failures, codes, printed,
                                                      absent):
    print(f"failed checks {failures}: blocks prints {printed}, each failed case at its 320 us time-out, and no {absent}")
    assert logic.CASE_US == pytest.approx(320.0)
    from wasatch import bench

    class Runner:
        folder = tmp_path
        corner = "tt"

    class Budget:
        @staticmethod
        def budget(*pulse, **options):
            return {"width_ui": 0.9, "height": 0.2}

    result = {"failures": failures, "codes": codes}
    result.update({figure: value for figure, value, case in (("train_us", 25.5, "cold"), ("wake_us", 1.9, "wake"))
                   if failures[case] == 0})
    monkeypatch.setattr(bench, "write_model_params", lambda runner, figures, path: path)
    monkeypatch.setattr(logic, "load_budget", lambda: Budget)
    monkeypatch.setattr(logic, "train", lambda params, folder: result)
    capsys.readouterr()
    bench.model_figures(Runner(), {"pulse": ((), ())})
    output = capsys.readouterr().out
    for line in printed:
        assert line in output
    for line in absent:
        assert line not in output


@pytest.mark.parametrize("name, figure, value", [("scan", "scan_points", 64), ("sleep_scan", "wake_us", None)])
def test_scan_cases_end_to_end(binary, name, figure, value):
    print(f"{name} on a clean pulse at boost code 5, points driven one at a time through the registers")
    values = logic.run_case(binary, write_params(), name, (figure,))
    print(f"  {values}")
    assert values["failures"] == 0 and values["checks"] >= 15
    if value is not None:
        assert values[figure] == value
    else:
        assert 1.5 < values[figure] < 4.0
