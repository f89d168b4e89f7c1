"""Saturation margins of the idle channel"""

import dataclasses
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gon_sipm_readout.bench import BenchError, simulate

DECK = ROOT / "benches" / "saturation.sp"
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
MARKER = "saturation device"
READING = re.compile(r"^\s*(vds|vdss)\s+(\S+)\s*$")
SHOWN = re.compile(r"^\s*device\s+(\S+)\s*$")

# Instances of the checked cells in benches/probed.spice
CELLS = {
    "input_stage": "xfront_end.xinput_stage",
    "gain_mirror": "xfront_end.xgain_mirror",
    "regulator": "xfront_end.xregulator",
    "threshold_dac": "xfront_end.xthreshold_dac",
}


@dataclasses.dataclass(frozen=True)
class Rule:
    """Devices of one role: their cell, polarity, gate net and, if given, a net on the drain or source."""
    group: str
    role: str
    cell: str
    kind: str
    gates: frozenset
    channel: frozenset = frozenset()
    diodes: bool = True

    def takes(self, device):
        if device.cell != self.cell or device.kind != self.kind or device.gate not in self.gates:
            return False
        if self.channel and not self.channel & set(device.channel):
            return False
        return self.diodes or device.gate not in device.channel


def rule(group, role, cell, kind, gates, channel=(), diodes=True):
    return Rule(group, role, cell, kind, frozenset(gates.split()), frozenset(channel.split() if channel else ()), diodes)


# Nets are base names, so the rules hold on the schematic and on the extraction
RULES = (
    rule("input_stage", "input and baseline sinks", "input_stage", "nmos", "iref", "in sink"),
    rule("input_stage", "common gate", "input_stage", "nmos", "gate", "drain"),
    rule("input_stage", "baseline cascode", "input_stage", "nmos", "cascode"),
    rule("input_stage", "overflow comparator tail", "input_stage", "pmos", "bias_p", "ov_tail"),
    rule("input_stage", "overflow comparator pair", "input_stage", "pmos", "in vref", "ov_tail"),
    rule("input_stage", "floor replica source", "input_stage", "pmos", "rref", "rr"),
    rule("input_stage", "floor amplifier tail", "input_stage", "nmos", "iref", "ftail"),
    rule("input_stage", "floor amplifier pair", "input_stage", "nmos", "rr gate", "ftail"),
    rule("gain_mirror", "mirror unit", "gain_mirror", "pmos", "in"),
    rule("gain_mirror", "mirror cascode", "gain_mirror", "pmos", "vcas", "in out"),
    rule("gain_mirror", "cascode-bias replica", "gain_mirror", "pmos", "vcas", "replica"),
    rule("regulator", "folded sink", "regulator", "nmos", "iref", "fold_a fold_b"),
    rule("regulator", "folded cascode", "regulator", "nmos", "vbnc", "fold_a fold_b"),
    rule("regulator", "output mirror", "regulator", "pmos", "mirror"),
    rule("regulator", "output mirror cascode", "regulator", "pmos", "vbpc", "top_a top_b"),
    rule("regulator", "tail", "regulator", "pmos", "vbp", "tail"),
    rule("regulator", "input pair", "regulator", "pmos", "vref sense"),
    # Skip the diode-connected references: Vds equals Vgs there, so the margin
    # is about one threshold voltage at any bias and tells nothing
    rule("dac", "reference and unit source", "threshold_dac", "pmos", "bias", diodes=False),
    rule("dac", "current sink", "threshold_dac", "nmos", "drive"),
)

# The hysteresis copies are left out: while the comparator is low they pull
# their switch node to vss by design, and the hysteresis bench's release
# rows judge them while they conduct. So are the overflow comparator's mirror
# output, series switch, pull-down and clamp and the floor amplifier's load
# and pull-up: in the idle channel they hold the clamp and the pull-up off, in
# triode or cut off by design, and the overload and scintillation benches
# judge them in action


@dataclasses.dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    kind: str
    gate: str
    channel: tuple
    group: str = ""
    role: str = ""
    path: str = ""

    def describe(self):
        return f"{self.name} ({self.role}, {self.kind}, gate {self.gate}, channel {'/'.join(self.channel)})"


@dataclasses.dataclass(frozen=True)
class Margin:
    device: Device
    vds: float
    vdss: float

    @property
    def volts(self):
        return abs(self.vds) - abs(self.vdss)


def base(net):
    """Net name without the piece suffix that a resistive extraction adds."""
    return net.split("__", 1)[0]


def subcircuits(text):
    """{name: element lines} of every subcircuit, lowercased, with continuations joined."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError(f"subcircuit without a name: {line!r}")
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(line)
    return found


def transistors(cell, lines):
    """MOS devices among a subcircuit's lines, each with the base names of its nets."""
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].startswith("x"):
            continue
        first_parameter = next((k for k, word in enumerate(words) if "=" in word), len(words))
        nets, model = words[1:first_parameter - 1], words[first_parameter - 1]
        match = MOS.match(model)
        if not match:
            continue
        if len(nets) != 4:
            raise BenchError(f"{cell}: {words[0]} has {len(nets)} nets, not drain, gate, source and body")
        drain, gate, source, _ = map(base, nets)
        devices.append(Device(cell=cell, name=words[0], model=model, kind=match.group(2), gate=gate,
                              channel=(drain, source)))
    return devices


