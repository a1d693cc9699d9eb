import klayout.db as kdb
import pytest

from conftest import ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, NWELL, PSD, case_table, read_twin, run_flow

# n+ tie strips below rows, as irolay places them for the same case (LU.a is 20 um)
TIE_STRIPS = {"var_tie_past": 1, "var_wide": 9}
REACH = 20000


def table(case):
    lines = ["[[varactor_array]]"]
    for key, value in case.items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


def region(layout, top, layer):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))


@pytest.fixture(scope="module")
def twins(tmp_path_factory):
    folder = tmp_path_factory.mktemp("varactor")
    cases = folder / "varactor.toml"
    cases.write_text("\n".join(table(case) for case in case_table("varactor_array")))
    result = run_flow(cases, folder / "out")
    assert result.returncode == 0, result.stderr
    return folder / "out"


def test_cases_are_listed():
    names = [case["name"] for case in case_table("varactor_array")]
    assert names == ["var_min", "var_mid", "var_large", "var_strap", "var_tie_inside", "var_tie_past", "var_wide"]


@pytest.mark.parametrize("case", case_table("varactor_array"), ids=lambda case: case["name"])
def test_twin_gates_and_pins(twins, case):
    layout, top = read_twin(twins, case)
    assert top.name == f"twin_{case['name']}"
    assert len(layout.top_cells()) == 1

    # gates: count, length and width
    gates = (region(layout, top, GATPOLY) & region(layout, top, ACTIV)).merged()
    assert gates.count() == case["fingers"] * case["rows"]
    for gate in gates.each():
        assert gate.bbox().width() == case["length"]
        assert gate.bbox().height() == case["finger_width"]
    width = sum(gate.bbox().height() for gate in gates.each())
    assert width == case["finger_width"] * case["fingers"] * case["rows"]

    # one n-well around every gate
    well = region(layout, top, NWELL).merged()
    assert well.count() == 1
    assert (gates - well).is_empty()

    # G and W once each, in the top cell, on Metal1 over a pin shape
    texts = [shape.text for shape in top.shapes(layout.layer(*METAL1_TEXT)).each() if shape.is_text()]
    assert sorted(text.string for text in texts) == ["G", "W"]
    pins = region(layout, top, METAL1_PIN)
    metal = region(layout, top, METAL1)
    for text in texts:
        spot = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (pins & kdb.Region(spot)).is_empty(), text.string
        assert not (metal & kdb.Region(spot)).is_empty(), text.string


@pytest.mark.parametrize("case", case_table("varactor_array"), ids=lambda case: case["name"])
def test_twin_ties_reach_every_finger(twins, case):
    layout, top = read_twin(twins, case)
    activ = region(layout, top, ACTIV)
    plus = activ & region(layout, top, PSD)
    ties = activ - region(layout, top, PSD)

    # strips: n+ Activ inside the ring, one contact high, with contacts and Metal1 over them
    ring = ties.bbox()
    strips = [box for box in (polygon.bbox() for polygon in ties.merged().each()) if box.width() < ring.width()]
    strips = [box for box in strips if box.bottom > ring.bottom and box.height() == 300]
    assert len(strips) == TIE_STRIPS.get(case["name"], 0)
    for strip in strips:
        assert not (region(layout, top, CONT) & kdb.Region(strip)).is_empty()
        assert (kdb.Region(strip) - region(layout, top, METAL1)).is_empty()
        assert (region(layout, top, PSD).sized(29) & kdb.Region(strip)).is_empty()

    # every P+ point within LU.a of a tie
    assert (plus - ties.sized(REACH)).is_empty()


def test_reach_catches_a_finger_past_it():
    strip = kdb.Region(kdb.Box(0, 0, 1000, 300))
    near = kdb.Region(kdb.Box(0, 300 + REACH - 10, 1000, 300 + REACH))
    far = kdb.Region(kdb.Box(0, 300 + REACH, 1000, 300 + REACH + 10))
    assert (near - strip.sized(REACH)).is_empty()
    assert not (far - strip.sized(REACH)).is_empty()


@pytest.mark.parametrize(
    "change, words",
    [
        ({"finger_width": 200}, "finger_width = 200 nm"),
        ({"length": 350}, "length = 350 nm"),
        ({"finger_width": 2505}, "no multiple"),
        ({"fingers": 101}, "pmosHV_maxNG"),
        ({"rows": 0}, "rows must be a positive integer"),
        ({"rows": "7"}, "rows must be a positive integer"),
    ],
)
def test_bad_case_fails_naming_it(tmp_path, change, words):
    case = {"name": "var_bad", "finger_width": 2500, "length": 1000, "fingers": 4, "rows": 1}
    case.update(change)
    cases = tmp_path / "bad.toml"
    cases.write_text(table(case))

    result = run_flow(cases, tmp_path / "out")

    assert result.returncode != 0
    assert "var_bad" in result.stderr
    assert words in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_rows_fails(tmp_path):
    cases = tmp_path / "short.toml"
    cases.write_text('[[varactor_array]]\nname = "var_short"\nfinger_width = 2500\nlength = 1000\nfingers = 4\n')

    result = run_flow(cases, tmp_path / "out")

    assert result.returncode != 0
    assert "var_short" in result.stderr
    assert "rows" in result.stderr
