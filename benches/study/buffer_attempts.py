import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ATTEMPTS = sorted((ROOT / "benches" / "study" / "buffer").glob("attempt*.spice"))
BENCHES = ("step", "supply", "cv", "transfer", "envelope", "stability")
SCHEMATIC = 'schematic = "build/spice/phase_injector.spice"'


def configuration(attempt):
    """The injector's configuration with the attempt's subcircuit as its schematic."""
    text = (ROOT / "signoff" / "phase_injector.toml").read_text()
    if SCHEMATIC not in text:
        raise SystemExit(f"buffer_attempts: {SCHEMATIC} is not in the injector's configuration")
    path = ROOT / "build" / "study" / f"{attempt.stem}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(SCHEMATIC, f'schematic = "{attempt.relative_to(ROOT)}"'))
    return path


def main():
    parser = argparse.ArgumentParser(description="the injector's benches at every corner on each output-buffer attempt")
    parser.add_argument("attempts", nargs="*", help="attempt names, all by default")
    parser.add_argument("--benches", default=",".join(BENCHES))
    options = parser.parse_args()
    chosen = [a for a in ATTEMPTS if not options.attempts or a.stem in options.attempts]
    if not chosen:
        print("buffer_attempts: no attempt found", file=sys.stderr)
        return 1

    status = 0
    for attempt in chosen:
        config = configuration(attempt)
        for bench in options.benches.split(","):
            done = subprocess.run(
                ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic"],
                cwd=ROOT, capture_output=True, text=True,
            )
            rows = [line for line in done.stdout.splitlines() if line.startswith(("row ", bench + " "))]
            print(f"{attempt.stem} {bench}:")
            print("\n".join("  " + line for line in rows) or done.stdout + done.stderr)
            status |= done.returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
