"""Trim bench tests"""

import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

from wasatch import slice as rx
from wasatch import trim

from test_rtl import BENCHES, RTL, run_bench

# true trim gains of the stand-in samplers (V a code), unlike the design's 2 and 3 mV
GAIN = {"speculative": 2.4e-3, "error": 2.6e-3}

# clock-to-output of the stand-in flip-flops, well inside the read delay
CLOCK_TO_Q = 30e-12

# first even sampling edge of the stand-in; the odd ones fall half a period later
FIRST_EDGE = 0.215e-9

OFFSETS = {("ev", "plus"): 5.3e-3, ("ev", "minus"): -17.1e-3, ("ev", "error"): 2.2e-3,
           ("od", "plus"): -32.4e-3, ("od", "minus"): 0.4e-3, ("od", "error"): 40.9e-3}


def gain_of(key, gains=GAIN):
    return gains[trim.KIND[key[1]]]


def test_switching_point_counts_zeros_on_the_way_up():
    ones = [0] * 5 + [1] * 7
    assert trim.switching_point(np.arange(-10e-3, 14e-3, 2e-3), ones) == pytest.approx(-1e-3)
    assert trim.switching_point(np.arange(-10e-3, 2e-3, 1e-3), ones) == pytest.approx(-5.5e-3)


def test_switching_point_counts_ones_on_the_way_down():
    ones = [1] * 3 + [0] * 9
    assert trim.switching_point(np.arange(10e-3, -14e-3, -2e-3), ones) == pytest.approx(5e-3)


def test_switching_point_averages_dithered_decisions():
    # a point 0.5 mV above the fourth decision, dithered by noise, still counts 4 zeros
    assert trim.switching_point(np.arange(0.0, 8e-3, 1e-3), [0, 0, 1, 0, 0, 1, 1, 1]) == pytest.approx(3.5e-3)


def test_switching_point_follows_uneven_steps():
    inputs = [-24e-3, -20e-3, -16e-3, -8e-3, -6e-3, -4e-3, -2e-3, 0.0, 2e-3, 4e-3]
    assert trim.switching_point(inputs, [0] * 5 + [1] * 5) == pytest.approx(-5e-3)


def test_switching_point_is_infinite_past_the_slope():
    rising, falling = np.arange(-10e-3, -2e-3, 1e-3), np.arange(10e-3, 2e-3, -1e-3)
    assert trim.switching_point(rising, [0] * 8) == math.inf
    assert trim.switching_point(rising, [1] * 8) == -math.inf
    assert trim.switching_point(falling, [0] * 8) == math.inf
    assert trim.switching_point(falling, [1] * 8) == -math.inf


def test_switching_point_refuses_unequal_lengths_and_a_ramp_that_turns():
    with pytest.raises(trim.TrimError):
        trim.switching_point([0.0, 1e-3, 2e-3], [0, 1])
    with pytest.raises(trim.TrimError):
        trim.switching_point([0.0, 2e-3, 1e-3, 3e-3], [0, 0, 1, 1])
    with pytest.raises(trim.TrimError):
        trim.switching_point([0.0], [1])


def test_code0_offset_adds_the_memory_of_the_last_ramp_that_turned_to_ramp_a():
    key = ("od", "error")
    a = {(*key, "down"): 10e-3}
    b = {(*key, "up"): -1e-3, (*key, "down"): -5e-3}
    c = {(*key, "up"): 3e-3, (*key, "down"): 1e-3}
    assert trim.code0_offset(a, (c, b), key) == pytest.approx(11e-3)
    assert trim.code0_offset(a, (b, c), key) == pytest.approx(12e-3)
    beyond = {(*key, "up"): math.inf, (*key, "down"): 1e-3}
    assert trim.code0_offset(a, (beyond, b), key) == pytest.approx(12e-3)
    assert trim.code0_offset(a, (beyond, beyond), key) is None
    assert trim.code0_offset({(*key, "down"): -math.inf}, (c, b), key) is None


