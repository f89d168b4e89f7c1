#!/usr/bin/env python3
"""Datasheet of the readout channel."""
import argparse
import datetime
import os
import pathlib
import re
import shlex
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import datasheet_model  # noqa: E402
import datasheet_plots  # noqa: E402
from datasheet_runs import (ROOT, NETLISTS, DatasheetError, bench_sources, figure, find_runs,  # noqa: E402
                            load_configs, log_figures, read_curve, required, shown, spice_number,
                            stamp_text, whole_run_of)

TOP = "readout"
PLOTS = {"pulse": "datasheet_pulse.png", "rin": "datasheet_rin.png", "loop": "datasheet_loop.png",
         "dac": "datasheet_dac.png", "offset": "datasheet_offset.png"}

# Pins of the readout top and the channel, checked against their netlists
PINS = {
    "vdd": ("supply", "Supply."),
    "vss": ("supply", "Ground."),
    "in": ("input", "SiPM anode. The regulation loop holds it at vref, and the signal current leaves through it."),
    "vref": ("input", "Reference of the input level, 0.3 V. The regulation loop copies vref onto the SiPM anode, so its "
                      "noise and ripple drive the detector's capacitance (3600 cells of Cd + Cm, about 290 pF) and reach "
                      "the comparator as four times that current, 290 pF times dV/dt. Drive it as the testbenches do, "
                      "from a quiet 0.3 V through 1 kOhm with 10 pF at the pin. The noise rows assume no more noise on "
                      "vref than that 1 kOhm resistance's own."),
    "thr0": ("input", "Threshold code, bit 0 (LSB). CMOS level, high is vdd."),
    "thr1": ("input", "Threshold code, bit 1."),
    "thr2": ("input", "Threshold code, bit 2."),
    "thr3": ("input", "Threshold code, bit 3."),
    "thr4": ("input", "Threshold code, bit 4."),
    "thr5": ("input", "Threshold code, bit 5 (MSB)."),
    "trim0": ("input", "Offset trim, bit 0 (LSB), a quarter of a threshold LSB. CMOS level, high is vdd."),
    "trim1": ("input", "Offset trim, bit 1."),
    "trim2": ("input", "Offset trim, bit 2."),
    "trim3": ("input", "Offset trim, bit 3."),
    "trim4": ("input", "Offset trim, bit 4, the sign bit of the two's complement trim."),
    "out": ("output", "Comparator output, high while four times the input signal exceeds the threshold current."),
    "iref_reg": ("input", "Reference current of the regulator, sourced by the bias cell."),
    "iref_in": ("input", "Reference current of the input stage, sourced by the bias cell."),
    "iref_mir": ("input", "Reference current of the gain mirror, sourced by the bias cell."),
    "iref_dac": ("input", "Reference current of the threshold DAC, sourced by the bias cell."),
}


# Netlist ports

def ports(path, cell):
    """Ports of a subcircuit, continuation lines joined."""
    try:
        text = re.sub(r"\n\+", " ", path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)} is missing") from None
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{shown(path)} has no .subckt {cell}")
    names = [word for word in match.group(1).split() if "=" not in word]
    unknown = [name for name in names if name not in PINS]
    if unknown:
        raise DatasheetError(f"{shown(path)}: the datasheet has no description of the pins {', '.join(unknown)}")
    return names


def pin_section():
    top = ports(ROOT / "spice" / "readout.spice", "readout")
    channel = ports(ROOT / "spice" / "channel.spice", "channel")
    lines = ["| Pin | Direction | On | Function |", "|---|---|---|---|"]
    for name in channel:
        where = "readout and channel" if name in top else "channel only"
        direction, text = PINS[name]
        lines.append(f"| {name} | {direction} | {where} | {text} |")
    extra = [name for name in top if name not in channel]
    if extra:
        raise DatasheetError(f"the readout top has pins that the channel lacks: {', '.join(extra)}")
    return lines


# Specification tables

def corner_section(config):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors, capacitors, HBTs |", "|---|---|---|---|---|"]
    for corner in config.corners:
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return lines


def source_of(spec, run):
    """Whether a row's figure comes from the model, the schematic or the extracted layout."""
    if spec["figure"].split(".")[0] == "model":
        return "model"
    netlists = sorted({entry["netlist"] for entry in run.values if entry["row"] == spec["name"]})
    return " and ".join(NETLISTS[netlist] for netlist in netlists) or "none"


