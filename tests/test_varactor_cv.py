import csv
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "src" / "design" / "phase_injector" / "varactor_cv.csv"
CASES = ROOT / "tests" / "cases"
TOLERANCE = 0.02

spec = importlib.util.spec_from_file_location("varactor_cv", ROOT / "tools" / "varactor_cv.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

# unit c in fF with the gate driven at 1.88 GHz
PLAN_VOLTAGES = ("-2.30", "-1.50", "-0.90", "-0.70", "-0.55", "-0.45", "-0.40", "0.00")
PLAN = {
    "tt": (46.9, 46.2, 42.8, 35.6, 21.0, 18.2, 18.2, 19.6),
    "ss_rwcs_cwcs": (45.3, 44.4, 40.4, 30.0, 18.4, 17.8, 17.9, 19.4),
    "ff_rbcs_cbcs": (48.7, 48.0, 45.2, 40.1, 26.5, 19.3, 18.6, 19.8),
}

# the kit's model has about 770 ohm in series with the depletion capacitance, so c falls with frequency
CARRIER_MISSES = {
    ("tt", "-0.55"): "0.9 GHz 2.03% above 1.88 GHz",
    ("tt", "-0.45"): "0.9 GHz 2.94% above 1.88 GHz",
    ("tt", "-0.40"): "0.9 GHz 3.08% above 1.88 GHz",
    ("tt", "0.00"): "0.9 GHz 3.94% above 1.88 GHz",
    ("ss_rwcs_cwcs", "-0.55"): "0.9 GHz 2.58% above 1.88 GHz",
    ("ss_rwcs_cwcs", "-0.45"): "0.9 GHz 3.00% above 1.88 GHz",
    ("ss_rwcs_cwcs", "-0.40"): "0.9 GHz 3.10% above 1.88 GHz",
    ("ss_rwcs_cwcs", "0.00"): "0.9 GHz 3.92% above 1.88 GHz",
    ("ff_rbcs_cbcs", "-0.45"): "0.9 GHz 2.71% above 1.88 GHz",
    ("ff_rbcs_cbcs", "-0.40"): "0.9 GHz 3.02% above 1.88 GHz",
    ("ff_rbcs_cbcs", "0.00"): "0.9 GHz 3.97% above 1.88 GHz",
}

# charge method at tt, gate ramped by 20 mV around each v_gw
CHARGE_POINTS = ("-2.30", "-0.70", "-0.45")
CHARGE_MISSES = {"-0.45": "quasi-static charge 3.9% above 1.88 GHz, the series resistance again"}


def read_table(path):
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    rows = list(csv.reader(lines[2:]))
    values = {(corner, carrier, v_gw): float(c_ff) for corner, carrier, v_gw, c_ff in rows}
    return lines, rows, values


def deviation(value, reference):
    return abs(value - reference) / reference


def marked(key, misses):
    if key in misses:
        return [pytest.mark.xfail(reason=misses[key], strict=True)]
    return []


def plan_points(misses=None):
    for corner, values in PLAN.items():
        for v_gw, c_ff in zip(PLAN_VOLTAGES, values):
            marks = marked((corner, v_gw), misses or {})
            yield pytest.param(corner, v_gw, c_ff, id=f"{corner}@{v_gw}", marks=marks)


def run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / deck.name)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr.strip(), result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def table():
    return read_table(TABLE)


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    stdout = run_ngspice(CASES / "varactor_charge.sp", tmp_path_factory.mktemp("charge"))
    found = re.findall(r"^charge (\S+) (\S+)$", stdout, re.MULTILINE)
    values = {f"{float(v_gw):.2f}": float(c) * 1e15 for v_gw, c in found}
    assert len(found) == len(CHARGE_POINTS) and set(values) == set(CHARGE_POINTS), stdout
    return values


# table layout

def test_table_layout(table):
    lines, rows, values = table
    corners = [corner.name for corner in generator.load_corners(generator.LIMITS, generator.kit_models())]

    assert lines[0] == generator.HEADER
    assert lines[1] == "corner,carrier_ghz,v_gw,c_ff"
    assert len(corners) == 7
    assert len(rows) == len(values) == len(corners) * 2 * 61
    assert [row[:3] for row in rows] == [
        [corner, carrier, f"{(-250 + 5 * k) / 100:.2f}"]
        for corner in corners
        for carrier in ("0.9", "1.88")
        for k in range(61)
    ]


# plan agreement

@pytest.mark.parametrize("corner, v_gw, plan", list(plan_points()))
def test_plan_at_upper_carrier(table, corner, v_gw, plan):
    c_ff = table[2][corner, "1.88", v_gw]
    assert deviation(c_ff, plan) <= TOLERANCE, f"{c_ff} fF against the plan's {plan} fF"


@pytest.mark.parametrize("corner, v_gw, plan", list(plan_points(CARRIER_MISSES)))
def test_lower_carrier_against_upper(table, corner, v_gw, plan):
    lower = table[2][corner, "0.9", v_gw]
    upper = table[2][corner, "1.88", v_gw]
    assert deviation(lower, upper) <= TOLERANCE, f"{lower} fF at 0.9 GHz, {upper} fF at 1.88 GHz"


# second simulation