def test_schedule_runs_ramps_in_order_with_their_steps():
    schedule = trim.Schedule()
    (direction, start, end), = schedule.slopes["a"]
    assert direction == "down" and start == pytest.approx(trim.START)
    assert end - start == pytest.approx(2 * trim.A_SPAN / trim.A_STEP * trim.PERIOD)
    assert schedule.level(start) == pytest.approx(trim.A_SPAN) and schedule.level(end) == pytest.approx(-trim.A_SPAN)
    assert schedule.stops["a"] < schedule.slopes["b"][0][1] < schedule.stops["b"] < schedule.slopes["c"][0][1]
    for ramp in ("b", "c"):
        (up, rise, top), (down, fall, bottom) = schedule.slopes[ramp]
        assert (up, down) == ("up", "down")
        assert schedule.level(rise) == pytest.approx(-trim.SPAN[ramp])
        assert schedule.level(top) == pytest.approx(trim.SPAN[ramp])
        assert fall - top == pytest.approx(trim.HOLD)
        # a fine step of 2 mV within FINE of zero, coarse beyond
        middle = (rise + top) / 2
        slope = (schedule.level(middle + 1e-12) - schedule.level(middle - 1e-12)) / 2e-12
        assert slope * trim.PERIOD == pytest.approx(trim.STEP[ramp])
    assert schedule.level(schedule.slopes["b"][0][1] - trim.SETTLE / 2) == pytest.approx(-trim.SPAN["b"])


def test_ramp_source_carries_the_schedule_and_the_noise():
    text = trim.Schedule().source()
    assert text.startswith("vramp ramp 0 pwl(0.000000e+00 0.096 1.000000e-08 0.096 ")
    assert re.search(r"^vnoise noise 0 dc 0 trrandom\(2 1e-10 \S+ 0\.001 0\)$", text, re.M)
    deck = trim.DECK.read_text()
    for name in ("ramps.spice", "codes.spice", "slice.spice", "trim_levels.spice"):
        assert f".include {name}" in deck


def sine_clock(t, first):
    return np.sin(2 * np.pi * (t - first) / trim.PERIOD)


def test_sampling_edges_are_the_rising_crossings_a_period_apart():
    t = np.arange(0.0, 14e-9, 2e-12)
    after = trim.START - trim.SETTLE
    assert after == pytest.approx(9.6e-9)
    edges = trim.sampling_edges(t, sine_clock(t, 0.215e-9))
    assert edges[0] == pytest.approx(9.615e-9, abs=0.1e-12)
    assert np.allclose(np.diff(edges), trim.PERIOD, atol=0.1e-12)
    odd = trim.sampling_edges(t, sine_clock(t, 0.315e-9))
    assert odd[0] == pytest.approx(9.715e-9, abs=0.1e-12)


def test_sampling_edges_refuse_a_missing_edge_or_a_short_run():
    t = np.arange(0.0, 14e-9, 2e-12)
    clock = sine_clock(t, 0.215e-9)
    clock[(t > 12.0e-9) & (t < 12.3e-9)] = -1.0
    with pytest.raises(trim.TrimError, match="apart"):
        trim.sampling_edges(t, clock)
    with pytest.raises(trim.TrimError, match="fewer than two"):
        trim.sampling_edges(t[t < 9.7e-9], sine_clock(t[t < 9.7e-9], 0.215e-9))


def test_decisions_read_the_output_after_each_edge():
    t = np.arange(0.0, 14e-9, 2e-12)
    edges = trim.sampling_edges(t, sine_clock(t, 0.215e-9))
    # a new decision 30 ps after each edge, alternating; a read at the edge itself gets the last one
    output = np.where(np.floor((t - 0.245e-9) / trim.PERIOD) % 2 == 0, 0.3, -0.3)
    inside, read = trim.decisions(t, output, edges, 11e-9, 12e-9)
    assert inside[0] == pytest.approx(11.015e-9, abs=0.1e-12) and inside.size == 5
    assert np.allclose(read, [0.3, -0.3, 0.3, -0.3, 0.3])
    with pytest.raises(trim.TrimError, match="before the last read"):
        trim.decisions(t[t < 11.9e-9], output[t < 11.9e-9], edges, 11e-9, 12e-9)


