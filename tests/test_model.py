"""Closed-form model of the loaded SiPM against independent evaluations."""
import dataclasses
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy import integrate, signal

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from gon_sipm_readout import model
from gon_sipm_readout.bench import BenchError, compose, failures, figures, read_wave

SENSOR = model.SENSOR
TT = model.Corner("test", rin=3.0, cin=0.4e-12, gain=4.0, tau_out=3.5e-9)


def triangle(t, cells=1, sensor=SENSOR):
    height = 2 * cells * sensor.cell_charge / (sensor.rise + sensor.fall)
    return np.interp(t, [0, sensor.rise, sensor.rise + sensor.fall], [0, height, 0], right=0)


def discharge(t, cells=1, sensor=SENSOR):
    return cells * sensor.vov / sensor.rd * np.exp(-t / sensor.tau_d)


def circuit(params, cells, drive, t, sensor=SENSOR):
    """Comparator input current from the node equations of the fired cells, the quiet cells and the anode."""
    fired, quiet = cells, sensor.cells - cells
    cdf, cqf, gqf = fired * sensor.cd, fired * sensor.cq, fired / sensor.rq
    cdq, cqq, gqq = quiet * sensor.cd, quiet * sensor.cq, quiet / sensor.rq
    anode = sensor.cells * sensor.cm + params.cin
    mass = np.array([[cdf + cqf, 0, -cqf], [0, cdq + cqq, -cqq], [-cqf, -cqq, cqf + cqq + anode]])
    conductance = np.array([[gqf, 0, -gqf], [0, gqq, -gqq], [-gqf, -gqq, gqf + gqq + 1 / params.rin]])
    inverse = np.linalg.inv(mass)
    pole = params.tau_out

    def slope(time, state):
        nodes = state[:3]
        rates = inverse @ (-conductance @ nodes + np.array([drive(time, cells), 0, 0]))
        if pole > 0:
            return np.append(rates, (nodes[2] / params.rin - state[3]) / pole)
        return rates

    # Integrate piece by piece, so the solver steps onto the drive's corners
    start = np.zeros(4 if pole > 0 else 3)
    breaks = [0, sensor.rise, sensor.rise + sensor.fall, t[-1]]
    times, states = [], []
    for low, high in zip(breaks[:-1], breaks[1:]):
        inside = t[(t >= low) & ((t < high) | (high == t[-1]))]
        done = integrate.solve_ivp(slope, (low, high), start, method="Radau", rtol=1e-9, atol=1e-15, dense_output=True)
        assert done.success, done.message
        times.append(inside)
        states.append(done.sol(inside))
        start = done.sol(high)
    states = np.concatenate(states, axis=1)
    out = states[3] if pole > 0 else states[2] / params.rin
    return np.concatenate(times), params.gain * out


def early_grid(end=300e-9):
    return np.unique(np.concatenate([np.linspace(0, 2e-9, 801), np.linspace(2e-9, end, 2000)]))


# Time constants

def test_time_constants_into_ten_ohms():
    corner = dataclasses.replace(TT, rin=10.0, cin=0.0)
    tau_p1, tau_p2, tau_z = model.time_constants(corner)
    print(f"tau_p1 {tau_p1 * 1e9:.4f} ns, tau_p2 {tau_p2 * 1e9:.4f} ns, tau_z {tau_z * 1e9:.4f} ns")
    a1 = 300e3 * 90e-15 + 10 * 3600 * 81e-15
    a2 = 10 * 300e3 * (3600 * 80e-15 * 10e-15 + 3600 * 1e-15 * 90e-15)
    assert tau_p1 + tau_p2 == pytest.approx(a1, rel=1e-12)
    assert tau_p1 * tau_p2 == pytest.approx(a2, rel=1e-12)
    assert tau_p1 == pytest.approx(29.59e-9, rel=1e-3)
    assert tau_p2 == pytest.approx(0.3248e-9, rel=1e-3)
    assert tau_z == pytest.approx(3e-9, rel=1e-12)


def test_recovery_pole_is_the_slow_root():
    tau_p1, tau_p2, _ = model.time_constants(TT)
    approximate = 300e3 * 90e-15 + TT.rin * (TT.cin + 3600 * 80e-15)
    print(f"tau_p1 {tau_p1 * 1e9:.4f} ns against eq. (12) {approximate * 1e9:.4f} ns, tau_p2 {tau_p2 * 1e12:.1f} ps")
    assert tau_p1 == pytest.approx(approximate, rel=0.01)
    assert tau_p1 > 100 * tau_p2


