import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from .cases import read_entries

# figure, port whose current is read, analysis and bias points, for each case table
QUANTITIES = {
    "mos_array": [("id", "d", "op", (1, 2)), ("cgg", "g", "ac", (1, 2))],
    "res_string": [("res", "plus", "op", (1,))],
    "cap_array": [("cap", "minus", "ac", (1,))],
    "varactor_array": [("var", "w", "ac", (1, 2))],
}
FIGURES = ("id", "cgg", "res", "cap", "var")
UNITS = {"id": "A", "cgg": "F", "res": "ohm", "cap": "F", "var": "F"}
RESISTOR_DRIVE = "v(resistor)"


class ParityError(Exception):
    pass


@dataclass
class Plot:
    path: Path
    name: str
    traces: dict

    def value(self, trace, what):
        if trace not in self.traces:
            raise ParityError(f"{self.path.name} has no {trace}: {what}")
        return self.traces[trace][0]


@dataclass
class Row:
    case: str
    figure: str
    point: int
    primitive: float
    twin: float
    percent: float


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ParityError(f"cannot read {path}: {error.strerror}") from error

    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ParityError(f"{path} is not a binary ngspice raw file (no Binary: line)")
    try:
        header = data[:at].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise ParityError(f"{path} has a garbled header") from error

    fields = {}
    names = []
    listing = False
    for line in header:
        if listing and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 2 or parts[0] != str(len(names)):
                raise ParityError(f"{path} has a garbled variable line: {line.strip()!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        listing = key.strip() == "Variables"

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError) as error:
        raise ParityError(f"{path} has a garbled header: {error}") from error
    if count != len(names) or count == 0:
        raise ParityError(f"{path} announces {count} variables and lists {len(names)}")
    if points < 1:
        raise ParityError(f"{path} holds no points")

    width = 16 if "complex" in flags else 8
    payload = data[at + len(marker):]
    if len(payload) != count * points * width:
        raise ParityError(
            f"{path} holds {len(payload)} bytes of values where {count} variables at {points} points need "
            f"{count * points * width}; it is cut short or garbled"
        )
    values = numpy.frombuffer(payload, dtype="<c16" if width == 16 else "<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise ParityError(f"{path} holds values that are not finite")
    return Plot(path, fields.get("Plotname", ""), {name: values[:, i] for i, name in enumerate(names)})


def read_runs(folder):
    folder = Path(folder)
    runs = {}
    for analysis, plot_name in (("op", "operating point"), ("ac", "ac analysis")):
        for point in (1, 2):
            plot = read_raw(folder / f"parity_{analysis}_{point}.raw")
            if plot.name.lower() != plot_name:
                raise ParityError(f"{plot.path} holds a {plot.name!r} plot, not an {plot_name}")
            runs[analysis, point] = plot
    return runs


def read_cases(path):
    return read_entries(path, QUANTITIES, ParityError)


def quantity(figure, plot, port, cell):
    trace = f"i(v{port}_{cell})".lower()
    current = plot.value(trace, f"no current into {port.upper()} of {cell}")
    if figure == "id":
        return abs(current.real)
    if figure == "res":
        drive = plot.value(RESISTOR_DRIVE, "the resistor drive is missing")
        if current == 0:
            raise ParityError(f"{plot.path.name}: no current through {cell}")
        return abs(drive.real / current.real)

    # capacitance from the ac current at a 1 V drive
    frequency = plot.value("frequency", "not an ac plot").real
    return abs(current.imag) / (2 * math.pi * frequency)


def percent(primitive, twin):
    if twin == 0 or not math.isfinite(twin):
        raise ParityError(f"the twin's value {twin} cannot be a reference")
    return 100 * abs(primitive - twin) / abs(twin)


def measured_cells(plot, ports):
    cells = set()
    for trace in plot.traces:
        for port in ports:
            prefix = f"i(v{port}_"
            if trace.startswith(prefix) and trace.endswith(")"):
                cells.add(trace[len(prefix):-1])
    return cells


def compare(runs, cases):
    expected = set()
    for _, case in cases:
        expected |= {case["name"].lower(), f"twin_{case['name']}".lower()}
    ports = {port for entries in QUANTITIES.values() for _, port, _, _ in entries}
    for plot in runs.values():
        extra = measured_cells(plot, ports) - expected
        if extra:
            listed = ", ".join(sorted(extra))
            raise ParityError(f"{plot.path.name} measures {listed}, which the case file does not list")

    rows = []
    for table, case in cases:
        name = case["name"]
        for figure, port, analysis, points in QUANTITIES[table]:
            for point in points:
                plot = runs[analysis, point]
                traces = [f"i(v{port}_{cell})".lower() for cell in (name, f"twin_{name}")]
                absent = [trace for trace in traces if trace not in plot.traces]
                if absent:
                    if len(absent) == 2:
                        what = "is missing"
                    else:
                        what = "has no twin" if absent[0] == traces[1] else "has no primitive"
                    raise ParityError(f"{plot.path.name}: the pair {name} {what} (no {' or '.join(absent)})")
                primitive = quantity(figure, plot, port, name)
                twin = quantity(figure, plot, port, f"twin_{name}")
                try:
                    apart = percent(primitive, twin)
                except ParityError as error:
                    raise ParityError(f"{plot.path.name}: {name} {figure} at point {point}: {error}") from None
                rows.append(Row(name, figure, point, primitive, twin, apart))
    return rows


def worst(rows):
    # one figure per pair and kind: the worse of its bias points
    figures = {}
    for row in rows:
        key = (row.case, row.figure)
        figures[key] = max(figures.get(key, 0.0), row.percent)
    return figures


def measure(folder, cases_path):
    return compare(read_runs(folder), read_cases(cases_path))


def report(rows):
    lines = []
    figures = worst(rows)
    for case, figure in figures:
        unit = UNITS[figure]
        for row in rows:
            if (row.case, row.figure) == (case, figure):
                lines.append(
                    f"{case} {figure} at point {row.point}: primitive {row.primitive:.6e} {unit},"
                    f" twin {row.twin:.6e} {unit}, {row.percent:.4f} % apart"
                )
        lines.append(f"{figure}_pct = {figures[case, figure]:.4f}")
    return lines
