"""DFE bench measurement tests"""

import re

import numpy as np
import pytest

from wasatch import dacs, dfe, measure, prbs, spice, tx
from wasatch import slice as rx
from wasatch.bench import BenchError

UI = dfe.UI
STEP = 1e-12
PAIRS = {"ev": (-0.09, 0.09), "od": (-0.09, 0.09)}


def square(t, rising, falling, swing=0.2, edge=10e-12):
    """A clock difference that rises through zero at each rising time and falls at each falling one."""
    level = np.full(t.shape, -swing)
    for up in rising:
        level = np.where((t >= up - edge / 2) & (t < up + edge / 2), -swing + 2 * swing * (t - up + edge / 2) / edge, level)
        following = falling[falling > up]
        end = following[0] if following.size else t[-1] + 1
        level = np.where((t >= up + edge / 2) & (t < end - edge / 2), swing, level)
        level = np.where((t >= end - edge / 2) & (t < end + edge / 2), swing - 2 * swing * (t - end + edge / 2) / edge, level)
    return level


def held(t, changes, values, initial, edge=10e-12):
    """A level that moves to values[i] over edge from changes[i]."""
    level = np.full(t.shape, float(initial))
    previous = float(initial)
    for time, value in zip(changes, values):
        ramp = np.clip((t - time) / edge, 0.0, 1.0)
        level = np.where(t >= time, previous + (value - previous) * ramp, level)
        previous = value
    return level


def synthetic(late=None, swap_odd=False, invert_clock=False, master_lead=40e-12, turns=True, bits=None, moved=None):
    """Waves of an ideal unrolled DFE on the bench's pattern, placed as the bench expects.

    Bit k is centred at DATA_START + (k + 0.5) UI, the even phase samples even bits on the
    rising clock difference and retimes them on the falling one, the odd phase the other way.
    Each retimer's master turns master_lead before its capture edge; late maps a bit to
    its own lead instead. With swap_odd the odd phase decides every transition wrongly.
    bits replaces the PRBS-7 pattern, and moved maps a bit to its own input level (V).
    """
    count = dfe.LEAD_BITS + dfe.COMPARED_BITS + 6
    if bits is None:
        bits = prbs.generate(count, seed=dfe.SEED)
    bits = np.asarray(bits[:count], dtype=int)
    stop = dfe.DATA_START + (count - 1) * UI
    t = np.arange(0.0, stop, STEP)
    centres = dfe.DATA_START + (np.arange(count) + 0.5) * UI
    even, odd = centres[0::2], centres[1::2]
    clock = square(t, even, odd)
    if invert_clock:
        clock = -clock
    levels = dfe.levels(bits)
    for bit, level in (moved or {}).items():
        levels[bit] = level
    starts = dfe.DATA_START + np.arange(count) * UI
    v = held(t, starts, levels, 0.0, edge=dfe.DATA_EDGE)
    waves = {"t": t, "in_p": 1.0 + v / 2, "in_n": 1.0 - v / 2,
             "ckev_p": 1.5 + clock / 2, "ckev_n": 1.5 - clock / 2,
             "ckod_p": 1.5 + clock / 2, "ckod_n": 1.5 - clock / 2,
             "ivcc": np.full(t.shape, -0.05), "ivdd": np.full(t.shape, -1e-3)}
    late = late or {}
    for phase, first in (("ev", 0), ("od", 1)):
        index = np.arange(first, count - 1, 2)
        decided = bits[index].copy()
        if swap_odd and phase == "od":
            decided = np.where(bits[index] != bits[index - 1], bits[index - 1], bits[index])
        capture = centres[index + 1]
        q = held(t, capture + 20e-12, 0.3 * (2 * decided - 1), -0.3)
        waves[f"{phase}_q_p"], waves[f"{phase}_q_n"] = 1.5 + q / 2, 1.5 - q / 2
        leads = np.array([late.get(int(k), master_lead) for k in index])
        master = held(t, capture - leads, 0.3 * (2 * decided - 1), -0.3, edge=2e-12)
        if not turns:
            master = np.full(t.shape, 0.3)
        waves[f"{phase}_m_p"], waves[f"{phase}_m_n"] = 1.5 + master / 2, 1.5 - master / 2
    return waves, bits


