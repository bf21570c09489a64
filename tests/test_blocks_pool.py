"""Decks that the blocks bench starts ahead of their use"""

import concurrent.futures
import threading
import time

import pytest

from wasatch import bench, spice


class Decks:
    """Runner stand-in: each deck sleeps a little and hands back its name, counting the decks at once."""

    def __init__(self, fail=()):
        self.fail = fail
        self.calls = []
        self.running = 0
        self.most = 0
        self.lock = threading.Lock()
        self.corner = "tt"

    def deck(self, name):
        with self.lock:
            self.calls.append(name)
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(0.05)
        with self.lock:
            self.running -= 1
        if name in self.fail:
            raise spice.SpiceError(f"{name}: ngspice exit 1")
        return None, "", {"deck": name}


def test_started_decks_run_once_and_others_run_directly():
    print("a deck started ahead comes back from its own run, once; a deck not started runs when asked")
    runner = Decks()
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.BLOCK_WORKERS) as pool:
        ahead = bench.Ahead(runner, pool, ["ctle_ac", "bias_dc", "dac_wake"])
        assert ahead.deck("dac_wake")[2] == {"deck": "dac_wake"}
        assert ahead.deck("ctle_ac")[2] == {"deck": "ctle_ac"}
        assert ahead.deck("cml_clkbuf")[2] == {"deck": "cml_clkbuf"}
        assert ahead.deck("bias_dc")[2] == {"deck": "bias_dc"}
    assert sorted(runner.calls) == ["bias_dc", "cml_clkbuf", "ctle_ac", "dac_wake"]
    assert ahead.corner == "tt"


def test_pool_runs_no_more_than_its_workers():
    print(f"eight decks started ahead never run more than {bench.BLOCK_WORKERS} at once")
    runner = Decks()
    names = [f"step{code}" for code in range(8)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.BLOCK_WORKERS) as pool:
        ahead = bench.Ahead(runner, pool, names)
        for name in reversed(names):
            ahead.deck(name)
    assert runner.most == bench.BLOCK_WORKERS == 2


def test_failed_deck_reaches_its_caller():
    print("a deck that fails in the pool raises where its figures are read, and its neighbours still return")
    runner = Decks(fail=("dac_wake",))
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.BLOCK_WORKERS) as pool:
        ahead = bench.Ahead(runner, pool, ["bias_dc", "dac_wake"])
        assert ahead.deck("bias_dc")[2] == {"deck": "bias_dc"}
        with pytest.raises(spice.SpiceError, match="dac_wake"):
            ahead.deck("dac_wake")
