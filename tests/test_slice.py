"""Slice ports, codes and bit order tests"""

import pytest

from wasatch import bench
from wasatch import slice as rx


def test_bit_order_is_a_permutation_with_known_places():
    print("dout bit order")
    places = [rx.dout_index(bit) for bit in range(32)]
    assert sorted(places) == list(range(32))
    assert rx.dout_index(0) == 1 and rx.dout_index(16) == 0
    assert rx.dout_index(1) == 9 and rx.dout_index(4) == 3
    assert rx.dout_index(31) == 30
    for phase, place in rx.ERR_INDEX.items():
        assert place % 2 == 1 - phase


def test_word_to_bits_orders_in_time():
    print("a word whose dout bits hold their own places comes back in time order")
    word = [rx.dout_index(bit) % 2 for bit in range(32)]
    assert rx.word_to_bits(word) == [place % 2 for place in range(32)]
    with pytest.raises(ValueError):
        rx.word_to_bits([0] * 31)
    with pytest.raises(ValueError):
        rx.dout_index(32)


def test_offset_binary_codes():
    print("offset-binary codes, LSB first, saturated")
    assert rx.offset_binary(5, 7) == [1, 0, 1, 0, 0, 0, 1]
    assert rx.offset_binary(-5, 7) == [1, 1, 0, 1, 1, 1, 0]
    assert rx.offset_binary(0, 6) == [0] * 5 + [1]
    assert rx.offset_binary(-1, 6) == [1] * 5 + [0]
    assert rx.offset_binary(300, 9) == [1] * 9
    assert rx.offset_binary(-300, 6) == [0] * 6


def test_ports_hold_every_code_once():
    print("rx_slice ports")
    ports = rx.ports()
    assert len(ports) == len(set(ports))
    assert len(rx.code_ports()) == 3 + 2 * (7 + 7 + 6 + 6 + 9 + 6)
    text = rx.code_levels({"boost": 5, "ev": dict(thp=3, thm=-3, trp=0, trm=0, eth=100, etr=0),
                           "od": dict(thp=3, thm=-3, trp=0, trm=0, eth=100, etr=0)})
    assert "vboost0 boost0 0 {vdd}" in text and "vboost1 boost1 0 0" in text
    assert "vev_thm6 ev_thm6 0 0" in text and "vev_thp6 ev_thp6 0 {vdd}" in text
    assert "vev_thm0 ev_thm0 0 {vdd}" in text and "vev_thm1 ev_thm1 0 0" in text


def test_logic_codes_pass_through_with_mean_dlev(capsys):
    print("the lane takes the logic's codes as they are, dLev the mean of both error thresholds")
    found = {"boost": 6, "ev": dict(thp=5, thm=-4, trp=1, trm=-2, eth=183, etr=0),
             "od": dict(thp=6, thm=-5, trp=0, trm=3, eth=181, etr=-1)}
    codes, dlev = bench.logic_codes({"trained": {"codes": found}}, lsb=2e-3)
    assert codes is found
    assert dlev == pytest.approx(0.364)
    printed = capsys.readouterr().out
    assert "code_od_trm = 3" in printed and "code_ev_thm = -4" in printed and "code_boost = 6" in printed
    with pytest.raises(bench.BenchError):
        bench.logic_codes({"trained": {"train_us": float("inf"), "codes": None}})