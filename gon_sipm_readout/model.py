"""Loaded SiPM response model"""

import argparse
import csv
import dataclasses
import datetime
import json
import math
import pathlib
import sys
import tomllib

import numpy as np
from scipy import optimize, signal

PACKAGE = pathlib.Path(__file__).resolve().parent
CORNER_FOLDER = PACKAGE / "corners"
RECORD = PACKAGE / "signoff_record.csv"
ROOT = PACKAGE.parent

PROCESS_ORDER = {"tt": 0, "ss": 1, "ff": 2}
CORNER_KEYS = ("corner", "process", "vdd", "temp", "rin_ohm", "cin_pf", "gain", "tau_out_ns")


class ModelError(Exception):
    """An input that the model can't use: a corner file, a record, a waveform or an option."""


@dataclasses.dataclass(frozen=True)
class Sensor:
    """The specification's cell values and the bench model's avalanche edges."""

    vov: float = 0.88
    rd: float = 1e3
    rq: float = 300e3
    cd: float = 80e-15
    cq: float = 10e-15
    cm: float = 1e-15
    cells: int = 3600
    rise: float = 50e-12
    fall: float = 200e-12

    @property
    def cell_charge(self):
        return (self.cd + self.cq) * self.vov

    @property
    def tau_d(self):
        return self.rd * (self.cd + self.cq)


SENSOR = Sensor()


@dataclasses.dataclass(frozen=True)
class Corner:
    """Front end of one corner: input resistance and capacitance, current gain and its one pole."""

    name: str
    rin: float
    cin: float
    gain: float
    tau_out: float
    process: str = ""
    vdd: float = math.nan
    temp: float = math.nan
    source: str = ""


# Time constants

def coefficients(corner, sensor=SENSOR):
    """a1, a2 and b1 of the transfer function, eqs. (3) and (4) and tau_z = Rq Cq.

    Marano et al., "New Improved Model and Accurate Analytical Response of SiPMs
    Coupled to Read-Out Electronics", Section II.
    """
    n = sensor.cells
    a1 = sensor.rq * (sensor.cd + sensor.cq) + corner.rin * (corner.cin + n * (sensor.cd + sensor.cm))
    a2 = corner.rin * sensor.rq * (n * sensor.cd * sensor.cq + (corner.cin + n * sensor.cm) * (sensor.cd + sensor.cq))
    return a1, a2, sensor.rq * sensor.cq


def time_constants(corner, sensor=SENSOR):
    """(tau_p1, tau_p2, tau_z) from eq. (6); tau_p1 is the recovery and tau_p2 the quenching pole."""
    a1, a2, tau_z = coefficients(corner, sensor)
    root = a1 * a1 - 4 * a2
    if not root > 0:
        raise ModelError(f"corner {corner.name}: a1^2 - 4 a2 = {root:.3g} s^2, so the loaded poles are not real")
    tau_p1 = (a1 + math.sqrt(root)) / 2

    # Take tau_p2 from the product, to avoid the difference of two close numbers
    return tau_p1, a2 / tau_p1, tau_z


def transfer(corner, s, sensor=SENSOR):
    """F(s) of eq. (5) as a current gain: the comparator input current over the avalanche current."""
    tau_p1, tau_p2, tau_z = time_constants(corner, sensor)
    s = np.asarray(s, dtype=complex)
    return corner.gain * (1 + s * tau_z) / ((1 + s * tau_p1) * (1 + s * tau_p2) * (1 + s * corner.tau_out))


# Closed-form response

def _distinct(poles):
    """Nudge a pole that equals another by one part in 1e7, because the partial fractions need distinct poles."""
    kept = []
    for tau in poles:
        while any(abs(tau - other) <= 1e-9 * max(tau, other) for other in kept):
            tau *= 1 + 1e-7
        kept.append(tau)
    return kept


def _residues(poles, tau_z, gain):
    """A_k of G (1 + s tau_z) / prod(1 + s tau_k) = sum A_k / (1 + s tau_k)."""
    residues = []
    for k, tau in enumerate(poles):
        others = np.prod([1 - other / tau for j, other in enumerate(poles) if j != k])
        residues.append(gain * (1 - tau_z / tau) / others)
    return residues