class StandIn:
    """ngspice in place: samplers with offsets, memory and trim gains behind the code pins of codes.spice.

    Each sampler decides at its phase's edges on the noise-free ramp of the schedule. After a 0 it
    says 1 above offset + memory + code * gain, after a 1 below offset - memory + code * gain it
    says 0. Its output follows CLOCK_TO_Q after the edge. A code change takes effect at the stop
    where it is sent.
    """

    def __init__(self, folder, deck, env=None, offsets=None, gains=GAIN, memory=0.5e-3, garble=False,
                 weak=None, silent=False):
        self.folder = pathlib.Path(folder)
        self.pins = {}
        for line in (self.folder / "codes.spice").read_text().splitlines():
            name, _, _, level = line.split()
            self.pins[name[1:]] = float(level) > 0.6
        self.offsets = offsets
        self.gains = gains
        self.memory = memory
        self.garble = garble
        self.weak = weak
        self.silent = silent
        self.now = 0.0
        self.stop = 0.0
        self.changes = [(0.0, self.trims())]
        self.schedule = trim.Schedule()
        assert "tran" not in (self.folder / "slice.spice").read_text()

    def trims(self):
        codes = {}
        for phase, name in trim.KEYS:
            field = trim.TRIM_FIELD[name]
            unsigned = sum(self.pins[f"{phase}_{field}{bit}"] << bit for bit in range(6))
            codes[(phase, name)] = unsigned - 32
        return codes

    def write(self, path):
        t = np.arange(0.0, self.now + 1e-12, 5e-12)
        firsts = {"ev": FIRST_EDGE, "od": FIRST_EDGE + trim.PERIOD / 2}
        columns = [t]
        for key in trim.KEYS:
            first = firsts[key[0]]
            edges = first + trim.PERIOD * np.arange(int((self.now - first) / trim.PERIOD) + 1)
            state = 0
            decided = []
            for edge in edges:
                code = [codes for start, codes in self.changes if start <= edge][-1][key]
                centre = self.offsets[key] + gain_of(key, self.gains) * code
                point = centre + self.memory if state == 0 else centre - self.memory
                state = int(self.schedule.level(edge) > point)
                decided.append(state)
            index = np.searchsorted(edges + CLOCK_TO_Q, t, side="right") - 1
            swing = 0.05 if key == self.weak else 0.3
            level = np.where(index < 0, 0.0, np.where(np.array(decided)[np.maximum(index, 0)] == 1, swing, -swing))
            columns.append(level)
        columns += [sine_clock(t, firsts[phase]) for phase in rx.PHASES]
        names = trim.columns()
        if self.garble:
            names[3] = "v(what)"
        lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
        path.write_text("\n".join(lines) + "\n")

    def send(self, lines):
        for line in lines:
            match = re.fullmatch(r"alter v(\S+) dc=(\S+)", line)
            if match:
                self.pins[match.group(1)] = float(match.group(2)) > 0.6
            match = re.fullmatch(r"stop when time > (\S+)", line)
            if match:
                self.stop = float(match.group(1))
            if line.startswith(("tran ", "resume")):
                self.changes.append((self.now, self.trims()))
                self.now = self.stop
            match = re.fullmatch(r"wrdata (\S+) .*", line)
            if match and not self.silent:
                self.write(self.folder / match.group(1))
        return ""

    def close(self):
        pass


def logic_stand_in(shift=None):
    """A search that lands on the code nulling each centre at the gain given, shifted where asked."""
    def search(points, noise_mv, seed, folder):
        assert noise_mv == trim.NOISE_MV and seed == 7
        found = {}
        for key, point in points.items():
            centre = (point["up_mv"] + point["down_mv"]) / 2
            code = max(-31, min(31, round(-centre / point["gain_mv"]) + (shift or {}).get(key, 0)))
            found[key] = {"code": code, "passed": abs(code) < 31, "at_rail": abs(code) == 31, "words": 40}
        return found
    return search


def run_stand_in(tmp_path, monkeypatch, offsets=OFFSETS, shift=None, **options):
    monkeypatch.setattr(trim.spice, "prepare", lambda folder, **_: pathlib.Path(folder).mkdir(parents=True) or pathlib.Path(folder))
    monkeypatch.setattr(trim.spice, "cell_netlist", lambda names: "* levels\n")
    return trim.run(tmp_path, "tt", 7, search=logic_stand_in(shift),
                    pipe=lambda folder, deck, env=None: StandIn(folder, deck, offsets=offsets, **options))


