#!/usr/bin/env python3
"""Results tables of the README from the last whole sign-off runs."""
import datetime
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
MARKER = re.compile(r"<!-- results: made by tools/results_table.py from build/signoff/(\w+) -->\n.*?"
                    r"<!-- end of results -->", re.S)


TABLE_NOTE = ("Worst is the worst corner or sample, Where names it, and the status says whether the "
              "figure comes from the schematic or the extracted layout.")


def spec_table(run):
    """The rows of spec/table.md in a run folder, checked for the table's header."""
    rows = (run / "spec" / "table.md").read_text().strip()
    if not rows.startswith("| Row |"):
        raise SystemExit(f"unexpected table in {run / 'spec' / 'table.md'}")
    return rows


def whole_run(run):
    """Report, spec table and time of a whole sign-off run folder."""
    report = json.loads((run / "report.json").read_text())
    rows = spec_table(run)
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    if not report.get("verdict"):
        raise SystemExit(f"{run / 'report.json'} has no verdict")
    return report, rows, stamp


def table(name):
    """The spec table of one configuration's run, headed by the run that made it."""
    report, rows, stamp = whole_run(ROOT / "build" / "signoff" / name)
    return (f"Run: `signoff run signoff/{name}.toml`, {stamp:%Y-%m-%d %H:%M} UTC, verdict {report['verdict']}. "
            f"{TABLE_NOTE}\n\n" + rows)


def main():
    readme = ROOT / "README.md"
    text = readme.read_text()
    names = MARKER.findall(text)
    if not names:
        sys.exit("README.md has no results markers")
    for name in names:
        print(f"reading build/signoff/{name}")

    def replace(match):
        name = match.group(1)
        return (f"<!-- results: made by tools/results_table.py from build/signoff/{name} -->\n"
                f"{table(name)}\n<!-- end of results -->")

    readme.write_text(MARKER.sub(replace, text))
    print(f"README.md results tables rewritten: {', '.join(names)}")


if __name__ == "__main__":
    main()