def spec_rows(run):
    """The table of one run with the origin and source of each row."""
    config = run.config
    lines = ["| Row | Set by | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|---|"]
    seen = set()
    for row in run.rows:
        spec = config.spec_for(row["Row"])
        if spec:
            seen.add(spec["name"])
            origin, source = spec["origin"], source_of(spec, run)
        else:
            origin, source = f"not in {shown(config.path)} now", "unknown"
        lines.append(f"| {row['Row']} | {origin} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} "
                     f"| {source} | {row['Status']} |")
    missing = [spec["name"] for spec in config.specs if spec["name"] not in seen]
    return lines, missing


def table_section(runs, configs):
    lines = []
    names = [TOP] + sorted(name for name in configs if name != TOP)
    for name in names:
        config = configs[name]
        whole = whole_run_of(runs, name)
        tables = [whole] if whole else [run for run in runs if run.config.name == name]
        if not tables:
            raise DatasheetError(f"no run of {shown(config.path)} was given")
        lines += [f"### {name}", ""]
        for run in tables:
            rows, missing = spec_rows(run)
            lines += [f"Made by {run.describe()}.", ""] + rows + [""]
            if run.whole and missing:
                lines += [f"The configuration now has rows that this run does not show ({', '.join(missing)}), "
                          "so run the sign-off again to measure them.", ""]
    return lines


# Drawn blocks

def drawn_section(runs, configs, out):
    lines = ["| Block | Area (um2) | Wiring capacitance (fF) | Made by |", "|---|---|---|---|"]
    pictures = []
    for cell in [cell["name"] for cell in configs[TOP].cells if "layout" in cell]:
        owners = [run for run in runs if run.whole and f"{cell}.area_um2" in run.report.get("figures", {})]
        if not owners:
            raise DatasheetError(f"no whole run gives {cell}.area_um2, so the area of {cell} is unknown")
        figures = owners[0].report["figures"]
        wiring = figures.get(f"{cell}.wiring_fF")
        if wiring is None:
            raise DatasheetError(f"{shown(owners[0].folder / 'report.json')} has no {cell}.wiring_fF")
        lines.append(f"| {cell} | {figures[f'{cell}.area_um2']:.0f} | {wiring:.0f} | {owners[0].describe()} |")
        picture = ROOT / "doc" / f"{cell}_layout.png"
        if not picture.exists():
            raise DatasheetError(f"{shown(picture)} is missing; draw it with tools/layout_png.py {cell}")
        pictures += [f"![{cell} layout]({os.path.relpath(picture, out.parent)})", ""]
    return lines + [""] + pictures


# Curves

def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def made_by(sources, bench):
    """Which run made which corners of a bench, whole runs first."""
    wholes, sims = {}, []
    for corner, run in sources.items():
        if run.whole:
            wholes.setdefault(id(run), (run, []))[1].append(corner)
        else:
            sims.append((corner, run))
    clauses = [f"at {listed(corners)} by {run.describe()}" for run, corners in wholes.values()]
    if len(sims) == 1:
        corner, run = sims[0]
        clauses.append(f"at {corner} by {run.describe(bench)}")
    elif sims:
        config = shown(sims[0][1].config.path)
        clauses.append(f"by `signoff sim` runs of the {bench} bench of {config}, which are not a whole sign-off run: "
                       + ", ".join(f"{corner} into {shown(run.folder)} ({stamp_text(run.stamp)})" for corner, run in sims))
    return "Made " + "; ".join(clauses) + "."


def words(number):
    return ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"][number] \
        if 0 <= number <= 10 else str(number)


def deck_value(folder, pattern, what):
    """One value that the deck as run sets, the same wherever it is set."""
    try:
        deck = (folder / "run.sp").read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{shown(folder / 'run.sp')} is missing") from None
    found = set(re.findall(pattern, deck, re.M | re.I))
    if len(found) != 1:
        raise DatasheetError(f"{shown(folder / 'run.sp')} sets {what} {len(found)} ways, so it can't be read")
    try:
        return spice_number(found.pop())
    except DatasheetError as error:
        raise DatasheetError(f"{shown(folder / 'run.sp')}: {error}") from None


