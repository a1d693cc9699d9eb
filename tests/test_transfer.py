import math
import re
import shutil

import numpy
import pytest

from bench_runs import copy_raws, figures, run_bench, run_deck, run_post, setup_a_hi
from measure.transfer import changes, fit, levels, range_db
from measure.waves import MeasureError

# the deck's staircase
A_HI = setup_a_hi()
A_LO = A_HI / 10 ** (20.5 / 20)
AMPLITUDES = [A_LO * 10 ** (2.05 * step / 20) for step in range(11)]

# the stand-ins' power law
SCALE = 1.0
EXPONENT = 1.2

# residual of a step over the top three of eleven equally spaced levels: the line through the step
# h = 0 0 0 0 0 0 0 0 1 1 1 has mean 3/11 and slope sum((i - 5) h) / sum((i - 5)^2) = 12/110 = 6/55,
# so the eighth level (i = 7) lies 3/11 + 2 * 6/55 = 27/55 of the step under the line, the largest
STEP_SHARE = 27 / 55
KINK_DB = 1.5
KINK_PAST_DB = 2.05

LEVEL = re.compile(r"(\S+) V (\S+) mV (\S+) dB")
FITTED = re.compile(r"exponent (\S+),")


def power_law(amplitudes, kink_db=0.0):
    return [SCALE * amplitude**EXPONENT * 10 ** ((kink_db if step >= 8 else 0) / 20) for step, amplitude in enumerate(amplitudes)]


def level_lines(stdout):
    return [[tuple(float(value) for value in found) for found in LEVEL.findall(line)] for line in stdout.splitlines() if line.startswith("transfer at")]


@pytest.fixture(scope="module")
def power_run(tmp_path_factory):
    return run_bench("transfer", "transfer_power.spice", tmp_path_factory.mktemp("transfer_power"))


def test_an_exact_power_law_fits_without_residual():
    found = fit(AMPLITUDES, power_law(AMPLITUDES))
    assert found.exponent == pytest.approx(EXPONENT, rel=1e-12)
    assert found.dev_db == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("sense", [1, -1], ids=["up", "down"])