def figures(text):
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)", text, re.M)}


def test_pattern_levels_known_answer():
    print("two-tap levels: main tap on the bit, post tap on the one before")
    assert dfe.levels([1, 0, 0, 1, 1], 0.06, 0.09) == pytest.approx([0.06, 0.03, -0.15, -0.03, 0.15])
    assert dfe.levels([0, 1], 0.06, 0.09) == pytest.approx([-0.06, -0.03])


def test_data_source_carries_each_level_at_its_bit_centre():
    print("data source: p side half the level above, n side half below, settled from a quarter of each bit")
    bits = [1, 0, 0, 1, 1, 0]
    levels = dfe.levels(bits)
    for sign in (1, -1):
        changes = dfe.data_changes(bits, 4e-9, sign)
        for share in (0.25, 0.5, 0.75):
            instants = 4e-9 + (np.arange(len(bits)) + share) * UI
            assert tx.waveform(instants, changes, dfe.DATA_RAMP) == pytest.approx(sign * levels / 2, abs=1e-9)
    assert [change[0] for change in dfe.data_changes(bits, 4e-9)] == pytest.approx(4e-9 + np.arange(6) * UI)
    assert [change[0] for change in dfe.data_changes([1, 1, 1, 0, 0], 4e-9)] == pytest.approx([4e-9, 4.1e-9, 4.3e-9, 4.4e-9])


def test_data_edges_are_18ps_20_80():
    print("data edges: 18 ps from 20 % to 80 %, centred on the bit boundary")
    changes = dfe.data_changes([1, 1, 0, 0], 4e-9)
    t = np.arange(4.15e-9, 4.25e-9, 0.01e-12)
    v = tx.waveform(t, changes, dfe.DATA_RAMP)
    high, low = 0.5 * dfe.levels([1, 1])[1], 0.5 * dfe.levels([1, 1, 0])[2]
    share = (v - high) / (low - high)
    twenty, eighty = t[np.argmax(share > 0.2)], t[np.argmax(share > 0.8)]
    assert eighty - twenty == pytest.approx(18e-12, abs=0.1e-12)
    assert (twenty + eighty) / 2 == pytest.approx(4.2e-9, abs=0.1e-12)


def test_data_source_is_a_breakpoint_free_source_behind_50_ohm():
    print("the data is a smoothstep B-source on the common mode, through 50 ohm a side, with no pwl")
    text = dfe.data_source(prbs.generate(40), 4e-9)
    lines = text.splitlines()
    assert "bdata_p data_psrc cm v =" in lines and "bdata_n data_nsrc cm v =" in lines
    assert "rdata_p data_psrc ctle_p 50" in lines and "rdata_n data_nsrc ctle_n 50" in lines
    assert all("pwl" not in line.lower() for line in lines if not line.startswith("vcm "))
    with pytest.raises(BenchError):
        dfe.data_source([1, 0, 1], 10e-12)


def test_data_source_in_ngspice_follows_the_levels(tmp_path):
    print("ngspice: the data source of 60 PRBS-7 bits matches the smoothstep levels within 1 uV on each side")
    bits = prbs.generate(60, seed=dfe.SEED)
    deck = "\n".join([
        "DFE bench data source",
        ".param vcc=2.5",
        dfe.data_source(bits, 2e-9),
        "rload_p ctle_p cm 1meg",
        "rload_n ctle_n cm 1meg",
        ".tran 1p 9n 0 5p",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata source.txt v(data_psrc)-v(cm) v(data_nsrc)-v(cm)",
        ".endc",
        ".end",
    ])
    spice.run(deck, spice.prepare(tmp_path), name="source")
    data = np.loadtxt(tmp_path / "source.txt")
    for column, sign in ((1, 1), (2, -1)):
        expected = tx.waveform(data[:, 0], dfe.data_changes(bits, 2e-9, sign), dfe.DATA_RAMP)
        assert np.abs(data[:, column] - expected).max() < 1e-6
    centres = 2e-9 + (np.arange(60) + 0.5) * UI
    assert np.interp(centres, data[:, 0], data[:, 1] - data[:, 2]) == pytest.approx(dfe.levels(bits), abs=1e-6)


