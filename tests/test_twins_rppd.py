import klayout.db as kdb
import pytest

from conftest import EXTBLOCK, GATPOLY, METAL1, METAL1_TEXT, POLYRES, PSD, SALBLOCK, case_table, read_twin, run_flow


def write_cases(path, cases):
    lines = []
    for case in cases:
        lines.append("[[res_string]]")
        for key, value in case.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
        lines.append("")
    path.write_text("\n".join(lines))


def region(top, layout, layer):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.fixture(scope="module")
def twins(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rppd")
    cases = folder / "rppd.toml"
    write_cases(cases, case_table("res_string"))
    result = run_flow(cases, folder / "out")
    assert result.returncode == 0, result.stderr
    return folder / "out"


def test_cases_cover_both_connections():
    cases = case_table("res_string")
    assert len(cases) >= 3
    assert {case.get("connection", "series") for case in cases} == {"series", "parallel"}


@pytest.mark.parametrize("case", case_table("res_string"), ids=lambda case: case["name"])
def test_twin_bodies(twins, case):
    layout, top = read_twin(twins, case)
    assert top.name == f"twin_{case['name']}"
    assert len(layout.top_cells()) == 1

    # rppd as the extractor sees it
    poly = region(top, layout, POLYRES) | region(top, layout, GATPOLY)
    body = poly & region(top, layout, SALBLOCK) & region(top, layout, PSD) & region(top, layout, EXTBLOCK)
    bodies = list(body.merged().each())
    assert len(bodies) == case["segments"]
    for polygon in bodies:
        box = polygon.bbox()
        assert polygon.is_box()
        assert (box.width(), box.height()) == (case["width"], case["length"])


@pytest.mark.parametrize("case", case_table("res_string"), ids=lambda case: case["name"])
def test_twin_labels(twins, case):
    layout, top = read_twin(twins, case)
    metal = region(top, layout, METAL1)
    labels = {}
    for shape in top.shapes(layout.layer(*METAL1_TEXT)).each():
        text = shape.text
        labels[text.string] = kdb.Point(text.x, text.y)
    assert sorted(labels) == ["B", "MINUS", "PLUS"]
    for name, point in labels.items():
        assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, name

    # three separate pieces of metal
    pieces = [metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))) for point in labels.values()]
    assert len({piece.bbox().to_s() for piece in pieces}) == 3


BAD_CASES = [
    ("r_narrow", {"width": 495}, "width"),
    ("r_short", {"length": 495}, "length"),
    ("r_off_grid", {"width": 1002}, "grid"),
    ("r_no_segments", {"segments": 0}, "segments"),
    ("r_many_segments", {"segments": 102}, "segments"),
    ("r_star", {"connection": "star"}, "star"),
    ("r_text_width", {"width": "1u"}, "width"),
]


@pytest.mark.parametrize("name, change, says", BAD_CASES, ids=[bad[0] for bad in BAD_CASES])
def test_bad_case_fails_with_its_name(tmp_path, name, change, says):
    case = {"name": name, "width": 1000, "length": 2000, "segments": 2, "connection": "series"}
    case.update(change)
    cases = tmp_path / "bad.toml"
    write_cases(cases, [case])

    result = run_flow(cases, tmp_path / "out")

    assert result.returncode != 0
    assert name in result.stderr
    assert says in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_length_fails(tmp_path):
    cases = tmp_path / "missing.toml"
    write_cases(cases, [{"name": "r_lengthless", "width": 1000, "segments": 1}])

    result = run_flow(cases, tmp_path / "out")

    assert result.returncode != 0
    assert "r_lengthless" in result.stderr
    assert "length" in result.stderr
