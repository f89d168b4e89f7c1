"""Release share and trim range of the hysteresis bench against a behavioural channel."""
import re

import pytest

from decks import ROOT, bench_figures

CODES = [1, 2, 4, 12, 32, 16, 16, 16]
PHOTOELECTRON = 2.5e-6  # input current of one p.e.: 10 uA peak over a gain of 4


def level_source():
    """The bench's own input ramp, so that the stub sees the same segments."""
    text = (ROOT / "benches" / "hysteresis.sp").read_text()
    params = re.findall(r"^\.(?:param|func) .*$", text, re.M)
    source = re.search(r"^vlevel .*?(?=^[^+])", text, re.M | re.S).group(0)
    return "\n".join(params) + "\n" + source


def segment_value(values, before):
    """A piecewise-constant B-source term: values[k] in segment k, before ahead of them."""
    term = f"{before}"
    for k in reversed(range(len(values))):
        term = f"(time < {1.1 + 2 * (k + 1):.1f}u ? {values[k]} : {term})"
    return f"(time < 1.1u ? {before} : {term})"


def channel(release_share=0.5, trim_shift=0.1e-6, release_missing=False):
    """Probe current with a 10 uA dip and a gain of 4; a comparator that trips at code / 4 p.e.

    and releases at release_share of that on the falling half of each segment. The
    threshold current at zero input moves by -16 and +15 times trim_shift in the last
    two segments."""
    trips = [f"{code / 4 * PHOTOELECTRON:.6e}" for code in CODES]
    releases = [f"{release_share * code / 4 * PHOTOELECTRON:.6e}" for code in CODES]
    if release_missing:
        releases[3] = "-1"  # never released in the segment of code 12
    shifts = ["0"] * 6 + [f"{-16 * trim_shift:.6e}", f"{15 * trim_shift:.6e}"]
    rising = "(time - 1.1u - 2u * floor((time - 1.1u) / 2u) < 1u)"
    threshold = f"({rising} ? {segment_value(trips, 1)} : {segment_value(releases, 1)})"
    return f"""
vdd vdd 0 1.2
vtrim0 trim0 0 pwl(0 0 1 0)
vtrim1 trim1 0 pwl(0 0 1 0)
vtrim2 trim2 0 pwl(0 0 1 0)
vtrim3 trim3 0 pwl(0 0 1 0)
vtrim4 trim4 0 pwl(0 0 1 0)
{level_source()}
ipulse p 0 pwl(0 0 30n 0 35n 10u 60n 0)
vprobe p 0 0
bprobe 0 p i=20u - 4 * v(level) + {segment_value(shifts, 0)}
bout out 0 v=v(level) > {threshold} ? 1.2 : 0
"""


def test_known_release_and_trim():
    figures, log = bench_figures(channel(), "hysteresis.sp")
    assert "release_min_pct" in figures, log
    assert figures["gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["photoelectron_ua"] == pytest.approx(2.5, rel=0.01)
    assert figures["release_min_pct"] == pytest.approx(50, abs=1)
    assert figures["release_max_pct"] == pytest.approx(50, abs=1)
    # 0.1 uA a trim step at the probe is 0.025 uA at the input, 0.01 p.e.
    assert figures["trim_step_pe"] == pytest.approx(0.01, rel=0.02)
    assert figures["trim_up_pe"] == pytest.approx(0.15, rel=0.02)
    assert figures["trim_down_pe"] == pytest.approx(0.16, rel=0.02)


def test_release_share_follows_the_comparator():
    figures, _ = bench_figures(channel(release_share=0.3), "hysteresis.sp", "share 0.3")
    assert figures["release_min_pct"] == pytest.approx(30, abs=1)
    assert figures["release_max_pct"] == pytest.approx(30, abs=1)


def test_a_missing_release_gives_no_figure():
    figures, _ = bench_figures(channel(release_missing=True), "hysteresis.sp", "no release")
    assert "release_min_pct" not in figures
    assert "trim_up_pe" not in figures
