import math
import os
import re
import subprocess
import sys

import numpy
import pytest

from bench_runs import BENCHES, CASES, ROOT, figures, setup_a_hi
from measure import stability
from measure.waves import MeasureError

CELL = "phase_injector"
FIGURES = ("zout_peak_ohm", "vy_pp_mv", "loop_gain_db", "crossover_mhz", "phase_margin_deg")
STATE_WORDS = ("no input", "the clamp engaged", "A_mid")

# the setup's a_mid
A_HI = setup_a_hi()
A_LO = A_HI / 10 ** (20.5 / 20)
A_MID = math.sqrt(A_HI * A_LO)

# the ideal loop of stability_loop.spice
LOOP_DC = 1e-3 * 100e3 * 10 * 1e3 / (9e3 + 1e3)
FIRST_POLE_HZ = 1e6
SECOND_POLE_HZ = 100e6
DETECTOR_A_PER_V2 = 1e-3
TANK_OHM = 200

# the parallel tank of stability_rlc.spice
RLC_OHM = 1e3
RLC_HZ = 100e6

SINE_PP_MV = 200

# the setup's RFIN source reads an envelope that each deck supplies
QUIET = ["venvelope envelope 0 dc 0"]


def crossover_and_margin(dc, first, second):
    """|T| = 1 for T = dc / ((1 + jf/first)(1 + jf/second)), a quadratic in f squared, and the margin there."""
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - dc**2
    hertz = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return hertz, 180 - math.degrees(math.atan(hertz / first) + math.atan(hertz / second))


def no_kit_header(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("* no kit\n.param vdd=3.3\n")
    return header


def run_stability(netlist, folder, environment=None):
    if environment is None:
        environment = dict(os.environ, SIGNOFF_HEADER=str(no_kit_header(folder / "kit")))
    environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"))
    command = [sys.executable, "-B", str(BENCHES / "stability.py"), "--cell", CELL]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=300)


def stand_in(name):
    return stability.read_subcircuit(CASES / f"stability_{name}.spice", CELL)


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    done = run_stability(CASES / "stability_loop.spice", tmp_path_factory.mktemp("stability_loop"))
    assert done.returncode == 0, done.stderr
    return done


# ideal loop, tank and detector through the whole bench


def test_the_ideal_loop_has_its_hand_worked_margin(loop_run):
    found = figures(loop_run.stdout)
    hertz, margin = crossover_and_margin(LOOP_DC, FIRST_POLE_HZ, SECOND_POLE_HZ)
    assert found["loop_gain_db"] == pytest.approx([20 * math.log10(LOOP_DC)] * 2, abs=0.05)
    assert found["crossover_mhz"] == pytest.approx([hertz / 1e6] * 2, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx([margin] * 2, abs=2)


def test_the_tank_after_the_loop_peaks_at_its_resistance(loop_run):
    found = figures(loop_run.stdout)
    assert found["zout_peak_ohm"] == pytest.approx([TANK_OHM] * 2, rel=0.01)
    assert found["vy_pp_mv"] == pytest.approx([0], abs=1e-3)


def test_the_mid_state_current_is_the_detector_mean_at_a_mid(loop_run):
    # the square-law detector's mean over whole periods is half its peak
    said = re.search(r"at A_mid \(([-\d.]+) uA into vx", loop_run.stdout)
    assert said, loop_run.stdout
    assert float(said.group(1)) * 1e-6 == pytest.approx(DETECTOR_A_PER_V2 * A_MID**2 / 2, rel=0.01)


def test_each_figure_follows_a_line_naming_its_state(loop_run):
    assert set(figures(loop_run.stdout)) == set(FIGURES)
    lines = loop_run.stdout.splitlines()
    named = [i for i, line in enumerate(lines) if re.match(r"^\w+ = \S+$", line)]
    assert [lines[i].split()[0] for i in named] == [
        "zout_peak_ohm",
        "zout_peak_ohm",
        "vy_pp_mv",
        *["loop_gain_db", "crossover_mhz", "phase_margin_deg"] * 2,
    ]
    for i in named:
        assert i > 0 and i - 1 not in named
        assert any(word in lines[i - 1] for word in STATE_WORDS), lines[i - 1]
    assert "MHz" in lines[named[0] - 1] and "the clamp engaged" in lines[named[1] - 1]


# each measurement on its own stand-in


@pytest.mark.parametrize("state", ["rest", "clamp"])
def test_a_parallel_tank_peaks_at_r_and_its_resonance(tmp_path, state):
    peak = stability.output_impedance(tmp_path, no_kit_header(tmp_path), stand_in("rlc"), state)
    assert peak.ohm == pytest.approx(RLC_OHM, rel=0.01)
    assert peak.hz == pytest.approx(RLC_HZ, rel=0.03)


def test_a_sine_on_ctl_gives_its_peak_to_peak(tmp_path):
    ring = stability.ringing(tmp_path, no_kit_header(tmp_path), stand_in("sine"))
    assert ring.volts * 1e3 == pytest.approx(SINE_PP_MV, rel=0.01)


def test_a_peak_at_the_top_of_the_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"lies at the top edge of the sweep, 2000.0 MHz"):
        stability.output_impedance(tmp_path, no_kit_header(tmp_path), stand_in("edge"), "rest")


def test_a_failed_ac_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed on stability_zout_rest.sp"):
        stability.output_impedance(tmp_path, no_kit_header(tmp_path), stand_in("no_ac"), "rest")