def _triangle(poles, tau_z, gain, charge, t, sensor=SENSOR):
    """Response of G (1 + s tau_z) / prod(1 + s tau_k) to a triangle of the given charge at t = 0.

    The triangle is three ramps. A ramp into A / (1 + s tau) gives A (x - tau (1 - exp(-x / tau))),
    and the x terms add up to G times the triangle itself.
    """
    t = np.asarray(t, dtype=float)
    poles = _distinct([tau for tau in poles if tau > 0])
    height = 2 * charge / (sensor.rise + sensor.fall)
    ramps = ((0.0, height / sensor.rise), (sensor.rise, -height / sensor.rise - height / sensor.fall),
             (sensor.rise + sensor.fall, height / sensor.fall))
    drive = np.interp(t, [0, sensor.rise, sensor.rise + sensor.fall], [0, height, 0], left=0, right=0)
    result = gain * drive
    for residue, tau in zip(_residues(poles, tau_z, gain), poles):
        for start, slope in ramps:
            x = np.clip(t - start, 0, None)
            result -= residue * tau * slope * -np.expm1(-x / tau)
    return result


def _discharge(tau_p1, tau_p2, tau_z, tau_out, gain, cells, t, sensor=SENSOR):
    """Eqs. (7) to (11) of Marano et al., Section II: the four exponentials for the Rd discharge of eq. (1).

    For tau_out = 0, A_out vanishes and the other three terms are the three-exponential
    response of the unloaded front end.
    """
    t = np.asarray(t, dtype=float)
    tau_d = sensor.tau_d
    k = gain * cells * sensor.vov / sensor.rd * tau_d
    poles = [tau_d, tau_p1, tau_p2, tau_out]
    nudged = _distinct([tau for tau in poles if tau > 0])
    poles = nudged[:3] + ([nudged[3]] if tau_out > 0 else [0.0])
    result = np.zeros_like(t)
    for m, tau in enumerate(poles):
        if tau == 0:
            continue
        amplitude = tau * (tau - tau_z) / np.prod([tau - other for j, other in enumerate(poles) if j != m])
        result += amplitude * np.exp(-np.clip(t, 0, None) / tau)
    return np.where(t >= 0, k * result, 0.0)


def loaded_response(tau_p1, tau_p2, tau_z, tau_out, gain, cells, t, sensor=SENSOR, drive="triangle"):
    """Comparator input current (A) at times t (s) for explicit time constants.

    The poles enter as a set, so tau_p1 and tau_p2 given in either order give the same current.
    """
    if drive == "triangle":
        return _triangle([tau_p1, tau_p2, tau_out], tau_z, gain, cells * sensor.cell_charge, t, sensor)
    if drive == "discharge":
        return _discharge(tau_p1, tau_p2, tau_z, tau_out, gain, cells, t, sensor)
    raise ModelError(f"unknown drive {drive!r}; the drives are triangle and discharge")


def response(params, cells, t, drive="triangle", sensor=SENSOR):
    """Current at the comparator input (A) at times t (s) for an avalanche of cells cells at t = 0.

    The default drive is the bench model's avalanche, a triangle of the cells' charge that rises
    in 50 ps and falls in 200 ps, because the transistors that the model is checked against see
    that source. drive="discharge" gives the paper's Rd discharge of eq. (1) instead.
    """
    tau_p1, tau_p2, tau_z = time_constants(params, sensor)
    return loaded_response(tau_p1, tau_p2, tau_z, params.tau_out, params.gain, cells, t, sensor, drive)


def norton_current(cells, t, sensor=SENSOR):
    """Current that the avalanche drives out of the detector into a short: (1 + s Rq Cq) / (1 + s Rq (Cd + Cq))."""
    return _triangle([sensor.rq * (sensor.cd + sensor.cq)], sensor.rq * sensor.cq, 1.0, cells * sensor.cell_charge, t, sensor)


# Pulse figures

