import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import parity  # noqa: E402

CASES = ROOT / "tests" / "cases" / "primitives.toml"
STANDINS = ROOT / "tests" / "cases" / "parity_standins.toml"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
DECK = ROOT / "benches" / "parity.sp"
POST = ROOT / "benches" / "parity.py"
NGSPICE = shutil.which("ngspice")
PDK_ROOT = os.environ.get("PDK_ROOT")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
RESISTANCE = 10e3
CAPACITANCE = 1e-12


def load_generator():
    spec = importlib.util.spec_from_file_location("parity_deck", ROOT / "benches" / "parity_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()


def read_limits():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"].removeprefix("parity.").removesuffix("_pct"): row["max"] for row in rows}


LIMITS_BY_FIGURE = read_limits()


def ratios():
    # primitive over twin, for each figure of each stand-in pair; an absent figure is 1
    table = {}
    kinds = {"n": ("id", "cgg"), "p": ("id", "cgg"), "r": ("res",), "c": ("cap",), "v": ("var",)}
    for prefix, figures in kinds.items():
        table[f"{prefix}_above"] = dict.fromkeys(figures, 1.015)
        table[f"{prefix}_below"] = dict.fromkeys(figures, 0.985)
    for figure, limit in LIMITS_BY_FIGURE.items():
        table[f"{figure}_past"] = {figure: 1 + (limit + 0.05) / 100}
        table[f"{figure}_inside"] = {figure: 1 + (limit - 0.05) / 100}
    return table


RATIOS = ratios()


def standin(table, cell, ratio):
    scale = {figure: ratio.get(figure, 1.0) for figure in parity.FIGURES}
    if table == "mos_array":
        ports = "D G S B"
        body = [f"rchannel D S {RESISTANCE / scale['id']:.12g}", f"cgate G S {CAPACITANCE * scale['cgg']:.12g}"]
    elif table == "res_string":
        ports = "PLUS MINUS B"
        body = [f"rbody PLUS MINUS {RESISTANCE * scale['res']:.12g}"]
    elif table == "cap_array":
        ports = "PLUS MINUS B"
        body = [f"cplates PLUS MINUS {CAPACITANCE * scale['cap']:.12g}"]
    else:
        ports = "G W"
        body = [f"cgate G W {CAPACITANCE * scale['var']:.12g}"]
    return [f".subckt {cell} {ports}", *body, ".ends"]


def standins(cases):
    lines = []
    for table, case in parity.read_cases(cases):
        lines += standin(table, case["name"], RATIOS.get(case["name"], {}))
        lines += standin(table, f"twin_{case['name']}", {})
    return lines


def simulate(folder, cases, subcircuits, header=(), drop=None):
    assert NGSPICE, "ngspice on PATH is needed"
    folder.mkdir(parents=True, exist_ok=True)
    lines = GENERATOR.deck(parity.read_cases(cases), cases.name).splitlines()
    if drop:
        lines = [line for line in lines if not drop(line)]
    (folder / "cells.spice").write_text("\n".join(subcircuits) + "\n")
    deck = [lines[0], *header, ".param vdd=3.3", ".include cells.spice", *lines[1:]]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def post(folder, cases=STANDINS):
    command = [sys.executable, "-B", str(POST), str(folder), "--cases", str(cases)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("standins"), STANDINS, standins(STANDINS))


def figures_of(folder, cases=STANDINS):
    return parity.worst(parity.measure(folder, cases))


@pytest.mark.parametrize("prefix", ["n", "p", "r", "c", "v"])
@pytest.mark.parametrize("order", ["above", "below"])
def test_known_difference_in_both_orders(standin_run, prefix, order):
    case = f"{prefix}_{order}"
    rows = [row for row in parity.measure(standin_run, STANDINS) if row.case == case]

    assert rows
    for row in rows:
        assert abs(row.percent - 1.5) <= 0.1, row
        assert (row.primitive > row.twin) == (order == "above"), row


@pytest.mark.parametrize("figure", sorted(LIMITS_BY_FIGURE))
def test_limits_straddled(standin_run, figure):
    figures = figures_of(standin_run)
    limit = LIMITS_BY_FIGURE[figure]

    past = figures[f"{figure}_past", figure]
    inside = figures[f"{figure}_inside", figure]

    assert limit < past <= limit + 0.1
    assert limit - 0.1 <= inside < limit
    # the figures that a pair does not vary stay at zero
    for (case, other), value in figures.items():
        if case in (f"{figure}_past", f"{figure}_inside") and other != figure:
            assert value < 1e-6


def test_post_prints_one_figure_per_pair(standin_run):
    result = post(standin_run)

    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(float(match.group(2)))
        else:
            assert " = " not in line, line
    counts = {name: len(values) for name, values in printed.items()}
    tables = [table for table, _ in parity.read_cases(STANDINS)]
    assert counts == {
        "id_pct": tables.count("mos_array"),
        "cgg_pct": tables.count("mos_array"),
        "res_pct": tables.count("res_string"),
        "cap_pct": tables.count("cap_array"),
        "var_pct": tables.count("varactor_array"),
    }
    assert max(printed["cgg_pct"]) == pytest.approx(LIMITS_BY_FIGURE["cgg"] + 0.05, abs=1e-3)


def test_missing_data_file_fails(standin_run, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(standin_run, folder)
    (folder / "parity_ac_2.raw").unlink()

    result = post(folder)

    assert result.returncode != 0
    assert "parity_ac_2.raw" in result.stderr


@pytest.mark.parametrize("damage", ["cut_short", "text", "header"])
def test_garbled_data_file_fails(standin_run, tmp_path, damage):
    folder = tmp_path / "run"
    shutil.copytree(standin_run, folder)
    path = folder / "parity_op_1.raw"
    data = path.read_bytes()
    if damage == "cut_short":
        path.write_bytes(data[:-40])
    elif damage == "text":
        path.write_text("no data here\n")
    else:
        path.write_bytes(data.replace(b"No. Points: 1", b"No. Points: x", 1))

    result = post(folder)

    assert result.returncode != 0
    assert "parity_op_1.raw" in result.stderr


@pytest.mark.parametrize("missing, says", [
    ("twin_r_above", "the pair r_above has no twin"),
    ("n_above", "the pair n_above is missing"),
])
def test_missing_pair_fails(tmp_path, missing, says):
    # drop an instance with its sources; n_above also matches its twin's lines
    def drop(line):
        names = line.split()[:2]
        return len(names) > 1 and any(name.endswith((f"_{missing}", f"x{missing}")) for name in names)

    folder = simulate(tmp_path / "run", STANDINS, standins(STANDINS), drop=drop)

    result = post(folder)

    assert result.returncode != 0
    assert says in result.stderr


def test_cell_missing_from_cases_fails(standin_run, tmp_path):
    text = STANDINS.read_text().replace('name = "v_below"', 'name = "v_other"')
    cases = tmp_path / "cases.toml"
    cases.write_text(text)

    result = post(standin_run, cases)

    assert result.returncode != 0
    assert "v_below" in result.stderr


@pytest.mark.parametrize("content", [None, "[[mos_array]\nname = "])
def test_missing_or_garbled_case_file_fails(standin_run, tmp_path, content):
    cases = tmp_path / "cases.toml"
    if content is not None:
        cases.write_text(content)

    result = post(standin_run, cases)

    assert result.returncode != 0
    assert "cases.toml" in result.stderr


def test_committed_deck_follows_the_cases():
    text = GENERATOR.deck(parity.read_cases(CASES), "tests/cases/primitives.toml")

    assert DECK.read_text() == text, "benches/parity.sp is stale: run benches/parity_deck.py"


def test_percent_needs_a_reference():
    with pytest.raises(parity.ParityError):
        parity.percent(1.0, 0.0)
    assert parity.percent(1.015, 1.0) == pytest.approx(1.5)
    assert parity.percent(0.985, 1.0) == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(0.5, 1.25), (1.25, 0.5)])
