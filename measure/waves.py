import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy
from spicelib import RawRead

WINDOW = "v(window)"
CARRIER = "v(carrier)"
ENVELOPE = "v(envelope)"
VY = "v(ctl)"
ANALYSES = {"tran": "transient analysis", "ac": "ac analysis", "op": "operating point", "dc": "dc transfer characteristic"}

# carriers of the benches, in the order their reports print them
CARRIERS_MHZ = (900, 1880)
CARRIER_NAME = re.compile(r"_(\d+)mhz\.raw$")

# a window holds a whole number of periods to within this share of one period
WHOLE_PERIODS = 1e-3


class MeasureError(Exception):
    pass


@dataclass
class Waves:
    path: Path
    analysis: str
    traces: dict

    def __getitem__(self, name):
        trace = self.traces.get(name.lower())
        if trace is None:
            raise MeasureError(f"{self.path.name} has no vector {name}")
        return trace

    @property
    def axis(self):
        return self[{"tran": "time", "ac": "frequency"}[self.analysis]].real


@dataclass
class Window:
    start: float
    end: float


def read_raw(path, analysis):
    """One analysis of an ngspice raw file, every vector finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")

    # spicelib raises its own exceptions and plain ValueError or struct errors on a damaged file
    try:
        raw = RawRead(str(path), verbose=False)
        names = raw.get_trace_names()
        traces = {name.lower(): numpy.asarray(raw.get_wave(name)) for name in names}
        plot = raw.raw_params.get("Plotname", "")
        points = int(raw.raw_params.get("No. Points", -1))
    except Exception as error:
        raise MeasureError(f"{path} is not a readable raw file: {type(error).__name__}: {error}") from None

    if not traces:
        raise MeasureError(f"{path} is not a readable raw file: it holds no vectors")
    if plot.lower() != ANALYSES[analysis]:
        raise MeasureError(f"{path} holds the plot {plot!r}, not {ANALYSES[analysis]!r}")
    if points < 1 or any(len(trace) != points for trace in traces.values()):
        raise MeasureError(f"{path} announces {points} points and its vectors disagree")
    for name, trace in traces.items():
        if not numpy.all(numpy.isfinite(trace)):
            raise MeasureError(f"{path}: {name} holds values that are not finite")
    waves = Waves(path, analysis, traces)
    if analysis == "tran" and numpy.any(numpy.diff(waves.axis) <= 0):
        raise MeasureError(f"{path}: time does not rise at every point")
    return waves


def constant(waves, name):
    values = waves[name].real
    if numpy.ptp(values) > 1e-9 * max(1.0, abs(values[0])):
        raise MeasureError(f"{waves.path.name}: {name} is not constant")
    return float(values[0])


def carrier_hz(waves):
    frequency = constant(waves, CARRIER) * 1e9
    if frequency <= 0:
        raise MeasureError(f"{waves.path.name}: the carrier marker reads {frequency} Hz")
    return frequency


def carrier_runs(stem):
    """Raw file names of a bench, one a carrier, each named by its frequency (step_900mhz.raw)."""
    return [f"{stem}_{megahertz}mhz.raw" for megahertz in CARRIERS_MHZ]


def read_carrier_run(path):
    """A transient raw named by its carrier; the marker must read the frequency of the name, so that a swapped carrier fails."""
    path = Path(path)
    named = CARRIER_NAME.search(path.name)
    if not named:
        raise MeasureError(f"{path.name} does not name its carrier in MHz")
    waves = read_raw(path, "tran")
    frequency = carrier_hz(waves)
    if not math.isclose(frequency, int(named.group(1)) * 1e6, rel_tol=1e-6):
        raise MeasureError(f"{path.name}: the carrier marker reads {frequency / 1e9:.4g} GHz, not the {named.group(1)} MHz of its name")
    return waves


def crossing(time, values, i):
    # linear between points i and i + 1, at the middle of the marker's 0 to 1 step
    return float(time[i] + (0.5 - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def windows(waves, period):
    """The spans where the window marker is high, each a whole number of carrier periods."""
    time, marker = waves.axis, waves[WINDOW].real
    high = marker > 0.5
    starts = [float(time[0])] if high[0] else []
    ends = []
    for i in numpy.flatnonzero(high[1:] != high[:-1]):
        (starts if high[i + 1] else ends).append(crossing(time, marker, i))
    if len(starts) != len(ends):
        raise MeasureError(f"{waves.path.name}: a window opens at {starts[-1] * 1e9:.3f} ns and never closes")
    if not starts:
        raise MeasureError(f"{waves.path.name}: the window marker never rises")

    found = []
    for start, end in zip(starts, ends):
        periods = (end - start) / period
        if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_PERIODS:
            raise MeasureError(
                f"{waves.path.name}: the window from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns holds {periods:.4f} carrier periods,"
                " not a whole number"
            )
        found.append(Window(start, end))
    return found


def mean(time, values, start, end):
    """Time average over [start, end], linear between points."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the span {start * 1e9:.3f} ns to {end * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]))
    return float(numpy.trapezoid(samples, points) / (end - start))


def running_means(time, values, centres, length):
    """Mean over [centre - length / 2, centre + length / 2] at each centre, linear between points."""
    centres = numpy.asarray(centres, dtype=float)
    first, last = centres[0] - length / 2, centres[-1] + length / 2
    if first < time[0] or last > time[-1]:
        raise MeasureError(f"the span {first * 1e9:.3f} ns to {last * 1e9:.3f} ns lies outside the run")
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)))

    def integral(at):
        i = numpy.clip(numpy.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        into = at - time[i]
        slope = (values[i + 1] - values[i]) / (time[i + 1] - time[i])
        return area[i] + values[i] * into + slope * into**2 / 2

    return (integral(centres + length / 2) - integral(centres - length / 2)) / length


def drift(time, values, window, period):
    """Mean over the last quarter of the window less the mean over its first quarter, each whole carrier periods."""
    periods = math.floor((window.end - window.start) / 4 / period * (1 + WHOLE_PERIODS))
    if periods < 1:
        raise MeasureError(f"a window of {(window.end - window.start) * 1e9:.3f} ns is too short to give a drift")
    span = periods * period
    first = mean(time, values, window.start, window.start + span)
    last = mean(time, values, window.end - span, window.end)
    return last - first
