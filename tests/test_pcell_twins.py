import klayout.db as kdb
import pytest

from conftest import ACTIV, CASES, GATPOLY, PIN, TEXT, case_table, read_twin, run_flow

METALS = {8: "Metal1", 10: "Metal2"}


def gates(twins, case):
    layout, top = read_twin(twins, case)
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    gatpoly = kdb.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    gate = (gatpoly & activ).merged()
    return layout, top, gate, gatpoly


@pytest.fixture(scope="module")
def twins(tmp_path_factory):
    out = tmp_path_factory.mktemp("twins")
    result = run_flow(CASES, out)
    assert result.returncode == 0, result.stderr
    return out


@pytest.mark.parametrize("case", case_table("mos_array"), ids=lambda case: case["name"])
def test_twin_gates(twins, case):
    layout, top, gate, gatpoly = gates(twins, case)

    assert top.name == f"twin_{case['name']}"
    assert len(layout.top_cells()) == 1
    assert gate.count() == case["fingers"]

    # gate sides shared with poly edges run along the width, two per finger
    shared = (gate.edges() & gatpoly.edges()).merged()
    width = sum(edge.length() for edge in shared.each()) / 2
    assert abs(width - case["finger_width"] * case["fingers"]) <= 1


def labels(layout, top):
    found = {}
    for number in METALS:
        pins = kdb.Region(top.shapes(layout.layer(number, PIN)))
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, TEXT)).each():
            if shape.is_text():
                found[shape.text.string] = (number, shape.text.position(), pins, metal)
    return found


@pytest.mark.parametrize("case", case_table("mos_array"), ids=lambda case: case["name"])
def test_twin_gates_joined(twins, case):
    layout, top, gate, gatpoly = gates(twins, case)

    # the PCell's separate gate stripes and the bar merge into one poly shape
    assert gatpoly.merged().count() == 1
    assert gate.count() == case["fingers"]


@pytest.mark.parametrize("case", case_table("mos_array"), ids=lambda case: case["name"])
def test_twin_labels(twins, case):
    layout, top, _, _ = gates(twins, case)
    found = labels(layout, top)

    assert sorted(found) == ["B", "D", "G", "S"]
    for name, (number, position, pins, metal) in found.items():
        spot = kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1)
        assert not (pins & kdb.Region(spot)).is_empty(), f"{name} has no pin shape under its text"
        assert not (metal & kdb.Region(spot)).is_empty(), f"{name} is not on drawn {METALS[number]}"

    drain_layer = "Metal1" if case.get("straps") == "drain_metal1" else "Metal2"
    source_layer = "Metal2" if drain_layer == "Metal1" else "Metal1"
    assert METALS[found["D"][0]] == drain_layer
    assert METALS[found["S"][0]] == source_layer
    assert METALS[found["G"][0]] == "Metal1"
    assert METALS[found["B"][0]] == "Metal1"


def test_unknown_straps_fail(tmp_path):
    cases = tmp_path / "straps.toml"
    cases.write_text(
        '[[mos_array]]\nname = "n_straps"\ndevice = "sg13_hv_nmos"\n'
        'finger_width = 300\nlength = 450\nfingers = 1\nstraps = "gate_metal2"\n'
    )

    result = run_flow(cases, tmp_path / "out")

    assert result.returncode != 0
    assert "n_straps" in result.stderr
    assert "gate_metal2" in result.stderr


def test_tables_without_twins_skipped(tmp_path):
    cases = tmp_path / "mixed.toml"
    cases.write_text(
        '[[centroid_pair]]\nname = "pair"\nunits_a = 2\n\n'
        '[[mos_array]]\nname = "n_one"\ndevice = "sg13_hv_nmos"\n'
        "finger_width = 300\nlength = 450\nfingers = 1\n"
    )
    out = tmp_path / "out"

    result = run_flow(cases, out)

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["twin_n_one.gds"]


def test_unknown_device_fails(tmp_path):
    cases = tmp_path / "unknown.toml"
    cases.write_text(
        '[[mos_array]]\nname = "n_odd"\ndevice = "sg13_lv_nmos"\n'
        "finger_width = 300\nlength = 450\nfingers = 1\n"
    )

    result = run_flow(cases, tmp_path / "out")

    assert result.returncode != 0
    assert "n_odd" in result.stderr
    assert "sg13_lv_nmos" in result.stderr


def test_missing_case_file_fails(tmp_path):
    result = run_flow(tmp_path / "absent.toml", tmp_path / "out")

    assert result.returncode != 0
    assert "absent.toml" in result.stderr
