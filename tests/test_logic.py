"""Logic bench tests"""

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


def write_params(name="logic.params", cursors=CURSORS, g_th_mv=2.0):
    return model.write_params(CASES / name, "tt", {BOOST: nyquist_pulse(cursors)}, g_th_mv, 1.0, [0.0] * 6,
                              111, 30.0, noise_mv=1.0, jitter_ps=0.8, seed=1, generator=GENERATOR)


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
    print("h0 200 mV and h1 60 mV at 2 mV a code: medians (h0 + h1) / 2 and (h0 - h1) / 2, 65 and 35 codes")
    targets = logic.file_targets(write_params("two_cursors.params", {0: 0.200, 1: 0.060}))
    print(f"  {targets}")
    assert targets["dlev11"] == pytest.approx(65.0, abs=1e-3)
    assert targets["dlev01"] == pytest.approx(35.0, abs=1e-3)


@pytest.mark.parametrize("h2, h3", [(0.040, -0.016), (-0.040, 0.016)])
def test_second_and_third_cursors_in_both_signs_keep_the_medians(h2, h3):
    # The PRBS-7 period holds every pattern of the two bits before a pair equally often, so each
    # class has the four levels A +- h2 / 2 +- h3 / 2 eight times each, and its median stays at A.
    print(f"h2 {1e3 * h2:+.0f} mV and h3 {1e3 * h3:+.0f} mV: medians stay at 65 and 35 codes")
    targets = logic.file_targets(write_params("four_cursors.params", {0: 0.200, 1: 0.060, 2: h2, 3: h3}))
    print(f"  {targets}")
    assert targets["dlev11"] == pytest.approx(65.0, abs=1e-3)
    assert targets["dlev01"] == pytest.approx(35.0, abs=1e-3)


def test_skewed_class_gives_the_median_and_not_the_mean():
    # With b(n) = b(n-6) xor b(n-7), the bit after a pair is b(n-5) xor b(n-6), so equal cursors of
    # 20 mV at -1, 5 and 6 add -30 mV to a quarter of each class and +10 mV to the rest. The mean
    # stays put and the median moves up 10 mV, which is 5 codes at 2 mV a code.
    print("cursors of 20 mV at -1, 5 and 6: medians 70 and 40 codes where the means are 65 and 35")
    cursors = {-1: 0.020, 0: 0.200, 1: 0.060, 5: 0.020, 6: 0.020}
    targets = logic.file_targets(write_params("skewed.params", cursors))
    print(f"  {targets}")
    assert targets["dlev11"] == pytest.approx(70.0, abs=1e-3)
    assert targets["dlev01"] == pytest.approx(40.0, abs=1e-3)

    print("the same pulse at 4 mV a code halves both targets")
    halved = logic.file_targets(write_params("skewed_coarse.params", cursors, g_th_mv=4.0))
    assert halved["dlev11"] == pytest.approx(35.0, abs=1e-3)
    assert halved["dlev01"] == pytest.approx(20.0, abs=1e-3)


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
                             2.0, 1.0, [0.0] * 6, 111, 30.0, generator=GENERATOR)
    with pytest.raises(logic.LogicError, match="exactly one pulse"):
        logic.file_targets(two)

    t, pulse = nyquist_pulse(CURSORS)
    with pytest.raises(logic.LogicError, match="gain"):
        logic.level_targets(t, pulse, 0.0)


def test_run_case_passes_the_targets(tmp_path):
    print("run_case hands the file's targets to the testbench as +dlev11 and +dlev01")
    params = write_params()
    script = tmp_path / "Vlogic_tb"
    script.write_text(
        "#!/usr/bin/env python3\n"
        "import sys\n"
        "for argument in sys.argv[1:]:\n"
        "    if argument.startswith(('+dlev11=', '+dlev01=')):\n"
        "        name, value = argument[1:].split('=')\n"
        "        print(f'{name}_given = {value}')\n"
        "print('failures = 0')\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    values = logic.run_case(script, params, "cold", ("dlev11_given", "dlev01_given"))
    targets = logic.file_targets(params)
    assert values["dlev11_given"] == pytest.approx(targets["dlev11"], abs=1e-5)
    assert values["dlev01_given"] == pytest.approx(targets["dlev01"], abs=1e-5)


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
    binary = fake_binary(tmp_path, {name: ["failures = 0"] for name, _ in logic.CASES})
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
    outputs = {}
    for index, (name, figures) in enumerate(logic.CASES):
        outputs[name] = [f"{figure} = 1" for figure in figures] + [f"failures = {index % 3}"]
    binary = fake_binary(tmp_path, outputs)
    monkeypatch.setattr(logic, "build", lambda folder: binary)
    monkeypatch.setattr(logic, "reset_test", lambda folder: 2)
    assert logic.main(["--params", str(params), "--dir", str(tmp_path / "bench")]) == 0
    output = capsys.readouterr().out
    expected = sum(index % 3 for index in range(len(logic.CASES)))
    assert f"failures = {expected}\n" in output
    assert "reset_unknown_outputs = 2\n" in output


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

    print("a bring-up that never trained gives an infinite time and no codes")
    binary = fake_binary(tmp_path, {"cold": ["train_us = inf", "failures = 1"],
                                    "wake": ["wake_us = inf", "failures = 1"]})
    result = logic.train(write_params(), tmp_path)
    assert result["train_us"] == float("inf") and result["codes"] is None


def test_train_gives_both_times_and_the_codes(binary, tmp_path, monkeypatch):
    print("train() on a clean pulse: cold training and warm wake near the logic's schedule, codes as trained")
    monkeypatch.setattr(logic, "build", lambda folder: binary)
    result = logic.train(write_params(), tmp_path)
    print(f"  train_us {result['train_us']:.2f}, wake_us {result['wake_us']:.2f}, codes {result['codes']}")
    assert set(result) == {"train_us", "wake_us", "codes"}
    assert 20.0 < result["train_us"] < 32.0
    assert 1.5 < result["wake_us"] < 3.0
    codes = result["codes"]
    assert codes["boost"] == BOOST
    for side in ("ev", "od"):
        assert codes[side]["thp"] == -codes[side]["thm"] > 0
        assert all(abs(codes[side][name]) <= 31 for name in ("trp", "trm", "etr"))
        assert 0 < codes[side]["eth"] <= 255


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
