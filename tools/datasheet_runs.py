"""Sign-off runs read by the datasheet."""
import csv
import dataclasses
import datetime
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import results_table  # noqa: E402

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "RTL or routed controller"}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DatasheetError(Exception):
    pass


def shown(path):
    """A path as the datasheet prints it, relative to the project where it can be."""
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def stamp_text(stamp):
    return f"{stamp:%Y-%m-%d %H:%M} UTC"


def spice_number(text):
    """A SPICE number with its scale suffix (300n, 1meg) as a float."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise DatasheetError(f"can't read the SPICE number {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


# Configurations

@dataclasses.dataclass
class Config:
    name: str
    path: pathlib.Path
    benches: list
    specs: list
    corners: list
    cells: list

    def spec_for(self, about):
        matches = [spec for spec in self.specs if spec.get("about", spec["name"]) == about]
        return matches[0] if len(matches) == 1 else None

    def corner_names(self):
        return [corner["name"] for corner in self.corners]


def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)} can't be read as TOML: {error}") from None


def load_configs(folder):
    """Every configuration in a folder, with its included limits marked as the specification's."""
    configs = {}
    for path in sorted(pathlib.Path(folder).glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        own = read_toml(path)
        parts = []
        if "include" in own:
            parts.append(("specification", read_toml(ROOT / own["include"])))
        parts.append(("project", own))
        specs, corners = [], []
        for origin, data in parts:
            specs += [dict(spec, origin=origin) for spec in data.get("spec", [])]
            corners += data.get("corner", [])
        name = own.get("name", path.stem)
        configs[name] = Config(name=name, path=path, benches=[bench["name"] for bench in own.get("bench", [])],
                               specs=specs, corners=corners, cells=own.get("cell", []))
    if not configs:
        raise DatasheetError(f"no configuration in {shown(folder)}")
    return configs


# Run folders

@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    whole: bool
    config: Config
    stamp: datetime.datetime
    rows: list
    values: list
    report: dict = None

    @property
    def verdict(self):
        return self.report["verdict"] if self.report else None

    def describe(self, bench=None):
        """The run as every caption names it."""
        if self.whole:
            return f"`signoff run {shown(self.config.path)}`, {stamp_text(self.stamp)}, verdict {self.verdict}"
        what = f" of the {bench} bench" if bench else ""
        return (f"a `signoff sim` run{what} of {shown(self.config.path)} into {shown(self.folder)}, "
                f"{stamp_text(self.stamp)}, which is not a whole sign-off run")

    def bench_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{shown(folder)} is missing: the run has no {bench} at {corner}")
        return folder

    def corners_of(self, bench):
        """The sign-off corners at which this run ran a bench."""
        folder = self.folder / "spec" / bench
        return [name for name in self.config.corner_names() if (folder / name).is_dir()]

    def figures(self, bench, corner):
        return log_figures(self.bench_folder(bench, corner) / "run.log")


def log_figures(path):
    """The figures that a deck printed as name = number, the last of each name."""
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)} is missing") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{shown(path)} prints no {name}")
    return figures[name]


def parse_table(text, path):
    """The rows of a spec table as dictionaries keyed by its columns."""
    lines = text.strip().splitlines()
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_COLUMNS or len(lines) < 2 or not re.fullmatch(r"\|(---\|)+", lines[1].strip()):
        raise DatasheetError(f"{shown(path)} does not have the columns {', '.join(TABLE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        line = line.strip()
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not (line.startswith("|") and line.endswith("|")) or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{shown(path)} line {number} is not a row of {len(TABLE_COLUMNS)} cells: {line!r}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    if not rows:
        raise DatasheetError(f"{shown(path)} has no rows")
    return rows


def read_values(path):
    """The rows of spec/values.csv, each value a float."""
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)} is missing") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)} does not start with the header {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)} line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, line))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{shown(path)} line {number} has no number: {entry['value']!r}") from None
        if not math.isfinite(entry["value"]) or entry["netlist"] not in NETLISTS:
            raise DatasheetError(f"{shown(path)} line {number} is garbled: {','.join(line)}")
        values.append(entry)
    return values


