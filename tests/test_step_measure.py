"""Firing amplitudes and step of the step bench against a behavioural comparator."""
import pytest

from decks import bench_figures


def comparator(slope=1.1, offset=0.1, fires=True):
    """Output that goes high after the pulse when amp exceeds slope * code / 4 + offset."""
    level = "1.2" if fires else "0"
    return f"""
.param code=4 amp=1
vvdd vdd 0 1.2
bout out 0 v=(time > 30n) && ({{amp}} > {slope} * {{code}} / 4 + {offset}) ? {level} : 0
"""


def figures_for(**kwargs):
    return bench_figures(comparator(**kwargs), "step.sp", kwargs)


def test_known_step():
    figures, log = figures_for()
    assert "step_pe" in figures, log
    assert figures["firing_c4"] == pytest.approx(1.2, abs=0.008)
    assert figures["firing_c8"] == pytest.approx(2.3, abs=0.008)
    assert figures["step_pe"] == pytest.approx(0.275, abs=0.004)


def test_half_step():
    figures, _ = figures_for(slope=0.55, offset=0.55)
    assert figures["step_pe"] == pytest.approx(0.1375, abs=0.004)


def test_offset_outside_window_gives_no_figure():
    figures, _ = figures_for(offset=0.7)
    assert "step_pe" not in figures


def test_silent_comparator_gives_no_figure():
    figures, _ = figures_for(fires=False)
    assert "step_pe" not in figures