def test_margins_of_right_zero_and_swapped_thresholds():
    print("margins of the pattern: +60 mV at the right thresholds, -30 at zero, -120 with swapped selects")
    bits = prbs.generate(40, seed=dfe.SEED)
    values = dfe.levels(bits)[1:]
    result = dfe.margins(values, bits[1:], bits[:-1], 0.09, -0.09)
    assert result["right"] == pytest.approx(np.full(values.size, 0.06))
    assert result["zero"].min() == pytest.approx(-0.03)
    assert result["swapped"].min() == pytest.approx(-0.12)
    assert np.count_nonzero(result["zero"] < 0) == np.count_nonzero(bits[1:] != bits[:-1])


def test_margins_take_the_threshold_that_the_previous_bit_selects():
    print("a previous 1 selects the plus threshold, a previous 0 the minus one, in both orders")
    low = dfe.margins([0.05], [1], [1], 0.02, -0.07)["right"][0]
    high = dfe.margins([0.05], [1], [0], 0.02, -0.07)["right"][0]
    assert (low, high) == pytest.approx((0.03, 0.12))
    assert dfe.margins([0.05], [1], [1], -0.07, 0.02)["right"][0] == pytest.approx(0.12)


def test_margins_refuse_a_short_input():
    print("margins of unequal or empty runs fail")
    with pytest.raises(BenchError):
        dfe.margins([0.1, 0.2], [1], [0], 0.09, -0.09)
    with pytest.raises(BenchError):
        dfe.margins([], [], [], 0.09, -0.09)


def test_pattern_refuses_garbled_bits():
    print("bits other than 0 and 1 fail")
    with pytest.raises(BenchError):
        dfe.levels([0, 1, 2, 1])


def test_loop_slack_known_answer_and_worst_in_both_orders():
    print("loop slack: the master's last turn before its capture edge, least over chosen bits")
    t = np.arange(0.0, 1e-9, STEP)
    edges = np.array([[100e-12, 200e-12, 300e-12], [300e-12, 400e-12, 500e-12], [500e-12, 600e-12, 700e-12]])
    for first, second in ((30e-12, 50e-12), (50e-12, 30e-12)):
        master = held(t, [200e-12 - first, 400e-12 - second, 600e-12 - 5e-12], [0.3, -0.3, 0.3], -0.3, edge=2e-12)
        slack, counted = dfe.loop_slack(t, master, edges, [True, True, False])
        assert slack == pytest.approx(30e-12 - 1e-12, abs=0.2e-12)
        assert counted == 2


def test_loop_slack_reads_a_late_turn_as_negative():
    print("a master that turns after its capture edge has negative slack")
    t = np.arange(0.0, 1e-9, STEP)
    edges = np.array([[100e-12, 200e-12, 300e-12]])
    master = held(t, [215e-12], [0.3], -0.3, edge=2e-12)
    slack, _ = dfe.loop_slack(t, master, edges, [True])
    assert slack == pytest.approx(-16e-12, abs=0.2e-12)


def test_loop_slack_without_a_turn_fails():
    print("no chosen bit turning the master fails")
    t = np.arange(0.0, 1e-9, STEP)
    edges = np.array([[100e-12, 200e-12, 300e-12]])
    with pytest.raises(measure.MeasureError):
        dfe.loop_slack(t, np.full(t.shape, 0.3), edges, [True])


