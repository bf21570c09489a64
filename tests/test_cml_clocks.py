"""Clock buffer deck"""

import re

import pytest

from wasatch import spice

DECKS = spice.ROOT / "benches" / "decks"
DECK = DECKS / "cml_clocks.sp"
CIRCUITS = spice.ROOT / "circuits"

# buffer: input pins, output nets, clock period
BUFFERS = {
    "ck5ev": ("ck5", "ckev", 200e-12),
    "ck5od": ("ck5", "ckod", 200e-12),
    "ck2g5": ("ck2g5", "ck2", 400e-12),
    "ck1g25": ("ck1g25", "ck1", 800e-12),
}
FIRST_EDGE = 1e-9
EDGE = 20e-12
STOP = 3.4e-9
LEVEL = 0.3
CURRENTS = {"ck5ev": 7.5e-3, "ck5od": 7.4e-3, "ck2g5": 2.9e-3, "ck1g25": 4.1e-3}


def square(net, period, delay=0.0, fall_delay=None, invert=False, shift=0.0):
    """Sources of a differential clock crossing zero at FIRST_EDGE + shift + k * period / 2 plus its delay."""
    fall_delay = delay if fall_delay is None else fall_delay
    points = []
    for index in range(-16, 64):
        rising = index % 2 == 0
        time = FIRST_EDGE + shift + index * period / 2 + (delay if rising else fall_delay)
        if not EDGE < time < STOP:
            continue
        after = LEVEL if rising != invert else -LEVEL
        if not points:
            points.append((0.0, -after))
        points += [(time - EDGE / 2, -after), (time + EDGE / 2, after)]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{time:.6e} {sign * level:.6g}" for time, level in points)
        lines.append(f"v{net}_{side} {net}_{side} 0 pwl({text})")
    return lines


def control():
    text = DECK.read_text()
    return text[text.index(".control"):]


def stand_in(delays, outputs=None, pins=None, currents=CURRENTS):
    """The deck's measurements on ideal sources: known pins, outputs and supply currents."""
    outputs = outputs or {}
    pins = pins or {}
    lines = ["Clock buffer measurements on ideal sources"]
    for pin, period in (("ck5", 200e-12), ("ck2g5", 400e-12), ("ck1g25", 800e-12)):
        lines += square(pin, period, **pins.get(pin, {}))
    for buffer, (_, net, period) in BUFFERS.items():
        if buffer in outputs and outputs[buffer] is None:
            lines += [f"v{net}_p {net}_p 0 0.1", f"v{net}_n {net}_n 0 -0.1"]
            continue
        lines += square(net, period, delay=delays[buffer], **outputs.get(buffer, {}))
    for buffer, current in currents.items():
        lines += [f"vsupply_{buffer} supply_{buffer} 0 0", f"isupply_{buffer} 0 supply_{buffer} {current:g}"]
    return "\n".join(lines) + "\n" + control()


def measure(tmp_path, *args, **kwargs):
    log = spice.run(stand_in(*args, **kwargs), tmp_path, name="cml_clocks", timeout=120)
    return spice.measures(log)


def test_known_delays_currents_swing_and_rise(tmp_path):
    print("ideal clocks with known delays, currents, swing and edges read back")
    delays = {"ck5ev": 15e-12, "ck5od": 18e-12, "ck2g5": 24e-12, "ck1g25": 36e-12}
    values = measure(tmp_path, delays)
    for buffer, delay in delays.items():
        assert values[f"{buffer}_delay_ps"] == pytest.approx(1e12 * delay, abs=0.2)
        assert values[f"{buffer}_supply_ma"] == pytest.approx(1e3 * CURRENTS[buffer], abs=0.01)
        assert values[f"{buffer}_swing_mvppd"] == pytest.approx(4000 * LEVEL, abs=2)
        assert values[f"{buffer}_rise_ps"] == pytest.approx(0.6e12 * EDGE, abs=0.5)
    assert values["clock_skew_ps"] == pytest.approx(21, abs=0.3)
    assert values["clock_skew_margin_ps"] == pytest.approx(-6, abs=0.3)


def test_skew_is_largest_less_smallest_in_either_order(tmp_path):
    print("the same four delays in the reverse order give the same skew")
    delays = {"ck5ev": 36e-12, "ck5od": 24e-12, "ck2g5": 18e-12, "ck1g25": 15e-12}
    values = measure(tmp_path, delays)
    assert values["ck5ev_delay_ps"] == pytest.approx(36, abs=0.2)
    assert values["ck1g25_delay_ps"] == pytest.approx(15, abs=0.2)
    assert values["clock_skew_ps"] == pytest.approx(21, abs=0.3)


def test_slower_clocks_count_both_edges(tmp_path):
    print("a 2.5 GHz buffer 20 ps late on rising and 30 ps on falling edges reads 25 ps")
    delays = {"ck5ev": 20e-12, "ck5od": 20e-12, "ck2g5": 20e-12, "ck1g25": 20e-12}
    values = measure(tmp_path, delays, outputs={"ck2g5": {"fall_delay": 30e-12}})
    assert values["ck2g5_delay_ps"] == pytest.approx(25, abs=0.2)
    assert values["clock_skew_ps"] == pytest.approx(5, abs=0.3)


