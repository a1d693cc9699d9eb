import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import envelope  # noqa: E402
from measure.post import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main("envelope", "-3 dB bandwidth from the RFIN envelope to vy at both carriers", envelope.measure, envelope.report))
