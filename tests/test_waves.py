import math
from pathlib import Path

import numpy
import pytest

from bench_runs import write_raw
from measure.waves import MeasureError, Waves, Window, drift, mean, read_carrier_run, read_raw, windows

CARRIER = 0.9e9
PERIOD = 1 / CARRIER


def marker_waves(time, marker):
    return Waves(Path("marker.raw"), "tran", {"time": time, "v(window)": marker})


def test_a_ramp_drifts_by_its_slope_times_the_span_between_the_quarters():
    time = numpy.linspace(0, 60e-9, 60001)
    window = Window(10e-9, 50e-9)

    # each quarter is 9 whole periods, 10 ns, so their middles lie 30 ns apart
    for slope in (2e6, -2e6):
        assert drift(time, slope * time, window, PERIOD) == pytest.approx(slope * 30e-9, rel=1e-9)


def test_a_whole_number_of_ripple_periods_reads_no_drift():
    generator = numpy.random.default_rng(7)
    time = numpy.sort(numpy.concatenate(([0.0, 60e-9], generator.uniform(0, 60e-9, 40000))))
    ripple = 1.5 + 0.3 * numpy.sin(2 * math.pi * CARRIER * time + 0.7)
    window = Window(10.3e-9, 10.3e-9 + 36 * PERIOD)
    assert abs(drift(time, ripple, window, PERIOD)) < 1e-5


def test_a_window_under_four_periods_gives_no_drift():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="too short"):
        drift(time, time, Window(1e-9, 1e-9 + 3 * PERIOD), PERIOD)


def test_mean_outside_the_run_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        mean(time, time, 5e-9, 11e-9)


def test_windows_follow_the_marker_from_the_first_point():
    # 9 periods from the operating point, then 27 from 20 ns, each edge 1 ps long
    time = numpy.array([0, 10e-9 - 0.5e-12, 10e-9 + 0.5e-12, 20e-9, 20e-9 + 1e-12, 50e-9, 50e-9 + 1e-12, 60e-9])
    marker = numpy.array([1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    found = windows(marker_waves(time, marker), PERIOD)
    edges = [edge for window in found for edge in (window.start, window.end)]
    assert edges == pytest.approx([0, 10e-9, 20e-9 + 0.5e-12, 50e-9 + 0.5e-12], abs=1e-18)


def test_a_window_that_never_closes_fails():
    time = numpy.linspace(0, 10e-9, 11)
    marker = (time > 4.5e-9).astype(float)
    with pytest.raises(MeasureError, match="never closes"):
        windows(marker_waves(time, marker), PERIOD)


def test_a_marker_that_never_rises_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="never rises"):
        windows(marker_waves(time, numpy.zeros_like(time)), PERIOD)


def test_a_window_of_a_part_period_fails():
    time = numpy.array([0, 5.5 * PERIOD, 5.5 * PERIOD + 1e-12, 10e-9])
    marker = numpy.array([1, 1, 0, 0], dtype=float)
    with pytest.raises(MeasureError, match="not a whole number"):
        windows(marker_waves(time, marker), PERIOD)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_raw(tmp_path / "absent.raw", "tran")


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: nothing\nPlotname: Transient Analysis\n\x00\x13\x7f")
    with pytest.raises(MeasureError, match="not a readable raw file"):
        read_raw(path, "tran")


def test_a_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, "Transient Analysis", ["time", "v(ctl)"], [numpy.linspace(0, 1e-9, 50), numpy.ones(50)])
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasureError, match="not a readable raw file"):
        read_raw(path, "tran")


def test_a_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "nan.raw"
    write_raw(path, "Transient Analysis", ["time", "v(ctl)"], [numpy.linspace(0, 1e-9, 4), numpy.array([1.0, 2.0, math.nan, 3.0])])
    with pytest.raises(MeasureError, match="not finite"):
        read_raw(path, "tran")


def test_another_analysis_fails(tmp_path):
    path = tmp_path / "tran.raw"
    write_raw(path, "Transient Analysis", ["time", "v(ctl)"], [numpy.linspace(0, 1e-9, 4), numpy.ones(4)])
    with pytest.raises(MeasureError, match="not 'ac analysis'"):
        read_raw(path, "ac")


def test_a_missing_vector_fails(tmp_path):
    path = tmp_path / "tran.raw"
    write_raw(path, "Transient Analysis", ["time", "v(ctl)"], [numpy.linspace(0, 1e-9, 4), numpy.ones(4)])
    with pytest.raises(MeasureError, match=r"no vector i\(vsupply\)"):
        read_raw(path, "tran")["i(vsupply)"]


@pytest.mark.parametrize("ghz, fails", [(0.9, False), (1.88, True)])
def test_a_raw_named_900mhz_must_hold_the_900mhz_carrier(tmp_path, ghz, fails):
    path = tmp_path / "step_900mhz.raw"
    write_raw(path, "Transient Analysis", ["time", "v(carrier)"], [numpy.linspace(0, 1e-9, 4), numpy.full(4, ghz)])
    if fails:
        with pytest.raises(MeasureError, match="step_900mhz.raw: the carrier marker reads 1.88 GHz, not the 900 MHz of its name"):
            read_carrier_run(path)
    else:
        assert read_carrier_run(path).path == path