# Response against the node equations

@pytest.mark.parametrize("drive", ["triangle", "discharge"])
def test_tau_out_zero_is_three_exponentials(drive):
    params = dataclasses.replace(TT, tau_out=0.0)
    t = early_grid()
    reference_t, reference = circuit(params, 1, triangle if drive == "triangle" else discharge, t)
    closed = model.response(params, 1, reference_t, drive=drive)
    scale = np.max(np.abs(reference))
    print(f"{drive}, tau_out 0: peak {scale * 1e6:.4f} uA, largest gap {np.max(np.abs(closed - reference)) / scale:.2e}")
    assert np.max(np.abs(closed - reference)) < 1e-4 * scale

    # Check the Rd discharge against the three terms of the unloaded front end
    if drive == "discharge":
        tau_p1, tau_p2, tau_z = model.time_constants(params)
        tau_d = SENSOR.tau_d
        k = params.gain * SENSOR.vov / SENSOR.rd * tau_d
        three = k * ((tau_d - tau_z) / ((tau_d - tau_p1) * (tau_d - tau_p2)) * np.exp(-t / tau_d)
                     + (tau_p1 - tau_z) / ((tau_p1 - tau_d) * (tau_p1 - tau_p2)) * np.exp(-t / tau_p1)
                     + (tau_p2 - tau_z) / ((tau_p2 - tau_d) * (tau_p2 - tau_p1)) * np.exp(-t / tau_p2))
        assert np.max(np.abs(model.response(params, 1, t, drive=drive) - three)) < 1e-9 * scale


@pytest.mark.parametrize("drive", ["triangle", "discharge"])
@pytest.mark.parametrize("tau_out", [0.5e-9, 3.5e-9])
def test_four_exponentials_match_node_equations(drive, tau_out):
    params = dataclasses.replace(TT, tau_out=tau_out)
    reference_t, reference = circuit(params, 4, triangle if drive == "triangle" else discharge, early_grid())
    closed = model.response(params, 4, reference_t, drive=drive)
    scale = np.max(reference)
    print(f"{drive}, tau_out {tau_out * 1e9} ns, 4 cells: peak {scale * 1e6:.3f} uA, "
          f"largest gap {np.max(np.abs(closed - reference)) / scale:.2e}")
    assert np.max(np.abs(closed - reference)) < 1e-4 * scale


@pytest.mark.parametrize("tau_out", [0.0, 0.3e-9, 3.5e-9, 20e-9])
@pytest.mark.parametrize("cells", [1, 4, 150])
def test_area_is_cells_times_charge_times_gain(tau_out, cells):
    params = dataclasses.replace(TT, tau_out=tau_out)
    t = model.time_grid(params)
    for drive in ("triangle", "discharge"):
        area = np.trapezoid(model.response(params, cells, t, drive=drive), t)
        expected = cells * SENSOR.cell_charge * params.gain
        print(f"tau_out {tau_out * 1e9} ns, {cells} cells, {drive}: area {area * 1e15:.4f} fC, expected {expected * 1e15:.4f} fC")
        assert area == pytest.approx(expected, rel=1e-3)


def test_swapped_poles_give_the_same_current():
    tau_p1, tau_p2, tau_z = model.time_constants(TT)
    t = early_grid()
    for drive in ("triangle", "discharge"):
        ordered = model.loaded_response(tau_p1, tau_p2, tau_z, TT.tau_out, TT.gain, 1, t, drive=drive)
        swapped = model.loaded_response(tau_p2, tau_p1, tau_z, TT.tau_out, TT.gain, 1, t, drive=drive)
        doubled = model.loaded_response(2 * tau_p1, tau_p2, tau_z, TT.tau_out, TT.gain, 1, t, drive=drive)
        scale = np.max(ordered)
        print(f"{drive}: swapped gap {np.max(np.abs(swapped - ordered)) / scale:.1e}, "
              f"doubled tau_p1 gap {np.max(np.abs(doubled - ordered)) / scale:.2f}")
        assert np.max(np.abs(swapped - ordered)) < 1e-9 * scale
        assert np.max(np.abs(doubled - ordered)) > 0.05 * scale


def test_response_scales_with_cells():
    t = early_grid()
    single = model.response(TT, 1, t)
    assert np.max(np.abs(model.response(TT, 7, t) - 7 * single)) < 1e-9 * np.max(7 * single)
    assert model.nonlinearity(TT, most=200) < 1e-9


