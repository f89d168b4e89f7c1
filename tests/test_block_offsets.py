"""Offsets of the drawn-block benches against stub cells with known currents."""
import re

import pytest

from decks import ROOT, circuit, measurement, run


def photoelectron(bench):
    """The photoelectron that a bench writes once as a parameter, in amperes."""
    match = re.search(r"^\.param photoelectron = ([0-9.]+)u$", (ROOT / "benches" / bench).read_text(), re.M)
    assert match, f"{bench} has no photoelectron parameter"
    return float(match.group(1)) * 1e-6


def mirror_stub(ratio=4.0, extra=2e-6):
    """A mirror whose output sources ratio times the 100 uA input plus extra."""
    return f"""
.subckt gain_mirror vdd vss in out iref
vdiode in vss 0.7
riref iref vss 10k
bout vdd out i={ratio} * 100u + {extra}
.ends
"""


def sinks_stub(input_sink=100e-6, baseline=400e-6):
    """An input stage whose input sink draws from in and drain, and whose baseline draws from base."""
    return f"""
.subckt input_stage vdd vss in sense gate drain base iref vref
iin in vss {input_sink / 2}
idrain drain vss {input_sink / 2}
ibase base vss {baseline}
rsense sense in 80
riref iref vss 10k
xclamp ov_x vss resistor_stub
.ends
.subckt resistor_stub a b
r1 a b 1k
.ends
"""


def offset(bench, stub):
    params = ".param vdd=1.2 vref=0.3\n"
    figures, log = run(params + circuit(bench) + stub, measurement(bench))
    print(bench, figures)
    assert "offset_pe" in figures, log
    return figures["offset_pe"]


def test_mirror_known_error():
    assert offset("mirror.sp", mirror_stub()) == pytest.approx(2e-6 / photoelectron("mirror.sp"), rel=1e-3)


def test_mirror_negative_error():
    assert offset("mirror.sp", mirror_stub(extra=-5e-6)) == pytest.approx(-5e-6 / photoelectron("mirror.sp"), rel=1e-3)


def test_mirror_ratio_of_two_is_far_off():
    assert offset("mirror.sp", mirror_stub(ratio=2.0, extra=0)) == pytest.approx(-200e-6 / photoelectron("mirror.sp"), rel=1e-3)


def test_sinks_known_error():
    assert offset("sinks.sp", sinks_stub(baseline=403e-6)) == pytest.approx(3e-6 / photoelectron("sinks.sp"), rel=1e-3)


def test_sinks_small_input_sink():
    assert offset("sinks.sp", sinks_stub(input_sink=99e-6)) == pytest.approx(4e-6 / photoelectron("sinks.sp"), rel=1e-3)


def test_sinks_missing_cell_gives_no_figure():
    params = ".param vdd=1.2 vref=0.3\n"
    figures, _ = run(params + circuit("sinks.sp"), measurement("sinks.sp"))
    assert "offset_pe" not in figures