def time_grid(params, sensor=SENSOR):
    """Times from 0 that resolve the avalanche edge and reach 20 recovery constants."""
    tau_p1, _, _ = time_constants(params, sensor)
    end = 20 * max(tau_p1, params.tau_out)
    return np.unique(np.concatenate([np.arange(0, 2e-9, 1e-12), np.arange(2e-9, 60e-9, 10e-12),
                                     np.arange(60e-9, end, 200e-12), [end]]))


def pulse_figures(t, current):
    """Peak (A), 10 to 90% rise (s), 1/e recovery (s) and area (C) of a positive pulse.

    The peak time is the middle of the 99.9% crossings and the recovery runs from there to the
    fall through peak / e, as in the pulse bench.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 3 or not np.all(np.isfinite(current)):
        raise ModelError("a pulse needs matching, finite time and current arrays of at least three points")
    if np.any(np.diff(t) <= 0):
        raise ModelError("the pulse's times must rise")
    top = int(np.argmax(current))
    peak = current[top]
    if not peak > 0:
        raise ModelError("the pulse has no positive peak")

    def crossing(level, rising):
        span = slice(0, top + 1) if rising else slice(top, None)
        times, values = t[span], current[span]
        beyond = np.nonzero(values >= level if rising else values <= level)[0]
        if not len(beyond) or (rising and beyond[0] == 0):
            raise ModelError(f"the pulse never {'rises' if rising else 'falls'} through {level:.3g}")
        k = beyond[0]
        return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])

    peak_time = (crossing(0.999 * peak, True) + crossing(0.999 * peak, False)) / 2
    return {"peak": peak,
            "rise": crossing(0.9 * peak, True) - crossing(0.1 * peak, True),
            "recovery": crossing(peak / math.e, False) - peak_time,
            "area": np.trapezoid(current, t)}


def peak(params, cells=1, sensor=SENSOR):
    """Peak of the comparator input current (A)."""
    t = time_grid(params, sensor)
    return float(np.max(response(params, cells, t, sensor=sensor)))


# Front-end pole from a step response

def fit_front_end(t, current, amplitude, rin, cin, sensor=SENSOR):
    """(G, tau_out) of one pole from the node current's answer to an input current step.

    t runs from the step (s), current is the change of the node current (A) and amplitude the
    step (A), with the dark detector across the input. G is the settled ratio. The pole is the
    one for which the model gives the single-cell peak that the measured step response gives
    for the cell's own current, because that peak is what the model must reproduce.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 50:
        raise ModelError("a step response needs matching time and current arrays of at least 50 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise ModelError("the step response holds a value that is not a number, or times that do not rise")
    if not amplitude > 0:
        raise ModelError(f"the step amplitude must be positive, not {amplitude}")
    if t[-1] < 100e-9:
        raise ModelError(f"the step response lasts {t[-1] * 1e9:.3g} ns, less than the 100 ns it needs to settle")

    # Take G from the last tenth and check that it has settled
    last, before = t > 0.9 * t[-1], (t > 0.8 * t[-1]) & (t <= 0.9 * t[-1])
    gain = float(np.mean(current[last])) / amplitude
    if not gain > 0:
        raise ModelError(f"the step response settles at {gain:.3g} times the step, so its sign is wrong")
    drift = abs(np.mean(current[last]) - np.mean(current[before])) / amplitude
    if drift > 0.005 * gain:
        raise ModelError(f"the step response still moves by {100 * drift / gain:.2f}% of its final value at its end")

    # Predict a cell's peak from the measured step. The step already holds the detector's
    # loading of the input, so the cell drives it with the current that it gives into a short.
    grid = np.arange(0, t[-1], 5e-12)
    step = np.interp(grid, t, current / amplitude, left=0.0)
    drive = norton_current(1, grid, sensor)
    target = float(np.max(signal.fftconvolve(drive, np.diff(step, prepend=0.0))[:len(grid)]))

    # Solve for the pole that gives the model the same peak
    def excess(log_tau):
        return peak(Corner("fit", rin, cin, gain, math.exp(log_tau)), 1, sensor) - target

    low, high = math.log(1e-12), math.log(min(1e-6, t[-1]))
    if not excess(low) > 0 > excess(high):
        raise ModelError(f"no single pole gives the step response's cell peak of {target * 1e6:.3g} uA")
    tau_out = math.exp(optimize.brentq(excess, low, high, xtol=1e-6))
    return gain, tau_out


# Corner files

def read_corner(path):
    """The Corner of one corner file, or a ModelError that names the file and what is wrong."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no corner file {path}; make model-corners writes the corner files from the model bench")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"corner file {path} is not TOML: {error}") from None
    missing = [key for key in CORNER_KEYS if key not in data]
    if missing:
        raise ModelError(f"corner file {path} lacks {', '.join(missing)}")
    for key in CORNER_KEYS[2:]:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"corner file {path}: {key} = {value!r} is not a number")
    for key in ("rin_ohm", "gain", "tau_out_ns"):
        if not data[key] > 0:
            raise ModelError(f"corner file {path}: {key} = {data[key]} must be positive")
    if data["cin_pf"] < 0:
        raise ModelError(f"corner file {path}: cin_pf = {data['cin_pf']} must not be negative")
    return Corner(name=str(data["corner"]), rin=data["rin_ohm"], cin=data["cin_pf"] * 1e-12, gain=data["gain"],
                  tau_out=data["tau_out_ns"] * 1e-9, process=str(data["process"]), vdd=data["vdd"],
                  temp=data["temp"], source=str(data.get("source", path)))


def corners(folder=None):
    """Names of the corners that have a corner file, tt first, then ss and ff, cold before hot."""
    names = []
    for path in pathlib.Path(folder or CORNER_FOLDER).glob("*.toml"):
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError):
            data = {}
        names.append((PROCESS_ORDER.get(data.get("process"), 9), data.get("temp", 0), path.stem))
    return [name for *_, name in sorted(names)]


def load_corner(name, folder=None):
    """Rin, Cin, G and tau_out of a corner, and where they came from."""
    path = pathlib.Path(folder or CORNER_FOLDER) / f"{name}.toml"
    corner = read_corner(path)
    if corner.name != name:
        raise ModelError(f"corner file {path} holds corner {corner.name}, not {name}")
    return corner


def write_corner(path, corner, figures, header):
    """Write a corner file: the header's comment lines, then the parameters and the bench's figures."""
    lines = [f"# {line}" for line in header]
    lines += [f'corner = "{corner.name}"', f'process = "{corner.process}"', f"vdd = {corner.vdd:g}",
              f"temp = {corner.temp:g}", f"rin_ohm = {corner.rin:.6g}", f"cin_pf = {corner.cin * 1e12:.6g}",
              f"gain = {corner.gain:.6g}", f"tau_out_ns = {corner.tau_out * 1e9:.6g}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append(f"source = {json.dumps(corner.source)}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def pick_corner(corner, temp=None, folder=None):
    """The name of the corner that a process or corner name and a temperature select."""
    known = corners(folder)
    if not known:
        raise ModelError(f"there are no corner files in {folder or CORNER_FOLDER}; make model-corners writes them")
    loaded = {name: load_corner(name, folder) for name in known}
    matches = [name for name, params in loaded.items()
               if corner in (name, params.process) and (temp is None or params.temp == temp)]
    if temp is None and len(matches) > 1:
        matches = [name for name in matches if name == corner]
    if len(matches) != 1:
        listing = ", ".join(f"{name} ({loaded[name].temp:g} C)" for name in known)
        wanted = corner + (f" at {temp:g} C" if temp is not None else "")
        raise ModelError(f"no single corner {wanted}; the corners are {listing}")
    return matches[0]


# Sign-off figures for the budget

BUDGET_ROWS = ("threshold_offset", "dac_step", "dnl", "dnl_mismatch", "snr")


def read_run(folder):
    """Rows of a whole sign-off run folder (build/signoff/readout) and the line that names the run."""
    folder = pathlib.Path(folder)
    report, values, table = folder / "report.json", folder / "spec" / "values.csv", folder / "spec" / "table.md"
    for path in (report, values, table):
        if not path.is_file():
            raise ModelError(f"{path} is missing, so {folder} is not the folder of a whole sign-off run")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{report} is not JSON: {error}") from None
    verdict = data.get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL") or data.get("not_run"):
        raise ModelError(f"{report} gives verdict {verdict} with checks not run ({data.get('not_run')}), "
                         "so it is not a whole run")
    if not table.read_text().startswith("| Row |"):
        raise ModelError(f"{table} does not start with the rows table")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    run = f"signoff run signoff/{data.get('name', folder.name)}.toml, {stamp:%Y-%m-%d %H:%M} UTC, verdict {verdict}"
    return run, _rows(values.read_text().splitlines(), values)


def _rows(lines, path):
    rows = {}
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ModelError(f"{path} has no header with row, where and value")
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ModelError(f"{path}: row {line.get('row')} at {line.get('where')} has no number: {line.get('value')!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: row {line['row']} at {line['where']} is {value}")
        rows.setdefault(line["row"], []).append((line["where"], value, line.get("unit", ""), line.get("netlist", "")))
    absent = [row for row in BUDGET_ROWS if row not in rows]
    if absent:
        raise ModelError(f"{path} lacks the rows {', '.join(absent)}")
    return rows


def read_record(path=RECORD):
    """The run line and rows of the committed record."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no record {path}; write it with: python3 -m gon_sipm_readout.model record RUN_FOLDER")
    lines = path.read_text().splitlines()
    run = next((line.split(":", 1)[1].strip() for line in lines if line.startswith("# Run:")), None)
    if not run:
        raise ModelError(f"{path} has no '# Run:' line that names its run")
    return run, _rows(lines, path)


