import csv
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "src" / "design" / "phase_injector" / "devices.csv"

sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("device_table", ROOT / "tools" / "device_table.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

CORNERS = ("tt", "ss_rwcs_cwcs", "ss_rbcs_cbcs", "ff_rwcs_cwcs", "ff_rbcs_cbcs", "sf", "fs")


def read_table(path):
    lines = Path(path).read_text().splitlines()
    rows = list(csv.reader(lines[2:]))
    values = {tuple(row[:6]): float(row[6]) for row in rows}
    return lines, rows, values


@pytest.fixture(scope="module")
def table():
    return read_table(TABLE)


def sweep_text(rows=None, names=None):
    names = names or generator.sweep_names()
    rows = rows if rows is not None else generator.SWEEP_POINTS
    lines = [" ".join(names)]
    for k in range(rows):
        gate = k * generator.SWEEP_STEP
        # a current that rises with the gate and positive small-signal values
        values = []
        for _ in generator.UNITS:
            values += [1e-9 * (1 + k) ** 2, 1e-6 * (1 + k), 1e-8, 1e-14, 1e-15, 1e-15]
        lines.append(" ".join(f"{v:.8e}" for v in [gate, gate, *values]))
    return "\n".join(lines) + "\n"


def well_text(biases=generator.WELL_BIASES):
    return "\n".join(f"well {bias:g} 5e-14 1.2e-13 1.3e-13" for bias in biases) + "\n"


# table layout


def test_table_layout(table):
    lines, rows, values = table

    assert lines[0] == generator.HEADER
    assert lines[1] == ",".join(generator.COLUMNS)
    assert len(rows) == len(values)
    assert [corner for corner in dict.fromkeys(row[0] for row in rows)] == list(CORNERS)
    per_corner = len(rows) // len(CORNERS)
    assert all(sum(1 for row in rows if row[0] == corner) == per_corner for corner in CORNERS)


def test_every_operating_point_is_present(table):
    _, _, values = table
    for corner in CORNERS:
        for kind in generator.KINDS:
            for length in generator.LENGTHS_UM:
                for bias in generator.SOURCE_BIASES:
                    keys = (corner, kind, f"{length:g}", f"{bias:g}")
                    assert values[(*keys, "-", "vt_v")] > 0
                    for current in generator.CURRENTS_UA:
                        for quantity in ("vgs_v", "gm_id_v", "gds_id_v", "cgg_ff_um2"):
                            assert (*keys, f"{current:g}", quantity) in values


# physics the table must show


@pytest.mark.parametrize("kind", generator.KINDS)
def test_gm_over_id_falls_with_current(table, kind):
    _, _, values = table
    series = [values[("tt", kind, "0.5", "0", f"{current:g}", "gm_id_v")] for current in generator.CURRENTS_UA]

    assert all(b < a for a, b in zip(series, series[1:])), series
    # weak inversion ends near 1 / (n UT) and strong inversion well below it
    assert 20 < series[0] < 40 and series[-1] < 5


@pytest.mark.parametrize("kind", generator.KINDS)
def test_threshold_orders_the_process_corners(table, kind):
    _, _, values = table
    threshold = {corner: values[(corner, kind, "0.5", "0", "-", "vt_v")] for corner in ("ss_rwcs_cwcs", "tt", "ff_rbcs_cbcs")}

    assert threshold["ss_rwcs_cwcs"] > threshold["tt"] > threshold["ff_rbcs_cbcs"]


@pytest.mark.parametrize("kind", generator.KINDS)
def test_body_bias_raises_the_threshold(table, kind):
    _, _, values = table
    series = [values[("tt", kind, "0.5", f"{bias:g}", "-", "vt_v")] for bias in generator.SOURCE_BIASES]

    assert all(b > a for a, b in zip(series, series[1:])), series


def test_passives_follow_the_kit_corners(table):
    _, _, values = table
    sheet = {corner: values[(corner, "rppd", "-", "-", "-", "rsh_ohm")] for corner in CORNERS}
    area = {corner: values[(corner, "cap_cmim", "-", "-", "-", "c_af_um2")] for corner in CORNERS}

    assert (sheet["ss_rbcs_cbcs"], sheet["tt"], sheet["ss_rwcs_cwcs"]) == (234, 260, 286)
    assert (area["ff_rbcs_cbcs"], area["tt"], area["ff_rwcs_cwcs"]) == (1350, 1500, 1650)
    assert values[("tt", "hv_pmos", "-", "-", "-", "avt_mv_um")] == 4.5
    assert values[("tt", "hv_nmos", "-", "-", "-", "avt_mv_um")] == 7


def test_well_capacitance_falls_with_reverse_bias(table):
    _, _, values = table
    series = [values[("tt", "nwell", "-", f"{bias:g}", "-", "cj_af_um2")] for bias in generator.WELL_BIASES]

    assert all(b < a for a, b in zip(series, series[1:])), series


# rerun


def test_rerun_reproduces_rows(table, tmp_path):
    rerun = tmp_path / "devices.csv"

    status = generator.main(["--corners", "ss_rbcs_cbcs", "--build", str(tmp_path / "build"), "--table", str(rerun)])

    assert status == 0
    lines, rows, _ = read_table(rerun)
    assert lines[0] == generator.HEADER
    assert rows == [row for row in table[1] if row[0] == "ss_rbcs_cbcs"]


def test_subset_never_overwrites_the_table(capsys):
    assert generator.main(["--corners", "tt"]) == 1
    assert "own --table" in capsys.readouterr().err


def test_failed_run_fails(tmp_path, monkeypatch, capsys):
    original = generator.deck_text
    monkeypatch.setattr(generator, "deck_text", lambda: original().replace("sg13_hv_pmos", "nokit_pmos"))
    table = tmp_path / "devices.csv"

    status = generator.main(["--corners", "tt", "--build", str(tmp_path / "build"), "--table", str(table)])

    assert status == 1
    assert "corner tt: ngspice" in capsys.readouterr().err
    assert not table.exists()


# output parsers


def test_complete_outputs_parse():
    curves = generator.parse_sweep(sweep_text(), "sweep")
    wells = generator.parse_stdout(well_text(), "stdout")

    assert len(curves) == len(generator.UNITS)
    assert len(wells) == len(generator.WELL_BIASES)


def test_empty_sweep_fails():
    with pytest.raises(generator.GeneratorError, match="sweep: empty sweep file"):
        generator.parse_sweep("", "sweep")


def test_truncated_sweep_fails():
    with pytest.raises(generator.GeneratorError, match="sweep: 660 of 661 sweep points"):
        generator.parse_sweep(sweep_text(rows=660), "sweep")


def test_wrong_columns_fail():
    names = generator.sweep_names()
    names[3] = "@n.xn50b0.nsg13_hv_nmos[gmb]"
    with pytest.raises(generator.GeneratorError, match="sweep:1: columns are not the deck's vectors"):
        generator.parse_sweep(sweep_text(names=names), "sweep")


def test_garbled_sweep_fails():
    lines = sweep_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    with pytest.raises(generator.GeneratorError, match="sweep:6: .* is not a number"):
        generator.parse_sweep("\n".join(lines), "sweep")

    lines = sweep_text().splitlines()
    lines[7] = lines[7].rsplit(" ", 1)[0]
    with pytest.raises(generator.GeneratorError, match="sweep:8: 121 fields where 122"):
        generator.parse_sweep("\n".join(lines), "sweep")

    lines = sweep_text().splitlines()
    lines[9] = lines[9].replace(lines[9].split()[-1], "nan")
    with pytest.raises(generator.GeneratorError, match="sweep:10: value not finite"):
        generator.parse_sweep("\n".join(lines), "sweep")


def test_sweep_off_the_grid_fails():
    lines = sweep_text().splitlines()
    fields = lines[4].split()
    fields[0] = "1.2345e-02"
    lines[4] = " ".join(fields)
    with pytest.raises(generator.GeneratorError, match="sweep:5: gate at 0.012345 V is off the sweep"):
        generator.parse_sweep("\n".join(lines), "sweep")


def test_stray_and_missing_well_lines_fail():
    with pytest.raises(generator.GeneratorError, match=r"stdout:2: unparsed line"):
        generator.parse_stdout("\nError: no such vector vw1#branch\n", "stdout")
    with pytest.raises(generator.GeneratorError, match=r"stdout:1: unparsed result line"):
        generator.parse_stdout("well 0.5 5e-14 1.2e-13\n", "stdout")
    with pytest.raises(generator.GeneratorError, match="1 of 6 well biases missing, the first at 3 V"):
        generator.parse_stdout(well_text(generator.WELL_BIASES[:-1]), "stdout")
    with pytest.raises(generator.GeneratorError, match="repeated bias"):
        generator.parse_stdout(well_text((0.5, 0.5)), "stdout")
    with pytest.raises(generator.GeneratorError, match="not one of the deck's"):
        generator.parse_stdout("well 0.7 5e-14 1.2e-13 1.3e-13\n", "stdout")
    with pytest.raises(generator.GeneratorError, match="not positive"):
        generator.parse_stdout("well 0.5 -5e-14 1.2e-13 1.3e-13\n", "stdout")


def test_falling_current_fails():
    curves = generator.parse_sweep(sweep_text(), "sweep")
    curve = curves[0]
    curve.values["ids"][100] = curve.values["ids"][99]

    with pytest.raises(generator.GeneratorError, match="tt hv_nmos l=0.5 vsb=0: drain current is not monotonic"):
        generator.device_rows("tt", curve)


def test_current_outside_the_sweep_fails():
    curves = generator.parse_sweep(sweep_text(rows=generator.SWEEP_POINTS), "sweep")
    curve = curves[0]
    # 20 squares: the top target of 20 uA per square needs 400 uA
    top = max(curve.values["ids"])
    curve.values["ids"][:] = [i * 300e-6 / top for i in curve.values["ids"]]

    with pytest.raises(generator.GeneratorError, match="20 uA per square lies outside the sweep"):
        generator.device_rows("tt", curve)


# kit libraries


def test_kit_products_and_sections(tmp_path):
    assert generator.product("0.9*1.5E-15", "cap") == pytest.approx(1.35e-15)
    with pytest.raises(generator.GeneratorError, match="not a number or a product"):
        generator.product("{1.5e-15}", "cap")

    library = tmp_path / "cornerRES.lib"
    library.write_text(".LIB res_typ\n  .param rsh_rppd = 260.0\n.ENDL res_typ\n")
    assert generator.kit_parameter(library, "res_typ", "rsh_rppd") == 260.0
    with pytest.raises(generator.GeneratorError, match="section res_bcs is not in the kit's cornerRES.lib"):
        generator.kit_parameter(library, "res_bcs", "rsh_rppd")
    with pytest.raises(generator.GeneratorError, match="sets no rsh_rhigh"):
        generator.kit_parameter(library, "res_typ", "rsh_rhigh")
    with pytest.raises(generator.GeneratorError, match="kit library nokit.lib not found"):
        generator.kit_parameter(tmp_path / "nokit.lib", "res_typ", "rsh_rppd")


def test_missing_mismatch_parameter_fails(tmp_path):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(generator.GeneratorError, match="sets no sg13g2_hv_nmos_factuo_mm"):
        generator.mismatch(tmp_path)
