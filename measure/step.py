from dataclasses import dataclass
from pathlib import Path

import numpy

from .waves import ENVELOPE, VY, MeasureError, carrier_hz, carrier_runs, drift, mean, read_carrier_run, running_means, windows

INJ = "v(inj)"
VX = "v(xdut.vx)"
RFIN = "v(rfin)"
RUNS = carrier_runs("step")
STEPS = 4

# the deck's INJ feed
FEED_V = 1.0

SETTLE_BAND_V = 2e-3

# under twice the settle band, the one-period mean across the step can already lie inside the band,
# so a smaller change counts as none
LEAST_CHANGE_V = 2 * SETTLE_BAND_V

# a step lies on a zero crossing to within this share of one carrier period
ON_CROSSING = 1e-3


@dataclass
class Step:
    carrier_hz: float
    time: float
    edge: str
    crossing: str
    envelope: tuple
    vy: tuple
    delay_ns: float
    vgw_delay_ns: float
    inj_kick_mv: float
    settle_ns: float
    overshoot_pct: float
    rectifier_ns: float | None = None
    filter_ns: float | None = None
    loop_ns: float | None = None


@dataclass
class Level:
    carrier_hz: float
    start: float
    end: float
    drift_mv: float


@dataclass
class Run:
    carrier_hz: float
    steps: list
    levels: list


def span(time, values, start, end):
    """Points of the run inside [start, end], the ends interpolated."""
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    return points, numpy.interp(points, time, values)


def crossings(time, values, level):
    """Times where the linear interpolant crosses level, each with True for upward."""
    above = values >= level
    found = []
    for i in numpy.flatnonzero(above[1:] != above[:-1]):
        at = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
        found.append((float(at), bool(above[i + 1])))
    return found


def first_crossing(time, values, level, upward, start, end):
    """First crossing of level in the given direction inside [start, end], or None."""
    points, samples = span(time, values, start, end)
    for at, rising in crossings(points, samples, level):
        if rising == upward and at > start:
            return at
    return None


def largest_deviation(time, values, reference, start, end):
    """Largest |values - reference| inside [start, end]."""
    _, samples = span(time, values, start, end)
    return float(numpy.max(numpy.abs(samples - reference)))


def settle_time(time, values, target, band, length, start, end):
    """Time from start after which the one-period sliding mean stays within band of target, up to end."""
    centres, _ = span(time, values, start, end - length / 2)
    averaged = running_means(time, values, centres, length)
    outside = numpy.abs(averaged - target) > band
    if outside[-1]:
        raise MeasureError(
            f"the sliding mean is still {(averaged[-1] - target) * 1e3:+.3f} mV off at {centres[-1] * 1e9:.3f} ns"
        )
    if not outside.any():
        raise MeasureError(f"the sliding mean lies within {band * 1e3:g} mV from {centres[0] * 1e9:.3f} ns on")

    # the band edge between the last point outside and the next, the sliding mean being smooth
    i = int(numpy.flatnonzero(outside)[-1])
    edge = target + band * numpy.sign(averaged[i] - target)
    at = centres[i] + (edge - averaged[i]) * (centres[i + 1] - centres[i]) / (averaged[i + 1] - averaged[i])
    return float(at - start)


def overshoot(time, values, levels, length, start, end):
    """Largest excursion of the one-period sliding mean past the new level, in percent of the step."""
    low, high = levels
    centres, _ = span(time, values, start + length / 2, end - length / 2)
    beyond = (running_means(time, values, centres, length) - high) * numpy.sign(high - low)
    return max(0.0, float(numpy.max(beyond)) / abs(high - low) * 100)


def carrier_crossing(time, carrier, name):
    """Rising or falling, for a step on a zero crossing of sin(2 pi fc t)."""
    phase = (time * carrier) % 1.0
    if min(phase, 1.0 - phase) <= ON_CROSSING:
        return "rising"
    if abs(phase - 0.5) <= ON_CROSSING:
        return "falling"
    raise MeasureError(
        f"{name}: the step at {time * 1e9:.4f} ns lies at {phase:.4f} of a carrier period, not on a zero crossing"
    )


def window_means(time, values, before, after, what, name):
    low, high = (mean(time, values, window.start, window.end) for window in (before, after))
    if abs(high - low) < LEAST_CHANGE_V:
        raise MeasureError(
            f"{name}: {what} changes by {(high - low) * 1e3:+.4f} mV between the windows ending at"
            f" {before.end * 1e9:.3f} ns and {after.end * 1e9:.3f} ns, under the {LEAST_CHANGE_V * 1e3:g} mV that can be timed"
        )
    return low, high