def test_unknown_drive_fails():
    with pytest.raises(model.ModelError, match="unknown drive"):
        model.response(TT, 1, early_grid(), drive="step")


# Pulse figures

def test_pulse_figures_of_a_triangle():
    t = np.linspace(0, 100e-9, 100001)
    current = np.interp(t, [0, 10e-9, 10e-9 + 40e-9], [0, 5e-6, 0], right=0)
    found = model.pulse_figures(t, current)
    print({name: f"{value:.4g}" for name, value in found.items()})
    assert found["peak"] == pytest.approx(5e-6, rel=1e-6)
    assert found["rise"] == pytest.approx(8e-9, rel=1e-3)
    assert found["recovery"] == pytest.approx(40e-9 * (1 - 1 / math.e), rel=1e-3)
    assert found["area"] == pytest.approx(0.5 * 5e-6 * 50e-9, rel=1e-6)


@pytest.mark.parametrize("current", [np.full(5, np.nan), -np.linspace(0, 1, 5), np.ones(4)])
def test_pulse_figures_refuse_bad_waveforms(current):
    with pytest.raises(model.ModelError):
        model.pulse_figures(np.arange(len(current)) * 1e-9, current)


# One pole from a step response

def detector_step(poles, gain, rin, cin, end=200e-9, dt=20e-12, sensor=SENSOR):
    """Node current for a unit step across the dark detector, for a front end of the given poles."""
    corner = model.Corner("step", rin=rin, cin=cin, gain=gain, tau_out=0.0)
    a1, a2, _ = model.coefficients(corner, sensor)
    denominator = [a2, a1, 1]
    for tau in poles:
        denominator = np.polymul(denominator, [tau, 1])
    t = np.arange(0, end, dt)
    _, step = signal.step(([gain * sensor.rq * (sensor.cd + sensor.cq), gain], denominator), T=t)
    return t, step


def cell_peak(poles, gain, rin, cin, sensor=SENSOR):
    """Single-cell peak at the node for a front end of the given poles, by lsim of the loaded transfer function."""
    corner = model.Corner("cell", rin=rin, cin=cin, gain=gain, tau_out=0.0)
    a1, a2, tau_z = model.coefficients(corner, sensor)
    denominator = [a2, a1, 1]
    for tau in poles:
        denominator = np.polymul(denominator, [tau, 1])
    t = np.arange(0, 150e-9, 2e-12)
    _, out, _ = signal.lsim(([gain * tau_z, gain], denominator), triangle(t), t)
    return np.max(out)


@pytest.mark.parametrize("poles", [(2.8e-9, 1.0e-9), (1.0e-9, 2.8e-9), (1.5e-9, 1.5e-9 * 1.001), (4e-9, 0.3e-9)])
def test_two_poles_reduce_to_one(poles):
    t, step = detector_step(poles, 4.0, 3.0, 0.4e-12)
    gain, tau_out = model.fit_front_end(t, 2.5e-6 * step, 2.5e-6, 3.0, 0.4e-12)
    fitted = model.peak(model.Corner("fit", 3.0, 0.4e-12, gain, tau_out), 1)
    exact = cell_peak(poles, 4.0, 3.0, 0.4e-12)
    share_only = model.peak(model.Corner("share", 3.0, 0.4e-12, gain, max(poles)), 1)
    print(f"poles {[round(p * 1e9, 3) for p in poles]} ns: G {gain:.4f}, tau_out {tau_out * 1e9:.3f} ns, "
          f"peak {fitted * 1e6:.3f} against {exact * 1e6:.3f} uA, slower pole alone {share_only * 1e6:.3f} uA")
    assert gain == pytest.approx(4.0, rel=5e-3)
    assert fitted == pytest.approx(exact, rel=0.02)
    assert max(poles) < tau_out < sum(poles)
    if min(poles) > 0.5e-9:
        assert share_only > 1.1 * exact


def test_pole_fit_reads_the_amplitude():
    t, step = detector_step((2.8e-9, 1.0e-9), 4.0, 3.0, 0.4e-12)
    gain, _ = model.fit_front_end(t, 2.5e-6 * step, 5e-6, 3.0, 0.4e-12)
    assert gain == pytest.approx(2.0, rel=5e-3)


