"""Event counts of the retrigger bench against known output waveforms."""
from decks import measurement, run

EVENTS = {1: [1.0, 1.3, 1.6, 1.9, 2.2], 2: [3.0, 3.3, 3.6, 3.9, 4.2], 4: [5.0, 5.3, 5.6, 5.9, 6.2]}


def output(fire_times_us, width_ns=20):
    """PWL of a 1.2 V output with a high pulse of width_ns at each time."""
    points = ["0 0"]
    for t in sorted(time * 1e-6 for time in fire_times_us):
        points += [f"{t:.9e} 0", f"{t + 1e-9:.9e} 1.2", f"{t + (width_ns + 1) * 1e-9:.9e} 1.2",
                   f"{t + (width_ns + 2) * 1e-9:.9e} 0"]
    return "vout out 0 pwl(" + " ".join(points) + ")\nvvdd vdd 0 1.2\n"


def counts(fire_times_us, width_ns=20):
    figures, log = run(output(fire_times_us, width_ns), measurement("retrigger.sp"))
    assert "missed_c2" in figures, log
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
        assert figures[f"stuck_c{code}"] == 0


def test_retrigger_on_the_tail():
    figures = counts(each_event_once() + [3.3 + 0.08, 3.9 + 0.1])
    assert figures["extra_pulses_c2"] == 2
    assert figures["missed_c2"] == 0
    assert figures["extra_pulses_c4"] == 0


def test_missed_and_false_fire():
    fires = [t for t in each_event_once() if abs(t - 5.62) > 1e-6] + [5.45]
    figures = counts(fires)
    assert figures["missed_c4"] == 1
    assert figures["false_fires_c4"] == 1
    assert figures["missed_c2"] == 0


def test_output_held_high_past_the_window():
    figures = counts(each_event_once(), width_ns=160)
    for code in EVENTS:
        assert figures[f"stuck_c{code}"] == 5
        assert figures[f"missed_c{code}"] == 0


def test_one_event_held_high():
    pulses = output(each_event_once()).replace("vout out 0", "vpulses pulses 0")
    held = "vheld held 0 pwl(0 0 3.62u 0 3.621u 1.2 3.8u 1.2 3.801u 0)\nbout out 0 v=max(v(pulses), v(held))\n"
    figures, log = run(pulses + held, measurement("retrigger.sp"))
    assert "stuck_c2" in figures, log
    print(figures)
    assert figures["stuck_c2"] == 1
    assert figures["stuck_c1"] == 0 and figures["stuck_c4"] == 0
    assert figures["missed_c2"] == 0


def test_missing_output_gives_no_figure():
    figures, _ = run("vvdd vdd 0 1.2\nr1 vdd 0 1k\n", measurement("retrigger.sp"))
    assert "missed_c2" not in figures
