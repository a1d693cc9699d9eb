import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from bench_runs import BENCHES, CASES, ROOT, figures, kit_environment, write_raw
from measure.stress import Device, largest, measure, read_netlist, vector
from measure.waves import MeasureError

SUPPLY = 3.3
PORTS = {"vdd", "vss", "rfin", "inj", "ctl"}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}


def run_stress(netlist, folder, environment=None):
    environment = environment if environment is not None else kit_environment(folder / "kit")
    environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"))
    command = [sys.executable, "-B", str(BENCHES / "stress.py"), "--cell", "phase_injector"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=600)


@pytest.mark.parametrize(
    "case, device, body",
    [("stress_first.spice", "xsupply", "xupper"), ("stress_last.spice", "X5", "X2")],
    ids=["first", "last"],
)
def test_the_supply_across_one_device_is_the_largest(tmp_path, case, device, body):
    done = run_stress(CASES / case, tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # one line a carrier, each naming the device and pair
    assert found["max_v"] == pytest.approx([SUPPLY] * 2, abs=1e-3)
    assert found["rppd_body_v"] == pytest.approx([SUPPLY] * 2, abs=1e-3)
    assert done.stdout.count(f"across {device} from top to bottom") == 2
    assert done.stdout.count(f"across {body} from plus to substrate") == 2
    assert len(found["drift_mv"]) == 2


def test_a_missing_netlist_fails(tmp_path):
    done = run_stress(tmp_path / "absent.spice", tmp_path, {"PATH": "/usr/bin:/bin", "SIGNOFF_HEADER": "unused"})
    assert done.returncode == 1
    assert "cannot read netlist" in done.stderr


GARBLED = {
    "no_subcircuit": ("* nothing here\nr1 a b 1k\n", "holds no subcircuit phase_injector"),
    "no_ends": (".subckt phase_injector VDD VSS RFIN INJ CTL\nx1 VDD VSS cap_cmim w=5u l=5u\n", "has no .ends"),
    "short_device": (".subckt phase_injector VDD VSS RFIN INJ CTL\nx1 VDD VSS sg13_hv_nmos w=1u l=1u\n.ends\n", "has 2 terminals, not 4"),
    "hierarchy": (".subckt phase_injector VDD VSS RFIN INJ CTL\nx1 VDD VSS shaper\n.ends\n", "is not flat"),
    "ideal_source": (".subckt phase_injector VDD VSS RFIN INJ CTL\nv1 VDD VSS 1\nx1 VDD VSS cap_cmim w=5u l=5u\n.ends\n", "neither a kit device"),
    "no_device": (".subckt phase_injector VDD VSS RFIN INJ CTL\nx1 VDD CTL VSS rppd w=1u l=1u\n.ends\n", "holds no MOS or MIM"),
    "ports": (".subckt phase_injector VDD VSS INJ RFIN CTL\nx1 VDD VSS cap_cmim w=5u l=5u\n.ends\n", "the bench drives VDD VSS RFIN INJ CTL"),
    "leading_continuation": ("+ VDD VSS\n.subckt phase_injector VDD VSS RFIN INJ CTL\n.ends\n", "begins with a continuation"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_a_garbled_netlist_fails_before_simulating(tmp_path, name):
    text, says = GARBLED[name]
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    done = run_stress(netlist, tmp_path, {"PATH": "/usr/bin:/bin", "SIGNOFF_HEADER": "unused"})
    assert done.returncode == 1
    assert says in done.stderr
    assert not (tmp_path / "run").exists()


def test_a_failed_simulation_fails(tmp_path):
    environment = kit_environment(tmp_path / "kit")
    Path(environment["SIGNOFF_HEADER"]).write_text("* no models\n.param vdd=3.3\n")
    done = run_stress(CASES / "stress_first.spice", tmp_path, environment)
    assert done.returncode == 1
    assert "ngspice failed" in done.stderr


def test_a_missing_variable_fails(tmp_path):
    done = run_stress(CASES / "stress_first.spice", tmp_path, {"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "SIGNOFF_HEADER must be set" in done.stderr


def test_extracted_nets_are_read_inside_the_instance():
    ports, devices = read_netlist(CASES / "stress_last.spice", "phase_injector")
    assert [device.name for device in devices] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert devices[2].nets == {"plus": "VDD", "minus": "net_4_1_2_5", "substrate": "VSS"}
    known = {port.lower() for port in ports}
    assert vector("net_4_1_2_5", known) == "v(xdut.net_4_1_2_5)"
    assert vector("CTL", known) == "v(ctl)"
    assert vector("VSS", known) is None
    assert vector("0", known) is None


def two_devices(order):
    time = numpy.linspace(0, 1e-9, 5)
    levels = {"a": numpy.full(5, 3.0), "b": numpy.array([0, 2.0, 0, 0, 0]), "c": numpy.zeros(5)}
    devices = {
        "wide": Device("wide", "cap_cmim", {"top": "a", "bottom": "c"}),
        "narrow": Device("narrow", "cap_cmim", {"top": "b", "bottom": "c"}),
    }
    return [devices[name] for name in order], levels.__getitem__, time


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_the_largest_pair_wins_in_either_order(order):
    devices, voltage, time = two_devices(order)
    worst = largest(devices, voltage, time, MOS)
    assert (worst.device, worst.volts) == ("wide", 3.0)


def test_a_tie_goes_to_the_first_device():
    time = numpy.linspace(0, 1e-9, 3)
    levels = {"a": numpy.full(3, 2.0), "c": numpy.zeros(3)}
    devices = [Device(name, "cap_cmim", {"top": "a", "bottom": "c"}) for name in ("one", "two")]
    assert largest(devices, levels.__getitem__, time, MOS).device == "one"


def test_rppd_ends_are_taken_against_the_substrate_alone():
    time = numpy.linspace(0, 1e-9, 3)
    levels = {"p": numpy.full(3, 3.0), "m": numpy.full(3, -0.5), "s": numpy.full(3, 1.0)}
    resistor = Device("body", "rppd", {"plus": "p", "minus": "m", "substrate": "s"})
    worst = largest([resistor], levels.__getitem__, time, {"rppd"})
    assert (worst.volts, worst.pair) == (2.0, ("plus", "substrate"))
    assert largest([resistor], levels.__getitem__, time, MOS) is None


def test_a_node_missing_from_the_raw_file_fails(tmp_path):
    # a 10 ns window, 9 periods of 0.9 GHz
    time = numpy.array([0, 5e-9 - 0.5e-12, 5e-9 + 0.5e-12, 15e-9 - 0.5e-12, 15e-9 + 0.5e-12, 20e-9])
    window = numpy.array([0, 0, 1, 1, 0, 0], dtype=float)
    names = ["time", "v(vdd)", "v(inj)", "v(ctl)", "v(window)", "v(carrier)"]
    columns = [time, numpy.full(6, 3.3), numpy.ones(6), numpy.full(6, 1.65), window, numpy.full(6, 0.9)]
    write_raw(tmp_path / "stress_900mhz.raw", "Transient Analysis", names, columns)
    with pytest.raises(MeasureError, match=r"no vector v\(xdut.net_4_1_2_5\)"):
        measure(tmp_path, CASES / "stress_last.spice", "phase_injector")
