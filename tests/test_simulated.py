import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("simulated", ROOT / "tools" / "simulated.py")
simulated = importlib.util.module_from_spec(spec)
spec.loader.exec_module(simulated)


RECTIFIER = [0.556, 0.556, 0.0, 0.0, 0.266, 0.266, 0.0, 0.0]


def step_lines(delays, rectifier=None):
    lines = []
    for k, delay in enumerate(delays):
        wait = (rectifier or RECTIFIER)[k % len(rectifier or RECTIFIER)]
        lines += [f"delay_ns = {delay}", f"rectifier_ns = {wait}", f"filter_ns = {0.01 * k}", f"loop_ns = {delay - wait - 0.01 * k:.4f}"]
    return lines


def write_logs(
    root, corner, supply, ratios=(2.2, 2.3), vy_od=(1.35, 1.32), vy_mv=2364.0, bw=(180, 170), delays=None, dev=(0.25, 0.21),
    rectifier=None,
):
    delays = delays or [2.3, 2.4, 1.8, 1.9, 2.1, 2.2, 1.9, 2.0]
    for bench, lines in (
        ("envelope", [f"bw_mhz = {bw[0]}", "drift_mv = 0.1", f"bw_mhz = {bw[1]}", "drift_mv = 0.1"]),
        ("step", step_lines(delays, rectifier)),
        ("transfer", [f"dev_db = {dev[0]}", "ripple_mv = 7.0", f"dev_db = {dev[1]}", "ripple_mv = 0.8"]),
        ("supply", [f"idd_ma = {value}" for value in supply]),
        (
            "cv",
            [f"ratio = {ratios[0]}", f"ratio_wired = {ratios[0] - 0.15}", f"vy_od = {vy_od[0]}"]
            + [f"ratio = {ratios[1]}", f"ratio_wired = {ratios[1] - 0.15}", f"vy_od = {vy_od[1]}"],
        ),
        ("quiescent", [f"vy_mv = {vy_mv}", f"vgw_v = {1.0 - vy_mv / 1000.0}"]),
        ("stress", ["max_v = 3.4", "rppd_body_v = 3.9", "max_v = 3.5", "rppd_body_v = 4.0"]),
    ):
        folder = root / bench / corner
        folder.mkdir(parents=True)
        log = "command.log" if bench == "stress" else "post.log"
        (folder / log).write_text("chatter line\n" + "\n".join(lines) + "\n")


def rows(root):
    return dict(simulated.corner_rows(root, "tt"))


@pytest.mark.parametrize("order", ["first", "second"])
def test_the_worse_carrier_is_kept_in_either_order(tmp_path, order):
    low, high = [0.80, 0.86, 0.91], [0.80, 0.87, 0.95]
    write_logs(tmp_path, "tt", low + high if order == "first" else high + low)
    found = rows(tmp_path)
    assert (found["idd_q_ma"], found["idd_hi_ma"], found["idd_od_ma"]) == (0.80, 0.87, 0.95)


def test_the_clamped_end_is_the_gate_to_well_voltage_nearer_zero(tmp_path):
    write_logs(tmp_path, "tt", [0.8] * 6, vy_od=(1.35, 1.32))
    found = rows(tmp_path)
    assert found["vgw_od_v"] == pytest.approx(-0.32)
    assert found["vy_q_v"] == pytest.approx(2.364)
    assert (found["cv_ratio_900mhz"], found["cv_ratio_1880mhz"]) == (2.2, 2.3)
    assert (found["cv_ratio_wired_900mhz"], found["cv_ratio_wired_1880mhz"]) == pytest.approx((2.05, 2.15))
    assert (found["max_v"], found["riso_body_v"]) == (3.5, 4.0)


@pytest.mark.parametrize("order", ["first", "second"])
def test_the_least_bandwidth_greatest_residual_and_each_carriers_worst_delay_are_kept(tmp_path, order):
    bw, dev = ((180, 170), (0.25, 0.21)) if order == "first" else ((170, 180), (0.21, 0.25))
    delays = [2.3, 2.7, 1.8, 1.9, 2.1, 2.2, 1.9, 2.5]
    write_logs(tmp_path, "tt", [0.8] * 6, bw=bw, dev=dev, delays=delays if order == "first" else delays[::-1])
    found = rows(tmp_path)
    assert (found["envelope_bw_mhz"], found["transfer_dev_db"]) == (170, 0.25)
    assert (found["step_delay_900mhz_ns"], found["step_delay_1880mhz_ns"]) == ((2.7, 2.5) if order == "first" else (2.5, 2.7))
    assert (found["ripple_900mhz_mv"], found["ripple_1880mhz_mv"]) == (7.0, 0.8)


@pytest.mark.parametrize("order", ["first", "second"])
def test_the_parts_are_those_of_the_slowest_step_at_a_rising_crossing(tmp_path, order):
    # the slowest step of all lies at a falling crossing and is passed over
    delays = [2.3, 2.5, 2.9, 1.9, 2.1, 2.2, 1.9, 2.0] if order == "first" else [2.5, 2.3, 2.9, 1.9, 2.2, 2.1, 1.9, 2.0]
    write_logs(tmp_path, "tt", [0.8] * 6, delays=delays)
    found = rows(tmp_path)
    slow = 1 if order == "first" else 0
    assert found["rectifier_900mhz_ns"] == 0.556
    assert found["filter_900mhz_ns"] == pytest.approx(0.01 * slow)
    assert found["loop_900mhz_ns"] == pytest.approx(2.5 - 0.556 - 0.01 * slow, abs=1e-4)
    assert found["loop_1880mhz_ns"] == pytest.approx(2.2 - 0.266 - 0.01 * (5 if order == "first" else 4), abs=1e-4)


def test_a_carrier_with_no_step_at_a_rising_crossing_fails(tmp_path):
    write_logs(tmp_path, "tt", [0.8] * 6, rectifier=[0.556, 0.556, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    with pytest.raises(simulated.SimulatedError, match="no step at 1880 MHz waits"):
        rows(tmp_path)


def test_a_step_without_its_parts_fails(tmp_path):
    write_logs(tmp_path, "tt", [0.8] * 6)
    log = tmp_path / "step" / "tt" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("loop_ns")) + "\n")
    with pytest.raises(simulated.SimulatedError, match="0 values of loop_ns"):
        rows(tmp_path)


def test_a_step_short_of_its_eight_delays_fails(tmp_path):
    write_logs(tmp_path, "tt", [0.8] * 6, delays=[2.3] * 7)
    with pytest.raises(simulated.SimulatedError, match="7 values of delay_ns"):
        rows(tmp_path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(simulated.SimulatedError, match="missing"):
        rows(tmp_path)


def test_a_supply_state_short_fails(tmp_path):
    write_logs(tmp_path, "tt", [0.8] * 5)
    with pytest.raises(simulated.SimulatedError, match="5 values of idd_ma"):
        rows(tmp_path)


def test_a_garbled_value_fails(tmp_path):
    write_logs(tmp_path, "tt", [0.8] * 6)
    log = tmp_path / "cv" / "tt" / "post.log"
    log.write_text(log.read_text().replace("ratio = 2.2", "ratio = two"))
    with pytest.raises(simulated.SimulatedError, match="holds no number"):
        rows(tmp_path)
