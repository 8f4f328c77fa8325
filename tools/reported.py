"""Fails when a reported row of a signoff run was not measured."""

import argparse
import json
import sys
from pathlib import Path


def unmeasured(report):
    """The stretch rows that signoff's report names as not measured, from its spec notes."""
    checks = report.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks:
        raise ValueError("the report has no spec check")
    notes = checks["spec"].get("notes")
    if not isinstance(notes, list):
        raise ValueError("the spec check has no notes")
    return [note for note in notes if note.startswith("stretch row ") and " not measured" in note]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+", type=Path, help="report.json of each signoff run")
    args = parser.parse_args(argv)
    failed = False
    for path in args.reports:
        try:
            missing = unmeasured(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            print(f"{path}: {error}")
            failed = True
            continue
        for note in missing:
            print(f"{path}: {note}")
        failed = failed or bool(missing)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
