import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import supply  # noqa: E402
from measure.post import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main("supply", "average VDD current and vy drift of the phase injector", supply.measure, supply.report))
