"""Input settling and recovery of the overload bench against known waveforms."""
import math

import pytest

from decks import measurement, run

CELLS_NS = (220, 520, 1020)


def channel(shape, fires=CELLS_NS, extra=(), held=None):
    """Input that leaves 0.3 V at 20 ns with the given shape, and an output with a pulse at each fire time."""
    edges = sorted(list(fires) + list(extra))
    points = ["0 0"]
    for t in edges:
        points += [f"{t + 5}n 0", f"{t + 6}n 1.2", f"{t + 16}n 1.2", f"{t + 17}n 0"]
    output = "vpulses pulses 0 pwl(" + " ".join(points) + ")\n"
    if held:
        start, stop = held
        output += f"vheld held 0 pwl(0 0 {start}n 0 {start + 1}n 1.2 {stop}n 1.2 {stop + 1}n 0)\n"
    else:
        output += "vheld held 0 0\n"
    return f"""
vvdd vdd 0 1.2
bin in 0 v=0.3 + (time > 20n) * {shape}
{output}bout out 0 v=max(v(pulses), v(held))
"""


def figures_for(circuit):
    figures, log = run(circuit, measurement("overload.sp"))
    print(figures)
    assert "settle_ns" in figures and "recovered_us" in figures, log
    return figures


def settle(shape):
    return figures_for(channel(shape))["settle_ns"]


def test_exponential_return():
    assert settle("0.7 * exp(-(time - 20n) / 30n)") == pytest.approx(30 * math.log(14), abs=1)


def test_slower_return():
    assert settle("0.7 * exp(-(time - 20n) / 60n)") == pytest.approx(60 * math.log(14), abs=1)


def test_input_that_stays_high_takes_the_whole_run():
    assert settle("0.2") > 1000


def test_every_cell_seen_once():
    figures = figures_for(channel("0"))
    assert figures["recovered_us"] == pytest.approx(0.2)
    assert [figures["edges_0u2"], figures["edges_0u5"], figures["edges_1u0"]] == [1, 1, 1]


def test_first_cell_missed():
    assert figures_for(channel("0", fires=CELLS_NS[1:]))["recovered_us"] == pytest.approx(0.5)


def test_second_cell_fires_twice():
    figures = figures_for(channel("0", extra=(540,)))
    assert figures["edges_0u5"] == 2
    assert figures["recovered_us"] == pytest.approx(1)


def test_output_held_high_over_the_first_cell():
    figures = figures_for(channel("0", fires=CELLS_NS[1:], held=(100, 400)))
    assert figures["edges_0u2"] == 0
    assert figures["recovered_us"] == pytest.approx(0.5)


def test_no_cell_seen():
    assert figures_for(channel("0", fires=()))["recovered_us"] == pytest.approx(2)


def test_missing_output_gives_no_figure():
    figures, _ = run(channel("0.1").replace("bout out 0", "bout other 0"), measurement("overload.sp"))
    assert "recovered_us" not in figures
