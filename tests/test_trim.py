"""Trim bench tests: the search against the RTL, and the slots against a stand-in slice"""

import math
import pathlib
import re

import pytest

from wasatch import slice as rx
from wasatch import trim

from test_rtl import BENCHES, RTL, run_bench

G_TH = 1.9e-3
G_TRIM = 0.9e-3

# input step between two decisions on the offset ramp
STEP_V = trim.RAMP_SLOPE * trim.PERIOD


def python_search(threshold, tie):
    """Codes shown and the result of Search against the same stand-in sampler as the RTL bench."""
    search = trim.Search()
    shown = [search.code]
    while not search.done:
        code = search.code
        ones = 64 if code < threshold else tie if code == threshold else 0
        search.update(ones, 64)
        if search.code != shown[-1] and not search.done:
            shown.append(search.code)
    return shown, search.code, search.passed, search.at_rail


@pytest.mark.parametrize("threshold, tie", [(7, 0), (-13, 0), (0, 32), (1, 64), (-1, 33), (30, 0), (31, 0),
                                            (40, 0), (-31, 0), (-40, 0), (12, 31)])
def test_search_follows_the_rtl_step_by_step(tmp_path, threshold, tie):
    lines = run_bench(tmp_path, "trim_search_tb", [RTL / "trim_search.sv", BENCHES / "trim_search_tb.sv"],
                      [f"+threshold={threshold}", f"+tie={tie}"])
    rtl_codes = [int(line.split()[1]) for line in lines if line.startswith("code ")]
    result = re.fullmatch(r"result (-?\d+) passed (\d) at_rail (\d)", [l for l in lines if l.startswith("result")][0])
    codes, code, passed, at_rail = python_search(threshold, tie)
    assert codes == rtl_codes
    assert (code, passed, at_rail) == (int(result.group(1)), bool(int(result.group(2))), bool(int(result.group(3))))


def test_search_lands_on_the_first_code_without_ones():
    assert python_search(7, 0)[1:] == (7, True, False)
    assert python_search(-13, 0)[1:] == (-13, True, False)


def test_search_reports_a_rail_and_a_stuck_sampler():
    assert python_search(40, 0)[1:] == (31, False, True)
    assert python_search(-40, 0)[1:] == (-31, False, True)
    search = trim.Search()
    while not search.done:
        search.update(64, 64)
    assert search.code == 31 and not search.passed


def test_search_refuses_a_bad_count():
    search = trim.Search()
    with pytest.raises(trim.TrimError):
        search.update(3, 2)
    with pytest.raises(trim.TrimError):
        search.update(0, 0)


def test_slot_codes_park_the_other_phase():
    trims = {phase: {"plus": 3, "minus": -4, "error": 5} for phase in rx.PHASES}
    codes = trim.slot_codes("ev", "plus", trims)
    assert codes["od"]["thp"] == codes["od"]["thm"] == -trim.PARK
    assert codes["ev"]["thp"] == codes["ev"]["thm"] == 0
    assert codes["ev"]["eth"] == 0 and codes["od"]["eth"] == trim.DETECT_CODE
    assert codes["ev"]["trm"] == -4 and codes["od"]["etr"] == 5
    codes = trim.slot_codes("od", "minus", trims)
    assert codes["ev"]["thp"] == codes["ev"]["thm"] == trim.PARK
    assert codes["od"]["eth"] == codes["ev"]["eth"] == trim.DETECT_CODE


def test_alterations_touch_only_changed_pins():
    trims = {phase: {"plus": 0, "minus": 0, "error": 0} for phase in rx.PHASES}
    old = trim.slot_codes("ev", "plus", trims)
    new = trim.slot_codes("ev", "plus", trims)
    new["ev"]["trp"] = 1
    assert trim.alterations(old, new, 1.2) == ["alter vev_trp0 dc=1.2"]
    new["ev"]["trp"] = -1
    assert sorted(trim.alterations(old, new, 1.2)) == [f"alter vev_trp{bit} dc=1.2" for bit in range(5)] + \
        ["alter vev_trp5 dc=0"]


