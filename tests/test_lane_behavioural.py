"""Lane bench on the behavioural slice"""

import pathlib

import pytest

from wasatch import bench, lane
from wasatch import slice as rx

CASE = pathlib.Path(__file__).parent / "cases" / "rx_slice_behavioural.sp"


def codes():
    table = {"boost": 0}
    for phase in rx.PHASES:
        table[phase] = dict(thp=10, thm=-10, trp=0, trm=0, eth=100, etr=0)
    return table


def run(folder, flip=None):
    netlist = folder / "behavioural.spice"
    netlist.write_text(CASE.read_text())
    runner = bench.Runner(folder, "tt", None, str(netlist), levels=False)
    return bench.lane_run(runner, codes(), latency=4.35e-9, clock_delay=0.0, flip=flip, settled=False)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    print("behavioural lane, clean")
    return run(tmp_path_factory.mktemp("clean"))


def test_clean_lane_has_no_errors(clean):
    assert clean["errors"] == 0
    assert clean["compared"] >= 254


def test_planted_flip_is_counted(tmp_path):
    print("behavioural lane, one received bit flipped")
    assert run(tmp_path, flip=[17])["errors"] == 1


def test_error_bits_sit_where_the_table_says(clean, monkeypatch):
    print("error bits against the CTLE output at their table position")
    arguments = (clean["waves"], clean["capture"], clean["errs"], clean["offset"], clean["t_data"], clean["latency"], 0.2)
    mismatches, _, checked = lane.error_bit_check(*arguments)
    assert mismatches == 0 and checked >= 8
    monkeypatch.setitem(rx.ERR_INDEX, 0, rx.ERR_INDEX[0] + 2)
    monkeypatch.setitem(rx.ERR_INDEX, 1, rx.ERR_INDEX[1] + 2)
    mismatches, _, checked = lane.error_bit_check(*arguments)
    assert mismatches > 0
