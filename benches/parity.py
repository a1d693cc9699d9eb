import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.parity import ParityError, measure, report  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="parity figures of the primitives against their PCell twins")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases" / "primitives.toml")
    arguments = parser.parse_args()
    if not arguments.folder:
        print("parity: name the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        rows = measure(arguments.folder, arguments.cases)
    except ParityError as error:
        print(f"parity: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
