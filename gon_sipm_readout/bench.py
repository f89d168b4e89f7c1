"""Model bench helpers"""

import math
import pathlib
import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|\berror:|simulation\(s\) aborted|Timestep too small|"
                     r"no such vector|Undefined parameter|Unable to open|is not a valid|failed!|"
                     r"^Too (few|many) parameters")


class BenchError(Exception):
    """A simulation of the model bench that failed or printed no figure."""


def compose(deck, header, netlist):
    """A runnable deck: the deck's title, the sign-off's models and cells, then the deck's body."""
    lines = pathlib.Path(deck).read_text().split("\n")
    if not lines[0].strip() or lines[0].startswith((".", "*")):
        raise BenchError(f"{deck} must begin with its title line")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]])


def failures(log):
    """Lines of an ngspice log that void the run."""
    return [line.strip() for line in log.split("\n") if FAILURE.search(line)]


def figures(log):
    """{name: last value} of the 'name = number' lines of a log."""
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def simulate(name, deck, header, netlist, folder, wanted):
    """Run one deck in ngspice in folder and return its figures; raise BenchError on any failure."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist))
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    bad = failures(log)
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}: {reason}; see {log_path}")
    found = figures(log)
    absent = [key for key in wanted if key not in found or not math.isfinite(found[key])]
    if absent:
        raise BenchError(f"{name} printed no {', '.join(absent)}; see {log_path}")
    return found


def read_wave(path, columns=1):
    """Times and the given number of value columns of an ngspice wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform {path}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 2 * columns or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: expected {2 * columns} finite numbers, found {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two points")
    times = [row[0] for row in rows]
    return times, [[row[2 * k + 1] for row in rows] for k in range(columns)]
