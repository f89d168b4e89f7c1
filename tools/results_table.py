#!/usr/bin/env python3
"""Results table of the README from the last whole sign-off run."""
import datetime
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "readout"
START = "<!-- results: made by tools/results_table.py from build/signoff/readout -->"
END = "<!-- end of results -->"


def table(run):
    """The spec table of the run, headed by the run that made it."""
    report = json.loads((run / "report.json").read_text())
    rows = (run / "spec" / "table.md").read_text().strip()
    if not rows.startswith("| Row |"):
        raise SystemExit(f"unexpected table in {run / 'spec' / 'table.md'}")
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    verdict = report.get("verdict")
    if not verdict:
        raise SystemExit("report.json has no verdict")
    return (f"Run: `signoff run signoff/readout.toml`, {stamp:%Y-%m-%d %H:%M} UTC, verdict {verdict}. "
            "Worst is the worst corner or sample, Where names it, and the status says whether the "
            "figure comes from the schematic.\n\n" + rows)


def main():
    readme = ROOT / "README.md"
    text = readme.read_text()
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit("README.md has no results markers")
    print(f"reading {RUN}")
    readme.write_text(pattern.sub(lambda _: f"{START}\n{table(RUN)}\n{END}", text))
    print("README.md results table rewritten")


if __name__ == "__main__":
    main()
