import math
import re
import tomllib

import numpy
import pytest

from bench_runs import CASES, ROOT, copy_raws, figures, run_bench, run_deck, run_post, setup_a_hi, write_raw
from measure.step import carrier_crossing, first_crossing, largest_deviation, measure, settle_time, window_means
from measure.waves import MeasureError, Window

LIMITS = ROOT / "signoff" / "phase_injector.limits.toml"
TWO_POLE = CASES / "step_two_pole.toml"

# the deck's amplitudes, INJ feed and load
A_HI = setup_a_hi()
A_LO = A_HI / 10 ** (20.5 / 20)
FEED_OHMS = 50
LOAD_FARADS = 2e-12

# stand-ins that follow the envelope: vy = 3.0 V - 4 envelope through 1 pF
FOLLOW_FARADS = 1e-12
COUPLING_FARADS = 2e-12
COUPLED_OHMS = 1e3
BAND = 2e-3

# stand-in run with known delay parts, in carrier periods unless in seconds
STEP_PERIODS = (20, 40, 60.5, 80.5)
LAST_WINDOW_END = 100.5
RUN_PERIODS = 110
WINDOW_PERIODS = 10
SAMPLES_PER_PERIOD = 200
ENVELOPE_LEVELS = (0.1, 0.2)
VX_LEVELS = (1.03, 1.25)
VY_LEVELS = (2.35, 1.78)
VY_EDGE = 0.2e-9
RIPPLE_V = 10e-3
RFIN_LAG = 5e-12
EDGE = 1e-12
NAMES = ("time", "v(ctl)", "v(inj)", "v(envelope)", "v(window)", "v(carrier)", "v(xdut.vx)", "v(rfin)")


def vy_level(amplitude):
    return 3.0 - 4 * amplitude


def step_limit():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "step_delay")


def with_vx(name, node, folder):
    # the stand-ins have no detector, so each gets a vx that copies one of its nodes
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / f"step_{name}.spice").read_text().replace(".ends", f"bvx vx VSS v = v({node}, VSS)\n.ends")
    standin = folder / f"step_{name}.spice"
    standin.write_text(text)
    return standin


def stand_in_run(name, node, folder):
    return run_bench("step", with_vx(name, node, folder), folder)


@pytest.fixture(scope="module")
def two_pole_run(tmp_path_factory):
    return stand_in_run("two_pole", "first", tmp_path_factory.mktemp("step_two_pole"))


@pytest.fixture(scope="module")
def slow_rise_run(tmp_path_factory):
    return stand_in_run("slow_rise", "target", tmp_path_factory.mktemp("step_slow_rise"))


@pytest.fixture(scope="module")
def slow_fall_run(tmp_path_factory):
    return stand_in_run("slow_fall", "target", tmp_path_factory.mktemp("step_slow_fall"))


@pytest.fixture(scope="module")
def coupled_run(tmp_path_factory):
    return stand_in_run("coupled", "target", tmp_path_factory.mktemp("step_coupled"))


def steps(folder):
    return [step for run in measure(folder) for step in run.steps]


def period_mean_factor(tau, period):
    # the one-period mean of an exponential tail sits sinh(x)/x above its value, x = T / 2 tau
    x = period / (2 * tau)
    return math.sinh(x) / x


# ideal two poles after a half-wave rectifier


def test_two_pole_delays_match_the_sizing_function(two_pole_run):
    with open(TWO_POLE, "rb") as handle:
        table = tomllib.load(handle)
    assert table["low_v"] == pytest.approx(A_LO, rel=1e-12)
    assert table["high_v"] == pytest.approx(A_HI, rel=1e-12)
    expected = {(row["carrier_ghz"], row["edge"], row["crossing"]): row["delay_ns"] for row in table["delay"]}

    # max(v(rfin), 0) conducts on the half cycle that a rising zero crossing starts
    halves = {"rising": "conducting", "falling": "blocking"}
    found = steps(two_pole_run)
    assert len(found) == 8
    keys = [(round(step.carrier_hz / 1e9, 3), step.edge, halves[step.crossing]) for step in found]
    assert sorted(keys) == sorted(expected)

    for key, step in zip(keys, found):
        levels = (A_LO, A_HI) if step.edge == "up" else (A_HI, A_LO)
        assert step.envelope == pytest.approx(levels, rel=1e-6)
        assert step.vy == pytest.approx([level / math.pi for level in levels], rel=2e-3)

        # a quarter of the deck's largest time step, 1 / (40 fc)
        tolerance = 0.25 / (40 * step.carrier_hz) * 1e9
        assert step.delay_ns == pytest.approx(expected[key], abs=tolerance), key
        assert step.vgw_delay_ns == pytest.approx(step.delay_ns, abs=1e-6)


