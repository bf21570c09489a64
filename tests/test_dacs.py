"""DAC transfer deck measurement tests"""

import numpy as np
import pytest

from wasatch import dacs
from wasatch import slice as rx

GAIN = 0.7
COMPRESSION = 0.4  # per V squared


def binary(weights):
    """Levels at every carry code of a DAC with the given bit weights."""
    width = len(weights)
    return {code: sum(w for k, w in enumerate(weights) if (code >> k) & 1) for code in dacs.carry_codes(width)}


def test_read_sequence_brackets_every_carry():
    print("read order of a 9-bit DAC: every carry, the upper ones between two reads of their lower code, then the top")
    sequence = dacs.read_sequence(9)
    codes = [code for code, _ in sequence]
    assert codes[:8] == [0, 1, 1, 2, 3, 4, 7, 8]
    assert codes[8:] == [15, 16, 15, 31, 32, 31, 63, 64, 63, 127, 128, 127, 255, 256, 255, 511]
    assert [length for _, length in sequence] == [dacs.SHORT_SLOT] * 11 + [dacs.SLOT] * 6 + [dacs.LONG_SLOT] * 6 + [dacs.SLOT]
    assert set(codes) == set(dacs.carry_codes(9))


def test_carry_steps_override_the_levels():
    print("a carry step measured at -0.5 units marks the DAC non-monotonic whatever its levels say")
    levels = binary([1.0, 2.0, 4.0])
    lsb, dnl, _, monotonic = dacs.transfer(levels, 3, {0: 1.0, 1: 1.0, 2: -0.5})
    assert lsb == pytest.approx(1.0) and dnl[2] == pytest.approx(-1.5) and not monotonic
    with pytest.raises(dacs.DacError, match="carry steps"):
        dacs.transfer(levels, 3, {0: 1.0, 1: 1.0})
    with pytest.raises(dacs.DacError, match="carry steps"):
        dacs.transfer(levels, 3, {0: 1.0, 1: 1.0, 2: np.nan})


def test_carry_codes_hold_every_carry_and_both_ends():
    print("carry codes of a 3-bit and a 9-bit DAC")
    assert dacs.carry_codes(3) == [0, 1, 2, 3, 4, 7]
    codes = dacs.carry_codes(9)
    assert len(codes) == 18 and codes[0] == 0 and codes[-1] == 511
    assert all((1 << k) - 1 in codes and 1 << k in codes for k in range(9))


def test_transfer_of_known_bit_weights():
    print("bit weights 1, 2, 4, 8.5: LSB 1.0333, DNL at each carry, monotonic")
    lsb, dnl, worst, monotonic = dacs.transfer(binary([1, 2, 4, 8.5]), 4)
    assert lsb == pytest.approx(15.5 / 15)
    assert dnl[0] == pytest.approx(1 / lsb - 1)
    assert dnl[3] == pytest.approx((8.5 - 7) / lsb - 1)
    assert dnl[2] == pytest.approx((4 - 3) / lsb - 1)
    assert worst == pytest.approx(dnl[3]) and worst > 0.45
    assert monotonic


def test_exact_dac_has_no_dnl():
    print("an exact 7-bit DAC: every carry at 0 LSB")
    lsb, dnl, worst, monotonic = dacs.transfer(binary([2.0 * (1 << k) for k in range(7)]), 7)
    assert lsb == pytest.approx(2.0) and abs(worst) < 1e-12 and monotonic


def test_crossed_bits_are_caught():
    print("bits 4 and 5 of a 7-bit DAC crossed: +16 LSB at carry 4, -32 LSB at carry 5, not monotonic")
    weights = [float(1 << k) for k in range(7)]
    weights[4], weights[5] = weights[5], weights[4]
    _, dnl, worst, monotonic = dacs.transfer(binary(weights), 7)
    assert dnl[4] == pytest.approx(16) and dnl[5] == pytest.approx(-32)
    assert worst == pytest.approx(-32) and not monotonic


@pytest.mark.parametrize("bit", [0, 3, 6])
def test_one_weight_doubled_is_caught(bit):
    print(f"bit {bit} of a 7-bit DAC at twice its weight: DNL past 0.5 LSB")
    weights = [float(1 << k) for k in range(7)]
    weights[bit] *= 2
    _, dnl, worst, _ = dacs.transfer(binary(weights), 7)
    assert abs(worst) > 0.5 and abs(dnl[bit]) > 0.5


