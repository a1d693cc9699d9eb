import os
import re
import sys
import tomllib

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from twins import cmim, common, mos, rppd, varactor  # noqa: E402

# case table -> module that checks a case and draws its twin
KINDS = {
    "mos_array": mos,
    "res_string": rppd,
    "cap_array": cmim,
    "varactor_array": varactor,
}


def read_cases(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        common.fail(f"cannot read case file {path}: {error.strerror}")
    try:
        return tomllib.loads(data.decode("utf-8"))
    except (UnicodeDecodeError, ValueError) as error:
        common.fail(f"cannot parse case file {path}: {error}")


def main():
    cases_path = globals().get("cases")
    out_dir = globals().get("out")
    if not cases_path or not out_dir:
        common.fail("run with -rd cases=FILE -rd out=DIR")

    # library check
    if pya.Library.library_by_name(common.LIBRARY) is None:
        common.fail(f"library {common.LIBRARY} not found; is KLAYOUT_PATH set to the kit's klayout directory?")

    tables = read_cases(cases_path)

    # validate before writing anything
    seen = set()
    work = []
    for table, module in KINDS.items():
        entries = tables.get(table, [])
        if not isinstance(entries, list):
            common.fail(f"{table} in {cases_path} is not an array of tables")
        for index, case in enumerate(entries):
            name = case.get("name")
            if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
                common.fail(f"{table} entry {index + 1} has no usable name: {name!r}")
            if name in seen:
                common.fail(f"case {name}: name used twice")
            seen.add(name)
            module.check(case)
            work.append((module, case))

    os.makedirs(out_dir, exist_ok=True)
    for module, case in work:
        layout = pya.Layout()
        layout.technology_name = common.TECHNOLOGY
        top = layout.create_cell(f"twin_{case['name']}")
        summary = module.draw(layout, top, case)
        path = os.path.join(out_dir, f"twin_{case['name']}.gds")
        layout.write(path)
        print(f"pcell_twins: {case['name']} -> {path} ({summary})")


main()