def test_two_pole_steps_follow_the_deck_order(two_pole_run):
    found = steps(two_pole_run)
    order = [(step.edge, step.crossing) for step in found[:4]]
    assert order == [("up", "rising"), ("down", "rising"), ("up", "falling"), ("down", "falling")]
    assert [(step.edge, step.crossing) for step in found[4:]] == order


def test_the_report_prints_each_figure_per_step_and_window(two_pole_run):
    done = run_post("step", two_pole_run)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert {name: len(values) for name, values in found.items()} == {
        "delay_ns": 8,
        "vgw_delay_ns": 8,
        "inj_kick_mv": 8,
        "settle_ns": 8,
        "overshoot_pct": 8,
        "rectifier_ns": 8,
        "filter_ns": 8,
        "loop_ns": 8,
        "drift_mv": 10,
    }
    assert found["delay_ns"] == pytest.approx([step.delay_ns for step in steps(two_pole_run)], rel=1e-5)
    assert f"envelope up {A_LO:.4f} V to {A_HI:.4f} V at a rising zero crossing" in done.stdout
    assert f"envelope down {A_HI:.4f} V to {A_LO:.4f} V at a falling zero crossing" in done.stdout


def test_two_pole_rectifier_parts_follow_the_crossing(two_pole_run):
    # rfin is the source itself here, crossing half an envelope edge before the step's midpoint
    for step in steps(two_pole_run):
        half = 0.5 / step.carrier_hz * 1e9
        assert step.rectifier_ns == pytest.approx(half if step.crossing == "rising" else 0.0, abs=1e-3)
        assert step.rectifier_ns + step.filter_ns + step.loop_ns == pytest.approx(step.delay_ns, abs=1e-9)
        assert step.loop_ns > 0


# ideal rc with unequal charge and discharge


@pytest.mark.parametrize("name, rise_ohms, fall_ohms", [("slow_rise", 4.4e3, 2.0e3), ("slow_fall", 2.0e3, 4.25e3)])
def test_rc_delays_follow_the_edge(name, rise_ohms, fall_ohms, request):
    found = steps(request.getfixturevalue(f"{name}_run"))
    assert len(found) == 8
    for step in found:
        before, after = (A_LO, A_HI) if step.edge == "up" else (A_HI, A_LO)
        assert step.vy == pytest.approx((vy_level(before), vy_level(after)), abs=1e-6)

        # the stand-in inverts, so an envelope going up discharges vy
        tau = (fall_ohms if step.edge == "up" else rise_ohms) * FOLLOW_FARADS
        assert step.delay_ns == pytest.approx(math.log(2) * tau * 1e9, rel=1e-3)
        assert step.vgw_delay_ns == pytest.approx(step.delay_ns, abs=1e-6)
        assert step.inj_kick_mv == pytest.approx(0, abs=1e-6)

        swing = abs(vy_level(after) - vy_level(before))
        settle = tau * math.log(swing * period_mean_factor(tau, 1 / step.carrier_hz) / BAND)
        assert step.settle_ns == pytest.approx(settle * 1e9, rel=2e-3)


def test_a_delay_just_past_the_limit_is_printed_past_it(slow_rise_run, slow_fall_run):
    limit = step_limit()
    printed = {}
    for name, folder in (("slow_rise", slow_rise_run), ("slow_fall", slow_fall_run)):
        done = run_post("step", folder)
        assert done.returncode == 0, done.stderr
        printed[name] = max(figures(done.stdout)["delay_ns"])
    assert limit < printed["slow_rise"] <= limit + 0.1
    assert limit - 0.1 <= printed["slow_fall"] < limit


# an underdamped second order


