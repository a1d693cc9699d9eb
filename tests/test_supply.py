
import pytest

from bench_runs import copy_raws, figures, run_bench, run_deck, run_post

VOLTS = 3.3
OHMS = 3.3e3


@pytest.fixture(scope="module")
def resistor_run(tmp_path_factory):
    return run_bench("supply", "supply_resistor.spice", tmp_path_factory.mktemp("supply_resistor"))


def test_an_ideal_resistor_draws_v_over_r(resistor_run):
    done = run_post("supply", resistor_run)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # three states at each of two carriers
    assert len(found["idd_ma"]) == 6
    assert found["idd_ma"] == pytest.approx([VOLTS / OHMS * 1e3] * 6, rel=1e-3)
    assert found["drift_mv"] == pytest.approx([0] * 6, abs=1e-6)


def test_a_missing_raw_file_fails(tmp_path):
    done = run_post("supply", tmp_path)
    assert done.returncode == 1
    assert "supply_900mhz.raw is missing" in done.stderr


def test_a_raw_file_cut_short_fails(resistor_run, tmp_path):
    folder = copy_raws("supply", resistor_run, tmp_path)
    raw = folder / "supply_1880mhz.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    done = run_post("supply", folder)
    assert done.returncode == 1
    assert "supply_1880mhz.raw is not a readable raw file" in done.stderr


def test_a_garbled_raw_file_fails(resistor_run, tmp_path):
    folder = copy_raws("supply", resistor_run, tmp_path)
    (folder / "supply_900mhz.raw").write_text("Title: supply\nthis is no raw file\n")
    done = run_post("supply", folder)
    assert done.returncode == 1
    assert "supply_900mhz.raw is not a readable raw file" in done.stderr


def test_a_missing_vector_fails(tmp_path):
    done = run_post("supply", run_deck("supply_without_current.sp", tmp_path))
    assert done.returncode == 1
    assert "supply_900mhz.raw has no vector i(vsupply)" in done.stderr


def test_a_failed_measure_fails(tmp_path):
    done = run_post("supply", run_deck("supply_open_window.sp", tmp_path))
    assert done.returncode == 1
    assert "never closes" in done.stderr


def test_a_state_missing_fails(tmp_path):
    done = run_post("supply", run_deck("supply_two_windows.sp", tmp_path))
    assert done.returncode == 1
    assert "supply_900mhz.raw holds 2 windows, not the 3 states" in done.stderr
