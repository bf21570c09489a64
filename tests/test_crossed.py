"""Crossed corner runs without ngspice"""

import json
import signal
import subprocess
import sys

import pytest

from wasatch import crossed, spice

# name: MOS, res/cap/hbt, junction, vdd, vcc
EXPECTED = {
    "ss_cold_high": ("ss", "wcs", -40, 1.26, 2.625),
    "ff_hot_low": ("ff", "bcs", 125, 1.14, 2.375),
    "ss_cold_fast_passives": ("ss", "bcs", -40, 1.14, 2.375),
    "ff_hot_slow_passives": ("ff", "wcs", 125, 1.14, 2.375),
    "ss_hot_fast_passives": ("ss", "bcs", 125, 1.14, 2.375),
    "ff_cold_slow_passives": ("ff", "wcs", -40, 1.26, 2.625),
}


def header_fields(text):
    """Sections, temperature and supplies of a model header."""
    fields = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".lib"]:
            fields[words[1].rsplit("/", 1)[-1]] = words[2]
        elif words[:1] == [".temp"]:
            fields["temp"] = float(words[1])
        elif words[:1] == [".param"]:
            key, value = words[1].split("=")
            fields[key] = float(value)
    return fields


def expected_fields(process, models, temp, vdd, vcc):
    return {
        "cornerMOSlv.lib": f"mos_{process}", "cornerMOShv.lib": f"mos_{process}",
        "cornerRES.lib": f"res_{models}", "cornerCAP.lib": f"cap_{models}", "cornerHBT.lib": f"hbt_{models}",
        "cornerDIO.lib": f"dio_{process}", "temp": temp, "vdd": vdd, "vcc": vcc,
    }


def test_crossing_table():
    print("the crossing table holds the six crossings and nothing else")
    table = {}
    for name, entry in crossed.CROSSINGS.items():
        assert entry["res"] == entry["cap"] == entry["hbt"], name
        table[name] = (entry["process"], entry["res"], entry["temp"], entry["vdd"], entry["params"]["vcc"])
    assert table == EXPECTED
    assert list(crossed.CROSSINGS) == list(EXPECTED)


@pytest.mark.parametrize("name", list(EXPECTED))
def test_crossing_header(name):
    print(f"header of {name}: sections, junction and both supplies")
    assert header_fields(crossed.header(name)) == expected_fields(*EXPECTED[name])


def test_header_check_catches_swaps():
    print("a header with vdd and vcc swapped, or ss and ff swapped, fails the comparison")
    text = crossed.header("ss_cold_high")
    good = expected_fields(*EXPECTED["ss_cold_high"])
    assert header_fields(text) == good
    swapped = text.replace("vdd=1.26", "vdd=@").replace("vcc=2.625", "vcc=1.26").replace("vdd=@", "vdd=2.625")
    assert header_fields(swapped) != good
    assert header_fields(text.replace("mos_ss", "mos_ff").replace("dio_ss", "dio_ff")) != good
    assert header_fields(crossed.header("ff_cold_slow_passives")) != good


def test_locked_headers_unchanged():
    print("tt is the locked corner's own header, and ss_hot keeps its sections")
    assert crossed.header("tt") == spice.corner_header("tt")
    assert header_fields(spice.corner_header("ss_hot")) == expected_fields("ss", "wcs", 125, 1.14, 2.375)
    assert header_fields(spice.corner_header("ff_cold")) == expected_fields("ff", "bcs", -40, 1.26, 2.625)
    assert header_fields(spice.corner_header("tt")) == expected_fields("tt", "typ", 27, 1.2, 2.5)


def test_printed_names_unroll_loops():
    print("figures a deck prints or echoes, loops unrolled, probes left out")
    ctle = crossed.printed((crossed.bench.DECKS / "ctle_ac.sp").read_text())
    assert [f"boost_db_code{code}" in ctle for code in range(8)] == [True] + [False] * 6 + [True]
    assert "vds_minus_vdsat_mv" in ctle and "boost_db_code$code" not in ctle
    frontend = crossed.printed((crossed.bench.DECKS / "frontend_ac.sp").read_text())
    assert "frontend_boost_db_code7" in frontend and "frontend_boost_db_code3" not in frontend
    clock = crossed.printed((crossed.bench.DECKS / "cml_clkbuf.sp").read_text())
    assert "vce_asleep_v" in clock and not any("(" in name for name in clock)