def test_a_ringing_step_overshoots_by_the_hand_share_on_both_edges(tmp_path):
    # damping 0.3 gives exp(-pi 0.3 / sqrt(0.91)) = 37.2%; the one-period mean over 1.1 ns or
    # less takes under 0.5% off a 20 ns ring
    damping = 0.3
    share = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    found = steps(stand_in_run("ringing", "target", tmp_path))
    assert sorted(step.edge for step in found) == ["down"] * 4 + ["up"] * 4
    assert [step.overshoot_pct for step in found] == pytest.approx([share] * 8, abs=0.5)


def test_an_rc_step_does_not_overshoot(slow_rise_run, slow_fall_run):
    for folder in (slow_rise_run, slow_fall_run):
        assert [step.overshoot_pct for step in steps(folder)] == pytest.approx([0.0] * 8, abs=1e-6)


# vy coupled into INJ


def kick(delta, tau_vy, tau_inj, time):
    # INJ behind the feed and its load, driven through the coupling capacitor by vy's exponential
    scale = FEED_OHMS * COUPLING_FARADS * delta / (tau_vy - tau_inj)
    return scale * (numpy.exp(-time / tau_vy) - numpy.exp(-time / tau_inj))


def test_vy_coupled_into_inj_kicks_it_by_hand(coupled_run):
    tau_vy = COUPLED_OHMS * FOLLOW_FARADS
    tau_inj = FEED_OHMS * (LOAD_FARADS + COUPLING_FARADS)
    peak_time = tau_inj * tau_vy / (tau_vy - tau_inj) * math.log(tau_vy / tau_inj)
    time = numpy.linspace(0, 10 * tau_vy, 1_000_001)

    found = steps(coupled_run)
    assert len(found) == 8
    for step in found:
        before, after = (vy_level(A_LO), vy_level(A_HI)) if step.edge == "up" else (vy_level(A_HI), vy_level(A_LO))
        delta = after - before
        assert step.inj_kick_mv == pytest.approx(abs(float(kick(delta, tau_vy, tau_inj, peak_time))) * 1e3, rel=2e-3)
        assert step.delay_ns == pytest.approx(math.log(2) * tau_vy * 1e9, rel=1e-3)

        # V(INJ) - vy crosses its 50% level late, held back by the kick
        vgw = 1.0 + kick(delta, tau_vy, tau_inj, time) - (after - (after - before) * numpy.exp(-time / tau_vy))
        middle = 1.0 - (before + after) / 2
        beyond = numpy.flatnonzero((vgw - middle) * numpy.sign(before - after) >= 0)[0]
        assert step.vgw_delay_ns == pytest.approx(time[beyond] * 1e9, abs=2e-3)
        assert step.vgw_delay_ns > step.delay_ns + 0.1

        swing = abs(delta)
        settle = tau_vy * math.log(swing * period_mean_factor(tau_vy, 1 / step.carrier_hz) / BAND)
        assert step.settle_ns == pytest.approx(settle * 1e9, rel=2e-3)


# drift of a leaning vy, from ideal sources


def test_a_leaning_vy_drifts_in_every_window(tmp_path):
    done = run_post("step", run_deck("step_leaning_detector.sp", tmp_path))
    assert done.returncode == 0, done.stderr

    # 0.1 V/us over windows of ten carrier periods, whose 2-period quarters lie 8 periods apart
    drifts = [1e5 * 8 / carrier * 1e3 for carrier in (0.9e9, 1.88e9) for _ in range(5)]
    assert figures(done.stdout)["drift_mv"] == pytest.approx(drifts, rel=1e-4)


# delay parts from hand-made raw files


