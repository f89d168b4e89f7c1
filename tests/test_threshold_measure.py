"""Photoelectron and offset of the threshold bench against a behavioural channel."""
import pytest

from decks import bench_figures, measurement, run


def channel(peak=10e-6, gain=4.0, trip=3e-6, rising=True):
    """Probe current with a dip of peak, a DC gain from the input, and a comparator at trip."""
    high, low = ("1.2", "0") if rising else ("0", "1.2")
    return f"""
vvdd vdd 0 1.2
iinject 0 in pwl(0 0 300n 0 310n -2u 1.3u -1u 3.3u 5u)
rin in 0 1
idip 0 dip pwl(0 0 30n 0 35n {peak} 60n 0)
rdip dip 0 1
vprobe p 0 0
bprobe 0 p i=20u + {gain} * (-v(in)) - v(dip)
bout out 0 v=v(in) > {trip} ? {high} : {low}
"""


def figures_for(**kwargs):
    return bench_figures(channel(**kwargs), "threshold.sp", kwargs)


def test_known_offset():
    figures, log = figures_for()
    assert "offset_pe" in figures, log
    assert figures["gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["photoelectron_ua"] == pytest.approx(2.5, rel=0.01)
    assert figures["offset_pe"] == pytest.approx(3.0 / 2.5 - 1, abs=0.01)


def test_smaller_peak_raises_offset():
    figures, _ = figures_for(peak=5e-6)
    assert figures["offset_pe"] == pytest.approx(3.0 / 1.25 - 1, abs=0.02)


def test_higher_gain_raises_offset():
    figures, _ = figures_for(gain=8.0)
    assert figures["offset_pe"] == pytest.approx(3.0 / 1.25 - 1, abs=0.02)


def test_trip_below_one_photoelectron_is_negative():
    figures, _ = figures_for(trip=1.5e-6)
    assert figures["offset_pe"] == pytest.approx(1.5 / 2.5 - 1, abs=0.01)


def test_inverted_output_gives_no_figure():
    figures, _ = figures_for(rising=False)
    assert "offset_pe" not in figures


def test_missing_probe_gives_no_figure():
    circuit = channel().replace("vprobe p 0 0", "rprobe p 0 1")
    figures, _ = run(circuit, measurement("threshold.sp"))
    assert "offset_pe" not in figures