def test_ideal_loop_passes_with_its_figures(capsys):
    print("an ideal DFE on the pattern: no error, margins +60, -30 and -120 mV, slack as placed")
    waves, bits = synthetic()
    dfe.judge(waves, bits, PAIRS, 2.5, 1.2)
    printed = figures(capsys.readouterr().out)
    assert printed["dfe_bits"] == dfe.COMPARED_BITS
    assert printed["dfe_errors"] == 0
    assert printed["dfe_margin_mv"] == pytest.approx(60, abs=0.5)
    assert printed["dfe_margin_zero_mv"] == pytest.approx(-30, abs=0.5)
    assert printed["dfe_margin_swapped_mv"] == pytest.approx(-120, abs=0.5)
    assert printed["dfe_loop_slack_ps"] == pytest.approx(39, abs=1)
    assert printed["dfe_ivcc_ma"] == pytest.approx(50)


@pytest.mark.parametrize("late_bit", [dfe.LEAD_BITS + 41, dfe.LEAD_BITS + 42])
def test_worst_slack_of_either_phase(capsys, late_bit):
    print(f"a late master on bit {late_bit} sets the slack, whichever phase holds it")
    waves, bits = synthetic()
    while bits[late_bit] == bits[late_bit - 1] or bits[late_bit] == bits[late_bit - 2]:
        late_bit += 2
    waves, bits = synthetic(late={late_bit: 12e-12})
    dfe.judge(waves, bits, PAIRS, 2.5, 1.2)
    assert figures(capsys.readouterr().out)["dfe_loop_slack_ps"] == pytest.approx(11, abs=1)


def test_swapped_selects_are_counted(capsys):
    print("an odd phase that decides every transition as the previous bit shows in dfe_errors")
    waves, bits = synthetic(swap_odd=True)
    dfe.judge(waves, bits, PAIRS, 2.5, 1.2)
    printed = figures(capsys.readouterr().out)
    assert printed["dfe_errors"] == np.count_nonzero(
        bits[dfe.LEAD_BITS + 1:dfe.LEAD_BITS + dfe.COMPARED_BITS:2]
        != bits[dfe.LEAD_BITS:dfe.LEAD_BITS + dfe.COMPARED_BITS - 1:2])


def test_swapped_clock_edge_is_seen(capsys):
    print("a clock of the wrong sense reads the other phase's bits: errors and a negative slack")
    waves, bits = synthetic(invert_clock=True)
    dfe.judge(waves, bits, PAIRS, 2.5, 1.2)
    printed = figures(capsys.readouterr().out)
    assert printed["dfe_errors"] >= dfe.COMPARED_BITS // 4
    assert printed["dfe_loop_slack_ps"] < 0


def test_one_period_holds_every_history_on_both_phases():
    print("the compared PRBS-7 period gives each phase all four two-bit histories")
    bits = prbs.generate(dfe.LEAD_BITS + dfe.COMPARED_BITS + 6, seed=dfe.SEED)
    compared = np.arange(dfe.LEAD_BITS, dfe.LEAD_BITS + dfe.COMPARED_BITS)
    assert dfe.COMPARED_BITS == 127
    for first in (0, 1):
        index = compared[compared % 2 == first]
        assert {(int(bits[k - 1]), int(bits[k])) for k in index} == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_pattern_missing_a_history_fails():
    print("a 1100 pattern gives the even phase only transitions and the odd phase none, and the bench fails")
    waves, bits = synthetic(bits=np.resize([1, 1, 0, 0], dfe.LEAD_BITS + dfe.COMPARED_BITS + 6))
    with pytest.raises(BenchError, match="ev: the compared bits hold 2 of the four two-bit histories"):
        dfe.judge(waves, bits, PAIRS, 2.5, 1.2)