class StandIn:
    """A slice in place of ngspice: samplers with known offsets on the code pins of codes.spice.

    Each sampler decides 1 when the input difference exceeds its offset plus its threshold
    and trim codes times their gains. A phase's q follows its + sampler when the other
    phase's q is 1. The ramp's master crossings come from the same thresholds, and a
    crossing past the ramp's span is left out as ngspice leaves a failed measure.
    garble drops the reading of step garble.
    """

    def __init__(self, folder, deck, env=None, offsets=None, garble=None, text=""):
        self.pins = {}
        for line in (pathlib.Path(folder) / "codes.spice").read_text().splitlines():
            name, _, _, level = line.split()
            self.pins[name[1:]] = float(level) > 0.6
        self.offsets = offsets
        self.sources = {"dif_dc": 0.0, "ramp_t0": 0.0, "ramp_on": 0.0}
        self.garble = garble
        self.text = text
        self.steps = 0

    def code(self, phase, field, width):
        unsigned = sum(self.pins[f"{phase}_{field}{bit}"] << bit for bit in range(width))
        return unsigned - (1 << (width - 1))

    def decision(self, phase, sampler):
        return self.threshold(phase, sampler) < 0.0

    def threshold(self, phase, sampler):
        field, width, trim_field = {"plus": ("thp", 7, "trp"), "minus": ("thm", 7, "trm"),
                                    "error": ("eth", 9, "etr")}[sampler]
        return self.offsets[phase][sampler] + G_TH * self.code(phase, field, width) \
            + G_TRIM * self.code(phase, trim_field, 6)

    def outputs(self):
        q = {"ev": True, "od": True}
        for _ in range(3):
            for phase, other in (("ev", "od"), ("od", "ev")):
                q[phase] = self.decision(phase, "plus" if q[other] else "minus")
        return {(phase, "q"): q[phase] for phase in rx.PHASES} | \
               {(phase, "e"): self.decision(phase, "error") for phase in rx.PHASES}

    def send(self, lines):
        out = [self.text]
        for line in lines:
            if line.startswith("alter "):
                name, value = re.fullmatch(r"alter v(\S+) dc=(\S+)", line).groups()
                if name in self.sources:
                    self.sources[name] = float(value)
                else:
                    self.pins[name] = float(value) > 0.6
        outputs = self.outputs()
        for line in lines:
            match = re.match(r"meas tran (r_(ev|od)_(q|e)_(\d))", line)
            if match:
                if self.garble == self.steps and match.group(4) == "0":
                    continue
                level = 0.3 if outputs[(match.group(2), match.group(3))] else -0.3
                out.append(f"{match.group(1)} = {level:e}")
            match = re.match(r"meas tran ((up|down)_(ev|od)_(plus|minus|error)) when .* td=(\S+)", line)
            if match:
                turn, phase, name, start = match.group(2), match.group(3), match.group(4), float(match.group(5))
                threshold = self.threshold(phase, name)
                if abs(threshold) < trim.RAMP_SPAN:
                    # the output turns 50 ps after the first clock edge past the threshold
                    run = threshold + trim.RAMP_SPAN if turn == "up" else trim.RAMP_SPAN - threshold
                    first = trim.FIRST_EDGE[phase]
                    edge = first + trim.PERIOD * math.ceil((start + run / trim.RAMP_SLOPE - first) / trim.PERIOD)
                    out.append(f"{match.group(1)} = {edge + 50e-12:.9e}")
        self.steps += 1
        return "\n".join(out)

    def close(self):
        pass


OFFSETS = {"ev": {"plus": 5.3e-3, "minus": -7.1e-3, "error": 2.2e-3},
           "od": {"plus": -12.4e-3, "minus": 0.4e-3, "error": 20.9e-3}}