def pulse_section(runs, configs, model, plot):
    corners = configs[TOP].corner_names()
    sources = bench_sources(runs, "pulse")
    required(sources, "pulse", corners)
    # Read each corner's pulse, checked against the peak that its run printed
    transistors, models, rows, starts, fired = {}, {}, [], set(), set()
    for corner in corners:
        run = sources[corner]
        folder = run.bench_folder("pulse", corner)
        curve = read_curve(folder / "pulse_wave.txt", ["time", "current_a"], least_rows=40)
        figures = run.figures("pulse", corner)
        peak_ua = figure(figures, "peak_ua", folder / "run.log")
        start = deck_value(folder, r"^xsipm\b.*\bt0=(\S+)", "the avalanche time t0")
        starts.add(start)
        fired.add(deck_value(folder, r"^\.param\s+cells\s*=\s*(\S+)", "the fired cells"))
        if abs(np.max(curve["current_a"]) * 1e6 / peak_ua - 1) > 0.02:
            raise DatasheetError(f"{shown(folder / 'pulse_wave.txt')} peaks at {np.max(curve['current_a']) * 1e6:.3g} uA, "
                                 f"not at the {peak_ua:.4g} uA of its run.log, so it is not from that run")
        transistors[corner] = ((curve["time"] - start) * 1e9, curve["current_a"] * 1e6)
        rows.append((corner, peak_ua, figure(figures, "rise_ns", folder / "run.log"),
                     figure(figures, "recovery_ns", folder / "run.log")))
    if len(starts) != 1 or len(fired) != 1:
        raise DatasheetError("the pulse runs fire their avalanches at different times or with different numbers of "
                             f"cells (t0 {sorted(starts)}, cells {sorted(fired)})")
    start, cells = starts.pop(), fired.pop()

    # Evaluate the model from the avalanche on, as a positive excursion like the bench's
    if model:
        time_ns = transistors[corners[0]][0]
        after = np.clip(time_ns[time_ns > -1e-6], 0, None)
        for corner, (current, origin) in datasheet_model.overlay(model, corners, int(cells), after * 1e-9).items():
            if abs(np.min(current)) > abs(np.max(current)):
                current = -current
            models[corner] = (after, current * 1e6, origin)
    datasheet_plots.pulse(plot, transistors, {corner: value[:2] for corner, value in models.items()})

    lines = [f"![single-cell pulse]({plot.name})", "",
             f"The figure shows the current at the comparator input for {words(int(cells))} fired "
             f"{'cell' if cells == 1 else 'cells'} at every corner, as the "
             "excursion from the idle current (drawn positive, as the pulse bench measures it). The time is counted "
             f"from the avalanche, which the bench fires at t0 = {start * 1e9:g} ns."]
    if model:
        lines[-1] += " The dashed curves are the model, whose time 0 is that avalanche."
    else:
        lines[-1] += " The model is missing from this datasheet, so no model curve is drawn."
    lines += ["", made_by(sources, "pulse"), ""]
    header = "| Corner | Peak (uA) | 10 to 90% rise (ns) | 1/e recovery (ns) |"
    if model:
        header += " Model peak (uA) | Model against transistors (%) |"
    lines += [header, "|" + "---|" * (header.count("|") - 1)]
    differences = {}
    for corner, peak_ua, rise, recovery in rows:
        line = f"| {corner} | {peak_ua:.4g} | {rise:.4g} | {recovery:.4g} |"
        if model:
            model_peak = float(np.max(models[corner][1]))
            differences[corner] = 100 * (model_peak / peak_ua - 1)
            line += f" {model_peak:.4g} | {differences[corner]:+.1f} |"
        lines.append(line)
    lines.append("")
    if model:
        worst = largest(differences)
        lines += [f"The model differs most at {worst}, by {differences[worst]:+.1f}% of the transistors' peak. "
                  "Its parameters come from " + "; ".join(f"{corner}: {models[corner][2]}" for corner in corners) + ".", ""]
    return lines


def largest(values):
    """The key of the value largest in magnitude, the first of equals."""
    return max(values, key=lambda key: abs(values[key]))