def read_run(folder, configs):
    """One configuration's run folder, whole (report.json) or a single-bench signoff sim."""
    try:
        if (folder / "report.json").exists():
            report, text, stamp = results_table.whole_run(folder)
            if report.get("name") not in configs:
                raise DatasheetError(f"{shown(folder / 'report.json')} names the configuration {report.get('name')!r}, "
                                     f"which is not among {', '.join(configs)}")
            config = configs[report["name"]]
        else:
            report = None
            text = results_table.spec_table(folder)
            stamp = datetime.datetime.fromtimestamp((folder / "spec" / "values.csv").stat().st_mtime,
                                                    datetime.timezone.utc)
            config = sim_config(folder, configs)
    except FileNotFoundError as error:
        raise DatasheetError(f"{shown(error.filename)} is missing") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(folder / 'report.json')} is not JSON: {error}") from None
    except SystemExit as error:
        raise DatasheetError(str(error)) from None
    rows = parse_table(text, folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    return Run(folder=folder, whole=report is not None, config=config, stamp=stamp, rows=rows, values=values,
               report=report)


def sim_config(folder, configs):
    """The configuration whose benches a signoff sim folder holds."""
    benches = sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir())
    if not benches:
        raise DatasheetError(f"{shown(folder / 'spec')} holds no bench folder")
    owners = [config for config in configs.values() if set(benches) <= set(config.benches)]
    if len(owners) != 1:
        raise DatasheetError(f"the benches {', '.join(benches)} in {shown(folder)} belong to "
                             f"{len(owners)} configurations, so the run can't be placed")

    # A folder with every bench and no report is a whole run that lost its report
    if set(benches) == set(owners[0].benches):
        raise DatasheetError(f"{shown(folder / 'report.json')} is missing, although the folder holds every bench "
                             f"of {shown(owners[0].path)} as a whole run does")
    return owners[0]


def find_runs(paths, configs):
    """Run folders under each path: the path itself, or its configurations' folders."""
    runs = []
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_dir():
            raise DatasheetError(f"run folder {shown(path)} is missing")
        if (path / "report.json").exists() or (path / "spec").is_dir():
            folders = [path]
        else:
            folders = sorted(child for child in path.iterdir()
                             if (child / "report.json").exists() or (child / "spec").is_dir())
        if not folders:
            raise DatasheetError(f"{shown(path)} holds no sign-off run (no report.json or spec/ in it or below it)")
        runs += [read_run(folder, configs) for folder in folders]
    return runs


def whole_run_of(runs, config):
    wholes = [run for run in runs if run.whole and run.config.name == config]
    if len(wholes) > 1:
        raise DatasheetError(f"more than one whole run of {config}: {', '.join(shown(run.folder) for run in wholes)}")
    return wholes[0] if wholes else None


def bench_sources(runs, bench):
    """The run that holds each corner of a bench: the single-bench runs of it if any, else the whole run."""
    holders = [run for run in runs if (run.folder / "spec" / bench).is_dir()]
    holders = [run for run in holders if not run.whole] or holders
    if not holders:
        raise DatasheetError(f"no run holds the {bench} bench")
    sources = {}
    for run in holders:
        for corner in run.corners_of(bench):
            if corner in sources:
                raise DatasheetError(f"{bench} at {corner} is in both {shown(sources[corner].folder)} and "
                                     f"{shown(run.folder)}; pass only one of them")
            sources[corner] = run
    order = holders[0].config.corner_names()
    return {corner: sources[corner] for corner in sorted(sources, key=order.index)}


def required(sources, bench, corners):
    """Fail unless the runs chosen for a bench hold every corner named."""
    missing = [corner for corner in corners if corner not in sources]
    if missing:
        kind = "whole run" if all(run.whole for run in sources.values()) else "signoff sim runs given for it"
        raise DatasheetError(f"the {bench} bench has no run at {', '.join(missing)} in the {kind}; "
                             "single-bench runs of a bench take the place of the whole run's, so give every corner")
    return list(sources)


# Waveform files

def read_curve(path, columns, least_rows=20):
    """A wrdata file with a header of vector names, as one array for each column."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)} is missing; run its bench again with the current deck") from None
    if not lines or lines[0].split() != columns:
        raise DatasheetError(f"{shown(path)} does not start with the columns {' '.join(columns)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DatasheetError(f"{shown(path)} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < least_rows:
        raise DatasheetError(f"{shown(path)} needs at least {least_rows} rows of {len(columns)} numbers")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise DatasheetError(f"{shown(path)} has a value that is not finite or a scale that does not rise")
    return {name: data[:, k] for k, name in enumerate(columns)}
