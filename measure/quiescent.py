from dataclasses import dataclass
from pathlib import Path

from .waves import VY, MeasureError, carrier_hz, drift, read_raw, windows

PIN_VOLTAGE = "v(inj)"
RUN = "quiescent.raw"


@dataclass
class Rest:
    vy: float
    inj: float
    drift_mv: float


def measure(folder):
    waves = read_raw(Path(folder) / RUN, "tran")
    period = 1 / carrier_hz(waves)
    found = windows(waves, period)
    if len(found) != 1:
        raise MeasureError(f"{RUN} holds {len(found)} windows, not one")

    # the run starts from the operating point
    vy = waves[VY].real
    return Rest(float(vy[0]), float(waves[PIN_VOLTAGE][0].real), drift(waves.axis, vy, found[0], period) * 1e3)


def report(rest):
    return [
        f"quiescent vy {rest.vy:.5f} V, inj {rest.inj:.5f} V, vy drift {rest.drift_mv:+.4f} mV",
        f"vy_mv = {rest.vy * 1e3:.6g}",
        f"vgw_v = {rest.inj - rest.vy:.6g}",
        f"drift_mv = {rest.drift_mv:.6g}",
    ]