@pytest.mark.parametrize("previous", [1, 0])
def test_zero_and_swapped_thresholds_erring_apart_fail(previous):
    print(f"a transition after a {previous} that zero thresholds decide right, but swapped ones do not, fails")
    _, bits = synthetic()
    bit = next(k for k in range(dfe.LEAD_BITS + 20, dfe.LEAD_BITS + 60)
               if bits[k - 1] == previous and bits[k] != previous)
    level = 0.01 if bits[bit] else -0.01
    waves, bits = synthetic(moved={bit: level})
    with pytest.raises(BenchError, match="zero and swapped thresholds err on different bits \\(1 differ\\)"):
        dfe.judge(waves, bits, PAIRS, 2.5, 1.2)


def test_thresholds_that_the_pattern_passes_without_fail():
    print("odd thresholds far from the post tap, even ones right: too little margin, and the bench fails")
    waves, bits = synthetic()
    with pytest.raises(BenchError, match="keep"):
        dfe.judge(waves, bits, {"ev": (-0.09, 0.09), "od": (-0.05, 0.05)}, 2.5, 1.2)


def test_dead_supply_fails():
    print("a supply that draws nothing fails")
    waves, bits = synthetic()
    waves["ivdd"] = np.zeros_like(waves["ivdd"])
    with pytest.raises(BenchError, match="vdd draws"):
        dfe.judge(waves, bits, PAIRS, 2.5, 1.2)


def test_undecided_retimer_counts_as_wrong(capsys):
    print("a retimer output that never leaves its crossing counts every read as wrong")
    waves, bits = synthetic()
    waves["ev_q_p"] = waves["ev_q_n"] + 0.02
    dfe.judge(waves, bits, PAIRS, 2.5, 1.2)
    assert figures(capsys.readouterr().out)["dfe_errors"] >= dfe.COMPARED_BITS // 2 - 1


def test_settled_bias_passes_and_a_drifting_line_is_named():
    print("bias lines within 5 % over the compared bits pass; 6 % on either line, up or down, is named")
    t = np.arange(0.0, 20e-9, STEP)
    ripple = 0.02 * np.sin(2 * np.pi * t / dfe.PERIOD)
    for name in dfe.SETTLED:
        for start in (0.96, 1.04, 0.94, 1.06):
            waves = {"t": t, "nbias": 0.9 + ripple, "ev_dbias": 0.4 + ripple}
            waves[name] = waves[name] * np.interp(t, [0, 8e-9, 10e-9, 20e-9], [start, start, 1.0, 1.0])
            moved = dfe.unsettled(waves, 8e-9, 19e-9)
            if abs(start - 1) < 0.05:
                assert moved == []
            else:
                assert len(moved) == 1 and moved[0].startswith(f"{name} moves by {100 * (start - 1):+.1f} %")


def test_settling_without_samples_fails():
    print("a wave that ends before the last compared bit fails")
    t = np.arange(0.0, 10e-9, STEP)
    waves = {"t": t, "nbias": np.full(t.shape, 0.9), "ev_dbias": np.full(t.shape, 0.4)}
    with pytest.raises(measure.MeasureError):
        dfe.unsettled(waves, 8e-9, 19e-9)


def test_wave_file_missing_garbled_or_short_fails(tmp_path):
    print("a missing wave file, a garbled line and a missing column all fail")
    with pytest.raises(measure.MeasureError):
        dfe.read_waves(tmp_path / "dfe.txt")
    header = ["time"] + list(dfe.PROBES.values())
    rows = "\n".join(" ".join(["1e-12"] * len(header)) for _ in range(20))
    (tmp_path / "dfe.txt").write_text(" ".join(header) + "\n" + rows + "\n")
    assert set(dfe.read_waves(tmp_path / "dfe.txt")) == {"t"} | set(dfe.PROBES)
    (tmp_path / "dfe.txt").write_text(" ".join(header) + "\n" + rows + "\n1e-12 garbled\n")
    with pytest.raises(measure.MeasureError):
        dfe.read_waves(tmp_path / "dfe.txt")
    (tmp_path / "dfe.txt").write_text(" ".join(header[:-1]) + "\n" + "\n".join(
        " ".join(["1e-12"] * (len(header) - 1)) for _ in range(20)) + "\n")
    with pytest.raises(measure.MeasureError):
        dfe.read_waves(tmp_path / "dfe.txt")