@pytest.mark.parametrize(
    "v_gw", [pytest.param(v_gw, marks=marked(v_gw, CHARGE_MISSES)) for v_gw in CHARGE_POINTS]
)
def test_charge_method(table, charges, v_gw):
    upper = table[2]["tt", "1.88", v_gw]
    charge = charges[v_gw]
    assert deviation(charge, upper) <= TOLERANCE, f"{charge:.3f} fF by charge, {upper} fF by ac"


# rerun

@pytest.mark.parametrize("corner", ["tt", "ss_rwcs_cwcs"])
def test_rerun_reproduces_rows(table, tmp_path, corner):
    rerun = tmp_path / "varactor_cv.csv"

    status = generator.main(["--corners", corner, "--build", str(tmp_path / "build"), "--table", str(rerun)])

    assert status == 0
    lines, rows, _ = read_table(rerun)
    assert lines[0] == generator.HEADER
    assert rows == [row for row in table[1] if row[0] == corner]


# corners and decks

def test_corner_sections():
    loaded = generator.load_corners(generator.LIMITS, generator.kit_models())
    corners = {corner.name: corner for corner in loaded}
    deck = generator.DECK.read_text()

    typical = generator.corner_deck(deck, corners["tt"])
    slow = generator.corner_deck(deck, corners["ss_rwcs_cwcs"])

    assert "cornerMOShv.lib mos_tt\n" in typical
    assert "cornerRES.lib" not in typical and "cornerCAP.lib" not in typical
    assert "cornerMOShv.lib mos_ss\n" in slow
    assert "cornerRES.lib res_wcs\n" in slow
    assert "cornerCAP.lib cap_wcs\n" in slow
    assert corners["ff_rbcs_cbcs"].sections == (
        ("cornerMOShv.lib", "mos_ff"),
        ("cornerRES.lib", "res_bcs"),
        ("cornerCAP.lib", "cap_bcs"),
    )


def test_unknown_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')

    with pytest.raises(generator.GeneratorError, match="nokit"):
        generator.load_corners(limits, generator.kit_models())


def test_unknown_section_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(
        'kit = "ihp-sg13g2"\n\n[[corner]]\nname = "odd"\nprocess = "tt"\ntemp = 27\nres = "typical"\n'
    )

    with pytest.raises(generator.GeneratorError, match="res_typical is not in the kit's cornerRES.lib"):
        generator.load_corners(limits, generator.kit_models())


def test_failed_run_fails(tmp_path, capsys):
    deck = tmp_path / "broken.sp"
    deck.write_text(generator.DECK.read_text().replace("sg13_hv_pmos", "nokit_pmos"))
    build, table = tmp_path / "build", tmp_path / "table.csv"

    status = generator.main(["--corners", "tt", "--deck", str(deck), "--build", str(build), "--table", str(table)])

    assert status == 1
    assert "corner tt: ngspice" in capsys.readouterr().err
    assert not table.exists()


# output parser

def test_complete_output_parses():
    text = "\n".join(
        f"cv {carrier:g} {(-250 + 5 * k) / 100:g} {20e-15 + k * 1e-16:g}" for carrier, k in generator.grid()
    )

    points = generator.parse_output(text, "complete")

    assert len(points) == 122
    assert points[1.88e9, 60] == pytest.approx(26e-15)


def test_empty_output_fails():
    with pytest.raises(generator.GeneratorError, match="122 of 122 points missing"):
        generator.parse_output("", "empty")


def test_truncated_output_fails():
    text = (CASES / "varactor_cv_truncated.out").read_text()

    message = r"118 of 122 points missing, the first at 0.9 GHz and V_GW = -2.30 V"
    with pytest.raises(generator.GeneratorError, match=message):
        generator.parse_output(text, "truncated")


def test_missing_value_fails():
    text = (CASES / "varactor_cv_missing_value.out").read_text()

    with pytest.raises(generator.GeneratorError, match=r"missing_value:24: unparsed result line"):
        generator.parse_output(text, "missing_value")


def test_garbled_output_fails():
    text = (CASES / "varactor_cv_garbled.out").read_text()

    with pytest.raises(generator.GeneratorError, match=r"garbled:18: unparsed result line"):
        generator.parse_output(text, "garbled")


def test_unknown_line_fails():
    with pytest.raises(generator.GeneratorError, match=r"stray:2: unparsed line"):
        generator.parse_output("\nError: no such vector vgate#branch\n", "stray")


@pytest.mark.parametrize(
    "line, message",
    [
        ("cv 9E+08 -2.5 -4.7E-14", "not positive"),
        ("cv 9E+08 -2.52 4.7E-14", "off the sweep"),
        ("cv 1E+09 -2.5 4.7E-14", "off the sweep"),
        ("cv 9E+08 0.55 4.7E-14", "off the sweep"),
        ("cv 9E+08 -2.55 4.7E-14", "off the sweep"),
        ("cv 9E+08 -2.5 nan", "not finite"),
    ],
)
def test_bad_point_fails(line, message):
    with pytest.raises(generator.GeneratorError, match=message):
        generator.parse_output(line, "point")


def test_repeated_point_fails():
    with pytest.raises(generator.GeneratorError, match="repeated point"):
        generator.parse_output("cv 9E+08 -2.5 4.7E-14\ncv 9E+08 -2.5 4.7E-14", "repeated")