def step_time(time, envelope, middle, before, after, name):
    found = [at for at, _ in crossings(*span(time, envelope, before.start, after.end), middle)]
    for at in found:
        for window in (before, after):
            if window.start < at < window.end:
                raise MeasureError(
                    f"{name}: the envelope steps at {at * 1e9:.4f} ns, inside the window from {window.start * 1e9:.3f} ns"
                    f" to {window.end * 1e9:.3f} ns"
                )
    if len(found) != 1:
        raise MeasureError(
            f"{name}: the envelope crosses its midpoint {len(found)} times between {before.end * 1e9:.3f} ns and"
            f" {after.start * 1e9:.3f} ns, not once"
        )
    return found[0]


def delay(time, values, before_after, start, end, what, name):
    low, high = before_after
    at = first_crossing(time, values, (low + high) / 2, high > low, start, end)
    if at is None:
        raise MeasureError(
            f"{name}: {what} never crosses {(low + high) / 2:.4f} V {'upward' if high > low else 'downward'}"
            f" between the step at {start * 1e9:.4f} ns and {end * 1e9:.3f} ns"
        )
    return at - start


def conduction_start(time, rfin, start, period, name):
    """First downward zero crossing of rfin at or after the step, where M1 starts a conducting half-cycle."""
    # the envelope's edge begins on the carrier's crossing, so an unloaded rfin crosses half an edge
    # before the step's midpoint; a crossing within the step's own tolerance counts as at the step
    early = ON_CROSSING * period
    at = first_crossing(time, rfin, 0.0, False, start - early, start + period)
    if at is None:
        raise MeasureError(
            f"{name}: v(rfin) does not cross zero downward within one carrier period after the step at {start * 1e9:.4f} ns"
        )
    return max(at, start)


def mean_crossing(time, values, levels, period, start, end, what, name):
    """First time the one-period sliding mean crosses halfway between levels, searched from half a period before start."""
    low, high = levels
    middle = (low + high) / 2
    centres, _ = span(time, values, start - period / 2, end - period / 2)
    averaged = running_means(time, values, centres, period)
    at = first_crossing(centres, averaged, middle, high > low, centres[0], centres[-1])
    if at is None:
        raise MeasureError(
            f"{name}: the one-period mean of {what} never crosses {middle:.4f} V {'upward' if high > low else 'downward'}"
            f" between {centres[0] * 1e9:.4f} ns and {centres[-1] * 1e9:.3f} ns, around the step at {start * 1e9:.4f} ns"
        )
    return at


def split_delay(waves, carrier, before, after, step):
    """Rectifier, filter and loop parts of the step's delay in ns, from labelled nets only."""
    name = waves.path.name
    time = waves.axis
    period = 1 / carrier
    start = step.time
    vx = waves[VX].real
    rfin = waves[RFIN].real

    conducting = conduction_start(time, rfin, start, period, name)
    try:
        vx_levels = window_means(time, vx, before, after, "vx", name)
    except MeasureError as error:
        raise MeasureError(f"{error}, so the step at {start * 1e9:.4f} ns cannot be split") from None

    # the centred mean sees half a period ahead, so a fast detector can reach 50% before its first
    # conducting half-cycle and the filter part comes out negative; it stays signed so that the loop
    # part does not carry the carrier's half period
    vx_at = mean_crossing(time, vx, vx_levels, period, start, after.end, "vx", name)
    rectifier_ns = (conducting - start) * 1e9
    filter_ns = (vx_at - conducting) * 1e9
    loop_ns = step.delay_ns - rectifier_ns - filter_ns
    if loop_ns < 0:
        raise MeasureError(
            f"{name}: vy crosses its 50% level at {start * 1e9 + step.delay_ns:.4f} ns, {-loop_ns * 1e3:.1f} ps before the"
            f" one-period mean of vx does at {vx_at * 1e9:.4f} ns, after the step at {start * 1e9:.4f} ns"
        )
    return rectifier_ns, filter_ns, loop_ns


