import os
import re
import sys
import tomllib
from decimal import Decimal

import pya

TWIN_CELLS = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
SIZE_KEYS = ("finger_width", "length", "fingers")


def fail(message):
    print(f"pcell_twins: {message}", file=sys.stderr)
    sys.exit(1)


def microns(nanometres):
    return format(Decimal(nanometres) / 1000, "f") + "u"


def read_cases(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        fail(f"cannot read case file {path}: {error.strerror}")
    try:
        return tomllib.loads(data.decode("utf-8"))
    except (UnicodeDecodeError, ValueError) as error:
        fail(f"cannot parse case file {path}: {error}")


def check_mos_case(index, case):
    name = case.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        fail(f"mos_array entry {index + 1} has no usable name: {name!r}")
    device = case.get("device")
    if device not in TWIN_CELLS:
        fail(f"case {name}: unknown device {device!r}")
    for key in SIZE_KEYS:
        value = case.get(key)
        if type(value) is not int or value <= 0:
            fail(f"case {name}: {key} must be a positive integer, got {value!r}")
    return name


def write_twin(case, out_dir):
    name = case["name"]
    fingers = case["fingers"]
    parameters = {
        "w": microns(case["finger_width"] * fingers),
        "l": microns(case["length"]),
        "ng": str(fingers),
    }

    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(f"twin_{name}")
    device = layout.create_cell(TWIN_CELLS[case["device"]], LIBRARY, parameters)
    if device is None:
        fail(f"case {name}: {LIBRARY} gave no {TWIN_CELLS[case['device']]} cell")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    path = os.path.join(out_dir, f"twin_{name}.gds")
    layout.write(path)
    print(f"pcell_twins: {name} -> {path} ({TWIN_CELLS[case['device']]} {parameters})")


def main():
    cases_path = globals().get("cases")
    out_dir = globals().get("out")
    if not cases_path or not out_dir:
        fail("run with -rd cases=FILE -rd out=DIR")

    # library check
    if pya.Library.library_by_name(LIBRARY) is None:
        fail(f"library {LIBRARY} not found; is KLAYOUT_PATH set to the kit's klayout directory?")

    tables = read_cases(cases_path)
    mos_cases = tables.get("mos_array", [])
    if not isinstance(mos_cases, list):
        fail(f"mos_array in {cases_path} is not an array of tables")

    # validate before writing anything
    seen = set()
    for index, case in enumerate(mos_cases):
        name = check_mos_case(index, case)
        if name in seen:
            fail(f"case {name}: name used twice")
        seen.add(name)

    os.makedirs(out_dir, exist_ok=True)
    for case in mos_cases:
        write_twin(case, out_dir)


main()
