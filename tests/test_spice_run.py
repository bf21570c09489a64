"""ngspice runner failures"""

import pytest

from wasatch import spice

LONG_DECK = """Long RC run
v1 a 0 pulse(0 1 0 1p 1p 1n 2n)
r1 a b 1k
c1 b 0 1p
.tran 1p 10u 0 1p
.control
run
.endc
.end
"""


def test_time_out_fails(tmp_path):
    print("a run that outlasts its time-out raises instead of passing")
    with pytest.raises(spice.SpiceError, match="no end after 1 CPU s"):
        spice.run(LONG_DECK, tmp_path, name="long", timeout=1)


def test_error_in_deck_fails(tmp_path):
    print("a deck with an unknown subcircuit raises")
    with pytest.raises(spice.SpiceError):
        spice.run("Bad deck\nx1 a b nosuchcell\n.tran 1p 1n\n.end\n", tmp_path, name="bad")