def rin_section(runs, configs, plot):
    sources = bench_sources(runs, "rin")
    spec = next((spec for spec in configs[TOP].specs if spec["figure"] == "rin.rin_ohm"), None)
    if spec is None or "max" not in spec:
        raise DatasheetError(f"{shown(configs[TOP].path)} has no row with a maximum on rin.rin_ohm")
    curves, rows = {}, []
    for corner in required(sources, "rin", ["tt"]):
        run = sources[corner]
        folder = run.bench_folder("rin", corner)
        curve = read_curve(folder / "rin_sweep.txt", ["frequency", "impedance_ohm", "impedance_deg"])
        rin_ohm = figure(run.figures("rin", corner), "rin_ohm", folder / "run.log")
        at_1mhz = float(np.interp(6.0, np.log10(curve["frequency"]), curve["impedance_ohm"]))
        if abs(at_1mhz / rin_ohm - 1) > 0.01:
            raise DatasheetError(f"{shown(folder / 'rin_sweep.txt')} reads {at_1mhz:.4g} Ohm at 1 MHz, not the "
                                 f"{rin_ohm:.4g} Ohm of its run.log, so it is not from that run")
        curves[corner] = (curve["frequency"], curve["impedance_ohm"])
        highest = int(np.argmax(curve["impedance_ohm"]))
        rows.append(f"| {corner} | {rin_ohm:.4g} | {curve['impedance_ohm'][0]:.3g} at {megahertz(curve['frequency'][0])} "
                    f"| {curve['impedance_ohm'][highest]:.3g} at {megahertz(curve['frequency'][highest])} |")
    datasheet_plots.impedance(plot, curves, spec["max"], 1e6)
    return [f"![input impedance]({plot.name})", "",
            "The figure shows the magnitude of the impedance into `in` with a dark SiPM attached and the threshold "
            f"at code 4. The row holds it to at most {spec['max']:g} Ohm at 1 MHz, marked by the triangle.", "",
            made_by(sources, "rin"), "",
            "| Corner | At 1 MHz (Ohm) | At the lowest frequency (Ohm) | Highest in the sweep (Ohm) |",
            "|---|---|---|---|"] + rows + [""]


def megahertz(frequency):
    return f"{frequency / 1e6:.3g} MHz"


def crossing(frequency, magnitude):
    """The first frequency where a falling magnitude passes 1, interpolated in log frequency."""
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below):
        return None
    k = below[0]
    share = (np.log10(magnitude[k])) / (np.log10(magnitude[k]) - np.log10(magnitude[k + 1]))
    return 10 ** (np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k])))


def loop_section(runs, plot):
    sources = bench_sources(runs, "loop")
    detector, pad, rows = {}, {}, []
    for corner in required(sources, "loop", ["tt"]):
        run = sources[corner]
        folder = run.bench_folder("loop", corner)
        figures = run.figures("loop", corner)
        log = folder / "run.log"
        for name, store, ugf_name in (("loop_detector.txt", detector, "ugf_mhz"), ("loop_pad.txt", pad, "ugf_nodet_mhz")):
            curve = read_curve(folder / name, ["frequency", "magnitude", "phase"])
            ugf = crossing(curve["frequency"], curve["magnitude"])
            printed = figure(figures, ugf_name, log)
            if ugf is None or abs(ugf / 1e6 / printed - 1) > 0.02:
                raise DatasheetError(f"{shown(folder / name)} does not cross unity gain at the {printed:.4g} MHz of "
                                     "its run.log, so it is not from that run")
            store[corner] = (curve["frequency"], curve["magnitude"], curve["phase"])
        rows.append(f"| {corner} | {figure(figures, 'gain_10k_db', log):.3g} | {figure(figures, 'ugf_mhz', log):.3g} "
                    f"| {figure(figures, 'pm_deg', log):.3g} | {figure(figures, 'ugf_nodet_mhz', log):.3g} "
                    f"| {figure(figures, 'pm_nodet_deg', log):.3g} |")
    datasheet_plots.loop(plot, detector, pad)
    return [f"![regulation loop gain]({plot.name})", "",
            "The figure shows the gain T of the regulation loop, opened at the regulator's sense line, with the dark "
            "SiPM attached (solid) and with only 1 pF of pad in its place (dotted). The phase margin is 180 degrees "
            "plus the phase where |T| falls through 0 dB.", "",
            made_by(sources, "loop"), "",
            "| Corner | Gain at 10 kHz (dB) | Crossover, SiPM (MHz) | Phase margin, SiPM (deg) "
            "| Crossover, pad (MHz) | Phase margin, pad (deg) |", "|---|---|---|---|---|---|"] + rows + [""]