def split_columns(carrier, filter_s, loop_s, lag):
    """Columns of a step run whose delay parts are known, with the parts of each step."""
    period = 1 / carrier
    crossings = [k * period for k in STEP_PERIODS]
    ends = [*crossings, LAST_WINDOW_END * period]
    half = EDGE / 2

    # each envelope edge begins on its crossing, as in the deck; vx ramps over one period centred on
    # its 50% time, where its one-period mean crosses 50% while the ripple moves the raw crossing
    parts = []
    envelope_corners, vx_corners, vy_corners = [(0.0, ENVELOPE_LEVELS[0])], [(0.0, VX_LEVELS[0])], [(0.0, VY_LEVELS[0])]
    for k, crossing in enumerate(crossings):
        at = crossing + half
        rectifier = max(crossing + (period / 2 if k < 2 else 0.0) + lag - at, 0.0)
        vx_at = at + rectifier + filter_s
        vy_at = vx_at + loop_s
        parts.append((rectifier, filter_s, loop_s))
        old, new = k % 2, 1 - k % 2
        envelope_corners += [(crossing, ENVELOPE_LEVELS[old]), (crossing + EDGE, ENVELOPE_LEVELS[new])]
        vx_corners += [(vx_at - period / 2, VX_LEVELS[old]), (vx_at + period / 2, VX_LEVELS[new])]
        vy_corners += [(vy_at - VY_EDGE / 2, VY_LEVELS[old]), (vy_at + VY_EDGE / 2, VY_LEVELS[new])]

    # window marker
    window_corners = [(0.0, 0.0)]
    for end in ends:
        opens = end - WINDOW_PERIODS * period
        window_corners += [(opens - half, 0.0), (opens + half, 1.0), (end - half, 1.0), (end + half, 0.0)]

    corners = [at for group in (vx_corners, vy_corners, envelope_corners, window_corners) for at, _ in group]
    time = numpy.union1d(numpy.arange(RUN_PERIODS * SAMPLES_PER_PERIOD + 1) * period / SAMPLES_PER_PERIOD, corners)

    def through(group):
        at, values = zip(*group)
        return numpy.interp(time, at, values)

    phase = 2 * math.pi * carrier * time
    envelope = through(envelope_corners)
    columns = {
        "time": time,
        "v(ctl)": through(vy_corners),
        "v(inj)": numpy.full_like(time, 1.0),
        "v(envelope)": envelope,
        "v(window)": through(window_corners),
        "v(carrier)": numpy.full_like(time, carrier / 1e9),
        "v(xdut.vx)": through(vx_corners) + RIPPLE_V * numpy.cos(phase),
        "v(rfin)": envelope * numpy.sin(phase - 2 * math.pi * carrier * lag),
    }
    return columns, parts


def write_split_run(folder, filter_s, loop_s, lag=RFIN_LAG, change=None):
    """Both carriers' raw files in folder, the columns of each passed through change first."""
    for megahertz in (900, 1880):
        columns, _ = split_columns(megahertz * 1e6, filter_s, loop_s, lag)
        if change:
            change(columns)
        names = [name for name in NAMES if name in columns]
        write_raw(folder / f"step_{megahertz}mhz.raw", "Transient Analysis", names, [columns[name] for name in names])
    return folder


def expected_parts(filter_s, loop_s, lag):
    return [parts for megahertz in (900, 1880) for parts in split_columns(megahertz * 1e6, filter_s, loop_s, lag)[1]]


@pytest.mark.parametrize(
    "filter_s, loop_s, lag", [(1.5e-9, 0.3e-9, RFIN_LAG), (0.3e-9, 1.5e-9, RFIN_LAG), (0.8e-9, 0.5e-9, 0.0)]
)
def test_the_delay_splits_into_its_known_parts(filter_s, loop_s, lag, tmp_path):
    found = steps(write_split_run(tmp_path, filter_s, loop_s, lag))
    assert [step.crossing for step in found] == ["rising", "rising", "falling", "falling"] * 2
    for step, parts in zip(found, expected_parts(filter_s, loop_s, lag), strict=True):
        got = (step.rectifier_ns, step.filter_ns, step.loop_ns)
        assert got == pytest.approx([part * 1e9 for part in parts], abs=2e-3)
        assert sum(got) == pytest.approx(step.delay_ns, abs=1e-9)


def test_the_report_prints_the_parts_after_the_other_figures(tmp_path):
    done = run_post("step", write_split_run(tmp_path, 1.5e-9, 0.3e-9))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    parts = expected_parts(1.5e-9, 0.3e-9, RFIN_LAG)
    for i, name in enumerate(("rectifier_ns", "filter_ns", "loop_ns")):
        assert found[name] == pytest.approx([part[i] * 1e9 for part in parts], abs=2e-3)
    order = ["delay_ns", "vgw_delay_ns", "inj_kick_mv", "settle_ns", "overshoot_pct", "rectifier_ns", "filter_ns", "loop_ns"]
    assert re.findall(r"^(\w+) = ", done.stdout, re.MULTILINE)[:9] == [*order, "delay_ns"]
    assert re.search(r"overshoot \S+%; rectifier 0\.5601 ns, filter 1\.5000 ns, loop 0\.3000 ns$", done.stdout, re.MULTILINE)