def write_record(folder, path=RECORD):
    """Write the committed record from a whole run folder, keeping only the budget's rows."""
    run, rows = read_run(folder)
    lines = [f"# Generated by python3 -m gon_sipm_readout.model record {folder}; do not edit.",
             f"# Run: {run}", "row,where,value,unit,netlist"]
    out = [lines[-1]]
    for row in BUDGET_ROWS:
        for where, value, unit, netlist in rows[row]:
            out.append(f'{row},"{where}",{value!r},{unit},{netlist}')
    pathlib.Path(path).write_text("\n".join(lines[:-1] + out) + "\n")
    return run


def nonlinearity(params, most=500, sensor=SENSOR):
    """Largest gap, in photoelectrons, between the peak of n cells and n single-cell peaks, n = 1 to most."""
    t = time_grid(params, sensor)
    single = float(np.max(response(params, 1, t, sensor=sensor)))
    counts = np.unique(np.round(np.geomspace(1, most, 40)).astype(int))
    return max(abs(float(np.max(response(params, int(n), t, sensor=sensor))) / single - n) for n in counts)


def budget(rows, parameters):
    """Budget terms as (term, p.e., where, from)."""

    def value(item):
        return item[1]

    offset = max(rows["threshold_offset"], key=value)
    step = max(rows["dac_step"], key=lambda item: abs(item[1] - 0.25))
    dnl = max(rows["dnl"] + rows["dnl_mismatch"], key=value)
    snr = min(rows["snr"], key=value)
    if not snr[1] > 0 or not step[1] > 0:
        raise ModelError("the rows snr and dac_step must be positive")
    full_scale = 55
    if not parameters:
        raise ModelError("the nonlinearity needs at least one corner file")
    linear = max(nonlinearity(params) for params in parameters.values())
    terms = [
        ("Offset before trim, sigma", offset[1], offset[0], "row threshold_offset"),
        (f"DAC step error at full scale, {full_scale} LSB", full_scale * abs(step[1] - 0.25), step[0],
         f"row dac_step, {step[1]:.4g} p.e. a step"),
        ("DAC DNL, worst code", dnl[1] * step[1], dnl[0], f"rows dnl and dnl_mismatch, {dnl[1]:.3g} LSB"),
        ("Noise rms, estimate from .noise", 1 / snr[1], snr[0], f"row snr, {snr[1]:.3g}"),
        ("Nonlinearity of the peak, 1 to 500 cells", linear, "every corner", "model, linear in the fired cells"),
    ]
    terms.append(("Root sum of squares", math.sqrt(sum(term[1] ** 2 for term in terms)), "", ""))
    return terms


