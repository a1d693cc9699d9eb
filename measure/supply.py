from dataclasses import dataclass
from pathlib import Path

from .waves import ENVELOPE, VY, MeasureError, carrier_hz, carrier_runs, drift, mean, read_carrier_run, windows

SUPPLY = "i(vsupply)"
RUNS = carrier_runs("supply")

# no input, A_hi and the overdrive
STATES = 3


@dataclass
class State:
    carrier_hz: float
    amplitude_v: float
    idd_ma: float
    drift_mv: float


def measure_run(path):
    path = Path(path)
    waves = read_carrier_run(path)
    carrier = carrier_hz(waves)
    period = 1 / carrier
    time = waves.axis

    # ngspice counts a source's current from its positive node through the source
    drawn = -waves[SUPPLY].real
    vy = waves[VY].real
    envelope = waves[ENVELOPE].real
    found = windows(waves, period)
    if len(found) != STATES:
        raise MeasureError(f"{path.name} holds {len(found)} windows, not the {STATES} states")
    states = []
    for window in found:
        amplitude = mean(time, envelope, window.start, window.end)
        current = mean(time, drawn, window.start, window.end)
        states.append(State(carrier, amplitude, current * 1e3, drift(time, vy, window, period) * 1e3))
    return states


def measure(folder):
    return [state for run in RUNS for state in measure_run(Path(folder) / run)]


def report(states):
    lines = []
    for state in states:
        lines.append(
            f"supply at {state.carrier_hz / 1e9:.3f} GHz and {state.amplitude_v:.4f} V:"
            f" {state.idd_ma:.4f} mA, vy drift {state.drift_mv:+.4f} mV"
        )
        lines.append(f"idd_ma = {state.idd_ma:.6g}")
        lines.append(f"drift_mv = {state.drift_mv:.6g}")
    return lines
