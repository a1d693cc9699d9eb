import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy

from .stress import check_ports, logical_lines
from .waves import CARRIER, VY, MeasureError, carrier_hz, mean, read_raw

ROOT = Path(__file__).resolve().parent.parent
SETUP = ROOT / "build" / "benches" / "phase_injector_setup.spice"
INSTANCE = "xdut"
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)

# labelled nets of the shaper, kept by extraction
DETECTOR = "vx"
LOOP_INPUT = "m"
MOS = ("sg13_hv_pmos", "sg13_hv_nmos")

# output impedance
BAND_HZ = (1e6, 2e9)
PER_DECADE = 100
# 1 kohm from VDD asks several times Ml's bound, so the limiter holds well past its knee
CLAMP_OHM = 1e3

# kick and settled window of the ringing run
KICK_A = 100e-6
KICK_AT = 5e-9
KICK_WIDTH = 1e-9
KICK_EDGE = 10e-12
RING_STEP = 10e-12
RING_WINDOW = (150e-9, 200e-9)

# mid state
MID_STOP = 200e-9
MID_SETTLED = 50e-9
MID_EDGE = 1e-9
VX_SWEEP_A = (0.0, 1e-3, 1e-6)
AMPLITUDE = "v(stability_amid)"

# loop break; at 1 kHz the inductor still isolates m by megohms and the loop gain has flattened, so
# the sweep starts there and its first point gives the dc loop gain
LOOP_HZ = (1e3, 1e10)
BREAK_HENRY = 1e3
BREAK_FARAD = 1.0
BREAK = "stability_break"
DRIVE = "stability_drive"
SOURCE = "istability_vx"
ADDED = (BREAK, DRIVE, "lstability_break", "cstability_break", "vstability_drive", SOURCE, "rstability_clamp")

STATES = {
    "rest": "no input (RFIN at 0 V)",
    "clamp": f"the clamp engaged ({CLAMP_OHM / 1e3:g} kohm from VDD to {DETECTOR})",
}


@dataclass
class Subcircuit:
    path: Path
    cell: str
    ports: list
    before: list
    opening: str
    body: list
    closing: str
    after: list


@dataclass
class Peak:
    state: str
    ohm: float
    hz: float


@dataclass
class Ringing:
    volts: float
    window: tuple


@dataclass
class Mid:
    current: float
    vy: float
    amplitude: float


@dataclass
class Loop:
    state: str
    current: float
    gain_db: float
    crossover_hz: float
    margin_deg: float


def nodes(line):
    """Every bare token after an element's name: its nets, with a model or value or two."""
    return [token.lower() for token in line.split()[1:] if "=" not in token]