def measure_step(waves, carrier, before, after):
    name = waves.path.name
    time = waves.axis
    period = 1 / carrier
    envelope = waves[ENVELOPE].real
    vy = waves[VY].real
    inj = waves[INJ].real
    vgw = inj - vy

    amplitudes = window_means(time, envelope, before, after, "the envelope", name)
    start = step_time(time, envelope, sum(amplitudes) / 2, before, after, name)
    crossing = carrier_crossing(start, carrier, name)
    vy_levels = window_means(time, vy, before, after, "vy", name)
    vgw_levels = window_means(time, vgw, before, after, "V(INJ) - vy", name)

    vy_delay = delay(time, vy, vy_levels, start, after.end, "vy", name)
    vgw_delay = delay(time, vgw, vgw_levels, start, after.end, "V(INJ) - vy", name)
    try:
        settle = settle_time(time, vy, vy_levels[1], SETTLE_BAND_V, period, start, after.end)
    except MeasureError as error:
        raise MeasureError(
            f"{name}: vy does not settle within the window after the step at {start * 1e9:.4f} ns: {error}"
        ) from None

    return Step(
        carrier_hz=carrier,
        time=start,
        edge="up" if amplitudes[1] > amplitudes[0] else "down",
        crossing=crossing,
        envelope=amplitudes,
        vy=vy_levels,
        delay_ns=vy_delay * 1e9,
        vgw_delay_ns=vgw_delay * 1e9,
        inj_kick_mv=largest_deviation(time, inj, FEED_V, start, after.start) * 1e3,
        settle_ns=settle * 1e9,
        overshoot_pct=overshoot(time, vy, vy_levels, period, start, after.end),
    )


def measure_run(path):
    path = Path(path)
    waves = read_carrier_run(path)
    carrier = carrier_hz(waves)
    period = 1 / carrier
    found = windows(waves, period)
    if len(found) != STEPS + 1:
        raise MeasureError(f"{path.name} holds {len(found)} windows, not the {STEPS + 1} around {STEPS} steps")

    pairs = list(zip(found, found[1:]))
    steps = [measure_step(waves, carrier, before, after) for before, after in pairs]

    # split every delay only once all steps are measured, so that a run without vx or rfin still
    # reports a step's own fault first
    for step, (before, after) in zip(steps, pairs):
        step.rectifier_ns, step.filter_ns, step.loop_ns = split_delay(waves, carrier, before, after, step)

    vy = waves[VY].real
    levels = [Level(carrier, window.start, window.end, drift(waves.axis, vy, window, period) * 1e3) for window in found]
    return Run(carrier, steps, levels)


def measure(folder):
    return [measure_run(Path(folder) / run) for run in RUNS]


def report(runs):
    lines = []
    for run in runs:
        for step in run.steps:
            lines.append(
                f"step at {step.carrier_hz / 1e9:.3f} GHz, {step.time * 1e9:.4f} ns: envelope {step.edge}"
                f" {step.envelope[0]:.4f} V to {step.envelope[1]:.4f} V at a {step.crossing} zero crossing,"
                f" vy {step.vy[0]:.4f} V to {step.vy[1]:.4f} V; delay {step.delay_ns:.4f} ns,"
                f" V_GW delay {step.vgw_delay_ns:.4f} ns, INJ kick {step.inj_kick_mv:.3f} mV, settle {step.settle_ns:.3f} ns,"
                f" overshoot {step.overshoot_pct:.2f}%; rectifier {step.rectifier_ns:.4f} ns, filter {step.filter_ns:.4f} ns,"
                f" loop {step.loop_ns:.4f} ns"
            )
            lines.append(f"delay_ns = {step.delay_ns:.6g}")
            lines.append(f"vgw_delay_ns = {step.vgw_delay_ns:.6g}")
            lines.append(f"inj_kick_mv = {step.inj_kick_mv:.6g}")
            lines.append(f"settle_ns = {step.settle_ns:.6g}")
            lines.append(f"overshoot_pct = {step.overshoot_pct:.6g}")
            lines.append(f"rectifier_ns = {step.rectifier_ns:.6g}")
            lines.append(f"filter_ns = {step.filter_ns:.6g}")
            lines.append(f"loop_ns = {step.loop_ns:.6g}")
        for level in run.levels:
            lines.append(
                f"vy drift at {level.carrier_hz / 1e9:.3f} GHz over {level.start * 1e9:.3f} ns to {level.end * 1e9:.3f} ns:"
                f" {level.drift_mv:+.4f} mV"
            )
            lines.append(f"drift_mv = {level.drift_mv:.6g}")
    return lines