def without(name):
    return lambda columns: columns.pop(name)


def flat_vx(columns):
    columns["v(xdut.vx)"] = numpy.full_like(columns["time"], VX_LEVELS[0])


def early_vx(columns):
    # four periods ahead, vx's one-period mean is past 50% half a period before each step
    period = 1 / (columns["v(carrier)"][0] * 1e9)
    columns["v(xdut.vx)"] = numpy.interp(columns["time"] + 4 * period, columns["time"], columns["v(xdut.vx)"])


def silent_rfin(columns):
    columns["v(rfin)"] = numpy.zeros_like(columns["time"])


@pytest.mark.parametrize(
    "change, loop_s, messages",
    [
        (without("v(xdut.vx)"), 0.3e-9, ["step_900mhz.raw has no vector v(xdut.vx)"]),
        (without("v(rfin)"), 0.3e-9, ["step_900mhz.raw has no vector v(rfin)"]),
        (silent_rfin, 0.3e-9, ["step_900mhz.raw: v(rfin) does not cross zero downward", "after the step at 22.2227 ns"]),
        (flat_vx, 0.3e-9, ["step_900mhz.raw: vx changes by +0.0000 mV", "so the step at 22.2227 ns cannot be split"]),
        (early_vx, 0.3e-9, ["step_900mhz.raw: the one-period mean of vx never crosses", "around the step at 22.2227 ns"]),
        (None, -0.2e-9, ["step_900mhz.raw: vy crosses its 50% level at 24.0828 ns, 200.0 ps before", "step at 22.2227 ns"]),
    ],
)
def test_a_delay_that_cannot_be_split_fails(change, loop_s, messages, tmp_path):
    with pytest.raises(MeasureError) as failed:
        measure(write_split_run(tmp_path, 1.5e-9, loop_s, change=change))
    for message in messages:
        assert message in str(failed.value)


# picking the first, largest and last


def test_the_first_crossing_follows_the_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.6, 0.2, 0.2, 0.8, 0.8])
    assert first_crossing(time, values, 0.5, False, 0.0, 4.0) == pytest.approx(0.25)
    assert first_crossing(time, values, 0.5, True, 0.0, 4.0) == pytest.approx(2.5)
    assert first_crossing(time, values[::-1], 0.5, True, 0.0, 4.0) == pytest.approx(3.75)
    assert first_crossing(time, values, 0.5, True, 0.0, 2.0) is None


@pytest.mark.parametrize("values", [[0, 3e-3, -5e-3, 0], [0, -5e-3, 3e-3, 0], [0, 5e-3, -3e-3, 0], [0, -3e-3, 5e-3, 0]])
def test_the_largest_deviation_either_sign_in_either_order(values):
    time = numpy.arange(4.0)
    assert largest_deviation(time, 1.0 + numpy.array(values), 1.0, 0.0, 3.0) == pytest.approx(5e-3)


@pytest.mark.parametrize("first, second", [(5e-3, -3e-3), (-3e-3, 5e-3)])
def test_settling_is_timed_from_the_last_exit(first, second):
    # two excursions out of the band, the later one ending at 6 ns; a 0.1 ns mean leaves the band
    # once the share of the excursion inside it falls to 2 mV over its height
    length = 0.1e-9
    time = numpy.linspace(0, 12e-9, 12001)
    values = numpy.zeros_like(time)
    values[(time > 1e-9) & (time < 2e-9)] = first
    values[(time > 5e-9) & (time < 6e-9)] = second
    settle = settle_time(time, values, 0.0, BAND, length, 0.5e-9, 12e-9)
    assert settle == pytest.approx(5.5e-9 + length / 2 - BAND / abs(second) * length, abs=2e-12)