def run_stand_in(tmp_path, **options):
    bench = trim.Bench(tmp_path, 1.2, pipe=lambda folder, deck, env=None: StandIn(folder, deck, **options))
    bench.start(trim.transient_end())
    searches = {}
    for phase, sampler in trim.SLOTS:
        for name, search in bench.slot(phase, sampler).items():
            searches[(phase, name)] = search
    points = bench.residuals()
    bench.close()
    return bench, searches, points


def test_slots_trim_every_sampler_of_a_stand_in_slice(tmp_path, capsys):
    bench, searches, points = run_stand_in(tmp_path, offsets=OFFSETS)
    assert set(searches) == {(phase, name) for phase in rx.PHASES for name in ("plus", "minus", "error")}
    for (phase, name), search in searches.items():
        offset = OFFSETS[phase][name]
        expected = math.floor(-offset / G_TRIM) + 1
        assert search.code == expected, (phase, name)
        assert search.passed and not search.at_rail
        residual = offset + G_TRIM * expected
        assert 0 <= residual < G_TRIM
        up, down = points[(phase, name, "up")], points[(phase, name, "down")]
        assert residual - 1e-9 <= up < residual + STEP_V, (phase, name)
        assert residual - STEP_V < down <= residual + 1e-9, (phase, name)
    assert bench.undecided == 0
    worst = trim.summarise(bench, searches, points, 0.0, 0.0)
    residuals = {key: OFFSETS[key[0]][key[1]] + G_TRIM * (math.floor(-OFFSETS[key[0]][key[1]] / G_TRIM) + 1)
                 for key in searches}
    assert worst == pytest.approx(1e3 * max(residuals.values()), abs=1e3 * STEP_V / 2)
    printed = capsys.readouterr().out
    assert "trim_failures = 0" in printed
    assert re.search(r"^residual_offset_mv = ", printed, re.M)


def test_an_offset_past_the_trim_range_is_a_rail(tmp_path, capsys):
    offsets = {phase: dict(values) for phase, values in OFFSETS.items()}
    offsets["od"]["minus"] = 35e-3
    bench, searches, found = run_stand_in(tmp_path, offsets=offsets)
    search = searches[("od", "minus")]
    assert search.code == -trim.RAIL and search.at_rail and not search.passed
    residual = 35e-3 - G_TRIM * trim.RAIL
    assert residual - 1e-9 <= found[("od", "minus", "up")] < residual + STEP_V
    worst = trim.summarise(bench, searches, found, 0.0, 0.0)
    assert worst == pytest.approx(1e3 * residual, abs=1e3 * STEP_V / 2)
    assert "trim_failures = 2" in capsys.readouterr().out


def test_a_ramp_that_never_crosses_counts_as_its_span(tmp_path, capsys):
    offsets = {phase: dict(values) for phase, values in OFFSETS.items()}
    offsets["ev"]["error"] = 60e-3
    bench, searches, found = run_stand_in(tmp_path, offsets=offsets)
    assert found[("ev", "error", "up")] is None and found[("ev", "error", "down")] is None
    worst = trim.summarise(bench, searches, found, 0.0, 0.0)
    assert worst == 1e3 * trim.RAMP_SPAN
    assert "at least" in capsys.readouterr().out


def test_a_missing_reading_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no reading"):
        run_stand_in(tmp_path, offsets=OFFSETS, garble=5)


def test_a_simulator_error_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="Timestep too small"):
        run_stand_in(tmp_path, offsets=OFFSETS, text="doAnalyses: TRAN:  Timestep too small; time = 4e-08")


def test_deck_parameters_match_the_bench():
    text = trim.DECK.read_text()
    assert trim.same(trim.deck_param(text, "tclock"), trim.CLOCK_START)
    assert trim.same(trim.deck_param(text, "ramp_slope"), trim.RAMP_SLOPE)
    assert trim.same(trim.deck_param(".param tclock=40p\n", "tclock"), 40e-12)
    assert not trim.same(trim.deck_param(".param tclock=40n\n", "tclock"), 40e-12)
    assert trim.deck_param("* no parameter\n", "tclock") is None
