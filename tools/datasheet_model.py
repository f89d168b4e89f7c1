"""Model of the loaded SiPM in the datasheet."""
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

from datasheet_runs import ROOT, DatasheetError

PACKAGE = "gon_sipm_readout"
BUDGET_LINE = re.compile(r"^(?P<label>[^=:#][^=:]*?)\s*[=:]\s*(?P<value>[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?P<unit>.*)$")

if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))


def load():
    """The model module, or a failure that says why it is needed."""
    try:
        from gon_sipm_readout import model
    except ImportError as error:
        raise DatasheetError(f"the model package {PACKAGE} can't be imported ({error}). The pulse plot draws the "
                             "model over the transistors and the datasheet lists the model's budget, so build "
                             "the model first, or pass --without-model to write the datasheet with the model "
                             "marked as missing") from None
    for name in ("corners", "load_corner", "response"):
        if not callable(getattr(model, name, None)):
            raise DatasheetError(f"{PACKAGE}.model has no function {name}()")
    return model


def origin(parameters, corner):
    """Where the model's parameters of a corner came from, as the model reports it."""
    source = None
    if isinstance(parameters, dict):
        source = parameters.get("source")
    else:
        source = getattr(parameters, "source", None)
    return str(source) if source else f"model.load_corner('{corner}')"


def overlay(model, corners, cells, time):
    """The model's current at the comparator input at each corner, for an avalanche at time 0."""
    known = list(model.corners())
    missing = [corner for corner in corners if corner not in known]
    if missing:
        raise DatasheetError(f"the model has no corner {', '.join(missing)} (it has {', '.join(known) or 'none'})")
    curves = {}
    for corner in corners:
        parameters = model.load_corner(corner)
        current = np.asarray(model.response(parameters, cells, time), dtype=float)
        if current.shape != np.shape(time) or not np.all(np.isfinite(current)) or not np.any(current):
            raise DatasheetError(f"model.response() at {corner} gave no finite current of {len(time)} points")
        curves[corner] = (current, origin(parameters, corner))
    return curves


def budget():
    """The rows that python -m gon_sipm_readout.model budget prints, as (label, value, unit)."""
    command = [sys.executable, "-m", f"{PACKAGE}.model", "budget"]
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [environment.get("PYTHONPATH"), str(ROOT)]))
    # Run outside the project root, where python -m would put the root ahead of PYTHONPATH
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise DatasheetError(f"python -m {PACKAGE}.model budget failed (exit {result.returncode}): "
                             f"{(result.stderr or result.stdout).strip()[-400:]}")
    rows = []
    for line in result.stdout.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = BUDGET_LINE.match(line)
        if not match:
            raise DatasheetError(f"python -m {PACKAGE}.model budget printed a line that is not "
                                 f"'label = number unit': {line!r}")
        rows.append((match.group("label").strip(), float(match.group("value")), match.group("unit").strip()))
    if not rows:
        raise DatasheetError(f"python -m {PACKAGE}.model budget printed no figure")
    return rows
