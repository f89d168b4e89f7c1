"""Fire-decision count of the channel bench against known output waveforms."""
from decks import measurement, run

PULSES = [20, 21, 22, 23.5, 24.5, 25.5, 27, 28, 29]
EXPECTED = [1, 1, 1, 0, 1, 1, 0, 0, 1]


def output(fire_times_us, idle=0.0, active=1.2):
    """PWL of the output with a 20 ns pulse 10 ns after each time."""
    points = [f"0 {idle}"]
    for start in sorted(fire_times_us):
        t = start * 1e-6 + 10e-9
        points += [f"{t:.9e} {idle}", f"{t + 1e-9:.9e} {active}", f"{t + 21e-9:.9e} {active}",
                   f"{t + 22e-9:.9e} {idle}"]
    return "vout out 0 pwl(" + " ".join(points) + ")\nvvdd vdd 0 1.2\nvin in 0 0.3\n"


def errors_for(fire_times_us):
    figures, log = run(output(fire_times_us), measurement("channel.sp"))
    assert "errors" in figures, log
    return figures


def correct_fires():
    return [start for start, fire in zip(PULSES, EXPECTED) if fire]


def test_correct_channel_has_no_error():
    figures = errors_for(correct_fires())
    print("correct pattern:", figures)
    assert figures["errors"] == 0
    assert figures["fires"] == 6


def test_missing_fire_counts_one():
    assert errors_for(correct_fires()[1:])["errors"] == 1


def test_fire_below_threshold_counts_one():
    assert errors_for(correct_fires() + [23.5])["errors"] == 1


def test_extra_edge_between_pulses_counts_one():
    assert errors_for(correct_fires() + [26.2])["errors"] == 1


def test_double_fire_counts_one():
    assert errors_for(correct_fires() + [20.2])["errors"] == 1


def test_inverted_output_fails():
    figures, log = run(output(correct_fires(), idle=1.2, active=0.0), measurement("channel.sp"))
    assert figures.get("errors", 0) > 0, log


def test_missing_output_gives_no_figure():
    figures, _ = run("vvdd vdd 0 1.2\nvin in 0 0.3\nr1 vdd 0 1k\n", measurement("channel.sp"))
    assert "errors" not in figures
