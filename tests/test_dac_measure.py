"""Step and linearity of the dac bench against resistor DACs with known currents."""
import numpy as np
import pytest

from decks import measurement, run

LSB = 2.9e-6
VDD = 1.2


def resistor_dac(weights, pulse=5e-6):
    """Bits of a stepped code voltage through resistors into the 0 V probe, plus a signal dip."""
    bits = "\n".join(f"bthr{k} thr{k} 0 v={VDD} * (floor((v(code) + 0.5) / {2 ** k}) - 2 * floor((v(code) + 0.5) / {2 ** (k + 1)}))"
                      for k in range(6))
    resistors = "\n".join(f"r{k} thr{k} node {VDD / (weight * LSB):.6e}" for k, weight in enumerate(weights))
    return f"""
vcode code 0 pwl(0 6 250n 6 300n -0.5 3.5u 63.5)
{bits}
{resistors}
vprobe node 0 0
isignal node 0 pwl(0 0 30n 0 35n {pulse} 60n 0)
vvdd vdd 0 {VDD}
vout out 0 0
"""


def figures_for(weights):
    figures, log = run(resistor_dac(weights), measurement("dac.sp"))
    assert "dnl_lsb" in figures, log
    print(weights, figures)
    return figures


def expected_dnl(weights):
    currents = np.array([sum(w for k, w in enumerate(weights) if (code >> k) & 1) for code in range(64)])
    lsb = (currents[63] - currents[0]) / 63
    return np.max(np.abs(np.diff(currents) / lsb - 1))


def test_ideal_dac():
    figures = figures_for([1, 2, 4, 8, 16, 32])
    assert figures["lsb_ua"] == pytest.approx(2.9, rel=1e-3)
    assert figures["full_scale_ua"] == pytest.approx(63 * 2.9, rel=1e-3)
    assert figures["peak_ua"] == pytest.approx(5.0, rel=0.02)
    assert figures["step_pe"] == pytest.approx(2.9 / 5.0, rel=0.02)
    assert figures["dnl_lsb"] < 1e-3
    assert figures["inl_lsb"] < 1e-3


def test_heavy_msb():
    weights = [1, 2, 4, 8, 16, 33]
    figures = figures_for(weights)
    assert figures["dnl_lsb"] == pytest.approx(expected_dnl(weights), rel=1e-3)
    assert figures["dnl_lsb"] > 0.9


def test_light_lsb():
    weights = [0.5, 2, 4, 8, 16, 32]
    assert figures_for(weights)["dnl_lsb"] == pytest.approx(expected_dnl(weights), rel=1e-3)


def test_swapped_bits():
    weights = [32, 2, 4, 8, 16, 1]
    assert figures_for(weights)["dnl_lsb"] > 10


def test_missing_probe_gives_no_figure():
    circuit = resistor_dac([1, 2, 4, 8, 16, 32]).replace("vprobe node 0 0", "rprobe node 0 1")
    figures, _ = run(circuit, measurement("dac.sp"))
    assert "dnl_lsb" not in figures


def test_codes_written_for_the_datasheet(tmp_path):
    import subprocess
    from decks import ROOT
    deck = f"known-answer circuit\n{resistor_dac([1, 2, 4, 8, 16, 32])}\n.control\n{measurement('dac.sp')}\n.endc\n.end\n"
    (tmp_path / "case.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, timeout=300)
    lines = (tmp_path / "dac_codes.txt").read_text().splitlines()
    print(lines[:3])
    assert lines[0].split() == ["code", "current"]
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    assert [row[0] for row in rows] == list(range(64))
    assert rows[5][1] == pytest.approx(5 * LSB, rel=1e-3)