def test_swapped_output_reads_half_a_period_late(tmp_path):
    print("an output with its sides swapped is half a clock period late, so the skew fails")
    delays = {"ck5ev": 15e-12, "ck5od": 15e-12, "ck2g5": 15e-12, "ck1g25": 15e-12}
    values = measure(tmp_path, delays, outputs={"ck5od": {"invert": True}})
    assert values["ck5od_delay_ps"] == pytest.approx(115, abs=0.3)
    assert values["clock_skew_margin_ps"] < 0


@pytest.mark.parametrize("case", ["stuck output", "missing supply"])
def test_missing_signal_fails(tmp_path, case):
    print(f"{case}: the run raises")
    delays = {"ck5ev": 15e-12, "ck5od": 15e-12, "ck2g5": 15e-12, "ck1g25": 15e-12}
    outputs = {"ck1g25": None} if case == "stuck output" else {}
    currents = {key: value for key, value in CURRENTS.items() if not (case == "missing supply" and key == "ck2g5")}
    with pytest.raises(spice.SpiceError):
        measure(tmp_path, delays, outputs=outputs, currents=currents)


@pytest.mark.parametrize("pins", [{"ck5": {"invert": True}}, {"ck2g5": {"shift": 100e-12}}])
def test_bench_clock_off_its_edges_fails(tmp_path, pins):
    print(f"bench clocks {pins}: the run raises")
    delays = {"ck5ev": 15e-12, "ck5od": 15e-12, "ck2g5": 15e-12, "ck1g25": 15e-12}
    with pytest.raises(spice.SpiceError, match="ngspice exit 1"):
        measure(tmp_path, delays, pins=pins)


def instances(text):
    """Instance lines by name, continuations joined, comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    lines = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].startswith("x"):
            lines[words[0]] = words
    return lines


def test_deck_holds_the_slice_clock_section_and_its_loads():
    print("every rx_slice instance on a clock net is in the deck as the slice joins it")
    slice_text = (CIRCUITS / "rx_slice.sp").read_text()
    slice_text = slice_text[slice_text.index(".subckt rx_slice"):slice_text.index(".ends rx_slice")]
    deck = instances(DECK.read_text())
    rename = {"0": "vss", "vcc_rail": "vcc", "vdd_rail": "vdd", "nbias_loads": "nbias"}
    rename.update({f"vcc_{buffer}": "vcc" for buffer in BUFFERS})
    clock_net = re.compile(r"^(ck5|ck2g5|ck1g25|ckev|ckod|ck2|ck1|ck1d)_[pn]$")
    checked = 0
    for name, words in instances(slice_text).items():
        if name in ("xeven", "xodd", "xdfe") or not any(clock_net.match(word) for word in words[1:]):
            continue
        assert name in deck, name
        assert [rename.get(word, word) for word in deck[name]] == words, name
        checked += 1
    assert checked >= 20


def test_sampler_flip_flops_carry_the_phase_clock_pairs():
    print("the retimer blocks on each 5 GHz clock carry as many clock pairs as the slice's phase")
    clock_transistors = 0
    for block in ("spec_pair", "err_sampler", "retimer"):
        for words in instances((CIRCUITS / f"{block}.sp").read_text()).values():
            if "npn13G2" in words and words[2] in ("ck_p", "ck_n"):
                clock_transistors += 1
    deck = instances(DECK.read_text())
    for clock in ("ckev", "ckod"):
        flip_flops = [words for words in deck.values() if words[-1] == "retimer" and f"{clock}_p" in words]
        assert 4 * len(flip_flops) == clock_transistors, clock


def test_printed_names_are_not_printed_by_another_deck():
    print("figure names of the deck are its own")
    def printed(path):
        names = set()
        for line in path.read_text().splitlines():
            if line.strip().startswith("print "):
                names.update(word for word in line.split()[1:] if re.fullmatch(r"[a-z_][\w]*", word))
        return names
    own = printed(DECK)
    assert "clock_skew_ps" in own and "ck1g25_delay_ps" in own
    for other in DECKS.glob("*.sp"):
        if other != DECK:
            assert not own & printed(other), other.name


def test_every_buffer_input_has_one_termination():
    print("each clock input of clkbuf_cml carries exactly one termination pair, outside the buffer")
    buffer = instances((CIRCUITS / "clkbuf_cml.sp").read_text()).values()
    assert not [words for words in buffer if "rppd" in words and {"ck_in_p", "ck_in_n"} & set(words[1:3])]
    for path in [CIRCUITS / "rx_slice.sp", *sorted(DECKS.glob("*.sp"))]:
        lines = list(instances(path.read_text()).values())
        inputs = {words[side] for words in lines if "clkbuf_cml" in words for side in (1, 2)}
        for net in inputs:
            terminations = [words for words in lines if "rppd" in words and words[1] == net]
            assert len(terminations) == 1, f"{path.name}: {net}"
