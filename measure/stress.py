import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy

from .waves import CARRIER, VY, WINDOW, MeasureError, carrier_hz, carrier_runs, drift, read_carrier_run, windows

TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
    "rppd": ("plus", "minus", "substrate"),
}
RESISTOR = "rppd"
GROUNDS = ("0", "gnd")

# parasitic elements of an extracted netlist, which carry no stress of their own
PARASITICS = ("c", "r")

# block ports and the bench nodes that drive them
PORTS = {"vdd": "vdd", "vss": "0", "rfin": "rfin", "inj": "inj", "ctl": "ctl"}
INSTANCE = "xdut"
RUNS = carrier_runs("stress")


@dataclass
class Device:
    name: str
    model: str
    nets: dict


@dataclass
class Extreme:
    volts: float
    device: str
    pair: tuple
    time: float


@dataclass
class Run:
    carrier_hz: float
    terminals: Extreme
    bodies: Extreme
    drift_mv: float


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("the netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_netlist(path, cell):
    """Ports and kit devices of the flat subcircuit cell, schematic or extracted."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read netlist {path}: {getattr(error, 'strerror', None) or error}") from None

    ports, body, inside = None, [], False
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                raise MeasureError(f"{path}: a subcircuit opens inside {cell}")
            if len(tokens) > 1 and tokens[1].lower() == cell.lower():
                if ports is not None:
                    raise MeasureError(f"{path} defines {cell} twice")
                ports, inside = [token for token in tokens[2:] if "=" not in token], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    if inside:
        raise MeasureError(f"{path}: {cell} has no .ends")

    devices = []
    for line in body:
        tokens = line.split()
        name, letter = tokens[0], tokens[0][0].lower()
        if letter == ".":
            continue
        if letter in PARASITICS:
            continue
        if letter != "x":
            raise MeasureError(f"{path}: {name} is neither a kit device nor a parasitic")
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional:
            raise MeasureError(f"{path}: garbled device line {line!r}")
        model, nets = positional[-1].lower(), positional[:-1]
        terminals = TERMINALS.get(model)
        if terminals is None:
            raise MeasureError(f"{path}: {name} is a {model}, which is not a device that stress can judge, so {cell} is not flat")
        if len(nets) != len(terminals):
            raise MeasureError(f"{path}: {name} ({model}) has {len(nets)} terminals, not {len(terminals)}")
        devices.append(Device(name, model, dict(zip(terminals, nets))))
    if not any(device.model != RESISTOR for device in devices):
        raise MeasureError(f"{path}: {cell} holds no MOS or MIM device")
    return ports, devices


def vector(net, ports):
    """The raw file's vector of a net inside the instance, or None for ground."""
    net = net.lower()
    if net in ports:
        node = PORTS[net]
    elif net in GROUNDS:
        node = "0"
    else:
        node = f"{INSTANCE}.{net}"
    return None if node == "0" else f"v({node})"


def saved(ports, devices):
    """Every node voltage that a device terminal reads, with the markers and vy."""
    known = {port.lower() for port in ports}
    names = {vector(net, known) for device in devices for net in device.nets.values()}
    return sorted((names - {None}) | {VY, WINDOW, CARRIER})


def pairs(device):
    names = tuple(device.nets)
    if device.model == RESISTOR:
        return [(end, "substrate") for end in ("plus", "minus")]
    return list(itertools.combinations(names, 2))


def largest(devices, voltage, time, models):
    """The greatest |V(a) - V(b)| over time and every terminal pair of the chosen devices; the first one found wins a tie."""
    worst = None
    for device in devices:
        if device.model not in models:
            continue
        for a, b in pairs(device):
            across = numpy.abs(voltage(device.nets[a]) - voltage(device.nets[b]))
            at = int(numpy.argmax(across))
            if worst is None or across[at] > worst.volts:
                worst = Extreme(float(across[at]), device.name, (a, b), float(time[at]))
    return worst


def measure_run(path, ports, devices):
    waves = read_carrier_run(path)
    period = 1 / carrier_hz(waves)
    time = waves.axis
    known = {port.lower() for port in ports}

    def voltage(net):
        name = vector(net, known)
        return numpy.zeros_like(time) if name is None else waves[name].real

    found = windows(waves, period)
    if len(found) != 1:
        raise MeasureError(f"{waves.path.name} holds {len(found)} windows, not the overdrive's alone")
    terminals = largest(devices, voltage, time, set(TERMINALS) - {RESISTOR})
    bodies = largest(devices, voltage, time, {RESISTOR})
    return Run(1 / period, terminals, bodies, drift(time, waves[VY].real, found[0], period) * 1e3)


def check_ports(ports, path, cell):
    names = [port.lower() for port in ports]
    if names != list(PORTS):
        raise MeasureError(f"{path}: {cell} has ports {' '.join(ports)}, and the bench drives {' '.join(PORTS).upper()}")


def measure(folder, netlist, cell):
    ports, devices = read_netlist(netlist, cell)
    check_ports(ports, netlist, cell)
    return [measure_run(Path(folder) / run, ports, devices) for run in RUNS]


def describe(extreme):
    a, b = extreme.pair
    return f"{extreme.volts:.4f} V across {extreme.device} from {a} to {b} at {extreme.time * 1e9:.3f} ns"


def report(runs):
    lines = []
    for run in runs:
        carrier = f"{run.carrier_hz / 1e9:.3f} GHz"
        lines += [f"stress at {carrier}: largest {describe(run.terminals)}", f"max_v = {run.terminals.volts:.6g}"]
        if run.bodies is None:
            lines.append(f"stress at {carrier}: no rppd")
        else:
            lines += [f"rppd body at {carrier}: largest {describe(run.bodies)}", f"rppd_body_v = {run.bodies.volts:.6g}"]
        lines += [f"vy drift over the overdrive window at {carrier}: {run.drift_mv:+.4f} mV", f"drift_mv = {run.drift_mv:.6g}"]
    return lines