def test_vy_inside_the_band_from_the_start_fails():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="within 2 mV from 1.000 ns on"):
        settle_time(time, numpy.full_like(time, 1e-3), 0.0, BAND, 1e-9, 1e-9, 10e-9)


def test_vy_still_moving_at_the_end_fails():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="still"):
        settle_time(time, 1e6 * time, 0.0, BAND, 1e-9, 1e-9, 10e-9)


# thresholds of the measure


@pytest.mark.parametrize(
    "phase, crossing", [(0.9e-3, "rising"), (1 - 0.9e-3, "rising"), (0.5 + 0.9e-3, "falling"), (0.5 - 0.9e-3, "falling")]
)
def test_a_step_just_inside_the_crossing_tolerance_is_named(phase, crossing):
    assert carrier_crossing((200 + phase) / 1e9, 1e9, "hand") == crossing


@pytest.mark.parametrize("phase", [1.1e-3, 1 - 1.1e-3, 0.5 + 1.1e-3, 0.5 - 1.1e-3])
def test_a_step_just_past_the_crossing_tolerance_fails(phase):
    with pytest.raises(MeasureError, match="not on a zero crossing"):
        carrier_crossing((200 + phase) / 1e9, 1e9, "hand")


@pytest.mark.parametrize("change, timed", [(4.1e-3, True), (-4.1e-3, True), (3.9e-3, False), (-3.9e-3, False)])
def test_a_change_under_twice_the_band_fails(change, timed):
    time = numpy.linspace(0, 20e-9, 2001)
    values = 1.0 + change * (time > 10e-9)
    windows = Window(0, 10e-9), Window(10.01e-9, 20e-9)
    if timed:
        assert window_means(time, values, *windows, "vy", "hand") == pytest.approx((1.0, 1.0 + change), abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="that can be timed"):
            window_means(time, values, *windows, "vy", "hand")


# failures


def test_a_missing_raw_file_fails(tmp_path):
    done = run_post("step", tmp_path)
    assert done.returncode == 1
    assert "step_900mhz.raw is missing" in done.stderr


def test_a_garbled_raw_file_fails(two_pole_run, tmp_path):
    folder = copy_raws("step", two_pole_run, tmp_path)
    (folder / "step_1880mhz.raw").write_text("Title: step\nthis is no raw file\n")
    done = run_post("step", folder)
    assert done.returncode == 1
    assert "step_1880mhz.raw is not a readable raw file" in done.stderr


def test_a_raw_file_cut_short_fails(two_pole_run, tmp_path):
    folder = copy_raws("step", two_pole_run, tmp_path)
    raw = folder / "step_900mhz.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    done = run_post("step", folder)
    assert done.returncode == 1
    assert "step_900mhz.raw is not a readable raw file" in done.stderr


def test_swapped_carriers_fail(two_pole_run, tmp_path):
    (tmp_path / "step_900mhz.raw").write_bytes((two_pole_run / "step_1880mhz.raw").read_bytes())
    (tmp_path / "step_1880mhz.raw").write_bytes((two_pole_run / "step_900mhz.raw").read_bytes())
    done = run_post("step", tmp_path)
    assert done.returncode == 1
    assert "step_900mhz.raw: the carrier marker reads 1.88 GHz, not the 900 MHz of its name" in done.stderr


@pytest.mark.parametrize(
    "deck, message",
    [
        ("step_without_inj.sp", "step_900mhz.raw has no vector v(inj)"),
        ("step_four_windows.sp", "step_900mhz.raw holds 4 windows, not the 5 around 4 steps"),
        ("step_off_crossing.sp", "the step at 67.5005 ns lies at 0.7505 of a carrier period, not on a zero crossing"),
        ("step_inside_window.sp", "the envelope steps at 67.2227 ns, inside the window from 56.667 ns to 67.778 ns"),
        ("step_flat_envelope.sp", "the envelope changes by +0.0000 mV between the windows ending at 44.444 ns and 67.222 ns"),
        ("step_early_vy.sp", "vy never crosses 1.7028 V downward between the step at 22.2227 ns and 44.444 ns"),
    ],
)
def test_a_failed_measure_fails(deck, message, tmp_path):
    done = run_post("step", run_deck(deck, tmp_path))
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""