# Command line

def _pulse(options):
    name = pick_corner(options.corner, options.temp)
    params = load_corner(name)
    if options.cells < 1:
        raise ModelError(f"--cells must be at least 1, not {options.cells}")
    t = time_grid(params)
    current = response(params, options.cells, t, drive=options.drive)
    figures = pulse_figures(t, current)
    tau_p1, tau_p2, tau_z = time_constants(params)
    cells = f"{options.cells} cell" + "s" * (options.cells != 1)
    print(f"corner {name} ({params.process}, {params.vdd:g} V, {params.temp:g} C), {cells}, {options.drive} drive")
    print(f"from {params.source}")
    print(f"Rin {params.rin:.4g} Ohm, Cin {params.cin * 1e12:.3g} pF, G {params.gain:.4g}, tau_out {params.tau_out * 1e9:.4g} ns, "
          f"tau_p1 {tau_p1 * 1e9:.4g} ns, tau_p2 {tau_p2 * 1e9:.3g} ns, tau_z {tau_z * 1e9:.3g} ns")
    print(f"peak_ua = {figures['peak'] * 1e6:.5g}")
    print(f"rise_ns = {figures['rise'] * 1e9:.5g}")
    print(f"recovery_ns = {figures['recovery'] * 1e9:.5g}")
    print(f"area_fc = {figures['area'] * 1e15:.5g}")
    print("note: tau_out is fitted to the single-cell peak, and its one pole passes the fast charge through Cq at once, "
          "so the rise and recovery are the model's, not the transistors' (the pulse bench measures those)")
    if options.csv:
        with open(options.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["time_ns", "current_ua"])
            writer.writerows((f"{time * 1e9:.6g}", f"{value * 1e6:.6g}") for time, value in zip(t, current))
        print(f"waveform written to {options.csv}")
    if options.png:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot

        figure, axes = pyplot.subplots(figsize=(6, 3.5))
        shown = t <= 8 * tau_p1
        axes.plot(t[shown] * 1e9, current[shown] * 1e6)
        axes.set_xlabel("time after the avalanche (ns)")
        axes.set_ylabel("comparator input current (uA)")
        axes.set_title(f"{cells} at {name}, model")
        axes.grid(True, alpha=0.3)
        figure.tight_layout()
        figure.savefig(options.png, dpi=120)
        print(f"plot written to {options.png}")


