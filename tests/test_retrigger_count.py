"""Event counts of the retrigger bench against known output waveforms."""
from decks import measurement, run

EVENTS = {9: [1.0, 1.3, 1.6, 1.9, 2.2], 10: [3.0, 3.3, 3.6, 3.9, 4.2], 12: [5.0, 5.3, 5.6, 5.9, 6.2]}


def output(fire_times_us):
    """PWL of a 1.2 V output with a 20 ns high pulse at each time."""
    points = ["0 0"]
    for t in sorted(time * 1e-6 for time in fire_times_us):
        points += [f"{t:.9e} 0", f"{t + 1e-9:.9e} 1.2", f"{t + 21e-9:.9e} 1.2", f"{t + 22e-9:.9e} 0"]
    return "vout out 0 pwl(" + " ".join(points) + ")\nvvdd vdd 0 1.2\n"


def counts(fire_times_us):
    figures, log = run(output(fire_times_us), measurement("retrigger.sp"))
    assert "missed_c10" in figures, log
    print(figures)
    return figures


def each_event_once(delay_us=0.02):
    return [t + delay_us for times in EVENTS.values() for t in times]


def test_clean_response():
    figures = counts(each_event_once())
    for code in EVENTS:
        assert figures[f"missed_c{code}"] == 0
        assert figures[f"extra_pulses_c{code}"] == 0
        assert figures[f"false_fires_c{code}"] == 0


def test_retrigger_on_the_tail():
    figures = counts(each_event_once() + [3.3 + 0.08, 3.9 + 0.1])
    assert figures["extra_pulses_c10"] == 2
    assert figures["missed_c10"] == 0
    assert figures["extra_pulses_c12"] == 0


def test_missed_and_false_fire():
    fires = [t for t in each_event_once() if abs(t - 5.62) > 1e-6] + [5.45]
    figures = counts(fires)
    assert figures["missed_c12"] == 1
    assert figures["false_fires_c12"] == 1
    assert figures["missed_c10"] == 0


def test_missing_output_gives_no_figure():
    figures, _ = run("vvdd vdd 0 1.2\nr1 vdd 0 1k\n", measurement("retrigger.sp"))
    assert "missed_c10" not in figures
