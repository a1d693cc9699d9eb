#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "varactor_cv.sp"
LIMITS = ROOT / "signoff" / "phase_injector.limits.toml"
TABLE = ROOT / "src" / "design" / "phase_injector" / "varactor_cv.csv"
BUILD = ROOT / "build" / "varactor_cv"

KIT = "ihp-sg13g2"
MODELS = Path(KIT, "libs.tech", "ngspice", "models")
HEADER = "# written by tools/varactor_cv.py from benches/varactor_cv.sp, do not edit by hand"
COLUMNS = ("corner", "carrier_ghz", "v_gw", "c_ff")

CARRIERS_HZ = (0.9e9, 1.88e9)

# v_gw in centivolts keeps the grid exact
SWEEP_START_CV = -250
SWEEP_STEP_CV = 5
SWEEP_POINTS = 61

MODEL_LINE = re.compile(r"\.lib\s+(\S*/)cornerMOShv\.lib\s+\S+", re.IGNORECASE)
TEMP_LINE = re.compile(r"\.temp\s+\S+", re.IGNORECASE)
SECTION_LINE = re.compile(r"\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
RESULT_LINE = re.compile(r"cv (\S+) (\S+) (\S+)")
CHATTER = [
    re.compile(pattern)
    for pattern in (
        r"",
        r"Note: No compatibility mode selected!",
        r"Note: Simulation executed from \.control section",
        r"Circuit: .*",
        r"Doing analysis at TEMP = \S+ and TNOM = \S+",
        r"Using \S+(?: \S+)? as Direct Linear Solver",
        r"No\. of Data Rows : 1",
        r" Reference value :\s+\S+",
    )
]


class GeneratorError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    sections: tuple
    temp: float


def grid():
    return [(carrier, k) for carrier in CARRIERS_HZ for k in range(SWEEP_POINTS)]


def v_gw_text(k):
    return f"{(SWEEP_START_CV + SWEEP_STEP_CV * k) / 100:.2f}"


def carrier_text(carrier):
    return f"{carrier / 1e9:g}"


def relative(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GeneratorError("PDK_ROOT is not set")
    models = Path(pdk_root) / MODELS
    if not models.is_dir():
        raise GeneratorError(f"no {KIT} ngspice models under PDK_ROOT ({models})")
    return models


def library_sections(library):
    if not library.is_file():
        raise GeneratorError(f"kit library {library.name} not found")
    sections = set()
    for line in library.read_text(errors="replace").splitlines():
        match = SECTION_LINE.fullmatch(line)
        if match:
            sections.add(match.group(1).lower())
    return sections


def load_corners(limits, models):
    try:
        with open(limits, "rb") as handle:
            specification = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GeneratorError(f"{relative(limits)}: {error}") from error
    if specification.get("kit") != KIT:
        raise GeneratorError(f"{relative(limits)}: kit is {specification.get('kit')!r}, not {KIT}")
    entries = specification.get("corner")
    if not entries:
        raise GeneratorError(f"{relative(limits)}: no [[corner]] entries")

    names = set()
    libraries = {}
    corners = []
    for entry in entries:
        name = entry.get("name")
        if not name or name in names:
            raise GeneratorError(f"{relative(limits)}: corner name {name!r} missing or repeated")
        for key in ("process", "temp"):
            if key not in entry:
                raise GeneratorError(f"{relative(limits)}: corner {name} has no {key}")

        # corner settings to kit library sections
        sections = [("cornerMOShv.lib", f"mos_{entry['process']}")]
        if "res" in entry:
            sections.append(("cornerRES.lib", f"res_{entry['res']}"))
        if "cap" in entry:
            sections.append(("cornerCAP.lib", f"cap_{entry['cap']}"))
        for library, section in sections:
            if library not in libraries:
                libraries[library] = library_sections(models / library)
            if section.lower() not in libraries[library]:
                raise GeneratorError(f"corner {name}: section {section} is not in the kit's {library}")

        names.add(name)
        corners.append(Corner(name, tuple(sections), float(entry["temp"])))
    return corners


def corner_deck(text, corner):
    lines = text.splitlines()
    models = [i for i, line in enumerate(lines) if MODEL_LINE.fullmatch(line.strip())]
    temps = [i for i, line in enumerate(lines) if TEMP_LINE.fullmatch(line.strip())]
    if len(models) != 1:
        raise GeneratorError(f"deck must load cornerMOShv.lib exactly once, found {len(models)}")
    if len(temps) != 1:
        raise GeneratorError(f"deck must set .temp exactly once, found {len(temps)}")

    directory = MODEL_LINE.fullmatch(lines[models[0]].strip()).group(1)
    lines[temps[0]] = f".temp {corner.temp:g}"
    lines[models[0] : models[0] + 1] = [
        f".lib {directory}{library} {section}" for library, section in corner.sections
    ]
    return "\n".join(lines) + "\n"


def parse_output(text, source):
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line.startswith("cv"):
            if not any(pattern.fullmatch(line) for pattern in CHATTER):
                raise GeneratorError(f"{source}:{number}: unparsed line {line!r}")
            continue

        match = RESULT_LINE.fullmatch(line)
        try:
            carrier, v_gw, capacitance = (float(value) for value in match.groups())
        except (AttributeError, ValueError):
            raise GeneratorError(f"{source}:{number}: unparsed result line {line!r}") from None
        if not all(math.isfinite(value) for value in (carrier, v_gw, capacitance)):
            raise GeneratorError(f"{source}:{number}: value not finite in {line!r}")

        matches = [known for known in CARRIERS_HZ if abs(carrier - known) < 1.0]
        step = (v_gw * 100 - SWEEP_START_CV) / SWEEP_STEP_CV
        k = round(step)
        if not matches or abs(step - k) > 1e-6 or not 0 <= k < SWEEP_POINTS:
            raise GeneratorError(f"{source}:{number}: point off the sweep in {line!r}")
        key = (matches[0], k)
        if key in points:
            raise GeneratorError(f"{source}:{number}: repeated point in {line!r}")
        if capacitance <= 0:
            raise GeneratorError(f"{source}:{number}: capacitance not positive in {line!r}")
        points[key] = capacitance

    missing = [key for key in grid() if key not in points]
    if missing:
        carrier, k = missing[0]
        raise GeneratorError(
            f"{source}: {len(missing)} of {len(grid())} points missing, the first at "
            f"{carrier_text(carrier)} GHz and V_GW = {v_gw_text(k)} V"
        )
    return points


def run_corner(corner, deck_text, folder):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise GeneratorError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ngspice.out", "ngspice.err"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "varactor_cv.sp").write_text(corner_deck(deck_text, corner))

    result = subprocess.run(
        [ngspice, "-b", "varactor_cv.sp"], cwd=folder, capture_output=True, text=True
    )
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        raise GeneratorError(
            f"corner {corner.name}: ngspice exited with {result.returncode}, "
            f"see {relative(folder / 'ngspice.err')}"
        )
    if result.stderr.strip():
        first = result.stderr.strip().splitlines()[0]
        raise GeneratorError(
            f"corner {corner.name}: ngspice reported {first!r}, "
            f"see {relative(folder / 'ngspice.err')}"
        )
    return parse_output(result.stdout, relative(folder / "ngspice.out"))


def table_rows(name, points):
    return [
        f"{name},{carrier_text(carrier)},{v_gw_text(k)},{points[carrier, k] * 1e15:.3f}"
        for carrier, k in grid()
    ]


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([HEADER, ",".join(COLUMNS), *rows]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="C-V table of the phase injector's varactor unit")
    parser.add_argument("--corners", nargs="+", metavar="NAME", help="run only these corners")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)

    try:
        if arguments.corners and arguments.table.resolve() == TABLE:
            raise GeneratorError("a subset of corners is written to its own --table")
        corners = load_corners(arguments.limits, kit_models())
        if arguments.corners:
            unknown = sorted(set(arguments.corners) - {corner.name for corner in corners})
            if unknown:
                raise GeneratorError(f"no corner {', '.join(unknown)} in {relative(arguments.limits)}")
            corners = [corner for corner in corners if corner.name in arguments.corners]
        try:
            deck_text = arguments.deck.read_text()
        except OSError as error:
            raise GeneratorError(f"deck: {error}") from error

        # one run folder per corner
        rows = []
        started = time.perf_counter()
        for corner in corners:
            corner_started = time.perf_counter()
            points = run_corner(corner, deck_text, arguments.build / corner.name)
            rows.extend(table_rows(corner.name, points))
            print(f"{corner.name}: {len(points)} points in {time.perf_counter() - corner_started:.2f} s")
        write_table(arguments.table, rows)
        print(
            f"wrote {relative(arguments.table)}: {len(rows)} rows, "
            f"{len(corners)} corners in {time.perf_counter() - started:.2f} s"
        )
    except GeneratorError as error:
        print(f"varactor_cv: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