def figures(text):
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)", text, re.M)}


def codes_found(text):
    return {match.group(1): int(match.group(2)) for match in re.finditer(r"^# (\w+): code ([-+]\d+)", text, re.M)}


def test_bench_trims_every_sampler_of_a_stand_in(tmp_path, monkeypatch, capsys):
    print("stand-in samplers at 2.4 and 2.6 mV a code")
    worst = run_stand_in(tmp_path, monkeypatch)
    out = capsys.readouterr().out
    values, codes = figures(out), codes_found(out)
    residuals = {}
    for key, offset in OFFSETS.items():
        label = f"{key[0]}_{key[1]}"
        assert values[f"offset_code0_{label}_mv"] == pytest.approx(1e3 * offset, abs=0.5e3 * trim.A_STEP)
        assert abs(codes[label] - round(-offset / gain_of(key))) <= 1
        residuals[label] = 1e3 * (offset + gain_of(key) * codes[label])
        assert values[f"residual_{label}_mv"] == pytest.approx(residuals[label], abs=1.0)
    assert values["trim_failures"] == 0 and "undecided reads: 0 of" in out
    assert values["cpu_s"] >= 0
    assert worst == pytest.approx(values["residual_offset_mv"], rel=1e-5)
    assert worst == pytest.approx(max(abs(value) for value in residuals.values()), abs=1.0)


def test_bench_searches_with_the_measured_gain_and_not_the_design_gain(tmp_path, monkeypatch, capsys):
    run_stand_in(tmp_path, monkeypatch)
    out = capsys.readouterr().out
    codes = codes_found(out)
    # at the design's 2 and 3 mV a code these would be 16 and -14
    assert abs(codes["od_plus"] - 14) <= 1
    assert abs(codes["od_error"] + 16) <= 1
    assert "ramp C" in out


def test_bench_measures_ramp_c_where_the_search_moved_a_code(tmp_path, monkeypatch, capsys):
    shift = {("ev", "minus"): 2}
    run_stand_in(tmp_path, monkeypatch, shift=shift)
    out = capsys.readouterr().out
    values, code = figures(out), codes_found(out)["ev_minus"]
    assert "ramp C" in out and code == round(17.1 / 2.4) + 2
    assert values["residual_ev_minus_mv"] == pytest.approx(-17.1 + 2.4 * code, abs=1.0)


@pytest.mark.parametrize("first, second", [(("ev", "plus"), ("od", "error")), (("od", "error"), ("ev", "plus"))])
def test_bench_reports_the_worst_residual_whichever_sampler_holds_it(tmp_path, monkeypatch, capsys, first, second):
    offsets = {key: 0.0 for key in trim.KEYS}
    offsets[first] = 6.0e-3
    offsets[second] = -3.0e-3
    shift = {first: 2, second: -1}
    worst = run_stand_in(tmp_path, monkeypatch, offsets=offsets, shift=shift)
    codes = codes_found(capsys.readouterr().out)
    expected = {key: 1e3 * (offsets[key] + gain_of(key) * codes[f"{key[0]}_{key[1]}"]) for key in (first, second)}
    assert abs(expected[first]) > abs(expected[second]) + 2
    assert worst == pytest.approx(abs(expected[first]), abs=1.0)


def test_bench_counts_a_sampler_past_ramp_a(tmp_path, monkeypatch, capsys):
    offsets = dict(OFFSETS)
    offsets[("ev", "error")] = 120e-3
    worst = run_stand_in(tmp_path, monkeypatch, offsets=offsets)
    out = capsys.readouterr().out
    values = figures(out)
    assert codes_found(out)["ev_error"] == -31
    assert "offset_code0_ev_error_mv" not in values and "no turn within +-96 mV at code 0" in out
    assert worst >= 1e3 * trim.SPAN["c"] - 1e-9
    assert values["trim_failures"] >= 3 and "ev_error: trim at its rail" in out


def test_bench_counts_undecided_reads_as_a_failure(tmp_path, monkeypatch, capsys):
    run_stand_in(tmp_path, monkeypatch, weak=("od", "minus"))
    out = capsys.readouterr().out
    assert figures(out)["trim_failures"] == 1 and "reads within 0.1 V of zero" in out
    assert "undecided reads: 0 of" not in out