def test_a_kink_leaves_the_hand_residual_under_the_eighth_level(sense):
    found = fit(AMPLITUDES, power_law(AMPLITUDES, sense * KINK_DB))

    # up, the eighth level's residual is the most negative; down, the most positive
    assert found.dev_db == pytest.approx(STEP_SHARE * KINK_DB, rel=1e-9)
    assert found.residuals_db[7] == pytest.approx(-sense * STEP_SHARE * KINK_DB, rel=1e-9)
    assert found.residuals_db[8] == pytest.approx(sense * 22 / 55 * KINK_DB, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_deck_staircase_spans_20_5_db(order):
    assert range_db(AMPLITUDES[::order]) == 20.5


def test_a_ratio_of_ten_reads_20_db_despite_the_float():
    assert 20 * math.log10(0.21 / 0.021) == 19.999999999999996
    assert range_db([0.021, 0.1, 0.21]) == 20.0


def test_a_range_just_under_20_db_reads_under():
    assert range_db([0.021, 0.21 * 10 ** (-0.01 / 20)]) == 19.99


def test_the_no_input_window_must_hold_no_envelope():
    assert levels([0.0, *AMPLITUDES]) == AMPLITUDES
    with pytest.raises(MeasureError, match="in the no-input window, not 0 V"):
        levels([1e-3, *AMPLITUDES])


@pytest.mark.parametrize("repeat", [0, -1e-6], ids=["equal", "falling"])
def test_a_staircase_that_does_not_rise_fails(repeat):
    amplitudes = [*AMPLITUDES]
    amplitudes[5] = amplitudes[4] + repeat
    with pytest.raises(MeasureError, match="the amplitudes do not rise"):
        levels([0.0, *amplitudes])


def test_a_change_just_over_the_floor_passes_and_just_under_fails():
    assert changes(3.0, [3.0 - 1.001e-3, 2.9], AMPLITUDES[:2]) == pytest.approx([1.001e-3, 0.1], rel=1e-9)
    with pytest.raises(MeasureError, match=r"vy moves -0\.9990 mV at .* under the 1 mV floor"):
        changes(3.0, [2.9, 3.0 - 0.999e-3], AMPLITUDES[:2])


@pytest.mark.parametrize("signs", [(-1, 1), (1, -1)], ids=["falls_then_rises", "rises_then_falls"])
def test_a_change_that_turns_sign_fails(signs):
    means = [3.0 + signs[0] * 0.01, 3.0 + signs[0] * 0.02, 3.0 + signs[1] * 0.03]
    with pytest.raises(MeasureError, match="vy's change turns from"):
        changes(3.0, means, AMPLITUDES[:3])


def test_the_stand_in_power_law_reads_its_hand_values(power_run):
    done = run_post("transfer", power_run)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # per carrier, one deviation and range and twelve windows
    assert found["dev_db"] == pytest.approx([0, 0], abs=1e-3)
    assert found["range_db"] == [20.5, 20.5]
    assert len(found["drift_mv"]) == 24
    assert found["drift_mv"] == pytest.approx([0] * 24, abs=0.02)

    assert [float(value) for value in FITTED.findall(done.stdout)] == pytest.approx([EXPONENT] * 2, abs=1e-4)
    for run in level_lines(done.stdout):
        amplitudes, millivolts, _ = zip(*run)
        assert amplitudes == pytest.approx(AMPLITUDES, rel=1e-4)
        assert numpy.array(millivolts) == pytest.approx(numpy.array(power_law(AMPLITUDES)) * 1e3, rel=1e-4)


@pytest.mark.parametrize(
    "standin, kink_db",
    [("transfer_kink.spice", KINK_DB), ("transfer_kink_past.spice", KINK_PAST_DB)],
    ids=["kink", "past_the_limit"],
)
def test_a_planted_kink_reads_the_hand_residual(tmp_path, standin, kink_db):
    done = run_post("transfer", run_bench("transfer", standin, tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["dev_db"] == pytest.approx([STEP_SHARE * kink_db] * 2, abs=1e-3)
    assert (min(found["dev_db"]) > 1.0) == (kink_db == KINK_PAST_DB)


def test_a_carrier_on_ctl_reads_as_the_ripple_at_a_hi(tmp_path):
    # 10 mV of CTL per volt of RFIN gives 10 mV x A_hi peak in the top window
    done = run_post("transfer", run_bench("transfer", "transfer_ripple.spice", tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ripple_mv"] == pytest.approx([10 * A_HI] * 2, abs=0.15)


def test_drift_is_read_in_each_window(tmp_path):
    # vy rises 4 mV over the seventh window of eight carrier periods; the 2-period quarters' middles
    # lie 6 periods apart
    done = run_post("transfer", run_deck("transfer_ramp.sp", tmp_path))
    assert done.returncode == 0, done.stderr
    drifts = [0.0] * 6 + [4 * 6 / 8] + [0.0] * 5
    assert figures(done.stdout)["drift_mv"] == pytest.approx(drifts * 2, abs=1e-6)


def test_a_dead_path_fails(tmp_path):
    done = run_post("transfer", run_bench("transfer", "transfer_dead.spice", tmp_path))
    assert done.returncode == 1
    assert f"mV at {A_LO:.5g} V, under the 1 mV floor" in done.stderr


def test_a_repeated_level_fails(tmp_path):
    done = run_post("transfer", run_deck("transfer_repeated_level.sp", tmp_path))
    assert done.returncode == 1
    assert "transfer_900mhz.raw: the amplitudes do not rise: 0.2 V follows 0.2 V" in done.stderr


def test_a_missing_raw_file_fails(power_run, tmp_path):
    shutil.copy(power_run / "transfer_900mhz.raw", tmp_path / "transfer_900mhz.raw")
    done = run_post("transfer", tmp_path)
    assert done.returncode == 1
    assert "transfer_1880mhz.raw is missing" in done.stderr


def test_a_missing_vector_fails(tmp_path):
    done = run_post("transfer", run_deck("transfer_without_ctl.sp", tmp_path))
    assert done.returncode == 1
    assert "transfer_900mhz.raw has no vector v(ctl)" in done.stderr


def test_a_raw_file_cut_short_fails(power_run, tmp_path):
    folder = copy_raws("transfer", power_run, tmp_path)
    raw = folder / "transfer_1880mhz.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    done = run_post("transfer", folder)
    assert done.returncode == 1
    assert "transfer_1880mhz.raw is not a readable raw file" in done.stderr


def test_a_garbled_raw_file_fails(power_run, tmp_path):
    folder = copy_raws("transfer", power_run, tmp_path)
    (folder / "transfer_900mhz.raw").write_text("Title: transfer\nthis is no raw file\n")
    done = run_post("transfer", folder)
    assert done.returncode == 1
    assert "transfer_900mhz.raw is not a readable raw file" in done.stderr
