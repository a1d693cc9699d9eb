import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flows" / "pcell_twins.py"
CASES = ROOT / "tests" / "cases" / "primitives.toml"
MIM = (36, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)

KLAYOUT = shutil.which("klayout")
PDK_ROOT = os.environ.get("PDK_ROOT")


def run_flow(cases, out):
    assert KLAYOUT and PDK_ROOT, "klayout on PATH and PDK_ROOT are needed"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
    # the kit's PCell library writes a module to the temp folder and deletes it on loading, so
    # KLayout runs started together collide there; each run gets its own
    scratch = Path(out).parent / f"{Path(out).name}_tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    environment["TMPDIR"] = str(scratch)
    command = [KLAYOUT, "-zz", "-r", str(FLOW), "-rd", f"cases={cases}", "-rd", f"out={out}"]
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)


def cap_cases():
    with open(CASES, "rb") as handle:
        return tomllib.load(handle).get("cap_array", [])


def case_text(cases):
    lines = ['kit = "ihp-sg13g2"']
    for case in cases:
        lines.append("\n[[cap_array]]")
        for key, value in case.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


PROBE = {"name": "cmim_probe", "unit_width": 1140, "unit_length": 1150, "rows": 1, "columns": 1}


def refused(tmp_path, case):
    cases = tmp_path / "bad.toml"
    cases.write_text(case_text([case]))
    result = run_flow(cases, tmp_path / "out")
    assert result.returncode != 0
    assert not (tmp_path / "out").exists()
    return result.stderr


@pytest.fixture(scope="module")
def twins(tmp_path_factory):
    # the cap tables alone, so that no other kind's twin takes part
    folder = tmp_path_factory.mktemp("cmim")
    cases = folder / "cases.toml"
    cases.write_text(case_text(cap_cases()))
    result = run_flow(cases, folder / "out")
    assert result.returncode == 0, result.stderr
    return folder / "out"


def test_cases_are_listed():
    assert [case["name"] for case in cap_cases()] == ["cmim_min", "cmim_mid", "cmim_large"]


@pytest.mark.parametrize("case", cap_cases(), ids=lambda case: case["name"])
def test_twin_mim_area(twins, case):
    layout = kdb.Layout()
    layout.read(str(twins / f"twin_{case['name']}.gds"))
    top = layout.top_cell()
    assert top.name == f"twin_{case['name']}"
    assert len(layout.top_cells()) == 1

    mims = kdb.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged()
    units = case["rows"] * case["columns"]
    assert mims.count() == units
    for mim in mims.each():
        box = mim.bbox()
        assert (box.width(), box.height()) == (case["unit_width"], case["unit_length"])
    assert mims.area() == case["unit_width"] * case["unit_length"] * units


@pytest.mark.parametrize("case", cap_cases(), ids=lambda case: case["name"])
def test_twin_ports_on_metal1(twins, case):
    layout = kdb.Layout()
    layout.read(str(twins / f"twin_{case['name']}.gds"))
    top = layout.top_cell()
    metal1 = kdb.Region(top.begin_shapes_rec(layout.layer(*METAL1)))
    texts = {shape.text.string: shape.text for shape in top.shapes(layout.layer(*METAL1_TEXT)).each()}
    assert sorted(texts) == ["B", "MINUS", "PLUS"]
    for name, text in texts.items():
        point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (metal1 & kdb.Region(point)).is_empty(), f"{name} is not on Metal1"


def test_side_under_the_mim_width_fails_naming_the_case(tmp_path):
    stderr = refused(tmp_path, PROBE | {"unit_width": 1130})
    assert "cmim_probe" in stderr
    assert "unit_width = 1130 nm" in stderr


def test_unit_under_the_least_area_fails(tmp_path):
    stderr = refused(tmp_path, PROBE | {"unit_length": 1140})
    assert "cmim_probe" in stderr
    assert "MIM.f" in stderr


def test_side_off_the_grid_fails(tmp_path):
    stderr = refused(tmp_path, PROBE | {"unit_length": 1155})
    assert "cmim_probe" in stderr
    assert "unit_length = 1155 nm" in stderr


def test_missing_and_garbled_sizes_fail(tmp_path):
    missing = dict(PROBE)
    del missing["columns"]
    stderr = refused(tmp_path, missing)
    assert "cmim_probe" in stderr and "columns" in stderr
    stderr = refused(tmp_path, PROBE | {"rows": "two"})
    assert "cmim_probe" in stderr and "rows" in stderr
