import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import stress  # noqa: E402
from measure.deck import absolute_includes  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

TEMPLATE = ROOT / "benches" / "stress.sp"
DECK = "stress.sp"
LOG = "stress.log"
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


def write_deck(folder, header, netlist, saved):
    title, _, body = TEMPLATE.read_text().partition("\n")
    body = absolute_includes(body, TEMPLATE.parent)
    includes = f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
    save = "".join(f"+ {name}\n" for name in saved)
    (folder / DECK).write_text(f"{title}\n{includes}.save\n{save}{body}")


def simulate(folder):
    # ngspice goes on after a failed analysis and may still exit 0, so its log is read too
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error.strerror}") from None
    output = done.stdout + done.stderr
    (folder / LOG).write_text(output)
    failure = FAILED.search(output)
    if done.returncode != 0 or failure:
        said = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice failed ({said}); see {folder / LOG}")


def main():
    parser = argparse.ArgumentParser(description="largest voltage across any two terminals of a device of the phase injector")
    parser.add_argument("--cell", default="phase_injector")
    arguments = parser.parse_args()

    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"stress: {' and '.join(missing)} must be set", file=sys.stderr)
        return 1
    header, netlist, folder = (os.environ[name] for name in needed)
    folder = Path(folder)

    try:
        # the netlist is read first, so a bad one fails before the simulation
        ports, devices = stress.read_netlist(netlist, arguments.cell)
        stress.check_ports(ports, netlist, arguments.cell)
        if not Path(header).is_file():
            raise MeasureError(f"the header {header} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        write_deck(folder, header, netlist, stress.saved(ports, devices))
        simulate(folder)
        runs = stress.measure(folder, netlist, arguments.cell)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(stress.report(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