def read_subcircuit(path, cell):
    """The cell's subcircuit and the lines around it, continuation lines joined and comments dropped."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read netlist {path}: {getattr(error, 'strerror', None) or error}") from None

    before, body, after = [], [], []
    opening = closing = None
    for line in logical_lines(text):
        tokens = line.lower().split()
        inside = opening is not None and closing is None
        if tokens[:2] == [".subckt", cell.lower()]:
            if opening is not None:
                raise MeasureError(f"{path} defines {cell} twice")
            opening = line
        elif inside and tokens[0] == ".subckt":
            raise MeasureError(f"{path}: a subcircuit opens inside {cell}")
        elif inside and tokens[0] == ".ends":
            closing = line
        elif inside:
            body.append(line)
        else:
            (before if opening is None else after).append(line)
    if opening is None:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    if closing is None:
        raise MeasureError(f"{path}: {cell} has no .ends")

    ports = [token for token in opening.split()[2:] if "=" not in token]
    check_ports(ports, path, cell)
    subcircuit = Subcircuit(path, cell, ports, before, opening, body, closing, after)
    taken = sorted({token for line in body for token in [line.split()[0].lower(), *nodes(line)]} & set(ADDED))
    if taken:
        raise MeasureError(f"{path}: {cell} already uses {', '.join(taken)}, which the bench adds")
    return subcircuit


def require_net(subcircuit, net):
    if not any(net in nodes(line) for line in subcircuit.body):
        raise MeasureError(f"{subcircuit.path}: {subcircuit.cell} has no net {net}")


def on_loop_input(net):
    # an extraction with rc splits a net into pieces named NET__*
    net = net.lower()
    return net == LOOP_INPUT or net.startswith(f"{LOOP_INPUT}__")


def loop_devices(subcircuit):
    """Line indices of the MOS devices whose gate lies on m, all of one kind."""
    require_net(subcircuit, LOOP_INPUT)
    found, kinds = [], set()
    for index, line in enumerate(subcircuit.body):
        if line[0].lower() != "x":
            continue
        positional = nodes(line)
        if len(positional) != 5 or positional[-1] not in MOS:
            continue
        if on_loop_input(positional[1]):
            found.append(index)
            kinds.add(positional[-1])
    if not found:
        raise MeasureError(f"{subcircuit.path}: no MOS device of {subcircuit.cell} has its gate on {LOOP_INPUT}")
    if len(kinds) > 1:
        raise MeasureError(f"{subcircuit.path}: both {' and '.join(sorted(kinds))} devices have their gate on {LOOP_INPUT}")
    return found


def moved_gate(line):
    tokens = line.split()
    bare = [i for i, token in enumerate(tokens) if i > 0 and "=" not in token]
    tokens[bare[1]] = BREAK
    return " ".join(tokens)


def copy(subcircuit, added, broken=False):
    """The netlist's text with lines added to the cell just before its .ends, and the loop input's gates moved when broken."""
    body = list(subcircuit.body)
    if broken:
        for index in loop_devices(subcircuit):
            body[index] = moved_gate(body[index])
    lines = [*subcircuit.before, subcircuit.opening, *body, *added, subcircuit.closing, *subcircuit.after]
    return "\n".join(lines) + "\n"


def supply_nets(subcircuit):
    return subcircuit.ports[0], subcircuit.ports[1]


def check_setup():
    if not SETUP.is_file():
        raise MeasureError(f"the bench setup {SETUP.relative_to(ROOT)} is missing; run make injector first")


def write_deck(folder, stem, header, netlist, elements, saved, control):
    lines = [
        f"phase injector stability, {stem}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {SETUP}",
        *elements,
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    deck = Path(folder) / f"{stem}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(deck, raws):
    folder = deck.parent
    log = deck.with_suffix(".log")

    # a raw left by an earlier run in the same folder would be read as this one's
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)

    # ngspice goes on after a failed analysis and may still exit 0, so its log is read too
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error.strerror}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    failure = FAILED.search(output)
    if done.returncode != 0 or failure:
        said = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice failed on {deck.name} ({said}); see {log}")
    for raw in raws:
        if not (folder / raw).is_file():
            raise MeasureError(f"{deck.name} wrote no {raw}; see {log}")


def sweep_line(start, stop):
    return f"ac dec {PER_DECADE} {start:g} {stop:g}"


def check_grid(waves, start, stop):
    frequency = waves.axis
    if len(frequency) < 3 or frequency[0] > start * 1.001 or frequency[-1] < stop / 10 ** (1 / PER_DECADE):
        raise MeasureError(f"{waves.path.name} does not sweep from {start:g} Hz to {stop:g} Hz")
    decades = math.log10(frequency[-1] / frequency[0])
    if len(frequency) - 1 < 40 * decades:
        raise MeasureError(f"{waves.path.name} holds {len(frequency)} points over {decades:.2f} decades, under 40 a decade")
    return frequency


def vertex(x, y, at):
    """Top of the parabola through the points before, at and after index at, on an even grid."""
    left, centre, right = y[at - 1], y[at], y[at + 1]
    curve = left - 2 * centre + right
    if curve >= 0:
        return x[at], centre
    shift = 0.5 * (left - right) / curve
    return x[at] + shift * (x[at + 1] - x[at - 1]) / 2, centre - 0.25 * (left - right) * shift


def impedance_peak(waves, state):
    frequency = check_grid(waves, *BAND_HZ)
    magnitude = numpy.abs(waves[VY])
    at = int(numpy.argmax(magnitude))
    if at == len(magnitude) - 1:
        raise MeasureError(
            f"the peak of |Z| at CTL with {STATES[state]}, {magnitude[at]:.4g} ohm, lies at the top edge of the sweep,"
            f" {frequency[at] / 1e6:.1f} MHz, so the true peak may lie above it"
        )
    if at == 0 or magnitude[at] <= 0:
        return Peak(state, float(magnitude[at]), float(frequency[at]))

    # a log grid misses a sharp peak by up to half a step, so a parabola in log-log finds its top
    logs, values = numpy.log(frequency), numpy.log(magnitude)
    top, peak = vertex(logs, values, at)
    return Peak(state, float(numpy.exp(peak)), float(numpy.exp(top)))


def output_impedance(folder, header, subcircuit, state):
    """Peak of |Z| at CTL over the band, with no input or with the clamp engaged."""
    folder = Path(folder)
    stem = f"stability_zout_{state}"
    netlist = subcircuit.path
    if state == "clamp":
        require_net(subcircuit, DETECTOR)
        vdd, _ = supply_nets(subcircuit)
        netlist = folder / "stability_clamp.spice"
        netlist.write_text(copy(subcircuit, [f"rstability_clamp {vdd} {DETECTOR} {CLAMP_OHM:g}"]))
    elif state != "rest":
        raise MeasureError(f"no output impedance state {state!r}")

    elements = ["venvelope envelope 0 dc 0", "iprobe 0 ctl dc 0 ac 1"]
    # the setup feeds INJ with an ac source of its own, which would add to the probe's response
    control = ["alter vfeed acmag=0", sweep_line(*BAND_HZ), f"write {stem}.raw"]
    deck = write_deck(folder, stem, header, netlist, elements, [VY], control)
    simulate(deck, [f"{stem}.raw"])
    return impedance_peak(read_raw(folder / f"{stem}.raw", "ac"), state)


def peak_to_peak(waves, start, end):
    time, values = waves.axis, waves[VY].real
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{waves.path.name}: the span {start * 1e9:.3f} ns to {end * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < end)
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]))
    return float(numpy.ptp(samples))


def ringing(folder, header, subcircuit):
    """Peak-to-peak of vy late after a short kick into CTL, with no input."""
    folder = Path(folder)
    stem = "stability_ring"
    # the flat top is one edge short of the width, so the pulse carries KICK_A times KICK_WIDTH
    kick = f"pulse(0 {KICK_A:g} {KICK_AT:g} {KICK_EDGE:g} {KICK_EDGE:g} {KICK_WIDTH - KICK_EDGE:g} 1)"
    elements = ["venvelope envelope 0 dc 0", f"ikick 0 ctl {kick}"]
    stop = RING_WINDOW[1]
    control = [f"tran {RING_STEP:g} {stop:g} 0 {RING_STEP:g}", f"write {stem}.raw"]
    deck = write_deck(folder, stem, header, subcircuit.path, elements, [VY], control)
    simulate(deck, [f"{stem}.raw"])
    waves = read_raw(folder / f"{stem}.raw", "tran")
    return Ringing(peak_to_peak(waves, *RING_WINDOW), RING_WINDOW)


def read_sweep(path):
    """A dc sweep raw as its swept value and vy, the sweep rising."""
    waves = read_raw(path, "dc")
    swept = next(iter(waves.traces.values())).real
    vy = waves[VY].real
    if len(swept) < 2:
        raise MeasureError(f"{waves.path.name} holds too few points")
    if numpy.any(numpy.diff(swept) <= 0):
        raise MeasureError(f"{waves.path.name}: the swept current does not rise at every point")
    return swept, vy


def first_match(swept, values, target):
    """The swept value where values first reach target, linear between points."""
    offset = values - target
    for i in range(len(offset) - 1):
        if offset[i] == 0:
            return float(swept[i])
        if offset[i] * offset[i + 1] < 0:
            return float(swept[i] - offset[i] * (swept[i + 1] - swept[i]) / (offset[i + 1] - offset[i]))
    return float(swept[-1]) if offset[-1] == 0 else None


def mid_state(folder, header, subcircuit):
    """The dc current into vx that puts vy where the carrier at a_mid puts its mean."""
    folder = Path(folder)
    stem = "stability_mid"
    require_net(subcircuit, DETECTOR)
    _, vss = supply_nets(subcircuit)
    netlist = folder / "stability_source.spice"
    netlist.write_text(copy(subcircuit, [f"{SOURCE} {vss} {DETECTOR} dc 0"]))

    elements = [f"venvelope envelope 0 pwl(0 0 {MID_EDGE:g} {{a_mid}})", "vstability_amid stability_amid 0 dc {a_mid}"]
    # ngspice names the copy's source i.xdut.istability_vx, and dc sweeps it by that name
    start, stop, step = VX_SWEEP_A
    control = [
        f"tran $&step_max {MID_STOP:g} 0 $&step_max",
        f"write {stem}.raw",
        f"dc i.{INSTANCE}.{SOURCE} {start:g} {stop:g} {step:g}",
        "write stability_sweep.raw",
    ]
    deck = write_deck(folder, stem, header, netlist, elements, [VY, CARRIER, AMPLITUDE], control)
    simulate(deck, [f"{stem}.raw", "stability_sweep.raw"])

    # the settled window ends at the stop and holds whole carrier periods
    waves = read_raw(folder / f"{stem}.raw", "tran")
    period = 1 / carrier_hz(waves)
    end = float(waves.axis[-1])
    length = math.floor(MID_SETTLED / period * (1 + 1e-9)) * period
    target = mean(waves.axis, waves[VY].real, end - length, end)
    amplitude = float(waves[AMPLITUDE].real[0])

    swept, vy = read_sweep(folder / "stability_sweep.raw")
    current = first_match(swept, vy, target)
    if current is None:
        raise MeasureError(
            f"vy's mean at a_mid, {target:.4f} V, lies outside {vy.min():.4f} V to {vy.max():.4f} V, where a current"
            f" of {swept[0] * 1e6:g} uA to {swept[-1] * 1e6:g} uA into {DETECTOR} puts it"
        )
    return Mid(current, target, amplitude)


def crossings(gain_db):
    """Fractional indices where the loop gain passes 0 dB, linear between points."""
    above = gain_db > 0
    return [i + gain_db[i] / (gain_db[i] - gain_db[i + 1]) for i in numpy.flatnonzero(above[1:] != above[:-1])]


def loop_figures(waves, state, current):
    frequency = check_grid(waves, *LOOP_HZ)
    loop = -waves[f"v({INSTANCE}.{LOOP_INPUT})"] / waves[f"v({INSTANCE}.{BREAK})"]
    gain_db = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"{waves.path.name}: the loop gain's phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, so the loop does not feed back negatively"
        )

    found = crossings(gain_db)
    if not found:
        raise MeasureError(
            f"{waves.path.name}: the loop gain, {gain_db[0]:.2f} dB at {frequency[0]:g} Hz, never passes 0 dB below {frequency[-1] / 1e9:g} GHz"
        )

    # the worst margin over every unity crossing
    margins = []
    for place in found:
        below = int(place)
        share = place - below
        hertz = math.exp((1 - share) * math.log(frequency[below]) + share * math.log(frequency[below + 1]))
        degrees = (1 - share) * phase[below] + share * phase[below + 1]
        margins.append((180 + degrees, hertz))
    margin, hertz = min(margins)
    return Loop(state, current, float(gain_db[0]), float(hertz), float(margin))


def loop_gain(folder, header, subcircuit, state, current):
    """Loop gain of the main loop, broken at the gate of the gain stage's input device, with a dc current into vx."""
    folder = Path(folder)
    stem = f"stability_loop_{state}"
    require_net(subcircuit, DETECTOR)
    _, vss = supply_nets(subcircuit)
    netlist = folder / f"{stem}.spice"
    added = [
        f"lstability_break {LOOP_INPUT} {BREAK} {BREAK_HENRY:g}",
        f"cstability_break {DRIVE} {BREAK} {BREAK_FARAD:g}",
        f"vstability_drive {DRIVE} {vss} dc 0 ac 1",
        f"{SOURCE} {vss} {DETECTOR} dc {current:.9g}",
    ]
    netlist.write_text(copy(subcircuit, added, broken=True))

    elements = ["venvelope envelope 0 dc 0"]
    saved = [f"v({INSTANCE}.{LOOP_INPUT})", f"v({INSTANCE}.{BREAK})"]
    control = ["alter vfeed acmag=0", sweep_line(*LOOP_HZ), f"write {stem}.raw"]
    deck = write_deck(folder, stem, header, netlist, elements, saved, control)
    simulate(deck, [f"{stem}.raw"])
    return loop_figures(read_raw(folder / f"{stem}.raw", "ac"), state, current)