def dac_section(runs, plot):
    sources = bench_sources(runs, "dac")
    curves, rows = {}, []
    for corner in required(sources, "dac", ["tt"]):
        run = sources[corner]
        folder = run.bench_folder("dac", corner)
        figures = run.figures("dac", corner)
        log = folder / "run.log"
        curve = read_curve(folder / "dac_codes.txt", ["code", "current"])
        codes = curve["code"]
        if len(codes) != 64 or not np.allclose(codes, np.arange(64)):
            raise DatasheetError(f"{shown(folder / 'dac_codes.txt')} does not hold codes 0 to 63")
        current = curve["current"]
        lsb = (current[63] - current[0]) / 63
        steps = np.diff(current) / lsb - 1
        printed = figure(figures, "dnl_lsb", log)
        if abs(np.max(np.abs(steps)) - printed) > 1e-3 * max(printed, 1e-3):
            raise DatasheetError(f"{shown(folder / 'dac_codes.txt')} gives a DNL of {np.max(np.abs(steps)):.4g} LSB, "
                                 f"not the {printed:.4g} LSB of its run.log, so it is not from that run")
        threshold_ua = (current - current[0]) * np.sign(lsb) * 1e6
        curves[corner] = (codes, threshold_ua, steps)
        worst = worst_step(steps)
        rows.append(f"| {corner} | {figure(figures, 'lsb_ua', log):.4g} | {figure(figures, 'peak_ua', log):.4g} "
                    f"| {figure(figures, 'step_pe', log):.4g} | {figure(figures, 'full_scale_ua', log):.4g} "
                    f"| {printed:.3g} at {worst} to {worst + 1} | {figure(figures, 'inl_lsb', log):.3g} |")
    datasheet_plots.dac(plot, curves)
    return [f"![threshold DAC]({plot.name})", "",
            "The upper plot shows the current at the comparator input against the code, as the mean from 33 to 48 ns "
            "into each code's 50 ns step in a walk through the codes with no signal, counted from code 0 in the "
            "direction in which the threshold rises. The lower "
            "plot shows the differential nonlinearity of each step against the mean step from code 0 to 63.", "",
            made_by(sources, "dac"), "",
            "| Corner | LSB (uA) | Single-cell peak (uA) | Step (p.e.) | Full scale (uA) | Worst DNL (LSB), at code "
            "| INL (LSB) |", "|---|---|---|---|---|---|---|"] + rows + [""]


def worst_step(steps):
    """The code from which the step of largest DNL starts, the first of equals."""
    return int(np.argmax(np.abs(steps)))


def offset_section(runs, configs, plot):
    config = configs[TOP]
    spec = next((spec for spec in config.specs if spec["figure"] == "threshold.offset_pe" and "samples" in spec), None)
    if spec is None:
        raise DatasheetError(f"{shown(config.path)} has no mismatch row on threshold.offset_pe")
    names = [f"{corner}_sample_{k}" for corner in spec.get("corners", ["tt"]) for k in range(1, spec["samples"] + 1)]
    holders = [run for run in runs if (run.folder / "spec" / "threshold" / names[0]).is_dir()]
    holders = [run for run in holders if not run.whole] or holders
    if len(holders) != 1:
        raise DatasheetError(f"{len(holders)} runs hold the threshold bench at {names[0]}, so the samples can't "
                             "be placed; give exactly one")
    run = holders[0]
    samples = {}
    for name in names:
        log = run.folder / "spec" / "threshold" / name / "run.log"
        samples[name] = figure(log_figures(log), "offset_pe", log)
    values = np.array(list(samples.values()))
    worst = largest(samples)
    row = next((row for row in run.rows if row["Row"] == spec.get("about", spec["name"])), None)
    if row is None:
        raise DatasheetError(f"the table of {shown(run.folder)} has no row {spec['name']}")
    datasheet_plots.offsets(plot, values)
    return [f"![threshold offset]({plot.name})", "",
            f"The histogram shows the threshold offset at code 4 (1 p.e.) before trim over the {len(values)} "
            f"mismatch samples ({names[0]} to {names[-1]}). Their mean is {np.mean(values):+.3f} p.e., and the largest "
            f"offset is {samples[worst]:+.3f} p.e. at {worst}. The row {spec['name']} reads {row['Worst']} "
            f"{row['Unit']} ({row['Where']}) against {row['Limit']}.", "",
            f"Made at {names[0]} to {names[-1]} by {run.describe('threshold')}.", ""]


