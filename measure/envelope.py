import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from .waves import ENVELOPE, VY, WHOLE_PERIODS, MeasureError, carrier_hz, carrier_runs, read_carrier_run, running_means, windows

RUNS = carrier_runs("envelope")
TONES_MHZ = (5, 15, 25, 35, 45, 65, 85, 115, 155, 205, 255, 305)

# each tone of the stimulus is this share of the mean envelope
DEPTH = 0.01
# a tone fitted under this share of its expected amplitude is missing
MISSING = 0.1
SAMPLES_PER_PERIOD = 16
HALF_POWER_DB = 20 * math.log10(1 / math.sqrt(2))
# under this many volts of vy per envelope volt at the first tone the path is dead
FLOOR = 0.01


@dataclass
class Fit:
    level: float
    slope: float
    phasors: numpy.ndarray


@dataclass
class Response:
    carrier_hz: float
    gain: float
    db: list
    bw_mhz: float
    kind: str
    drift_mv: float

    @property
    def peaking_db(self):
        """Greatest rise of any tone over the 5 MHz tone, 0 for a response that never rises."""
        return max(0.0, max(self.db))


def grid(window, period):
    """Whole samples per carrier period over the window, its end left out."""
    periods = round((window.end - window.start) / period)
    count = periods * SAMPLES_PER_PERIOD
    return window.start + numpy.arange(count) * ((window.end - window.start) / count)


def fit(samples, means, middle, period):
    """Least squares on {1, t - t_mid, cos and sin at each tone}; phasors of cos(2 pi f (t - t_mid))."""
    offset = samples - middle
    columns = [numpy.ones_like(offset), offset]
    for tone in TONES_MHZ:
        angle = 2 * math.pi * tone * 1e6 * offset
        columns += [numpy.cos(angle), numpy.sin(angle)]
    basis = numpy.column_stack(columns)
    solution, _, rank, _ = numpy.linalg.lstsq(basis, means, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"the fit over {len(samples)} samples has rank {rank} of {basis.shape[1]}")

    # undo the period mean's sinc
    shrink = numpy.sinc(numpy.array(TONES_MHZ) * 1e6 * period)
    return Fit(float(solution[0]), float(solution[1]), (solution[2::2] - 1j * solution[3::2]) / shrink)


def bandwidth(gain, db):
    """-3 dB frequency in MHz and its kind: crossing, lower bound or dead."""
    if gain < FLOOR:
        return 0.0, "dead"
    for i in range(1, len(TONES_MHZ)):
        if db[i] < HALF_POWER_DB:
            share = (HALF_POWER_DB - db[i - 1]) / (db[i] - db[i - 1])
            low, high = math.log(TONES_MHZ[i - 1]), math.log(TONES_MHZ[i])
            return math.exp(low + share * (high - low)), "crossing"
    return float(TONES_MHZ[-1]), "lower bound"


def response(name, carrier, time, envelope, vy, window):
    period = 1 / carrier
    span = window.end - window.start
    if span * TONES_MHZ[0] * 1e6 < 1 - WHOLE_PERIODS:
        raise MeasureError(f"{name}: the window of {span * 1e9:.3f} ns is shorter than one period of the {TONES_MHZ[0]} MHz tone")
    samples = grid(window, period)
    middle = (window.start + window.end) / 2

    # each sample is the mean over one carrier period around it, because the ramp term is not
    # orthogonal to the carrier ripple on the grid: on an RC stand-in at 0.9 GHz the ripple at 2 fc
    # read as 10 uV of drift and moved |H| at 5 MHz by 1.8 %
    stimulus = fit(samples, running_means(time, envelope, samples, period), middle, period)
    output = fit(samples, running_means(time, vy, samples, period), middle, period)

    # every tone present in the envelope
    if stimulus.level <= 0:
        raise MeasureError(f"{name}: the envelope averages {stimulus.level:.4g} V over the window")
    expected = DEPTH * stimulus.level
    for tone, phasor in zip(TONES_MHZ, stimulus.phasors):
        if abs(phasor) < MISSING * expected:
            raise MeasureError(
                f"{name}: the {tone} MHz tone of the envelope is {abs(phasor) * 1e3:.4g} mV, under a tenth of the"
                f" expected {expected * 1e3:.4g} mV"
            )

    transfer = output.phasors / stimulus.phasors
    gain = float(abs(transfer[0]))
    with numpy.errstate(divide="ignore", invalid="ignore"):
        db = [float(value) for value in 20 * numpy.log10(abs(transfer) / gain)]
    bw, kind = bandwidth(gain, db)
    return Response(carrier, gain, db, bw, kind, output.slope * span * 1e3)


def measure_run(path):
    path = Path(path)
    waves = read_carrier_run(path)
    carrier = carrier_hz(waves)
    found = windows(waves, 1 / carrier)
    if len(found) != 1:
        raise MeasureError(f"{path.name} holds {len(found)} windows, not one")
    return response(path.name, carrier, waves.axis, waves[ENVELOPE].real, waves[VY].real, found[0])


def measure(folder):
    return [measure_run(Path(folder) / run) for run in RUNS]


def report(responses):
    lines = []
    for run in responses:
        tones = " ".join(f"{tone}:{db:+.2f}" for tone, db in zip(TONES_MHZ, run.db))
        lines.append(
            f"envelope at {run.carrier_hz / 1e9:.3f} GHz: |H| {run.gain:.4g} V/V at {TONES_MHZ[0]} MHz,"
            f" dB {tones}, bw {run.bw_mhz:.2f} MHz, vy drift {run.drift_mv:+.4f} mV"
        )
        if run.kind == "lower bound":
            lines.append(
                f"envelope at {run.carrier_hz / 1e9:.3f} GHz: no tone falls below -3 dB, so {TONES_MHZ[-1]} MHz is a lower bound"
            )
        elif run.kind == "dead":
            lines.append(
                f"envelope at {run.carrier_hz / 1e9:.3f} GHz: |H| at {TONES_MHZ[0]} MHz is under the {FLOOR} V/V floor,"
                " the path is dead"
            )
        lines.append(f"bw_mhz = {run.bw_mhz:.6g}")
        lines.append(f"peaking_db = {run.peaking_db:.6g}")
        lines.append(f"drift_mv = {run.drift_mv:.6g}")
    return lines