def test_worst_of_the_bias_points(first, second):
    rows = [
        parity.Row("probe", "cgg", 1, 1.0, 1.0, first),
        parity.Row("probe", "cgg", 2, 1.0, 1.0, second),
        parity.Row("other", "cgg", 1, 1.0, 1.0, 0.25),
    ]

    figures = parity.worst(rows)

    assert figures == {("probe", "cgg"): 1.25, ("other", "cgg"): 0.25}
    assert parity.report(rows)[2] == "cgg_pct = 1.2500"


def readout(log, names):
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^@n\.xm1\.nsg13_hv_nmos\[(\w+)\] = (\S+)$", line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    assert set(values) == set(names), log.read_text()
    return values


def test_gate_capacitance_against_operating_point(tmp_path):
    assert PDK_ROOT, "PDK_ROOT is needed"
    kit = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    device = "sg13_hv_nmos w=8u l=0.45u ng=4"
    cases = tmp_path / "probe.toml"
    cases.write_text('[[mos_array]]\nname = "probe"\ndevice = "sg13_hv_nmos"\n')
    subcircuits = []
    for cell in ("probe", "twin_probe"):
        subcircuits += [f".subckt {cell} D G S B", f"xm1 D G S B {device}", ".ends"]
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {kit / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))
    )
    header = [f".lib {kit / 'models' / 'cornerMOShv.lib'} mos_tt"]
    simulate(folder, cases, subcircuits, header=header)
    rows = {(row.figure, row.point): row for row in parity.measure(folder, cases)}

    # the same device at bias point 1, read from the model's operating point
    names = ["cgg", "cgsol", "cgdol", "lp_cgbov", "nf"]
    (folder / "readout.sp").write_text(
        "\n".join(
            [
                "gate capacitance readout",
                *header,
                "vgate gate 0 dc 1.65",
                "vdrain drain 0 dc 3.3",
                f"xm1 drain gate 0 0 {device}",
                ".control",
                "set num_threads=1",
                "op",
                *[f"print @n.xm1.nsg13_hv_nmos[{name}]" for name in names],
                ".endc",
                ".end",
            ]
        )
        + "\n"
    )
    command = [NGSPICE, "-b", "-o", "readout.log", "readout.sp"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = readout(folder / "readout.log", names)

    # PSP's cgg leaves out the overlaps: add gate-source, gate-drain and, per finger, gate-bulk
    expected = values["cgg"] + values["cgsol"] + values["cgdol"] + values["nf"] * values["lp_cgbov"]
    measured = rows["cgg", 1].primitive
    assert measured == pytest.approx(expected, rel=0.01)
    assert rows["cgg", 1].percent == 0
    assert rows["id", 1].percent == 0
