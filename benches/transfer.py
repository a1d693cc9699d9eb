import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import transfer  # noqa: E402
from measure.post import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main("transfer", "transfer of the phase injector against its power law over the input range", transfer.measure, transfer.report))