def full_log(deck, value=1.0):
    text = (crossed.bench.DECKS / f"{deck}.sp").read_text()
    names = crossed.printed(text) + [figure for figure, _ in crossed.DECKS[deck].figures]
    names += [target.figure for target in crossed.DECKS[deck].targets]
    names += [figure for figure, _ in crossed.DECKS[deck].flags]
    values = {name: value for name in names}
    values.update(crossed.DECKS[deck].flags)
    return text, "\n".join(f"{name} = {number:g}" for name, number in values.items()) + "\n"


@pytest.mark.parametrize("deck", list(crossed.DECKS))
def test_complete_log_collects_and_a_short_one_fails(deck):
    print(f"{deck}: every figure present collects, any one missing fails")
    text, log = full_log(deck)
    values = crossed.collect(deck, text, log)
    assert all(values[figure] == 1.0 for figure, _ in crossed.DECKS[deck].figures)
    for figure, _ in crossed.DECKS[deck].figures:
        short = "\n".join(line for line in log.splitlines() if not line.startswith(f"{figure} ="))
        with pytest.raises(crossed.CollectError, match=figure):
            crossed.collect(deck, text, short)


def test_collect_reads_values_and_signs():
    print("values come back as printed, sign and scale kept")
    text, log = full_log("bias_dc")
    log += "vterm_load_shift_mv = -2.35e+01\nwake_settle_ns = 4.70E+00\n"
    values = crossed.collect("bias_dc", text, log)
    assert values["vterm_load_shift_mv"] == pytest.approx(-23.5, rel=1e-9)
    assert values["wake_settle_ns"] == pytest.approx(4.7, rel=1e-9)


@pytest.mark.parametrize("garble", [
    "boost_db_code7 = nan",
    "boost_db_code7 = $&boost",
    "boost_db_code7 = ",
    "boost_db_code7 11.97",
])
def test_garbled_log_fails(garble):
    print(f"a log whose top-code boost reads '{garble}' fails the collection")
    text, log = full_log("ctle_ac")
    garbled = "\n".join(garble if line.startswith("boost_db_code7 =") else line for line in log.splitlines())
    with pytest.raises(crossed.CollectError, match="boost_db_code7"):
        crossed.collect("ctle_ac", text, garbled)
    with pytest.raises(crossed.CollectError):
        crossed.collect("ctle_ac", text, "")


def test_targets_judged_on_both_sides():
    print("a figure above or below its target misses, one inside does not")
    text, log = full_log("bias_dc", value=10.0)
    values = crossed.collect("bias_dc", text, log)
    assert crossed.judge("bias_dc", values) == ([], [])
    for shift in (25.0, -25.0):
        values["vterm_load_shift_mv"] = shift
        assert crossed.judge("bias_dc", values)[1] == [f"vterm_load_shift_mv = {shift:g}, against -20 to 20 mV"]

    text, log = full_log("ctle_ac", value=1.0)
    values = crossed.collect("ctle_ac", text, log)
    values.update(boost_db_code0=4.2, boost_db_code7=11.0, vds_minus_vdsat_mv=500.0)
    assert crossed.judge("ctle_ac", values) == ([], [])
    values["boost_db_code7"] = 5.5
    assert crossed.judge("ctle_ac", values)[1] == ["boost_db_code7 = 5.5, against at least 6 dB"]
    values["boost_db_code7"] = 12.5
    assert crossed.judge("ctle_ac", values)[1] == ["boost_db_code7 = 12.5, against at most 12 dB"]
    values.update(boost_db_code7=11.0, vce_n_v=1.7, vds_minus_vdsat_mv=-3.0)
    assert crossed.judge("ctle_ac", values)[1] == ["vds_minus_vdsat_mv = -3, against at least 0 mV",
                                                   "vce_n_v = 1.7, against at most 1.6 V"]


def test_deck_flags_fail_the_run():
    print("a word clock deck with a missing measure fails")
    text, log = full_log("cmos_wordclk", value=0.0)
    values = crossed.collect("cmos_wordclk", text, log)
    values["missing_measures"] = 2.0
    assert crossed.judge("cmos_wordclk", values)[0] == ["missing_measures = 2, not 0"]