def test_reversed_dac_is_not_monotonic():
    print("a DAC whose threshold falls with its code is not monotonic")
    levels = {code: -value for code, value in binary([1.0, 2.0, 4.0]).items()}
    lsb, _, _, monotonic = dacs.transfer(levels, 3)
    assert lsb < 0 and not monotonic


def test_non_monotonic_carry_in_an_otherwise_rising_dac():
    print("an MSB short by 1.5 units: the carry steps down")
    _, dnl, _, monotonic = dacs.transfer(binary([1.0, 2.0, 4.0, 6.5]), 4)
    assert dnl[3] < -1 and not monotonic


def test_worst_dnl_is_the_largest_magnitude_in_either_order():
    print("worst DNL over samplers: -0.8 beats +0.6 whichever comes first, and broken DACs are counted")
    first = {"th_worst_dnl": 0.6, "trim_worst_dnl": 0.1, "th_monotonic": True, "trim_monotonic": True}
    second = {"th_worst_dnl": -0.8, "trim_worst_dnl": 0.2, "th_monotonic": True, "trim_monotonic": False}
    assert dacs.summary({"a": first, "b": second}) == (pytest.approx(0.8), 1)
    assert dacs.summary({"b": second, "a": first}) == (pytest.approx(0.8), 1)


@pytest.mark.parametrize("levels", [{0: 0.0, 1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0}, {0: 0.0, 1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0, 7: np.nan}])
def test_missing_or_garbled_levels_fail(levels):
    print("a transfer without its top code, or with a level that is not a number, must raise")
    with pytest.raises(dacs.DacError):
        dacs.transfer(levels, 3)


def preamp(vin_mv):
    """Output move (mV) of a compressing preamp of small-signal gain GAIN."""
    vin = 1e-3 * np.asarray(vin_mv, dtype=float)
    return 1e3 * GAIN * (vin - COMPRESSION * vin ** 3)


def staircase(gain_scale=1.0, sign=1.0):
    return [(level, level + 0.01, 5.0 + gain_scale * sign * preamp(level)) for level in dacs.INPUT_LEVELS]


def centred(weights):
    """Output of an offset-binary DAC at its carry codes: zero half way between its end codes."""
    return {code: -(value - sum(weights) / 2) for code, value in binary(weights).items()}


def outputs(th_weights, trim_weights, base=0.0):
    """Preamp outputs at zero input of one sampler, each DAC swept with the other at signed code 0."""
    th, trim = centred(th_weights), centred(trim_weights)
    th_middle, trim_middle = th[1 << (len(th_weights) - 1)], trim[1 << (len(trim_weights) - 1)]
    return ({code: base + value + trim_middle for code, value in th.items()},
            {code: base + value + th_middle for code, value in trim.items()})


