import argparse
import os
import sys
from collections.abc import Callable
from dataclasses import dataclass

from . import cv, envelope, quiescent, step, supply, transfer
from .waves import MeasureError


@dataclass
class Bench:
    measure: Callable
    report: Callable
    description: str


BENCHES = {
    "supply": Bench(supply.measure, supply.report, "average VDD current and vy drift"),
    "cv": Bench(cv.measure, cv.report, "capacitance at INJ at both ends of the control window"),
    "quiescent": Bench(quiescent.measure, quiescent.report, "quiescent vy and gate-to-well voltage of the varactor"),
    "envelope": Bench(envelope.measure, envelope.report, "-3 dB bandwidth from the RFIN envelope to vy at both carriers"),
    "step": Bench(step.measure, step.report, "envelope step delays, INJ kick and settling"),
    "transfer": Bench(transfer.measure, transfer.report, "transfer against its power law over the input range"),
}


def main(arguments=None):
    """Figures of one bench's run folder on stdout; a failure on stderr with exit 1."""
    listing = "\n".join(f"  {name:<10} {bench.description}" for name, bench in BENCHES.items())
    parser = argparse.ArgumentParser(
        prog="python -m measure.post",
        description="figures of a phase injector bench from its run folder",
        epilog=f"benches:\n{listing}",
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)

    bench = BENCHES.get(options.bench)
    if bench is None:
        print(f"post: no bench {options.bench!r}; the benches are {', '.join(BENCHES)}", file=sys.stderr)
        return 1
    if not options.folder:
        print(f"{options.bench}: name the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        lines = bench.report(bench.measure(options.folder))
    except MeasureError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
