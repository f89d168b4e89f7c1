"""Event counts and noise sizing of the retrigger bench against known circuits."""
import math

from decks import measurement, run

CODES = (1, 2, 4)
# single-cell events in each code's run, microseconds
EVENTS = [0.5, 0.8, 1.1, 1.4, 1.7]
# A 1 kOhm resistor shorted by the comparator-input ammeter: its thermal noise
# current flows through the ammeter, and the injected current reaches it whole.
SOURCES = """.param code=1 noise_sigma=0
inoise 0 in dc 0 ac 1 trrandom(2 2n 0 {noise_sigma} 0)
vprobe in 0 0
rnoise in 0 1k
hsense sense 0 vprobe 1
rsense sense 0 1meg
vvdd vdd 0 1.2
"""


def pwl(name, fire_times_us, width_ns):
    """PWL source of a 1.2 V output with a high pulse of width_ns at each time."""
    points = ["0 0"]
    for t in sorted(time * 1e-6 for time in fire_times_us):
        points += [f"{t:.9e} 0", f"{t + 1e-9:.9e} 1.2", f"{t + (width_ns + 1) * 1e-9:.9e} 1.2",
                   f"{t + (width_ns + 2) * 1e-9:.9e} 0"]
    return f"v{name} {name} 0 pwl(" + " ".join(points) + ")\n"


def output(fires, width_ns=20):
    """An output that follows the run's code: fires maps each code to its pulse times."""
    text = SOURCES + "".join(pwl(f"p{code}", fires[code], width_ns) for code in CODES)
    text += ".param " + " ".join(f"on{code}={{code == {code}}}" for code in CODES) + "\n"
    return text + "bout out 0 v=" + " + ".join(f"on{code} * v(p{code})" for code in CODES) + "\n"


def counts(fires, width_ns=20):
    figures, log = run(output(fires, width_ns), measurement("retrigger.sp"))
    assert "missed_c2" in figures, log
    print(figures)
    return figures


def each_event_once(delay_us=0.02):
    return {code: [t + delay_us for t in EVENTS] for code in CODES}


def test_clean_response():
    figures = counts(each_event_once())
    for code in CODES:
        assert figures[f"missed_c{code}"] == 0
        assert figures[f"extra_pulses_c{code}"] == 0
        assert figures[f"false_fires_c{code}"] == 0
        assert figures[f"stuck_c{code}"] == 0


def test_retrigger_on_the_tail():
    fires = each_event_once()
    fires[2] += [0.8 + 0.08, 1.4 + 0.1]
    figures = counts(fires)
    assert figures["extra_pulses_c2"] == 2
    assert figures["missed_c2"] == 0
    assert figures["extra_pulses_c4"] == 0


def test_missed_and_false_fire():
    fires = each_event_once()
    fires[4] = [t for t in fires[4] if abs(t - 1.12) > 1e-6] + [0.95]
    figures = counts(fires)
    assert figures["missed_c4"] == 1
    assert figures["false_fires_c4"] == 1
    assert figures["missed_c2"] == 0


def test_output_held_high_past_the_window():
    figures = counts(each_event_once(), width_ns=160)
    for code in CODES:
        assert figures[f"stuck_c{code}"] == 5
        assert figures[f"missed_c{code}"] == 0


def test_one_event_held_high():
    held = "vheld held 0 pwl(0 0 1.12u 0 1.121u 1.2 1.3u 1.2 1.301u 0)\n"
    circuit = output(each_event_once()).replace("bout out 0 v=", "bout out 0 v=max(on2 * v(held), ")
    figures, log = run(circuit.rstrip("\n") + ")\n" + held, measurement("retrigger.sp"))
    assert "stuck_c2" in figures, log
    print(figures)
    assert figures["stuck_c2"] == 1
    assert figures["stuck_c1"] == 0 and figures["stuck_c4"] == 0
    assert figures["missed_c2"] == 0


def test_missing_output_gives_no_figure():
    figures, _ = run("vvdd vdd 0 1.2\nr1 vdd 0 1k\n", measurement("retrigger.sp"))
    assert "missed_c2" not in figures


def held_source_power(low=1e3, high=1e9, hold=2e-9, points=200000):
    """Integral of the held source's one-sided density per unit variance, 2 T sinc^2(pi f T)."""
    total, step = 0.0, (math.log(high) - math.log(low)) / points
    for k in range(points):
        f = math.exp(math.log(low) + (k + 0.5) * step)
        x = math.pi * f * hold
        total += 2 * hold * (math.sin(x) / x) ** 2 * f * step
    return total


def test_noise_sized_from_the_noise_integral():
    figures = counts(each_event_once())
    # thermal noise current of 1 kOhm over 1 kHz to 1 GHz at 27 C
    irms_na = math.sqrt(4 * 1.380649e-23 * 300.15 / 1e3 * (1e9 - 1e3)) * 1e9
    sigma_na = irms_na / math.sqrt(held_source_power())
    for code in CODES:
        assert abs(figures[f"noise_irms_na_c{code}"] / irms_na - 1) < 0.01
        assert abs(figures[f"noise_sigma_na_c{code}"] / sigma_na - 1) < 0.02
