import math
from dataclasses import dataclass
from pathlib import Path

from .waves import CARRIERS_MHZ, VY, MeasureError, carrier_hz, drift, mean, read_carrier_run, read_raw, windows

PIN_CURRENT = "i(vpin)"
PIN_VOLTAGE = "v(inj)"

# the bias tee must hold vy this close to the level it was set to
HELD_V = 1e-3

# INJ wiring that extraction adds at both ends, the design review's allowance for the port ratio
WIRING_F = 15e-15


@dataclass
class Ends:
    carrier_hz: float
    vy_q: float
    vy_od: float
    c_q: float
    c_od: float
    drift_mv: float

    @property
    def ratio(self):
        return end_to_end_ratio([self.c_q, self.c_od])

    @property
    def ratio_wired(self):
        return end_to_end_ratio([self.c_q + WIRING_F, self.c_od + WIRING_F])


def capacitance(waves):
    """C = Im(I/V)/omega at the pin, from a one-point ac run."""
    frequency = waves.axis
    if len(frequency) != 1:
        raise MeasureError(f"{waves.path.name} holds {len(frequency)} frequencies, not the carrier alone")
    current = complex(waves[PIN_CURRENT][0])
    voltage = complex(waves[PIN_VOLTAGE][0])
    if voltage == 0:
        raise MeasureError(f"{waves.path.name}: no ac voltage at the pin")
    return float(frequency[0]), (current / voltage).imag / (2 * math.pi * frequency[0])


def end_to_end_ratio(curve):
    """C at the no-input end over C at the overdrive end, whatever lies between."""
    if len(curve) < 2:
        raise MeasureError(f"a C-V curve of {len(curve)} points has no two ends")
    for c in curve:
        if not math.isfinite(c) or c <= 0:
            raise MeasureError(f"a capacitance of {c} F cannot give a ratio")
    return curve[0] / curve[-1]


def held_end(folder, end, megahertz, target, carrier):
    operating = read_raw(folder / f"cv_op_{end}_{megahertz}mhz.raw", "op")
    held = float(operating[VY][0].real)
    if abs(held - target) > HELD_V:
        raise MeasureError(f"{operating.path.name}: the bias tee holds vy at {held:.4f} V, not at {target:.4f} V")

    ac = read_raw(folder / f"cv_ac_{end}_{megahertz}mhz.raw", "ac")
    frequency, c = capacitance(ac)
    if not math.isclose(frequency, carrier, rel_tol=1e-6):
        raise MeasureError(f"{ac.path.name} runs at {frequency / 1e9:.4f} GHz, not at the carrier {carrier / 1e9:.4f} GHz")
    return c


def measure_run(folder, megahertz):
    folder = Path(folder)
    transient = read_carrier_run(folder / f"cv_tran_{megahertz}mhz.raw")
    carrier = carrier_hz(transient)
    period = 1 / carrier
    time, vy = transient.axis, transient[VY].real

    found = windows(transient, period)
    if len(found) != 1:
        raise MeasureError(f"{transient.path.name} holds {len(found)} windows, not the overdrive's alone")
    window = found[0]

    # the run starts from the operating point with no input
    vy_q = float(vy[0])
    vy_od = mean(time, vy, window.start, window.end)
    shift = drift(time, vy, window, period)
    c_q = held_end(folder, "q", megahertz, vy_q, carrier)
    c_od = held_end(folder, "od", megahertz, vy_od, carrier)
    return Ends(carrier, vy_q, vy_od, c_q, c_od, shift * 1e3)


def measure(folder):
    return [measure_run(folder, megahertz) for megahertz in CARRIERS_MHZ]


def report(runs):
    lines = []
    for ends in runs:
        ratio = ends.ratio
        lines += [
            f"cv at {ends.carrier_hz / 1e9:.3f} GHz: {ends.c_q * 1e15:.3f} fF at vy {ends.vy_q:.4f} V with no input,"
            f" {ends.c_od * 1e15:.3f} fF at vy {ends.vy_od:.4f} V under the overdrive",
            f"ratio = {ratio:.6g}",
            f"ratio_wired = {ends.ratio_wired:.6g}",
            f"c_q_ff = {ends.c_q * 1e15:.6g}",
            f"c_od_ff = {ends.c_od * 1e15:.6g}",
            f"vy_q = {ends.vy_q:.6g}",
            f"vy_od = {ends.vy_od:.6g}",
            f"drift_mv = {ends.drift_mv:.6g}",
        ]
    return lines
