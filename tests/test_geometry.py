import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "tests" / "cases" / "geometry"
CASES = NETLISTS / "cases.toml"
PENDING = NETLISTS / "pending"


def run(netlists, cases=CASES, pending=PENDING):
    command = [sys.executable, "-B", "-m", "measure.geometry", "--cases", str(cases), "--netlists", str(netlists)]
    command += ["--pending", str(pending)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.fixture
def netlists(tmp_path):
    folder = tmp_path / "netlists"
    shutil.copytree(NETLISTS, folder)
    return folder


def edit(path, device, old, new):
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.split()[0] == device:
            assert old in line, line
            lines[index] = line.replace(old, new)
    path.write_text("\n".join(lines) + "\n")


def test_agreeing_pairs_pass():
    result = run(NETLISTS)

    assert result.returncode == 0, result.stdout + result.stderr
    assert "4 of 4 pairs agree, 0 open on the pending list" in result.stdout


def test_one_finger_short_fails(netlists):
    path = netlists / "probe.spice"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("X3 ")))

    result = run(netlists)

    assert result.returncode != 0
    assert "FAIL probe: sg13_hv_nmos l=0.45u: ng 3 fingers against 4 in the twin" in result.stdout
    assert "pass resistor" in result.stdout


@pytest.mark.parametrize(
    "scale, fails",
    [("1.012", True), ("0.988", True), ("1.008", False), ("0.992", False)],
)
def test_source_area_tolerance(netlists, scale, fails):
    area = (Decimal("0.68") * Decimal(scale)).normalize()
    edit(netlists / "probe.spice", "X0", "as=0.68p", f"as={area}p")

    result = run(netlists)

    if fails:
        assert result.returncode != 0
        assert "FAIL probe: MOS device" in result.stdout
        assert ": as " in result.stdout
        assert "1.20 % apart (at most 1 %)" in result.stdout
    else:
        assert result.returncode == 0, result.stdout


def test_perimeter_follows_the_net(netlists):
    # X3 of the twin lists net S as its drain, so its pd is the perimeter on S
    edit(netlists / "twin_probe.spice", "X3", "ad=0.68p pd=4.68u", "ad=0.68p pd=4.75u")

    result = run(netlists)

    assert result.returncode != 0
    assert ": ps 4.68u against 4.75u in the twin, 1.47 % apart" in result.stdout


@pytest.mark.parametrize("cell, device, old, new, parameter", [
    ("twin_resistor", "X1", "l=4.5u", "l=4.6u", "l"),
    ("resistor", "X0", "w=1u", "w=1.1u", "w"),
    ("capacitor", "X0", "m=4", "m=3", "m"),
])
def test_passive_sizes_exact(netlists, cell, device, old, new, parameter):
    edit(netlists / f"{cell}.spice", device, old, new)

    result = run(netlists)

    name = cell.removeprefix("twin_")
    assert result.returncode != 0
    assert f"FAIL {name}:" in result.stdout
    assert f": {parameter} " in result.stdout


def test_mos_width_exact(netlists):
    edit(netlists / "twin_probe.spice", "X1", "w=2u", "w=2.01u")

    result = run(netlists)

    assert result.returncode != 0
    assert ": w " in result.stdout


def test_missing_netlist_fails(netlists):
    (netlists / "twin_capacitor.spice").unlink()

    result = run(netlists)

    assert result.returncode != 0
    assert "FAIL capacitor: cannot read netlist" in result.stdout
    assert "twin_capacitor.spice" in result.stdout


@pytest.mark.parametrize("text, says", [
    (".subckt probe D G S B\nX0 D G S B sg13_hv_nmos w=2q l=0.45u\n.ends probe\n", "not a number"),
    (".subckt probe D G S B\nX0 D G S B sg13_lv_nmos w=2u l=0.45u\n.ends probe\n", "not compared"),
    (".subckt probe D G S B\n.ends probe\n", "holds no device"),
    (".subckt probe D G S B\nX0 D G sg13_hv_nmos w=2u l=0.45u\n.ends probe\n", "2 terminals, not 4"),
    ("\x00\x01binary", "exactly one subcircuit"),
])
def test_garbled_netlist_fails(netlists, text, says):
    (netlists / "probe.spice").write_text(text)

    result = run(netlists)

    assert result.returncode != 0
    assert "FAIL probe:" in result.stdout
    assert says in result.stdout


def test_missing_case_file_fails(netlists):
    result = run(netlists, netlists / "absent.toml")

    assert result.returncode != 0
    assert "absent.toml" in result.stderr


def test_case_table_that_is_no_array_fails(netlists):
    cases = netlists / "single.toml"
    cases.write_text('[mos_array]\nname = "probe"\n')

    result = run(netlists, cases)

    assert result.returncode != 0
    assert "mos_array in" in result.stderr
    assert "is not an array of tables" in result.stderr


def test_tied_fingers_compare_by_net_totals():
    # the unclaimed diffusion sits on X0 in one netlist and on X2 in the other
    result = run(NETLISTS)

    assert "pass varactor" in result.stdout


@pytest.mark.parametrize("perimeter, fails", [("152.15u", True), ("148.69u", True), ("151.98u", False), ("148.85u", False)])
def test_tied_perimeter_tolerance(netlists, perimeter, fails):
    # the primitive's total is 164.72 um; these set the twin's 1.05 % apart from it either way, then 0.95 %
    edit(netlists / "twin_varactor.spice", "X2", "ps=150.4u", f"ps={perimeter}")

    result = run(netlists)

    if fails:
        assert result.returncode != 0
        assert "FAIL varactor: MOS devices on W alone (sg13_hv_pmos w=2.5u l=1u): ps + pd" in result.stdout
    else:
        assert result.returncode == 0, result.stdout


def test_tied_finger_count_exact(netlists):
    path = netlists / "varactor.spice"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("X3 ")))

    result = run(netlists)

    assert result.returncode != 0
    assert "FAIL varactor: MOS devices on W alone (sg13_hv_pmos w=2.5u l=1u): 3 against 4 in the twin" in result.stdout


def test_pending_case_is_open_not_failed(netlists, tmp_path):
    edit(netlists / "twin_varactor.spice", "X2", "ps=150.4u", "ps=160u")
    pending = tmp_path / "pending"
    pending.write_text("irolay:check:parity_geometry:varactor    known miss\n")

    result = run(netlists, pending=pending)

    assert result.returncode == 0, result.stdout
    assert "open varactor: MOS devices on W alone" in result.stdout
    assert "3 of 4 pairs agree, 1 open on the pending list" in result.stdout


def test_pending_case_that_passes_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("irolay:check:parity_geometry:probe    known miss\n")

    result = run(NETLISTS, pending=pending)

    assert result.returncode != 0
    assert "FAIL probe: nothing fails under the pending row irolay:check:parity_geometry:probe" in result.stdout


def test_pending_row_of_no_case_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("irolay:check:parity_geometry:nothing    stale\n")

    result = run(NETLISTS, pending=pending)

    assert result.returncode != 0
    assert "FAIL nothing: the pending row irolay:check:parity_geometry:nothing names no case" in result.stdout


def test_missing_pending_list_fails(tmp_path):
    result = run(NETLISTS, pending=tmp_path / "absent")

    assert result.returncode != 0
    assert "cannot read pending list" in result.stderr
