"""Run the measurement part of a product bench on a circuit with a known answer."""
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]


def measurement(bench):
    """Lines of the bench's .control block from its first save or analysis on."""
    text = (ROOT / "benches" / bench).read_text()
    control = text.split(".control", 1)[1].split(".endc", 1)[0]
    lines = control.strip("\n").splitlines()
    first = next(i for i, line in enumerate(lines) if re.match(r"\s*(save|tran|op|dc|ac|noise)\b", line))
    return "\n".join(lines[first:])


def run(circuit, control):
    """Run a deck in plain ngspice and return its printed figures."""
    deck = f"known-answer circuit\n{circuit}\n.control\n{control}\n.endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "case.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                cwd=folder, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


def circuit(bench):
    """Netlist lines of a bench, without its title line and .control block."""
    text = (ROOT / "benches" / bench).read_text()
    return text.split(".control", 1)[0].split("\n", 1)[1]


def bench_figures(circuit, bench, label=""):
    """Run a bench's measurement on a known circuit, print and return its figures and log."""
    figures, log = run(circuit, measurement(bench))
    print(bench, label, figures)
    return figures, log