# Model

def model_section(model):
    if model is None:
        return ["The model package gon_sipm_readout was not available when this datasheet was written "
                "(`--without-model`), so its figures and the model curves of the pulse plot are missing.", ""]
    lines = ["The model is the closed-form response of the loaded SiPM with the front end as one pole, with its "
             "parameters taken from block simulations at each corner. Its one pole is fitted to the single-cell "
             "peak, so the model gives the peak and the area of a pulse, but it passes the fast charge through Cq "
             "at once and peaks within the first nanoseconds. Take the rise and the recovery from the pulse bench "
             "(the table under Single-cell pulse). The model is linear in the fired cells, so its nonlinearity "
             "term below is zero by construction. `python -m gon_sipm_readout.model budget` "
             "prints these figures:", "", "| Figure | Value | Unit |", "|---|---|---|"]
    for label, value, unit in datasheet_model.budget():
        lines.append(f"| {label} | {value:.4g} | {unit} |")
    return lines + [""]


# Document

def threshold_section():
    return ["You set the threshold with the code on thr[5:0] in steps of 0.25 photoelectron (one LSB) from zero, so "
            "the threshold in photoelectrons is code / 4, and `out` is asserted while four times the input signal "
            "exceeds it. The offset trim on trim[4:0] is a two's complement number from -16 to 15 in quarter LSB "
            "steps, about -1 to +0.94 photoelectron, which is added to the threshold. Trim 0 is the untrimmed "
            "channel. While `out` is high, the DAC removes a copy of half the code's threshold current from the "
            "comparator input, so the output is released near half the threshold at every code, and at code 0 "
            "there is no hysteresis.", "",
            "| Code | Threshold (p.e.) | Release, nominal (p.e.) |", "|---|---|---|",
            "| 0 | 0 | 0 |", "| 1 | 0.25 | 0.125 |", "| 2 | 0.5 | 0.25 |", "| 4 | 1 | 0.5 |",
            "| 12 | 3 | 1.5 |", "| 63 | 15.75 | 7.875 |", "",
            "| Trim | Threshold shift (LSB) | Shift (p.e.) |", "|---|---|---|",
            "| -16 (10000) | -4 | -1 |", "| -1 (11111) | -0.25 | -0.0625 |", "| 0 (00000) | 0 | 0 |",
            "| 1 (00001) | 0.25 | 0.0625 |", "| 15 (01111) | 3.75 | 0.9375 |", ""]