def report(peaks, ring, mid, loops):
    lines = []
    for peak in peaks:
        lines += [
            f"|Z| at CTL with {STATES[peak.state]}: peak {peak.ohm:.4g} ohm at {peak.hz / 1e6:.2f} MHz",
            f"zout_peak_ohm = {peak.ohm:.6g}",
        ]

    start, end = ring.window
    lines += [
        f"vy with no input, {KICK_A * 1e6:g} uA for {KICK_WIDTH * 1e9:g} ns into CTL at {KICK_AT * 1e9:g} ns:"
        f" {ring.volts * 1e3:.4f} mV peak-to-peak from {start * 1e9:g} ns to {end * 1e9:g} ns",
        f"vy_pp_mv = {ring.volts * 1e3:.4f}",
    ]

    for loop in loops:
        if loop.state == "mid":
            state = (
                f"main loop at A_mid ({loop.current * 1e6:.3f} uA into {DETECTOR}, vy {mid.vy:.4f} V as with the carrier"
                f" at a_mid = {mid.amplitude * 1e3:.2f} mV)"
            )
        else:
            state = f"main loop with {STATES[loop.state]}"
        lines += [
            f"{state}: loop gain {loop.gain_db:.2f} dB at {LOOP_HZ[0] / 1e3:g} kHz",
            f"loop_gain_db = {loop.gain_db:.6g}",
            f"{state}: unity-gain crossover at {loop.crossover_hz / 1e6:.2f} MHz",
            f"crossover_mhz = {loop.crossover_hz / 1e6:.6g}",
            f"{state}: phase margin {loop.margin_deg:.2f} deg at {loop.crossover_hz / 1e6:.2f} MHz",
            f"phase_margin_deg = {loop.margin_deg:.6g}",
        ]
    return lines
