"""Input settling of the overload bench against a known exponential return."""
import math

import pytest

from decks import measurement, run


def channel(shape):
    """Input that leaves 0.3 V at 20 ns with the given shape, and a probe with three cell dips."""
    cells = " ".join(f"{t}n 0 {t + 5}n {{single * 10u}} {t + 30}n 0" for t in (220, 520, 1020))
    return f"""
.param event=1 single=1
vvdd vdd 0 1.2
bin in 0 v=0.3 + {{event}} * (time > 20n) * {shape}
idip 0 dip pwl(0 0 {cells})
rdip dip 0 1
vprobe p 0 0
bprobe 0 p i=20u - v(dip)
"""


def settle(shape):
    figures, log = run(channel(shape), measurement("overload.sp"))
    print(shape, figures)
    assert "settle_ns" in figures, log
    return figures["settle_ns"]


def test_exponential_return():
    assert settle("0.7 * exp(-(time - 20n) / 30n)") == pytest.approx(30 * math.log(14), abs=1)


def test_slower_return():
    assert settle("0.7 * exp(-(time - 20n) / 60n)") == pytest.approx(60 * math.log(14), abs=1)


def test_input_that_stays_high_takes_the_whole_run():
    assert settle("0.2") > 1000


def test_missing_input_gives_no_figure():
    figures, _ = run(channel("0.1").replace("bin in 0", "bin other 0"), measurement("overload.sp"))
    assert "settle_ns" not in figures