def document(runs, configs, model, out, command, folder):
    top = configs[TOP]
    supplies = [corner["vdd"] for corner in top.corners]
    temperatures = [corner["temp"] for corner in top.corners]
    plots = {name: folder / file for name, file in PLOTS.items()}
    written = datetime.datetime.now(datetime.timezone.utc)
    samples = listed(sorted({str(spec["samples"]) for spec in top.specs if "samples" in spec}))
    lines = [f"<!-- Generated by tools/datasheet.py (make datasheet) with: {command} -->", "",
             "# gon_sipm_readout datasheet", "",
             "This file is generated by tools/datasheet.py, which `make datasheet` runs. It was written at "
             f"{stamp_text(written)} by `{command}` from the runs named beside each table and figure. "
             "Do not edit it by hand.", "",
             "gon_sipm_readout is one channel of silicon-photomultiplier timing readout on IHP SG13G2. You connect "
             "the SiPM anode to `in`, where a regulated common-gate current input holds the voltage at 0.3 V "
             "(vref) with a low input resistance, so that the SiPM recovers quickly from each cell. The current of an event "
             "beyond the input stage's 100 uA sink goes to an overflow clamp that conducts only above vref, while the "
             "common gate is held just on, so that a large event gives one output edge and the input returns to "
             "vref without undershoot. A PMOS gain mirror amplifies the input current four "
             "times into the comparator node, where a 6-bit threshold DAC sets the threshold in quarter "
             "photoelectrons. A current comparator with hysteresis drives `out` high while the signal exceeds the "
             "threshold. A beta-multiplier bias cell with its own start-up feeds the reference current of every "
             "block.", "",
             "## Operating conditions", "",
             f"The channel works from {min(supplies):g} to {max(supplies):g} V and from {min(temperatures):g} to "
             f"{max(temperatures):g} C. It is signed off at the {words(len(top.corners))} corners below, and over "
             f"{samples} fixed-seed mismatch samples at tt where a row asks for them.", ""] + corner_section(top) + [""]
    lines += ["## Pins", "",
              "The readout top (`readout` in spice/readout.spice) contains the bias cell and the channel. The "
              "channel alone (`channel` in spice/channel.spice) takes the four reference currents from outside, so "
              "that several channels can share one bias cell.", ""] + pin_section() + [""]
    lines += ["## Threshold code", ""] + threshold_section()
    lines += ["## Specification and results", "",
              "Each table is the spec table of a sign-off run. Worst is the worst corner or sample and Where names "
              "it. Set by says whether the row is the specification's or the project's own. Source says whether the "
              "figure comes from the model, the schematic or the extracted layout. A channel row reads schematic "
              "while any of its blocks is still a schematic, although the drawn input stage and gain mirror are "
              "simulated from their extraction in every bench.", ""] + table_section(runs, configs)
    lines += ["## Model", ""] + model_section(model)
    lines += ["## Drawn blocks", "",
              "The input stage and the gain mirror are drawn, checked against their schematics and extracted with "
              "wiring resistance and capacitance. The other blocks are schematics.", ""] + drawn_section(runs, configs, out)
    lines += ["## Characteristic curves", ""]
    if any(not run.whole for run in runs):
        lines += ["Some of the curves below come from single-bench `signoff sim` runs and not from a whole "
                  "sign-off run. The line below each plot names the run of every corner.", ""]
    lines += ["### Single-cell pulse", ""] + pulse_section(runs, configs, model, plots["pulse"])
    lines += ["### Input impedance", ""] + rin_section(runs, configs, plots["rin"])
    lines += ["### Regulation loop", ""] + loop_section(runs, plots["loop"])
    lines += ["### Threshold DAC", ""] + dac_section(runs, plots["dac"])
    lines += ["### Threshold offset", ""] + offset_section(runs, configs, plots["offset"])
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from sign-off runs")
    parser.add_argument("--run", action="append", dest="runs", metavar="DIR",
                        help="a run folder, or a folder of configuration runs (default build/signoff); repeat to "
                             "take single-bench signoff sim runs beside a whole run")
    parser.add_argument("--configs", default=str(ROOT / "signoff"), help="folder of the configurations")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"), help="datasheet file; plots go beside it")
    parser.add_argument("--without-model", action="store_true",
                        help="write the datasheet without the model, and say so in it")
    args = parser.parse_args(argv)
    runs = args.runs or [str(ROOT / "build" / "signoff")]
    command = shlex.join([sys.executable, "tools/datasheet.py"] + (argv if argv is not None else sys.argv[1:]))
    out = pathlib.Path(args.out).resolve()
    try:
        print(f"datasheet: reading configurations in {shown(args.configs)}")
        configs = load_configs(args.configs)
        if TOP not in configs:
            raise DatasheetError(f"{shown(args.configs)} has no configuration named {TOP}")
        for path in runs:
            print(f"datasheet: reading runs in {shown(path)}")
        found = find_runs(runs, configs)
        for run in found:
            print(f"datasheet: {run.config.name} from {run.describe()}")
        model = None if args.without_model else datasheet_model.load()
        out.parent.mkdir(parents=True, exist_ok=True)

        # Draw into a scratch folder, so that a failure leaves the old plots in place
        with tempfile.TemporaryDirectory(dir=out.parent) as scratch:
            text = document(found, configs, model, out, command, pathlib.Path(scratch))
            for file in PLOTS.values():
                os.replace(pathlib.Path(scratch) / file, out.parent / file)
                print(f"datasheet: wrote {shown(out.parent / file)}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"datasheet: wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