def test_deser4_errors_and_lost_margin_fail_the_run():
    print("a deserialiser run with an error, a stuck output or no capture margin fails; a thin margin misses")
    text, log = full_log("cmos_deser4", value=0.0)
    values = crossed.collect("cmos_deser4", text, log)
    values["capture_margin_pct"] = 35.5
    assert crossed.judge("cmos_deser4", values) == ([], [])
    for flag in ("deser_errors", "errors_data_late_200ps", "errors_data_early_200ps", "stuck_outputs", "no_margin"):
        failed = dict(values, **{flag: 4.0})
        assert crossed.judge("cmos_deser4", failed)[0] == [f"{flag} = 4, not 0"]
    for margin, missed in ((24.9, True), (25.1, False), (12.5, True)):
        misses = crossed.judge("cmos_deser4", dict(values, capture_margin_pct=margin))[1]
        assert misses == ([f"capture_margin_pct = {margin:g}, against at least 25 %"] if missed else [])


def test_deser4_deck_prints_every_flag():
    print("the deserialiser deck prints each flag and figure that the crossings judge")
    names = crossed.printed((crossed.bench.DECKS / "cmos_deser4.sp").read_text())
    deck = crossed.DECKS["cmos_deser4"]
    wanted = [figure for figure, _ in deck.figures] + [figure for figure, _ in deck.flags]
    assert [name for name in wanted if name not in names] == []


def test_dac_wake_flags_and_drift():
    print("a DAC wake run with a dead line or a missing measure fails, a drifting threshold misses")
    text, log = full_log("dac_wake", value=0.0)
    values = crossed.collect("dac_wake", text, log)
    assert set(crossed.printed(text)) >= {"dac_wake_ns", "drift_mv", "dead_lines", "unsettled_lines", "missing_measures"}
    assert crossed.judge("dac_wake", values) == ([], [])
    assert crossed.judge("dac_wake", dict(values, dead_lines=1.0))[0] == ["dead_lines = 1, not 0"]
    assert crossed.judge("dac_wake", dict(values, missing_measures=2.0))[0] == ["missing_measures = 2, not 0"]
    assert crossed.judge("dac_wake", dict(values, unsettled_lines=1.0))[0] == ["unsettled_lines = 1, not 0"]
    assert crossed.judge("dac_wake", dict(values, drift_mv=0.4))[1] == ["drift_mv = 0.4, against at most 0.2 mV"]
    assert crossed.judge("dac_wake", dict(values, drift_mv=0.1)) == ([], [])


def test_records_of_runs_that_did_not_finish(tmp_path, monkeypatch):
    print("a run never started, a worker that left no record and a time-out are failures")
    monkeypatch.setattr(crossed, "FOLDER", tmp_path)
    assert crossed.record("tt", "ctle_ac")["failures"] == ["not run"]
    folder = crossed.run_folder("tt", "ctle_ac")
    folder.mkdir(parents=True)
    assert crossed.record("tt", "ctle_ac")["failures"] == ["the worker ended without a record"]

    text, log = full_log("ctle_ac")
    (folder / "ctle_ac.sp").write_text(text)
    (folder / "ctle_ac.log").write_text(log)
    (folder / "run.json").write_text(json.dumps(dict(error="ngspice exit -24: ", cpu_s=600.2, timed_out=True)))
    assert crossed.record("tt", "ctle_ac")["failures"] == [f"time-out after {crossed.CPU_LIMIT} s of CPU"]

    (folder / "run.json").write_text(json.dumps(dict(error=None, cpu_s=1.0, timed_out=False)))
    (folder / "ctle_ac.log").write_text(log.replace("\nvce_n_v = 1\n", "\nvce_n_v = -nan\n"))
    assert crossed.record("tt", "ctle_ac")["failures"] == ["ctle_ac printed no vce_n_v"]

    soa = "Instance: q.xctle.xq1.qnpn13g2 Model: xq1:npn13g2 |Vce|=1.7 has exceeded Vce_max=1.6\n"
    (folder / "ctle_ac.log").write_text(soa + log)
    result = crossed.record("tt", "ctle_ac")
    assert result["failures"] == [] and result["soa"] == ["q.xctle.xq1.qnpn13g2"]


def test_cpu_limit_stops_a_run():
    print("a process past its CPU limit is stopped by the limit")
    busy = "from wasatch import crossed; crossed.limit_cpu(1)\nwhile True: pass"
    result = subprocess.run([sys.executable, "-c", busy], cwd=spice.ROOT)
    assert result.returncode == -signal.SIGXCPU