def test_pole_fit_refuses_a_swapped_sign():
    t, step = detector_step((2.8e-9, 1.0e-9), 4.0, 3.0, 0.4e-12)
    with pytest.raises(model.ModelError, match="sign"):
        model.fit_front_end(t, -2.5e-6 * step, 2.5e-6, 3.0, 0.4e-12)


def test_pole_fit_refuses_an_unsettled_step():
    t, step = detector_step((2.8e-9, 1.0e-9), 4.0, 3.0, 0.4e-12)
    with pytest.raises(model.ModelError, match="still moves"):
        model.fit_front_end(t, 2.5e-6 * step * (1 + t / 100e-9), 2.5e-6, 3.0, 0.4e-12)


def test_pole_fit_refuses_short_or_broken_steps():
    t, step = detector_step((2.8e-9, 1.0e-9), 4.0, 3.0, 0.4e-12, end=60e-9)
    with pytest.raises(model.ModelError, match="100 ns"):
        model.fit_front_end(t, step, 1.0, 3.0, 0.4e-12)
    t, step = detector_step((2.8e-9, 1.0e-9), 4.0, 3.0, 0.4e-12)
    step[500] = np.nan
    with pytest.raises(model.ModelError, match="not a number"):
        model.fit_front_end(t, step, 1.0, 3.0, 0.4e-12)


# Corner files

def test_corner_file_reads():
    corner = model.read_corner(CASES / "model_corner_good.toml")
    assert (corner.name, corner.rin, corner.cin, corner.gain, corner.tau_out) == ("tt", 3.0, pytest.approx(0.4e-12),
                                                                                4.0, pytest.approx(3.5e-9))
    assert corner.source == "hand-written test corner"


@pytest.mark.parametrize("case, message", [
    ("model_corner_absent.toml", "no corner file .*make model-corners"),
    ("model_corner_garbled.toml", "is not TOML"),
    ("model_corner_missing_key.toml", "lacks tau_out_ns"),
    ("model_corner_text_value.toml", "gain = 'four' is not a number"),
    ("model_corner_negative.toml", "rin_ohm = -3.0 must be positive"),
])
def test_bad_corner_files_fail_clearly(case, message):
    with pytest.raises(model.ModelError, match=message) as caught:
        model.read_corner(CASES / case)
    print(caught.value)
    assert case in str(caught.value)


def test_corner_name_must_match_its_file(tmp_path):
    shutil.copy(CASES / "model_corner_good.toml", tmp_path / "ff_hot.toml")
    with pytest.raises(model.ModelError, match="holds corner tt, not ff_hot"):
        model.load_corner("ff_hot", tmp_path)


def test_corner_pick_by_process_and_temperature(tmp_path):
    for name, process, temp in [("tt", "tt", 27), ("ff_cold", "ff", -40), ("ff_hot", "ff", 85)]:
        text = (CASES / "model_corner_good.toml").read_text()
        text = text.replace('corner = "tt"', f'corner = "{name}"').replace('process = "tt"', f'process = "{process}"')
        (tmp_path / f"{name}.toml").write_text(text.replace("temp = 27", f"temp = {temp}"))
    assert model.corners(tmp_path) == ["tt", "ff_cold", "ff_hot"]
    assert model.pick_corner("ff", 85, tmp_path) == "ff_hot"
    assert model.pick_corner("ff", -40, tmp_path) == "ff_cold"
    assert model.pick_corner("tt", None, tmp_path) == "tt"
    assert model.pick_corner("ff_hot", None, tmp_path) == "ff_hot"
    for corner, temp in [("ff", None), ("ff", 27), ("ss", 85), ("ff_hot", -40)]:
        with pytest.raises(model.ModelError, match=r"the corners are tt \(27 C\), ff_cold \(-40 C\), ff_hot \(85 C\)"):
            model.pick_corner(corner, temp, tmp_path)


def test_committed_corner_files():
    names = model.corners()
    print("committed corners:", names)
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    for name in names:
        corner = model.load_corner(name)
        text = (model.CORNER_FOLDER / f"{name}.toml").read_text()
        assert text.startswith(f"# Model corner {name}, generated by"), name
        assert "# Run: " in text.split("\n")[2]
        assert 0 < corner.rin < 10 and 3 < corner.gain < 5 and 1e-9 < corner.tau_out < 10e-9, corner


# Command line

