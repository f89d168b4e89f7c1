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


def table(name):
    """The spec table of one configuration's run, headed by the run that made it."""
    run = ROOT / "build" / "signoff" / name
    report = json.loads((run / "report.json").read_text())
    rows = (run / "spec" / "table.md").read_text().strip()
    if not rows.startswith("| Row |"):
        raise SystemExit(f"unexpected table in {run / 'spec' / 'table.md'}")
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    verdict = report.get("verdict")
    if not verdict:
        raise SystemExit(f"{run / 'report.json'} has no verdict")
    return (f"Run: `signoff run signoff/{name}.toml`, {stamp:%Y-%m-%d %H:%M} UTC, verdict {verdict}. "
            "Worst is the worst corner or sample, Where names it, and the status says whether the "
            "figure comes from the schematic or the extracted layout.\n\n" + rows)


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
