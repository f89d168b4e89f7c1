"""Readout of the cosim bench against serial words with known counts."""
from decks import measurement, run

FIRST_BIT_NS = [2474.5, 4524.5]
PERIOD_NS = 25.0
WRITTEN = [70, 76]
EXPECTED = [2, 1]


def sdo(words, shift_ns=0.0, high=1.2):
    """PWL of sdo carrying each 24-bit word MSB first, one bit a clock period."""
    points = [(0.0, 0.0)]
    for first, word in zip(FIRST_BIT_NS, words):
        for index in range(24):
            level = high if (word >> (23 - index)) & 1 else 0.0
            start = first + shift_ns + index * PERIOD_NS - PERIOD_NS / 2
            points += [(start, points[-1][1]), (start + 1.0, level)]
        end = first + shift_ns + 24 * PERIOD_NS - PERIOD_NS / 2
        points += [(end, points[-1][1]), (end + 1.0, 0.0)]
    text = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return f"vsdo sdo 0 pwl({text})\nvvdd vdd 0 1.2\n"


def words(counts, settings=WRITTEN):
    return [(setting << 16) | count for setting, count in zip(settings, counts)]


def errors_for(circuit):
    figures, log = run(circuit, measurement("cosim.sp"))
    print(figures)
    return figures, log


def test_expected_counts_give_no_error():
    figures, log = errors_for(sdo(words(EXPECTED)))
    assert figures["hit_errors"] == 0, log
    assert "configuration 70, hits 2" in log and "configuration 76, hits 1" in log


def test_one_extra_hit_counts_one():
    assert errors_for(sdo(words([3, 1])))[0]["hit_errors"] == 1


def test_missing_hit_in_the_second_word_counts_one():
    assert errors_for(sdo(words([2, 0])))[0]["hit_errors"] == 1


def test_swapped_counts_count_both():
    assert errors_for(sdo(words([1, 2])))[0]["hit_errors"] == 2


def test_wrong_configuration_counts_one():
    assert errors_for(sdo(words(EXPECTED, settings=[71, 76])))[0]["hit_errors"] == 1


def test_word_late_by_one_clock_fails():
    assert errors_for(sdo(words(EXPECTED), shift_ns=PERIOD_NS))[0]["hit_errors"] > 0


def test_sdo_stuck_high_fails():
    figures, _ = errors_for("vsdo sdo 0 1.2\nvvdd vdd 0 1.2\n")
    assert figures["hit_errors"] > 1000


def test_missing_sdo_gives_no_figure():
    figures, _ = errors_for("vvdd vdd 0 1.2\nr1 vdd 0 1k\n")
    assert "hit_errors" not in figures
