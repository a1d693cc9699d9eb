import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cv  # noqa: E402
from measure.post import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main("cv", "capacitance at INJ at both ends of the control window", cv.measure, cv.report))
