"""c2c start deck checks"""

import pytest

from wasatch import spice

DECK = spice.ROOT / "benches" / "decks" / "cmos_c2c_start.sp"
PATTERN = [1, 0, 1, 1, 0, 0, 0, 1]
VDD = 1.2
VCC = 2.5


def control():
    text = DECK.read_text()
    return text[text.index(".control"):]


def levels(name, bits, high, low, delay=0.0):
    """A PWL source holding each bit for 800 ps from 16 ns, shifted by delay."""
    points = [(0.0, high if bits[0] else low)]
    for index, bit in enumerate(bits):
        start = 16e-9 + index * 800e-12 + delay
        level = high if bit else low
        points += [(start, points[-1][1]), (start + 10e-12, level)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


def stand_in(output=None, cut_a=0.0, cut_b=0.0, with_output=True):
    """The deck's checks on ideal sources: input bits, the c2c output, held cut nodes and a 1 kohm vdd load."""
    bits = PATTERN * 2
    output = bits if output is None else output
    lines = [
        "c2c start checks on ideal sources",
        f"vvcc vcc_rail 0 {VCC}",
        f"vvdd vdd_rail 0 {VDD}",
        "vvdd_c2c vdd_rail vdd_c2c 0",
        "rload vdd_c2c 0 1k",
        levels("od_ef_p", bits, 0.15, -0.15),
        "vod_ef_n od_ef_n 0 0",
        ".subckt hold rail",
        f"va rail cut_a {cut_a}",
        f"vb rail cut_b {cut_b}",
        "ra cut_a 0 1meg",
        "rb cut_b 0 1meg",
        ".ends hold",
        "xc2ceod vcc_rail hold",
        ".tran 10p 30n",
    ]
    if with_output:
        lines.append(levels("od_ec", output, VDD, 0.0, delay=200e-12))
    return "\n".join(lines) + "\n" + control()


def run(tmp_path, *args, **kwargs):
    log = spice.run(stand_in(*args, **kwargs), tmp_path, name="cmos_c2c_start", timeout=120)
    return spice.measures(log)


def test_following_output_passes(tmp_path):
    print("an output that follows its input reads no mismatch, 8 ones and the 1.2 mA load")
    values = run(tmp_path)
    assert values["c2c_mismatches"] == 0
    assert values["c2c_ones"] == 8
    assert values["c2c_vdd_ua"] == pytest.approx(1200, rel=1e-3)
    assert values["sleep_hold_mv"] == pytest.approx(0, abs=0.1)
    assert values["missing_measures"] == 0


@pytest.mark.parametrize("name, output", [
    ("inverted", [1 - bit for bit in PATTERN * 2]),
    ("stuck low", [0] * 16),
    ("stuck high", [1] * 16),
])
def test_wrong_output_fails(tmp_path, name, output):
    print(f"an output {name} fails the deck")
    with pytest.raises(spice.SpiceError, match="did not wake"):
        run(tmp_path, output=output)


@pytest.mark.parametrize("cut_a, cut_b", [(0.6, 0.0), (0.0, 0.6), (0.3, 0.6), (0.6, 0.3)])
def test_floating_emitter_branch_fails(tmp_path, cut_a, cut_b):
    print(f"emitter branches {cut_a} V and {cut_b} V below vcc before the wake fail the deck")
    with pytest.raises(spice.SpiceError, match="did not wake"):
        run(tmp_path, cut_a=cut_a, cut_b=cut_b)
    log = (tmp_path / "cmos_c2c_start.log").read_text()
    assert spice.measures(log)["sleep_hold_mv"] == pytest.approx(600, abs=0.5)


def test_missing_output_fails(tmp_path):
    print("a deck without the c2c output fails")
    with pytest.raises(spice.SpiceError):
        run(tmp_path, with_output=False)