def _budget(options):
    run, rows = read_run(options.run) if options.run else read_record()
    source = options.run or RECORD.relative_to(ROOT)
    parameters = {name: load_corner(name) for name in corners()}
    print("# Threshold error budget in photoelectrons, one term a line")
    print(f"# from {run} ({source})")
    for term, value, where, origin in budget(rows, parameters):
        detail = ", ".join(part for part in (where, origin) if part)
        print(f"{term}{f' ({detail})' if detail else ''} = {value:.3f} p.e.")


def _record(options):
    run = write_record(options.run)
    print(f"record {RECORD.relative_to(ROOT)} written from {run}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gon_sipm_readout.model",
                                     description="Closed-form response of the loaded SiPM at the comparator input")
    commands = parser.add_subparsers(dest="command", required=True)
    pulse = commands.add_parser("pulse", help="peak, rise, recovery and area of an avalanche at one corner")
    pulse.add_argument("--cells", type=int, default=1, help="fired cells (default 1)")
    pulse.add_argument("--corner", default="tt", help="corner or process: tt, ss_cold, ss_hot, ff_cold, ff_hot, ss, ff")
    pulse.add_argument("--temp", type=float, help="temperature in C, which picks the cold or hot corner")
    pulse.add_argument("--drive", choices=("triangle", "discharge"), default="triangle",
                       help="the bench model's triangle (default) or the paper's Rd discharge")
    pulse.add_argument("--csv", help="write the waveform to this CSV file")
    pulse.add_argument("--png", help="draw the waveform into this PNG file")
    spend = commands.add_parser("budget", help="threshold error budget in photoelectrons")
    spend.add_argument("--run", help="a whole sign-off run folder to read instead of the committed record")
    record = commands.add_parser("record", help="write the committed record from a whole sign-off run folder")
    record.add_argument("run", help="the run folder, such as build/signoff/readout")
    options = parser.parse_args(argv)
    try:
        {"pulse": _pulse, "budget": _budget, "record": _record}[options.command](options)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