def run_model(*arguments, cwd=ROOT):
    done = subprocess.run([sys.executable, "-m", "gon_sipm_readout.model", *arguments], capture_output=True,
                          text=True, cwd=cwd, env=os.environ | {"PYTHONPATH": str(ROOT)})
    print(done.stdout, done.stderr)
    return done


def test_pulse_command(tmp_path):
    done = run_model("pulse", "--cells", "4", "--corner", "ff", "--temp", "85",
                     "--csv", str(tmp_path / "pulse.csv"), "--png", str(tmp_path / "pulse.png"))
    assert done.returncode == 0
    printed = figures(done.stdout)
    single = model.peak(model.load_corner("ff_hot"), 1)
    assert printed["peak_ua"] == pytest.approx(4 * single * 1e6, rel=1e-4)
    assert printed["area_fc"] == pytest.approx(4 * SENSOR.cell_charge * model.load_corner("ff_hot").gain * 1e15, rel=2e-3)
    rows = (tmp_path / "pulse.csv").read_text().split("\n")
    assert rows[0] == "time_ns,current_ua" and len(rows) > 1000
    assert (tmp_path / "pulse.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("arguments", [("--corner", "ff", "--temp", "27"), ("--corner", "xx"), ("--corner", "ff")])
def test_pulse_command_lists_the_corners(arguments):
    done = run_model("pulse", *arguments)
    assert done.returncode == 1
    assert "the corners are tt (27 C), ss_cold (-40 C), ss_hot (85 C), ff_cold (-40 C), ff_hot (85 C)" in done.stderr


def test_pulse_command_names_a_broken_corner_file(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "model_corner_good.toml", tmp_path / "tt.toml")
    shutil.copy(CASES / "model_corner_garbled.toml", tmp_path / "ff_hot.toml")
    monkeypatch.setattr(model, "CORNER_FOLDER", tmp_path)
    assert model.main(["pulse", "--corner", "tt"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "ff_hot.toml is not TOML" in message
    (tmp_path / "ff_hot.toml").unlink()
    (tmp_path / "tt.toml").unlink()
    assert model.main(["pulse", "--corner", "tt"]) == 1
    assert "there are no corner files" in capsys.readouterr().err


# Budget

def test_budget_terms_from_a_run():
    run, rows = model.read_run(CASES / "model_run" / "readout")
    assert run.startswith("signoff run signoff/readout.toml, ") and run.endswith("verdict OPEN")
    terms = {term: (value, where) for term, value, where, _ in model.budget(rows, {"tt": TT})}
    print(terms)
    assert terms["Offset before trim, sigma"] == (pytest.approx(0.3), "tt, sigma of 30 samples")
    assert terms["DAC step error at full scale, 55 LSB"][0] == pytest.approx(0.55)
    assert terms["DAC DNL, worst code"] == (pytest.approx(0.2 * 0.26), "tt sample 1")
    assert terms["Noise rms, estimate from .noise"] == (pytest.approx(0.4), "ff_hot")
    assert terms["Nonlinearity of the peak, 1 to 500 cells"][0] < 1e-9
    assert terms["Root sum of squares"][0] == pytest.approx(math.sqrt(0.3 ** 2 + 0.55 ** 2 + 0.052 ** 2 + 0.4 ** 2), rel=1e-6)


def test_budget_worst_in_either_order(tmp_path):
    shutil.copytree(CASES / "model_run", tmp_path / "run")
    values = tmp_path / "run" / "readout" / "spec" / "values.csv"
    lines = values.read_text().strip().split("\n")
    values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    _, rows = model.read_run(tmp_path / "run" / "readout")
    terms = {term: (value, where) for term, value, where, _ in model.budget(rows, {"tt": TT})}
    assert terms["Noise rms, estimate from .noise"] == (pytest.approx(0.4), "ff_hot")
    assert terms["DAC DNL, worst code"] == (pytest.approx(0.2 * 0.26), "tt sample 1")


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv is missing"),
    (lambda run: (run / "report.json").write_text('{"verdict": "PARTIAL", "not_run": ["spec"]}'), "not a whole run"),
    (lambda run: (run / "report.json").write_text("{verdict"), "is not JSON"),
    (lambda run: (run / "spec" / "values.csv").write_text("row,where,value\nsnr,tt,high\n"), "has no number"),
    (lambda run: (run / "spec" / "values.csv").write_text("row,where,value\nsnr,tt,4\n"), "lacks the rows threshold_offset"),
])
def test_damaged_runs_fail(tmp_path, damage, message):
    shutil.copytree(CASES / "model_run", tmp_path / "run")
    damage(tmp_path / "run" / "readout")
    with pytest.raises(model.ModelError, match=message):
        model.read_run(tmp_path / "run" / "readout")


def test_record_round_trip(tmp_path):
    run_folder = tmp_path / "run"
    shutil.copytree(CASES / "model_run", run_folder)
    os.utime(run_folder / "readout" / "report.json", (1798000000, 1798000000))
    run = model.write_record(run_folder / "readout", tmp_path / "record.csv")
    assert run == "signoff run signoff/readout.toml, 2026-12-23 04:26 UTC, verdict OPEN"
    read, rows = model.read_record(tmp_path / "record.csv")
    assert read == run
    assert rows["snr"] == model.read_run(run_folder / "readout")[1]["snr"]
    assert "power" not in rows


def test_record_without_run_line_fails(tmp_path):
    (tmp_path / "record.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(model.ModelError, match="names its run"):
        model.read_record(tmp_path / "record.csv")
    with pytest.raises(model.ModelError, match="no record"):
        model.read_record(tmp_path / "absent.csv")


def test_budget_command_from_the_committed_record():
    done = run_model("budget")
    assert done.returncode == 0
    lines = done.stdout.strip().split("\n")
    recorded = model.RECORD.read_text().split("\n")[1]
    assert recorded.startswith("# Run: signoff run signoff/readout.toml, ")
    assert lines[1].startswith("# from " + recorded[len("# Run: "):])
    assert "Noise rms, estimate from .noise (ff_hot, row snr, 3.38) = 0.296 p.e." in lines
    assert lines[-1] == "Root sum of squares = 0.424 p.e."
    assert all(line.startswith("#") or " = " in line for line in lines)


# Bench helpers

def test_log_failures_and_figures():
    log = "rin_ohm = 3.01857\nwarning: something benign\nError: no such vector v(x)\ncin_pf = 0.41\n" \
          "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nrise_ns = nan\n"
    assert figures(log) == {"rin_ohm": 3.01857, "cin_pf": 0.41}
    assert len(failures(log)) == 2
    assert failures("peak_ua = 9.96\nNote: Simulation executed from .control section\n") == []


def test_wave_reader(tmp_path):
    (tmp_path / "good.txt").write_text(" 0.0 1.0\n 1e-9 2.0\n 2e-9 3.0\n")
    times, (values,) = read_wave(tmp_path / "good.txt")
    assert times == [0.0, 1e-9, 2e-9] and values == [1.0, 2.0, 3.0]
    (tmp_path / "bad.txt").write_text(" 0.0 1.0\n 1e-9 two\n")
    with pytest.raises(BenchError, match="not a row of numbers"):
        read_wave(tmp_path / "bad.txt")
    with pytest.raises(BenchError, match="no waveform"):
        read_wave(tmp_path / "absent.txt")


def test_deck_needs_a_title(tmp_path):
    (tmp_path / "deck.sp").write_text(".include benches/probed.spice\n.end\n")
    with pytest.raises(BenchError, match="title"):
        compose(tmp_path / "deck.sp", "header.spice", "cells.spice")
    deck = compose(ROOT / "benches" / "model" / "step.sp", "header.spice", "cells.spice").split("\n")
    assert deck[:3] == ["Front-end step response for the model", '.include "header.spice"', '.include "cells.spice"']


def test_simulation_failure_stops_the_bench(tmp_path):
    from gon_sipm_readout.bench import simulate

    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    body = "v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet current_ma = -i(v1) * 1e3\necho \"current_ma = $&current_ma\"\n{extra}.endc\n.end\n"
    (tmp_path / "good.sp").write_text("Known divider\n" + body.format(extra=""))
    found = simulate("good", tmp_path / "good.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, ["current_ma"])
    assert found["current_ma"] == pytest.approx(1.0)
    (tmp_path / "bad.sp").write_text("Broken divider\n" + body.format(extra="let other = v(nowhere)\n"))
    with pytest.raises(BenchError, match="ngspice failed on bad"):
        simulate("bad", tmp_path / "bad.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, ["current_ma"])
    with pytest.raises(BenchError, match="printed no resistance"):
        simulate("good", tmp_path / "good.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, ["resistance"])


def test_bench_script_needs_the_signoff_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "corner.py")], capture_output=True,
                          text=True, cwd=ROOT, env=environment)
    print(done.stderr)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr and "not set" in done.stderr
