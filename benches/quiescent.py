import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import quiescent  # noqa: E402
from measure.post import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main("quiescent", "quiescent vy and gate-to-well voltage of the varactor", quiescent.measure, quiescent.report))
