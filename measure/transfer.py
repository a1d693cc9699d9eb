import math
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy

from .waves import ENVELOPE, VY, MeasureError, carrier_hz, carrier_runs, drift, mean, read_carrier_run, running_means, windows

RUNS = carrier_runs("transfer")

# the operating point with no input, then eleven amplitudes
LEVELS = 11

# the no-input window reads 0 V to within the rounding of its mean, and each level must clear the
# one before by as much, because a repeated level can read one ulp higher
ROUNDING_V = 1e-9
FLOOR_V = 1e-3


@dataclass
class Fit:
    exponent: float
    offset_db: float
    residuals_db: list

    @property
    def dev_db(self):
        return max(abs(residual) for residual in self.residuals_db)


@dataclass
class Run:
    carrier_hz: float
    quiescent_v: float
    amplitudes_v: list
    changes_v: list
    fit: Fit
    range_db: float
    drifts_mv: list
    ripple_mv: float


def levels(amplitudes):
    """The set amplitudes after the no-input window, checked to start at zero and rise."""
    if abs(amplitudes[0]) > ROUNDING_V:
        raise MeasureError(f"the envelope reads {amplitudes[0]:.6g} V in the no-input window, not 0 V")
    steps = amplitudes[1:]
    for lower, upper in zip(steps, steps[1:]):
        if not upper > lower + ROUNDING_V:
            raise MeasureError(f"the amplitudes do not rise: {upper:.6g} V follows {lower:.6g} V")
    if not steps[0] > 0:
        raise MeasureError(f"the first amplitude reads {steps[0]:.6g} V")
    return steps


def changes(quiescent, means, amplitudes):
    """Settled change of vy at each level, as a magnitude; one sign along the staircase."""
    found = [level - quiescent for level in means]
    for change, amplitude in zip(found, amplitudes):
        if abs(change) < FLOOR_V:
            raise MeasureError(
                f"vy moves {change * 1e3:+.4f} mV at {amplitude:.5g} V, under the {FLOOR_V * 1e3:g} mV floor"
            )
    for index in range(1, len(found)):
        before, change = found[index - 1], found[index]
        if (change > 0) != (before > 0):
            raise MeasureError(
                f"vy's change turns from {before * 1e3:+.4f} mV at {amplitudes[index - 1]:.5g} V"
                f" to {change * 1e3:+.4f} mV at {amplitudes[index]:.5g} V"
            )
    return [abs(change) for change in found]


def fit(amplitudes, magnitudes):
    """Least-squares power law of the change against the amplitude, in dB."""
    x = 20 * numpy.log10(numpy.asarray(amplitudes, dtype=float))
    y = 20 * numpy.log10(numpy.asarray(magnitudes, dtype=float))
    exponent, offset = numpy.polyfit(x, y, 1)
    residuals = y - (exponent * x + offset)
    return Fit(float(exponent), float(offset), [float(residual) for residual in residuals])


def range_db(amplitudes):
    """20 log10 of the top amplitude over the bottom one, to 0.01 dB, halves away from zero."""
    ratio = 20 * math.log10(max(amplitudes) / min(amplitudes))

    # rounds the shortest decimal form of the float, so 19.999999999999996 reads 20.00
    return float(Decimal(repr(ratio)).quantize(Decimal("0.01"), rounding=ROUND_HALF_UP))


def ripple(time, values, window, period):
    """Largest distance of vy from its one-period running mean inside the window (V)."""
    inside = (time >= window.start + period / 2) & (time <= window.end - period / 2)
    if not inside.any():
        raise MeasureError(f"a window of {(window.end - window.start) * 1e9:.3f} ns is too short to give a ripple")
    return float(numpy.max(numpy.abs(values[inside] - running_means(time, values, time[inside], period))))


def measure_run(path):
    path = Path(path)
    waves = read_carrier_run(path)
    carrier = carrier_hz(waves)
    period = 1 / carrier
    time = waves.axis
    vy = waves[VY].real
    envelope = waves[ENVELOPE].real

    found = windows(waves, period)
    if len(found) != LEVELS + 1:
        raise MeasureError(f"{path.name} holds {len(found)} windows, not {LEVELS + 1}")
    amplitudes = [mean(time, envelope, window.start, window.end) for window in found]
    means = [mean(time, vy, window.start, window.end) for window in found]
    drifts = [drift(time, vy, window, period) * 1e3 for window in found]

    try:
        steps = levels(amplitudes)
        magnitudes = changes(means[0], means[1:], steps)
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    top = ripple(time, vy, found[-1], period) * 1e3
    return Run(carrier, means[0], steps, magnitudes, fit(steps, magnitudes), range_db(steps), drifts, top)


def measure(folder):
    return [measure_run(Path(folder) / run) for run in RUNS]


def report(runs):
    lines = []
    for run in runs:
        steps = ", ".join(
            f"{amplitude:.5f} V {change * 1e3:.4f} mV {residual:+.4f} dB"
            for amplitude, change, residual in zip(run.amplitudes_v, run.changes_v, run.fit.residuals_db)
        )
        lines.append(
            f"transfer at {run.carrier_hz / 1e9:.3f} GHz: quiescent vy {run.quiescent_v:.5f} V,"
            f" exponent {run.fit.exponent:.4f}, amplitude dvy residual: {steps}"
        )
        lines.append(f"dev_db = {run.fit.dev_db:.6g}")
        lines.append(f"range_db = {run.range_db:.2f}")
        lines.extend(f"drift_mv = {drift_mv:.6g}" for drift_mv in run.drifts_mv)
        lines.append(f"carrier ripple on vy at {run.amplitudes_v[-1]:.5f} V: {run.ripple_mv:.4f} mV peak")
        lines.append(f"ripple_mv = {run.ripple_mv:.6g}")
    return lines