def test_bench_counts_a_trim_gain_of_the_wrong_sign(tmp_path, monkeypatch, capsys):
    run_stand_in(tmp_path, monkeypatch, gains={"speculative": 2.4e-3, "error": -2.6e-3})
    out = capsys.readouterr().out
    assert figures(out)["trim_failures"] >= 1 and re.search(r"error trim gain -\S+ mV a code, outside 1.5 to 6", out)


def test_bench_fails_on_garbled_or_missing_outputs(tmp_path, monkeypatch):
    with pytest.raises(trim.TrimError, match="columns"):
        run_stand_in(tmp_path / "garbled", monkeypatch, garble=True)
    with pytest.raises(trim.TrimError, match="wrote no outputs.txt"):
        run_stand_in(tmp_path / "missing", monkeypatch, silent=True)


def test_main_names_the_seed_of_a_lost_sample(monkeypatch, capsys):
    def lost(*_):
        raise trim.TrimError("ramp B: doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(trim, "run", lost)
    assert trim.main(["--seed", "13", "--dir", "/nonexistent"]) == 1
    captured = capsys.readouterr()
    assert "bench failed on sample seed 13: ramp B" in captured.err
    assert "residual_offset_mv" not in captured.out


def test_read_outputs_refuses_a_missing_short_or_unfinite_file(tmp_path):
    with pytest.raises(OSError):
        trim.read_outputs(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    path.write_text(" ".join(trim.columns()) + "\n")
    with pytest.raises(trim.TrimError):
        trim.read_outputs(path)
    path.write_text("")
    with pytest.raises(trim.TrimError):
        trim.read_outputs(path)
    row = " ".join(["0.1"] * len(trim.columns()))
    path.write_text(" ".join(trim.columns()) + "\n0 " + row[4:] + "\n1e-9 " + row[4:].replace("0.1", "nan", 1) + "\n")
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.read_outputs(path)


def test_nulling_code_follows_the_sign_and_kind_and_goes_to_the_rail_past_the_ramp():
    plus, error = ("ev", "plus"), ("od", "error")
    assert trim.nulling_code({(*plus, "down"): 10e-3}, plus) == -5
    assert trim.nulling_code({(*error, "down"): 10e-3}, error) == -3
    assert trim.nulling_code({(*plus, "down"): -6e-3}, plus) == 3
    assert trim.nulling_code({(*plus, "down"): 90e-3}, plus) == -31
    assert trim.nulling_code({(*plus, "down"): math.inf}, plus) == -31
    assert trim.nulling_code({(*plus, "down"): -math.inf}, plus) == 31
    assert trim.bounded(math.inf) == trim.A_SPAN and trim.bounded(-math.inf) == -trim.A_SPAN


def test_kind_gains_fit_each_kinds_moves_apart():
    keys = trim.KEYS
    a = {(*key, "down"): 20e-3 for key in keys}
    codes = {key: -8 for key in keys}
    codes[("od", "plus")] = -4
    b = {(*key, "down"): 20e-3 + gain_of(key) * codes[key] for key in keys}
    gains = trim.kind_gains(a, b, codes)
    assert gains["speculative"] == pytest.approx(2.4) and gains["error"] == pytest.approx(2.6)
    b[("ev", "plus", "down")] = 20e-3 - 8 * 3.0e-3
    expected = (8 * 24.0 + 2 * 8 * 19.2 + 4 * 9.6) / (3 * 64 + 16)
    assert trim.kind_gains(a, b, codes)["speculative"] == pytest.approx(expected)
    b[("ev", "plus", "down")] = math.inf
    assert trim.kind_gains(a, b, codes)["speculative"] == pytest.approx(2.4)
    still = {key: 0 if trim.KIND[key[1]] == "error" else code for key, code in codes.items()}
    assert trim.kind_gains(a, b, still)["error"] == trim.DESIGN_GAIN_MV["error"]


def test_search_points_come_back_from_ramp_b_along_each_kinds_gain():
    keys = trim.KEYS
    a = {(*key, "down"): 30e-3 for key in keys}
    b = {(*key, "up"): 1.5e-3 for key in keys} | {(*key, "down"): 0.5e-3 for key in keys}
    b[("ev", "plus", "up")] = math.inf
    codes = {key: -10 for key in keys}
    points = trim.search_points(a, b, codes, {"speculative": 2.4, "error": 2.6})
    assert points[("ev", "minus")]["up_mv"] == pytest.approx(25.5)
    assert points[("ev", "minus")]["down_mv"] == pytest.approx(24.5)
    assert points[("od", "error")]["up_mv"] == pytest.approx(27.5)
    assert points[("ev", "plus")]["up_mv"] == points[("ev", "plus")]["down_mv"] == pytest.approx(30)
    assert points[("od", "error")]["gain_mv"] == 2.6 and points[("od", "plus")]["gain_mv"] == 2.4


def test_alterations_set_only_the_pins_that_change():
    old = trim.code_set({key: 0 for key in trim.KEYS})
    new = trim.code_set({**{key: 0 for key in trim.KEYS}, ("od", "error"): 1})
    assert trim.alterations(old, new, 1.2) == ["alter vod_etr0 dc=1.2"]
    new = trim.code_set({**{key: 0 for key in trim.KEYS}, ("ev", "plus"): -1})
    assert sorted(trim.alterations(old, new, 1.2)) == sorted(
        [f"alter vev_trp{bit} dc=1.2" for bit in range(5)] + ["alter vev_trp5 dc=0"])
    assert old["ev"]["thp"] == old["od"]["eth"] == 0


def test_slice_netlist_clocks_the_dfe_through_its_buffers_with_loaded_outputs():
    text = trim.slice_netlist(28e-9)
    assert re.search(r"^xck5ev ck5_p ck5_n ckev_p ckev_n .* clkbuf_cml$", text, re.M)
    assert re.search(r"^rck5_psrc ck5_psrc ck5_p 50$", text, re.M) and re.search(r"^rck5_nsrc ck5_nsrc ck5_n 50$", text, re.M)
    assert re.search(r"^xrelaunchev ev_e_p ev_e_n ckev_n ckev_p .* relaunch$", text, re.M)
    assert re.search(r"^xsubodm od_e_p od_e_n ck1_p ck1_n .* subsample$", text, re.M)
    assert re.search(r"^rck1_p ck1_psrc ck1_p 50$", text, re.M)
    assert "xqsubodm" not in text


@pytest.mark.parametrize("threshold, tie, expected", [(7, 0, (7, 1, 0)), (-13, 0, (-13, 1, 0)), (0, 32, (0, 1, 0)),
                                                      (40, 0, (31, 0, 1)), (-40, 0, (-31, 0, 1)), (31, 0, (31, 1, 1))])
def test_rtl_search_lands_on_the_first_code_without_ones(tmp_path, threshold, tie, expected):
    lines = run_bench(tmp_path, "trim_search_tb", [RTL / "trim_search.sv", BENCHES / "trim_search_tb.sv"],
                      [f"+threshold={threshold}", f"+tie={tie}"])
    result = [line for line in lines if line.startswith("result")]
    assert len(result) == 1
    match = re.fullmatch(r"result (-?\d+) passed (\d) at_rail (\d)", result[0])
    assert tuple(int(value) for value in match.groups()) == expected
    codes = [int(line.split()[1]) for line in lines if line.startswith("code ")]
    assert codes[0] == 0 and len(codes) <= 9


def test_pipe_stops_a_command_past_its_cpu_budget(tmp_path, monkeypatch):
    readings = iter([0.0, 10.0, 950.0])
    monkeypatch.setattr(trim.spice, "child_cpu", lambda pid: next(readings))
    pipe = trim.Pipe.__new__(trim.Pipe)
    pipe.child = subprocess.Popen(["sleep", "30"], stdin=subprocess.PIPE, stdout=subprocess.PIPE)
    pipe.log = open(tmp_path / "log", "w")
    pipe.timeout = trim.COMMAND_CPU_S
    pipe.count = 0
    try:
        with pytest.raises(trim.TrimError, match="950 CPU s"):
            pipe.send(["tran 2p 1n"])
    finally:
        pipe.kill()
        pipe.log.close()
    assert pipe.child.poll() is not None