def test_entry_gives_volts_a_code_through_the_preamp_gain():
    print("exact DACs of 1.4 and 0.7 mV a code at the output behind a gain of 0.7: 2 and 1 mV a code at the input")
    th, trim = outputs([1.4 * (1 << k) for k in range(7)], [0.7 * (1 << k) for k in range(6)])
    result = dacs.entry(th, trim, 7, 6, staircase())
    assert result["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert result["th_mv_per_code"] == pytest.approx(2.0, rel=1e-3)
    assert result["trim_mv_per_code"] == pytest.approx(1.0, rel=1e-3)
    assert result["th_monotonic"] and result["trim_monotonic"]
    assert abs(result["th_worst_dnl"]) < 1e-9


def test_gain_error_or_swapped_sign_moves_the_figures():
    print("a preamp of twice the gain halves the volts a code; an inverted preamp fails")
    th, trim = outputs([1.4 * (1 << k) for k in range(7)], [0.7 * (1 << k) for k in range(6)])
    doubled = dacs.entry(th, trim, 7, 6, staircase(gain_scale=2.0))
    assert doubled["th_mv_per_code"] == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(dacs.DacError, match="does not rise"):
        dacs.entry(th, trim, 7, 6, staircase(sign=-1.0))


def test_dac_of_the_wrong_sign_is_not_monotonic():
    print("a DAC wired with its outputs swapped lowers the threshold as its code rises")
    th, trim = outputs([-1.4 * (1 << k) for k in range(7)], [0.7 * (1 << k) for k in range(6)])
    result = dacs.entry(th, trim, 7, 6, staircase())
    assert not result["th_monotonic"] and result["trim_monotonic"]


def test_threshold_follows_the_codes_and_the_preamp_compression():
    print("thresholds at signed codes: offset, sign, trim and the compression of a large threshold")
    th, trim = outputs([1.4 * (1 << k) for k in range(9)], [0.7 * (1 << k) for k in range(6)])
    result = dacs.entry(th, trim, 9, 6, staircase())

    # signed code 0 of both DACs leaves half a threshold code and half a trim code
    expected_offset = 0.5 * 2.0 + 0.5 * 1.0
    assert result["offset_mv"] == pytest.approx(expected_offset, abs=0.02)
    assert dacs.threshold_mv(result, 10, 0) == pytest.approx(expected_offset + 20, abs=0.05)
    assert dacs.threshold_mv(result, -10, 0) == pytest.approx(expected_offset - 20, abs=0.05)
    assert dacs.threshold_mv(result, 0, 4) == pytest.approx(expected_offset + 4, abs=0.05)
    assert dacs.threshold_mv(result, 0, -4) == pytest.approx(expected_offset - 4, abs=0.05)

    # 150 codes: the input must undo the compression, so the threshold sits above 301.5 mV
    target = 1.4 * 150 + 0.5 * 1.4 + 0.5 * 0.7
    vin = np.linspace(250, 400, 150001)
    exact = vin[np.argmin(np.abs(preamp(vin) - target))]
    assert exact > 305
    assert dacs.threshold_mv(result, 150, 0) == pytest.approx(exact, abs=0.3)


def test_threshold_past_the_staircase_or_past_the_code_range_fails():
    print("codes that need an input past the staircase, or that do not fit, must raise")
    th, trim = outputs([1.4 * (1 << k) for k in range(9)], [0.7 * (1 << k) for k in range(6)])
    result = dacs.entry(th, trim, 9, 6, staircase())
    with pytest.raises(dacs.DacError, match="past the measured"):
        dacs.threshold_mv(result, 255, 31)
    with pytest.raises(dacs.DacError, match="does not fit"):
        dacs.threshold_mv(result, 256, 0)
    with pytest.raises(dacs.DacError, match="does not fit"):
        dacs.threshold_mv(result, 0, -33)
    with pytest.raises(dacs.DacError, match="hold no"):
        dacs.threshold_mv({key: value for key, value in result.items() if key != "response_mv"}, 0, 0)


def test_ideal_entry_is_linear():
    print("the ideal sampler: 2 mV a code, 1 mV a trim code, 1 mV of offset")
    result = dacs.ideal(2.0, 1.0, 1.0, 7, 6)
    assert dacs.threshold_mv(result, 0, 0) == pytest.approx(1.0)
    assert dacs.threshold_mv(result, 10, -3) == pytest.approx(18.0)
    assert dacs.threshold_mv(result, -64, 0) == pytest.approx(-127.0)


def test_staircase_without_its_gain_levels_fails():
    print("a staircase without its -10 mV level must raise")
    steps = [step for step in staircase() if step[0] != -dacs.GAIN_LEVEL]
    with pytest.raises(dacs.DacError, match="levels at -10"):
        dacs.response(*zip(*steps))


# synthetic deck output through the schedule

WEIGHTS = {"thp": 1.4, "thm": 1.4, "eth": 1.4, "trp": 1.4, "trm": 1.4, "etr": 2.1}


def synthetic(crossed=None, unsettled=None, drift=0.0):
    """Waves of the deck on its own schedule: each preamp output a compressing preamp plus its DACs.

    crossed names a (phase, field) whose bits 4 and 5 are swapped, unsettled a slot whose
    outputs still ramp through its read window, and drift (mV/ns) a steady drift of every output.
    """
    slots, stop = dacs.schedule()
    t = np.arange(0.0, stop + 1e-12, 10e-12)
    slot_of = np.searchsorted([start for start, _, _, _ in slots], t, side="right") - 1
    waves = {"t": t, "ivcc": np.full(t.shape, -0.046), "ivdd": np.full(t.shape, -0.001)}
    levels = np.array([slots[index][2] if index >= 0 else 0.0 for index in slot_of])
    waves["in_p"] = 2.0 + 0.5e-3 * levels
    waves["in_n"] = 2.0 - 0.5e-3 * levels
    widths = dict(rx.CODE_FIELDS)
    for phase in rx.PHASES:
        for sampler in dacs.SAMPLERS:
            fields = [(field, width) for field, width, owner, _ in dacs.DACS if owner == sampler]
            values = []
            for index in slot_of:
                codes = slots[max(index, 0)][1]
                total = 0.0
                for field, width in fields:
                    weights = [WEIGHTS[field] * (1 << k) for k in range(width)]
                    if crossed == (phase, field):
                        weights[4], weights[5] = weights[5], weights[4]
                    unsigned = codes[field]
                    total -= sum(w for k, w in enumerate(weights) if (unsigned >> k) & 1)
                    total += WEIGHTS[field] * ((1 << width) - 1) / 2
                values.append(total)
            out = 1e-3 * (preamp(levels) + np.array(values) + drift * (t - dacs.START) / 1e-9)
            if unsettled is not None:
                start = slots[unsettled][0]
                ramp = (t >= start) & (t < slots[unsettled + 1][0])
                out = np.where(ramp, out + 1e-3 * (t - start) / 1e-9, out)
            waves[f"{phase}_{sampler}_p"] = 2.2 + out / 2
            waves[f"{phase}_{sampler}_n"] = 2.2 - out / 2
    assert set(widths) == set(WEIGHTS)
    return waves, slots


def test_deck_waves_give_every_dac_exactly():
    print("synthetic deck output: twelve exact DACs, the gains and volts a code of each sampler")
    waves, slots = synthetic()
    table, unsettled = dacs.figures_from_waves(waves, slots, dacs.schedule()[1])
    assert unsettled == [] and set(table) == {(phase, sampler) for phase in rx.PHASES for sampler in dacs.SAMPLERS}
    for (phase, sampler), result in table.items():
        th, trim = {"plus": ("thp", "trp"), "minus": ("thm", "trm"), "error": ("eth", "etr")}[sampler]
        assert result["gain"] == pytest.approx(GAIN, rel=1e-3)
        assert result["th_mv_per_code"] == pytest.approx(WEIGHTS[th] / GAIN, rel=2e-3)
        assert result["trim_mv_per_code"] == pytest.approx(WEIGHTS[trim] / GAIN, rel=2e-3)
        assert abs(result["th_worst_dnl"]) < 1e-6 and result["th_monotonic"] and result["trim_monotonic"]
    assert dacs.summary(table) == (pytest.approx(0, abs=1e-6), 0)


def test_deck_waves_with_crossed_code_lines_are_caught():
    print("synthetic deck output with od thp bits 4 and 5 crossed: 32 LSB and one broken DAC")
    waves, slots = synthetic(crossed=("od", "thp"))
    table, _ = dacs.figures_from_waves(waves, slots, dacs.schedule()[1])
    worst, broken = dacs.summary(table)
    assert worst == pytest.approx(32, rel=1e-3) and broken == 1
    assert not table[("od", "plus")]["th_monotonic"] and table[("ev", "plus")]["th_monotonic"]


def test_steady_drift_leaves_the_dnl():
    print("every output drifting 0.3 mV/ns: the bracketed carries keep under 0.08 LSB, the others take 0.05 to 0.25")
    waves, slots = synthetic(drift=0.3)
    table, unsettled = dacs.figures_from_waves(waves, slots, dacs.schedule()[1])
    assert unsettled == []

    # the end codes, read up to 20 ns apart, leave the LSB a few percent off
    for result in table.values():
        for role in ("th", "trim"):
            dnl = result[f"{role}_dnl"]
            assert all(abs(dnl[k]) < 0.08 for k in dnl if k >= dacs.BRACKETED)
            assert all(0.05 < abs(dnl[k]) < 0.25 for k in dnl if k < dacs.BRACKETED)


def test_unsettled_read_is_named():
    print("a slot whose output still ramps through its read window is reported")
    waves, slots = synthetic()
    index = next(index for index, slot in enumerate(slots) if slot[3] == "th" and slot[1]["eth"] == 128)
    waves, slots = synthetic(unsettled=index)
    _, unsettled = dacs.figures_from_waves(waves, slots, dacs.schedule()[1])
    assert any("eth" in line for line in unsettled)


def write(path, waves):
    names = ["t"] + list(dacs.probes())
    vectors = ["time"] + list(dacs.probes().values())
    with open(path, "w") as handle:
        handle.write(" ".join(vectors) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_deck_output_read_back(tmp_path):
    print("the deck's output file read back gives the same waves")
    waves, _ = synthetic()
    short = {name: wave[:200] for name, wave in waves.items()}
    write(tmp_path / "dac_transfer.txt", short)
    read = dacs.read_waves(tmp_path / "dac_transfer.txt")
    assert np.allclose(read["ev_error_p"], short["ev_error_p"]) and np.allclose(read["t"], short["t"])


def test_missing_or_garbled_deck_output_fails(tmp_path):
    print("no file, a garbled line, a short file, a missing column and a NaN must each raise")
    with pytest.raises(dacs.DacError, match="no waveform file"):
        dacs.read_waves(tmp_path / "none.txt")
    waves, _ = synthetic()
    short = {name: wave[:200] for name, wave in waves.items()}
    write(tmp_path / "good.txt", short)
    text = (tmp_path / "good.txt").read_text().splitlines()
    cases = {
        "garbled": text[:50] + ["1.0e-9 abc"] + text[51:],
        "short": text[:5],
        "column": [" ".join(text[0].split()[:-1])] + [" ".join(line.split()[:-1]) for line in text[1:]],
        "nan": text[:50] + [" ".join(["nan"] * len(text[0].split()))] + text[51:],
    }
    for name, lines in cases.items():
        (tmp_path / f"{name}.txt").write_text("\n".join(lines) + "\n")
        with pytest.raises(dacs.DacError):
            dacs.read_waves(tmp_path / f"{name}.txt")
        print(f"  {name}: raised")


def test_waves_that_end_early_fail():
    print("waves that end before the last slot must raise")
    waves, slots = synthetic()
    cut = {name: wave[: wave.size // 2] for name, wave in waves.items()}
    with pytest.raises(dacs.DacError, match="outside the wave"):
        dacs.figures_from_waves(cut, slots, dacs.schedule()[1])


def test_code_sources_step_the_pins_in_offset_binary():
    print("code pin ev_eth8 high exactly in the slots whose unsigned eth code holds bit 8")
    slots, _ = dacs.schedule()
    lines = {line.split()[0]: line for line in dacs.code_sources(slots).splitlines()}
    assert len(lines) == 2 * sum(width for _, width in rx.CODE_FIELDS)
    text = lines["vev_eth8"]
    values = text[text.index("pwl(") + 4:-1].split()
    points = [(float(values[index]), values[index + 1]) for index in range(0, len(values), 2)]
    for start, codes, _, _ in slots:
        middle = start + 0.5 * dacs.SLOT if start < slots[-1][0] else start
        level = [value for time, value in points if time <= middle][-1]
        assert (level == "{vdd}") == bool((codes["eth"] >> 8) & 1)


class FakeRunner:
    """A runner whose deck run writes the synthetic waves instead of calling ngspice."""

    def __init__(self, folder, waves):
        self.folder, self.waves, self.corner = folder, waves, "tt"

    def prepare(self, name):
        return self.folder

    def run(self, name, text, **watch):
        assert ".tran" in text and "uic" in text
        write(self.folder / "dac_transfer.txt", self.waves)
        return self.folder, "", ""


@pytest.mark.parametrize("case", ["clean", "crossed", "unsettled"])
def test_transfer_prints_the_row_figures_only_when_every_read_settled(tmp_path, capsys, case):
    print(f"the transfer on synthetic {case} waves: the row figures printed, or withheld")
    slots, _ = dacs.schedule()
    index = next(index for index, slot in enumerate(slots) if slot[3] == "th" and slot[1]["eth"] == 128)
    waves, _ = {"clean": synthetic, "crossed": lambda: synthetic(crossed=("ev", "thp")),
                "unsettled": lambda: synthetic(unsettled=index)}[case]()
    dacs.measure_transfer(FakeRunner(tmp_path, waves))
    lines = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0])
             for line in capsys.readouterr().out.splitlines() if " = " in line}
    if case == "unsettled":
        assert "dac_worst_dnl_lsb" not in lines and "dac_nonmonotonic" not in lines
    else:
        assert lines["dac_worst_dnl_lsb"] == pytest.approx(32 if case == "crossed" else 0, abs=1e-3)
        assert lines["dac_nonmonotonic"] == (1 if case == "crossed" else 0)
