import math

import numpy
import pytest

from bench_runs import copy_raws, figures, run_bench, run_deck, run_post, setup_a_hi
from measure.envelope import HALF_POWER_DB, TONES_MHZ, Response, bandwidth, measure, response
from measure.waves import MeasureError, Window

A_MID = setup_a_hi() / 10 ** (20.5 / 40)
OHMS = 1e3
CARRIERS = (0.9e9, 1.88e9)
PHASES = (math.pi / 2, 0, math.pi / 2, 3 * math.pi / 2, math.pi, 0, math.pi, math.pi, 0, math.pi, math.pi / 2, math.pi / 2)
WINDOW = Window(150e-9, 350e-9)


def corner_mhz(farads):
    return 1 / (2 * math.pi * OHMS * farads) / 1e6


def single_pole_db(corner):
    tones = numpy.array(TONES_MHZ, dtype=float)
    return 10 * numpy.log10((1 + (TONES_MHZ[0] / corner) ** 2) / (1 + (tones / corner) ** 2))


@pytest.fixture(scope="module")
def rc100_run(tmp_path_factory):
    return run_bench("envelope", "envelope_rc100.spice", tmp_path_factory.mktemp("envelope_rc100"))


def posted(folder):
    done = run_post("envelope", folder)
    assert done.returncode == 0, done.stderr
    return done.stdout, figures(done.stdout)


# calibration on the real deck

def test_an_rc_corner_between_two_tones_reads_within_3_percent(rc100_run):
    corner = corner_mhz(1.59155e-12)
    _, found = posted(rc100_run)
    assert found["bw_mhz"] == pytest.approx([corner] * 2, rel=0.03)
    assert found["drift_mv"] == pytest.approx([0] * 2, abs=0.01)


def test_the_squarer_gives_a_mid_per_volt_and_the_single_pole_shape(rc100_run):
    # v(rfin)^2 low-passed is a^2 (1 + 2 d sum) / 2, so a tone of a d at RFIN gives a^2 d at vy
    corner = corner_mhz(1.59155e-12)
    runs = measure(rc100_run)
    assert [run.carrier_hz for run in runs] == pytest.approx(CARRIERS)
    for run in runs:
        assert run.gain == pytest.approx(A_MID / math.sqrt(1 + (TONES_MHZ[0] / corner) ** 2), rel=0.005)
        assert run.db == pytest.approx(list(single_pole_db(corner)), abs=0.05)


def test_a_corner_above_the_top_tone_prints_it_as_a_lower_bound(tmp_path):
    stdout, found = posted(run_bench("envelope", "envelope_rc500.spice", tmp_path))
    assert found["bw_mhz"] == [305, 305]
    assert stdout.count("so 305 MHz is a lower bound") == 2
    for run in measure(tmp_path):
        assert run.db[-1] == pytest.approx(single_pole_db(corner_mhz(0.31831e-12))[-1], abs=0.05)


def test_a_dead_path_prints_zero(tmp_path):
    stdout, found = posted(run_bench("envelope", "envelope_dead.spice", tmp_path))
    assert found["bw_mhz"] == [0, 0]
    assert found["drift_mv"] == pytest.approx([0] * 2, abs=1e-6)
    assert stdout.count("the path is dead") == 2


@pytest.mark.parametrize("standin, farads, side", [("envelope_rc39.spice", 4.08090e-12, -1), ("envelope_rc41.spice", 3.88183e-12, 1)])
def test_a_corner_just_past_40_mhz_reads_on_its_side(tmp_path, standin, farads, side):
    _, found = posted(run_bench("envelope", standin, tmp_path))
    assert found["bw_mhz"] == pytest.approx([corner_mhz(farads)] * 2, rel=0.03)
    assert all((bw - 40) * side > 0 for bw in found["bw_mhz"])


def test_a_known_ramp_on_vy_reads_as_its_drift(tmp_path):
    # 60 mV/us less over 200 ns
    _, found = posted(run_bench("envelope", "envelope_ramp.spice", tmp_path))
    assert found["drift_mv"] == pytest.approx([-12] * 2, abs=0.02)
    assert found["bw_mhz"] == pytest.approx([corner_mhz(1.59155e-12)] * 2, rel=0.03)


# failures

def test_a_missing_raw_file_fails(tmp_path):
    done = run_post("envelope", tmp_path)
    assert done.returncode == 1
    assert "envelope_900mhz.raw is missing" in done.stderr


def test_a_raw_file_cut_short_fails(rc100_run, tmp_path):
    folder = copy_raws("envelope", rc100_run, tmp_path)
    raw = folder / "envelope_1880mhz.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    done = run_post("envelope", folder)
    assert done.returncode == 1
    assert "envelope_1880mhz.raw is not a readable raw file" in done.stderr


def test_a_garbled_raw_file_fails(rc100_run, tmp_path):
    folder = copy_raws("envelope", rc100_run, tmp_path)
    (folder / "envelope_900mhz.raw").write_text("Title: envelope\nthis is no raw file\n")
    done = run_post("envelope", folder)
    assert done.returncode == 1
    assert "envelope_900mhz.raw is not a readable raw file" in done.stderr


def test_a_missing_vector_fails(tmp_path):
    done = run_post("envelope", run_deck("envelope_without_vy.sp", tmp_path))
    assert done.returncode == 1
    assert "envelope_900mhz.raw has no vector v(ctl)" in done.stderr


def test_a_tone_missing_from_the_stimulus_fails(tmp_path):
    done = run_post("envelope", run_deck("envelope_without_tone.sp", tmp_path))
    assert done.returncode == 1
    assert "the 155 MHz tone of the envelope" in done.stderr


