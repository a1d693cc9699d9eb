import klayout.db as kdb
import pytest

from conftest import METAL1, METAL1_TEXT, MIM, case_table, read_twin, run_flow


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
    cases.write_text(case_text(case_table("cap_array")))
    result = run_flow(cases, folder / "out")
    assert result.returncode == 0, result.stderr
    return folder / "out"


def test_cases_are_listed():
    names = [case["name"] for case in case_table("cap_array")]
    assert names == ["cmim_min", "cmim_mid", "cmim_large", "cmim_long"]


@pytest.mark.parametrize("case", case_table("cap_array"), ids=lambda case: case["name"])
def test_twin_mim_area(twins, case):
    layout, top = read_twin(twins, case)
    assert top.name == f"twin_{case['name']}"
    assert len(layout.top_cells()) == 1

    mims = kdb.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged()
    units = case["rows"] * case["columns"]
    assert mims.count() == units
    for mim in mims.each():
        box = mim.bbox()
        assert (box.width(), box.height()) == (case["unit_width"], case["unit_length"])
    assert mims.area() == case["unit_width"] * case["unit_length"] * units


@pytest.mark.parametrize("case", case_table("cap_array"), ids=lambda case: case["name"])
def test_twin_ports_on_metal1(twins, case):
    layout, top = read_twin(twins, case)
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