def test_no_sampling_edge_fails():
    print("a clock that never turns gives no sampling edge and fails")
    waves, bits = synthetic()
    waves["ckev_p"] = waves["ckev_n"] + 0.1
    waves["ckod_n"] = waves["ckod_p"] + 0.1
    with pytest.raises(measure.MeasureError):
        dfe.judge(waves, bits, PAIRS, 2.5, 1.2)


def test_deck_joins_rx_dfe_with_its_supplies_first():
    print("the deck's rx_dfe instance leads with its supplies, and rx_dfe keeps vcc and vdd in its first ports")
    deck = dfe.transient_deck("title", prbs.generate(20), {phase: dfe.phase_codes(40, 70) for phase in ("ev", "od")},
                              4e-9)
    joined = re.sub(r"\n\+", " ", deck)
    instance = next(line.split() for line in joined.splitlines() if line.startswith("xdfe "))
    assert instance[1:4] == ["vcc_dfe", "vdd_dfe", "0"] and instance[-1] == "rx_dfe"
    text = re.sub(r"\n\+", " ", spice.cell_netlist(["rx_dfe"]))
    ports = next(line.split() for line in text.splitlines() if line.startswith(".subckt rx_dfe"))[2:]
    assert len(ports) == len(instance) - 2
    assert ports.index("vcc") < 90 and ports.index("vdd") < 90
    assert "xrelaunchod od_q_p od_q_n ckod_n ckod_p" in deck


def test_deck_sources_and_reference_kick():
    print("the deck's data and clock set no pwl breakpoints after the start, and the reference ends at 100 uA")
    deck = dfe.transient_deck("title", prbs.generate(20), {phase: dfe.phase_codes(40, 70) for phase in ("ev", "od")},
                              10e-9)
    pwl = [line for line in deck.splitlines() if "pwl(" in line]
    assert [line.split()[0] for line in pwl] == ["vvcc", "iiref", "vcm"]
    kick = [float(word) for word in re.search(r"pwl\((.*)\)", pwl[1]).group(1).split()]
    assert kick[-2:] == pytest.approx([2.5e-9, 100e-6]) and max(kick[1::2]) == pytest.approx(1e-3)
    options = re.search(r"^\.options klu .*$", deck, re.M).group(0).split()
    assert "bdata_p data_psrc cm v =" in deck and "trtol=1" in options
    assert not any(option.startswith("reltol") for option in options)


def transfer_table(od_plus_offset_mv=1.0):
    table = {}
    for phase in rx.PHASES:
        for sampler, width in (("plus", 7), ("minus", 7), ("error", 9)):
            offset = od_plus_offset_mv if (phase, sampler) == ("od", "plus") else 1.0
            table[(phase, sampler)] = dacs.ideal(2.0, 2.0, offset, width, 6)
    return table


def test_thresholds_come_from_each_phase_dac_transfer():
    print("exact DACs of 2 mV a code: alpha 45, dLev 75, and the odd +alpha sampler's own 3 mV offset")
    alpha, error, pairs = dfe.thresholds(None, transfer_table(od_plus_offset_mv=3.0))
    assert (alpha, error) == (45, 75)
    assert pairs["ev"] == (pytest.approx(-0.089), pytest.approx(0.091))
    assert pairs["od"] == (pytest.approx(-0.089), pytest.approx(0.093))


def test_thresholds_without_a_sampler_fail():
    print("a DAC transfer without the odd error sampler must raise")
    table = transfer_table()
    del table[("od", "error")]
    with pytest.raises(measure.MeasureError, match="od error"):
        dfe.thresholds(None, table)
