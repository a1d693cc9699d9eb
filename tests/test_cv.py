import shutil
from pathlib import Path

import numpy
import pytest

from bench_runs import figures, run_bench, run_post, write_raw
from measure.cv import Ends, capacitance, end_to_end_ratio
from measure.waves import MeasureError, Waves

BLOCK_FF = 100.0
FAR_END_FF = 10.0


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    return run_bench("cv", "cv_100f.spice", tmp_path_factory.mktemp("cv_100f"))


def measured(folder):
    done = run_post("cv", folder)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def test_an_ideal_capacitor_on_an_rf_ground_reads_its_value(ideal_run):
    found = measured(ideal_run)
    for name in ("c_q_ff", "c_od_ff"):
        assert found[name] == pytest.approx([BLOCK_FF] * 2, rel=0.01)
    assert found["ratio"] == pytest.approx([1, 1], rel=1e-6)


def test_a_floating_far_end_reads_the_series_value(tmp_path):
    found = measured(run_bench("cv", "cv_floating.spice", tmp_path))
    series = BLOCK_FF * FAR_END_FF / (BLOCK_FF + FAR_END_FF)
    for name in ("c_q_ff", "c_od_ff"):
        assert found[name] == pytest.approx([series] * 2, rel=0.01)

    # the capacitance lost behind the far end shows, not the block's own 100 fF
    assert max(found["c_q_ff"]) < BLOCK_FF / 5


def test_a_tee_that_does_not_hold_vy_fails(ideal_run, tmp_path):
    for raw in ideal_run.glob("cv_*.raw"):
        shutil.copy(raw, tmp_path / raw.name)
    write_raw(tmp_path / "cv_op_od_1880mhz.raw", "Operating Point", ["v(ctl)"], [[1.0]])
    done = run_post("cv", tmp_path)
    assert done.returncode == 1
    assert "the bias tee holds vy at 1.0000 V, not at 1.6500 V" in done.stderr


def test_a_curve_that_turns_up_at_its_end_lowers_the_ratio():
    curve = [300e-15, 150e-15, 100e-15, 120e-15]
    assert end_to_end_ratio(curve) == pytest.approx(2.5)
    assert end_to_end_ratio(curve) < max(curve) / min(curve)


def test_the_ratio_keeps_its_ends_in_either_order():
    assert end_to_end_ratio([200e-15, 100e-15]) == pytest.approx(2.0)
    assert end_to_end_ratio([100e-15, 200e-15]) == pytest.approx(0.5)


@pytest.mark.parametrize("curve", [[100e-15], [100e-15, 0.0], [-50e-15, 100e-15], [100e-15, float("nan")]])
def test_a_curve_without_two_positive_ends_fails(curve):
    with pytest.raises(MeasureError):
        end_to_end_ratio(curve)


def ac_waves(current, voltage, frequencies=(0.9e9,)):
    traces = {"frequency": numpy.array(frequencies, dtype=complex), "i(vpin)": numpy.array([current] * len(frequencies)),
              "v(inj)": numpy.array([voltage] * len(frequencies))}
    return Waves(Path("cv_ac_q_900mhz.raw"), "ac", traces)


def test_capacitance_is_the_imaginary_admittance_over_omega():
    omega = 2 * numpy.pi * 0.9e9
    frequency, c = capacitance(ac_waves(complex(1e-4, omega * 50e-15 * 0.5), 0.5))
    assert frequency == 0.9e9
    assert c == pytest.approx(50e-15)


def test_no_voltage_at_the_pin_fails():
    with pytest.raises(MeasureError, match="no ac voltage"):
        capacitance(ac_waves(1e-6j, 0j))


def test_more_than_the_carrier_fails():
    with pytest.raises(MeasureError, match="not the carrier alone"):
        capacitance(ac_waves(1e-6j, 1.0, (0.9e9, 1.88e9)))


def test_the_wired_ratio_adds_the_wiring_to_both_ends_by_hand():
    # 225 fF and 102 fF with 15 fF at each end: 240 / 117
    ends = Ends(0.9e9, 2.37, 1.46, 225e-15, 102e-15, 0.0)
    assert ends.ratio == pytest.approx(2.20588, rel=1e-5)
    assert ends.ratio_wired == pytest.approx(2.05128, rel=1e-5)
    assert Ends(0.9e9, 1.46, 2.37, 102e-15, 225e-15, 0.0).ratio_wired == pytest.approx(1 / 2.05128, rel=1e-5)


def test_a_wired_ratio_of_a_negative_end_fails():
    with pytest.raises(MeasureError):
        Ends(0.9e9, 2.37, 1.46, 225e-15, -20e-15, 0.0).ratio_wired
