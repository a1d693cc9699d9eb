import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import stability  # noqa: E402
from measure.waves import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="output impedance, ringing and main-loop phase margin of the phase injector's vy")
    parser.add_argument("--cell", default="phase_injector")
    arguments = parser.parse_args()

    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"stability: {' and '.join(missing)} must be set", file=sys.stderr)
        return 1
    header, netlist, folder = (os.environ[name] for name in needed)
    folder = Path(folder)

    try:
        # the netlist and its loop input are read first, so a bad one fails before any simulation
        subcircuit = stability.read_subcircuit(netlist, arguments.cell)
        stability.require_net(subcircuit, stability.DETECTOR)
        stability.loop_devices(subcircuit)
        stability.check_setup()
        if not Path(header).is_file():
            raise MeasureError(f"the header {header} is missing")
        folder.mkdir(parents=True, exist_ok=True)

        peaks = [stability.output_impedance(folder, header, subcircuit, state) for state in ("rest", "clamp")]
        ring = stability.ringing(folder, header, subcircuit)
        mid = stability.mid_state(folder, header, subcircuit)
        loops = [
            stability.loop_gain(folder, header, subcircuit, "rest", 0.0),
            stability.loop_gain(folder, header, subcircuit, "mid", mid.current),
        ]
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print("\n".join(stability.report(peaks, ring, mid, loops)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