def test_an_ac_run_that_writes_nothing_fails(tmp_path):
    header = no_kit_header(tmp_path)
    elements = [*QUIET, "iprobe 0 ctl dc 0 ac 1"]
    deck = stability.write_deck(tmp_path, "silent", header, CASES / "stability_rlc.spice", elements, ["v(ctl)"], ["ac dec 100 1meg 2g"])
    with pytest.raises(MeasureError, match="silent.sp wrote no silent.raw"):
        stability.simulate(deck, ["silent.raw"])


def test_a_stale_raw_is_not_read(tmp_path):
    header = no_kit_header(tmp_path)
    (tmp_path / "silent.raw").write_text("left by an earlier run")
    deck = stability.write_deck(tmp_path, "silent", header, CASES / "stability_rlc.spice", QUIET, ["v(ctl)"], ["op"])
    with pytest.raises(MeasureError, match="wrote no silent.raw"):
        stability.simulate(deck, ["silent.raw"])


# netlists that fail before any simulation


def test_a_missing_netlist_fails(tmp_path):
    done = run_stability(tmp_path / "absent.spice", tmp_path)
    assert done.returncode == 1
    assert "cannot read netlist" in done.stderr


OPENING = ".subckt phase_injector VDD VSS RFIN INJ CTL\n"
UNBREAKABLE = {
    "no_gate_on_m": ("gchannel first VSS m VSS 1m\nrfeed vx m 10k\nrtop CTL m 9k\n", "no MOS device of phase_injector has its gate on m"),
    "both_kinds": (
        "xn first m VSS VSS sg13_hv_nmos w=1u l=1u\nxp first m VDD VDD sg13_hv_pmos w=1u l=1u\nrfeed vx m 10k\n",
        "both sg13_hv_nmos and sg13_hv_pmos devices have their gate on m",
    ),
    "no_m": ("xn first g VSS VSS sg13_hv_nmos w=1u l=1u\nrfeed vx g 10k\n", "has no net m"),
    "no_vx": ("xn first m VSS VSS sg13_hv_nmos w=1u l=1u\nrtop CTL m 9k\n", "has no net vx"),
    "ports": (".subckt phase_injector VDD VSS INJ RFIN CTL\nrfeed vx m 10k\n.ends\n", "the bench drives VDD VSS RFIN INJ CTL"),
}


@pytest.mark.parametrize("name", UNBREAKABLE)
def test_a_netlist_the_bench_cannot_break_fails_before_simulating(tmp_path, name):
    body, says = UNBREAKABLE[name]
    netlist = tmp_path / "unbreakable.spice"
    netlist.write_text(body if body.startswith(".subckt") else f"{OPENING}{body}.ends\n")
    done = run_stability(netlist, tmp_path)
    assert done.returncode == 1
    assert says in done.stderr
    assert not (tmp_path / "run").exists()


def test_a_missing_variable_fails(tmp_path):
    done = run_stability(CASES / "stability_loop.spice", tmp_path, {"PATH": os.environ["PATH"]})
    assert done.returncode == 1
    assert "SIGNOFF_HEADER must be set" in done.stderr


# the copies of the subcircuit

EXTRACTED = """* fingers of the input device as an extraction writes them
.subckt phase_injector VDD VSS RFIN INJ CTL
X0 d1 m tail VDD sg13_hv_pmos w=5u l=0.5u
+ ng=1
X1 d1 m__2 tail VDD sg13_hv_pmos w=5u l=0.5u ng=1
X2 g2 vref tail VDD sg13_hv_pmos w=5u l=0.5u ng=1
X3 m d1 VSS VSS sg13_hv_nmos w=1u l=1u
R0 m m__2 12.5
X4 vx VSS cap_cmim w=5u l=5u
.ends
"""


def test_the_break_moves_every_gate_on_m_and_nothing_else(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED)
    subcircuit = stability.read_subcircuit(netlist, CELL)
    lines = stability.copy(subcircuit, ["lstability_break m stability_break 1000"], broken=True).splitlines()
    assert lines[1:8] == [
        "X0 d1 stability_break tail VDD sg13_hv_pmos w=5u l=0.5u ng=1",
        "X1 d1 stability_break tail VDD sg13_hv_pmos w=5u l=0.5u ng=1",
        "X2 g2 vref tail VDD sg13_hv_pmos w=5u l=0.5u ng=1",
        "X3 m d1 VSS VSS sg13_hv_nmos w=1u l=1u",
        "R0 m m__2 12.5",
        "X4 vx VSS cap_cmim w=5u l=5u",
        "lstability_break m stability_break 1000",
    ]
    assert lines[-1] == ".ends"


def test_a_net_the_bench_adds_may_not_be_taken(tmp_path):
    netlist = tmp_path / "taken.spice"
    netlist.write_text(f"{OPENING}rfeed vx stability_break 10k\n.ends\n")
    with pytest.raises(MeasureError, match="already uses stability_break"):
        stability.read_subcircuit(netlist, CELL)


# searches on plain numbers


def test_the_first_match_is_taken_and_none_outside_the_sweep():
    swept = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([2.0, 1.0, 0.0, 1.0, 2.0])
    assert stability.first_match(swept, values, 1.5) == pytest.approx(0.5)
    assert stability.first_match(swept, values, 1.0) == pytest.approx(1.0)
    assert stability.first_match(swept, values, 2.5) is None


def test_the_vertex_of_a_parabola_is_found_between_points():
    x = numpy.array([0.0, 1.0, 2.0])
    y = 3 - (x - 1.3) ** 2
    top, peak = stability.vertex(x, y, 1)
    assert (top, peak) == pytest.approx((1.3, 3.0))