def test_a_window_that_never_closes_fails(tmp_path):
    done = run_post("envelope", run_deck("envelope_open_window.sp", tmp_path))
    assert done.returncode == 1
    assert "never closes" in done.stderr


def test_two_windows_fail(tmp_path):
    done = run_post("envelope", run_deck("envelope_two_windows.sp", tmp_path))
    assert done.returncode == 1
    assert "envelope_900mhz.raw holds 2 windows, not one" in done.stderr


# limits of the measure on made-up waves

def made_up(amplitudes=None, level=A_MID, stop=352e-9, seed=3):
    """Envelope with every tone at 1 %, or at the given shares of 1 %, on an uneven time axis."""
    generator = numpy.random.default_rng(seed)
    step = 5e-12
    time = numpy.arange(0, stop + step / 2, step)
    time[1:-1] += generator.uniform(-0.3 * step, 0.3 * step, len(time) - 2)
    shares = amplitudes if amplitudes is not None else [1.0] * len(TONES_MHZ)
    tones = sum(share * numpy.sin(2 * math.pi * tone * 1e6 * time + phase) for tone, phase, share in zip(TONES_MHZ, PHASES, shares))
    return time, level * (1 + 0.01 * tones)


def test_carrier_ripple_and_a_ramp_read_as_the_ramp_alone():
    time, envelope = made_up()
    carrier = CARRIERS[0]
    ripple = 5e-3 * numpy.sin(4 * math.pi * carrier * time + 0.4)
    vy = 1.2 + 0.5 * envelope + ripple - 6e4 * time
    run = response("made_up.raw", carrier, time, envelope, vy, WINDOW)
    assert run.drift_mv == pytest.approx(-12, abs=1e-3)
    assert run.gain == pytest.approx(0.5, rel=1e-3)
    assert run.db == pytest.approx([0] * len(TONES_MHZ), abs=0.01)


@pytest.mark.parametrize("share, fails", [(0.09, True), (0.11, False)])
def test_a_tone_just_under_a_tenth_of_its_1_percent_is_missing(share, fails):
    shares = [1.0] * len(TONES_MHZ)
    shares[TONES_MHZ.index(155)] = share
    time, envelope = made_up(shares)
    if fails:
        with pytest.raises(MeasureError, match="the 155 MHz tone of the envelope"):
            response("made_up.raw", CARRIERS[0], time, envelope, 0.5 * envelope, WINDOW)
    else:
        run = response("made_up.raw", CARRIERS[0], time, envelope, 0.5 * envelope, WINDOW)
        assert run.bw_mhz == 305


def test_no_envelope_fails():
    time, _ = made_up()
    with pytest.raises(MeasureError, match="the envelope averages 0 V"):
        response("made_up.raw", CARRIERS[0], time, numpy.zeros_like(time), numpy.zeros_like(time), WINDOW)


def test_a_window_just_under_one_period_of_5_mhz_fails():
    time, envelope = made_up()
    with pytest.raises(MeasureError, match="shorter than one period of the 5 MHz tone"):
        response("made_up.raw", CARRIERS[0], time, envelope, envelope, Window(150e-9, 349.7e-9))


def test_a_grid_too_coarse_for_the_tones_fails():
    # 10 MHz gives 16 samples per 100 ns, on which 155 MHz aliases onto 5 MHz
    time, envelope = made_up(stop=500e-9)
    with pytest.raises(MeasureError, match="has rank"):
        response("made_up.raw", 10e6, time, envelope, envelope, WINDOW)


def test_the_first_tone_below_half_power_sets_the_crossing():
    # a notch through -3 dB at 25 MHz comes before the fall at 155 MHz, and a shallow one does not
    deep = [0, -1, -6, -1, -1, -1, -1, -2, -4, -6, -8, -10]
    shallow = [0, -1, -2, -1, -1, -1, -1, -2, -4, -6, -8, -10]
    share = (HALF_POWER_DB + 1) / (-6 + 1)
    assert bandwidth(1.0, deep) == pytest.approx((15 * (25 / 15) ** share, "crossing"))
    share = (HALF_POWER_DB + 2) / (-4 + 2)
    assert bandwidth(1.0, shallow) == pytest.approx((115 * (155 / 115) ** share, "crossing"))


@pytest.mark.parametrize("offset, expected", [(-0.001, "crossing"), (0.001, "lower bound")])
def test_a_tone_just_past_half_power_crosses(offset, expected):
    db = [0.0] * len(TONES_MHZ)
    db[-1] = HALF_POWER_DB + offset
    bw, kind = bandwidth(1.0, db)
    assert kind == expected
    assert bw == pytest.approx(305, rel=1e-3)


@pytest.mark.parametrize("gain, expected", [(0.0099, (0.0, "dead")), (0.0101, (305.0, "lower bound"))])
def test_a_gain_just_under_the_floor_is_a_dead_path(gain, expected):
    assert bandwidth(gain, [0.0] * len(TONES_MHZ)) == expected


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_peaking_is_the_greatest_rise_over_5_mhz_wherever_it_lies(order):
    db = [0.0, 0.4, 1.8, 3.4, 2.2, -1.0, -6.0] if order == "rising" else [0.0, 3.4, 2.2, 1.8, 0.4, -1.0, -6.0]
    assert Response(0.9e9, 0.8, db, 150.0, "crossing", 0.0).peaking_db == 3.4


def test_a_single_pole_has_no_peaking(rc100_run):
    _, found = posted(rc100_run)
    assert found["peaking_db"] == pytest.approx([0.0, 0.0], abs=0.05)
    assert Response(0.9e9, 0.8, [0.0, -0.5, -3.5], 20.0, "crossing", 0.0).peaking_db == 0.0
