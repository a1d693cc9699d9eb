import argparse
import os
import sys

from .waves import MeasureError


def main(name, description, measure, report):
    """Run folder from the command line or SIGNOFF_DIR; figures on stdout, a failure on stderr with exit 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.folder:
        print(f"{name}: name the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        lines = report(measure(arguments.folder))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