def classify(text, rules=RULES, cells=CELLS):
    """{group: devices} that the rules take from a netlist; every rule must take at least one device."""
    circuits = subcircuits(text)
    groups = {entry.group: [] for entry in rules}
    taken = {entry: 0 for entry in rules}

    # Give each device to the first rule that takes it
    for cell, instance in cells.items():
        if cell not in circuits:
            raise BenchError(f"no subcircuit {cell} in the netlist")
        for device in transistors(cell, circuits[cell]):
            entry = next((entry for entry in rules if entry.takes(device)), None)
            if entry is None:
                continue
            taken[entry] += 1
            path = f"n.{instance}.{device.name}.n{device.model}"
            groups[entry.group].append(dataclasses.replace(device, group=entry.group, role=entry.role, path=path))

    # Fail on a rule that took nothing
    missing = [f"{entry.group} {entry.role} ({entry.kind}, gate {'/'.join(sorted(entry.gates))}) in {entry.cell}"
               for entry, count in taken.items() if count == 0]
    if missing:
        raise BenchError("no device found for " + "; ".join(missing))
    return groups


def show_lines(groups):
    """Control lines that print Vds and Vdsat of every device, each after a marker."""
    lines = []
    for devices in groups.values():
        for device in devices:
            lines.append(f'echo "{MARKER} {device.path}"')
            lines.append(f"show {device.path} : vds vdss")
    return lines


def readings(log, groups):
    """{path: (vds, vdss)} from the show output in an ngspice log."""
    # Split the log at the markers
    blocks, current = {}, None
    for line in log.splitlines():
        if line.startswith(MARKER + " "):
            current = blocks.setdefault(line[len(MARKER) + 1:].strip(), [])
        elif current is not None:
            current.append(line)

    # Check and read each device's block
    found = {}
    for devices in groups.values():
        for device in devices:
            block = blocks.get(device.path)
            if block is None:
                raise BenchError(f"no reading of {device.path} in the log")
            if any("no matching instances" in line.lower() for line in block):
                raise BenchError(f"ngspice found no device {device.path}")
            shown = [match.group(1) for match in map(SHOWN.match, block) if match]
            if not shown or not device.path.startswith(shown[0]):
                raise BenchError(f"the reading after the marker of {device.path} names {shown[:1] or 'no device'}")
            values = {}
            for match in filter(None, map(READING.match, block)):
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{device.path}: {match.group(1)} reads {match.group(2)!r}, not a number") from None
            for name in ("vds", "vdss"):
                if name not in values:
                    raise BenchError(f"{device.path}: no {name} in the log")
                if not math.isfinite(values[name]):
                    raise BenchError(f"{device.path}: {name} is {values[name]}")
            found[device.path] = (values["vds"], values["vdss"])
    return found


def margins(groups, values):
    """{group: Margin of its worst device}, and the worst over every group under the key margin."""
    worst = {}
    for group, devices in groups.items():
        if not devices:
            raise BenchError(f"no device in group {group}")
        candidates = [Margin(device, *values[device.path]) for device in devices]
        worst[group] = min(candidates, key=lambda margin: margin.volts)
    worst["margin"] = min(worst.values(), key=lambda margin: margin.volts)
    return worst


def report(groups, worst):
    """Figure and text lines for the log of the bench."""
    lines = []
    for group, devices in groups.items():
        margin = worst[group]
        lines.append(f"{group}_devices = {len(devices)}")
        lines.append(f"{group}_margin_mv = {margin.volts * 1e3:.6g}")
        lines.append(f"{group} worst: {margin.device.describe()} at {margin.device.path}, "
                     f"Vds {abs(margin.vds) * 1e3:.1f} mV, Vdsat {abs(margin.vdss) * 1e3:.1f} mV")
    overall = worst["margin"]
    lines.append(f"margin_mv = {overall.volts * 1e3:.6g}")
    lines.append(f"worst device: {overall.device.group} {overall.device.describe()}")
    return lines


def converged(log, where):
    """Raise unless the log holds a DC operating point of ngspice's own."""
    # A fallback to a transient operating point leaves the comparator's latch
    # wherever the ramp put it, so count it as a failed operating point
    if "transient op started" in log.lower():
        raise BenchError(f"the operating point did not converge and ngspice fell back to a transient one; see {where}")
    if "no. of data rows" not in log.lower():
        raise BenchError(f"no operating point in the log; see {where}")


def deck_with_readings(template, lines):
    """The deck's text with the show lines placed before its .endc."""
    text = pathlib.Path(template).read_text()
    if text.count(".endc") != 1:
        raise BenchError(f"{template} must hold exactly one .endc")
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def measure(template, header, netlist, folder, rules=RULES, cells=CELLS):
    """Worst margins of the devices that the rules take, from an operating point of template."""
    folder = pathlib.Path(folder)
    groups = classify(pathlib.Path(netlist).read_text(), rules, cells)
    counts = ", ".join(f"{group} {len(devices)}" for group, devices in groups.items())
    print(f"saturation bench: devices found: {counts}", file=sys.stderr, flush=True)

    # Run the operating point and read every device
    filled = folder / "saturation_deck.sp"
    filled.write_text(deck_with_readings(template, show_lines(groups)))
    simulate("saturation", filled, header, netlist, folder, [])
    log_path = folder / "saturation.log"
    log = log_path.read_text(errors="replace")
    converged(log, log_path)
    return groups, margins(groups, readings(log, groups))


def main():
    names = ("DIR", "HEADER", "NETLIST", "CORNER")
    absent = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if absent:
        raise BenchError(f"{', '.join(absent)} not set; signoff sim runs this bench")
    given = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}

    print(f"saturation bench: idle operating point at {given['corner']}", file=sys.stderr, flush=True)
    groups, worst = measure(DECK, given["header"], given["netlist"], given["dir"])
    for line in report(groups, worst):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"saturation bench failed: {error}", file=sys.stderr)
        sys.exit(1)
