import argparse
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .cases import read_entries

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
PASSIVES = ("rppd", "cap_cmim")
TABLES = ("mos_array", "res_string", "cap_array", "varactor_array")
TOLERANCE_PERCENT = Decimal(1)
PENDING_KEY = "irolay:check:parity_geometry:"
SCALES = {
    "t": Decimal("1e12"),
    "g": Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k": Decimal("1e3"),
    "m": Decimal("1e-3"),
    "u": Decimal("1e-6"),
    "n": Decimal("1e-9"),
    "p": Decimal("1e-12"),
    "f": Decimal("1e-15"),
}

# units of the messages, as Magic writes them
SHOWN = {"w": "u", "l": "u", "ps": "u", "pd": "u", "as": "p", "ad": "p"}


class GeometryError(Exception):
    pass


def show(key, value):
    suffix = SHOWN.get(key)
    if suffix is None:
        return f"{value.normalize():f}" if isinstance(value, Decimal) else str(value)
    return f"{(value / SCALES[suffix]).normalize():f}{suffix}"


@dataclass
class Device:
    name: str
    model: str
    nets: list
    parameters: dict = field(default_factory=dict)

    def size(self, key, default=None):
        if key in self.parameters:
            return self.parameters[key]
        if default is None:
            raise GeometryError(f"device {self.name} ({self.model}) has no {key}")
        return default


def number(text):
    text = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return Decimal(text[: -len(suffix)]) * SCALES[suffix]
            except InvalidOperation:
                break
    try:
        return Decimal(text)
    except InvalidOperation:
        raise GeometryError(f"{text!r} is not a number") from None


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GeometryError(f"cannot read netlist {path}: {getattr(error, 'strerror', None) or error}") from error

    # join continuation lines
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1:
        raise GeometryError(f"netlist {path} does not hold exactly one subcircuit")

    devices = []
    for line in lines:
        if line[0].lower() != "x":
            continue
        tokens = line.split()
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise GeometryError(f"netlist {path}: garbled device line {line!r}")
        device = Device(tokens[0], positional[-1].lower(), positional[:-1])
        if device.model not in MOS + PASSIVES:
            raise GeometryError(f"netlist {path}: device {device.name} is a {device.model}, which is not compared")
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                try:
                    device.parameters[key.lower()] = number(value)
                except GeometryError as error:
                    raise GeometryError(f"netlist {path}: device {device.name}: {key} = {error}") from None
        devices.append(device)
    if not devices:
        raise GeometryError(f"netlist {path} holds no device")
    return devices


def oriented(device):
    # source side first, on port S where the device touches it, so swapped fingers compare alike
    if len(device.nets) != 4:
        raise GeometryError(f"device {device.name} ({device.model}) has {len(device.nets)} terminals, not 4")
    drain = (device.nets[0], device.size("ad", Decimal(0)), device.size("pd", Decimal(0)))
    source = (device.nets[2], device.size("as", Decimal(0)), device.size("ps", Decimal(0)))
    if drain[0] == "S" or (source[0] != "S" and drain[0] > source[0]):
        drain, source = source, drain
    return {
        "model": device.model,
        "w": device.size("w"),
        "l": device.size("l"),
        "m": device.size("m", Decimal(1)),
        "nets": (source[0], drain[0]),
        "as": source[1],
        "ad": drain[1],
        "ps": source[2],
        "pd": drain[2],
    }


def apart_percent(value, reference):
    if reference == 0:
        return Decimal(0) if value == 0 else Decimal("Infinity")
    return abs(value - reference) / abs(reference) * 100


def beyond_tolerance(label, name, key, mine, other):
    """The message for two areas or perimeters more than the tolerance apart, else None."""
    apart = apart_percent(mine, other)
    if apart <= TOLERANCE_PERCENT:
        return None
    return (
        f"{label}: {name} {show(key, mine)} against {show(key, other)} in the twin, "
        f"{apart:.2f} % apart (at most {TOLERANCE_PERCENT} %)"
    )


def compare_fingers(primitive, twin):
    # Magic writes one device per finger, so fingers are counted per model and length
    def fingers(devices):
        counts = {}
        for device in devices:
            if device.model in MOS:
                key = (device.model, device.size("l"))
                counts[key] = counts.get(key, 0) + device.size("ng", Decimal(1))
        return counts

    ours, theirs = fingers(primitive), fingers(twin)
    failures = []
    for key in sorted(set(ours) | set(theirs), key=str):
        if ours.get(key, 0) != theirs.get(key, 0):
            failures.append(
                f"{key[0]} l={show('l', key[1])}: ng {ours.get(key, 0)} fingers "
                f"against {theirs.get(key, 0)} in the twin"
            )
    return failures


def compare_tied(ours, theirs):
    # Magic gives a net's diffusion that no finger claims as its drain to one finger's source,
    # and which finger it picks is arbitrary where drain and source are one net (a varactor),
    # so such fingers are compared by their totals over the net
    def totals(records):
        found = {}
        for record in records:
            key = (record["model"], record["w"], record["l"], record["m"], record["nets"][0])
            count, area, perimeter = found.get(key, (0, Decimal(0), Decimal(0)))
            found[key] = (count + 1, area + record["as"] + record["ad"], perimeter + record["ps"] + record["pd"])
        return found

    mine, other = totals(ours), totals(theirs)
    failures = []
    for key in sorted(set(mine) | set(other), key=str):
        model, width, length, _, net = key
        label = f"MOS devices on {net} alone ({model} w={show('w', width)} l={show('l', length)})"
        if key not in mine or key not in other:
            failures.append(f"{label}: {mine.get(key, (0,))[0]} against {other.get(key, (0,))[0]} in the twin")
            continue
        if mine[key][0] != other[key][0]:
            failures.append(f"{label}: {mine[key][0]} against {other[key][0]} in the twin")
        for name, shown, index in (("as + ad", "as", 1), ("ps + pd", "ps", 2)):
            failures.append(beyond_tolerance(label, name, shown, mine[key][index], other[key][index]))
    return [failure for failure in failures if failure]


def compare_mos(primitive, twin):
    exact = ("model", "w", "l", "m", "nets")
    close = ("as", "ad", "ps", "pd")

    def records(devices, tied):
        found = [oriented(device) for device in devices if device.model in MOS]
        found = [record for record in found if (record["nets"][0] == record["nets"][1]) == tied]
        return sorted(found, key=lambda record: tuple(record[key] for key in exact + close))

    failures = compare_tied(records(primitive, True), records(twin, True))
    ours, theirs = records(primitive, False), records(twin, False)
    if len(ours) != len(theirs):
        failures.append(f"{len(ours)} MOS devices against {len(theirs)} in the twin")
    for index, (mine, other) in enumerate(zip(ours, theirs)):
        label = f"MOS device {index + 1} ({mine['model']} w={show('w', mine['w'])} l={show('l', mine['l'])})"
        for key in exact:
            if mine[key] != other[key]:
                failures.append(f"{label}: {key} {show(key, mine[key])} against {show(key, other[key])} in the twin")
        for key in close:
            failures.append(beyond_tolerance(label, key, key, mine[key], other[key]))
    return [failure for failure in failures if failure]


def compare_passives(primitive, twin):
    def records(devices):
        return sorted(
            (device.model, device.size("w"), device.size("l"), device.size("m", Decimal(1)))
            for device in devices
            if device.model in PASSIVES
        )

    ours, theirs = records(primitive), records(twin)
    failures = []
    if len(ours) != len(theirs):
        failures.append(f"{len(ours)} passive devices against {len(theirs)} in the twin")
    for index, (mine, other) in enumerate(zip(ours, theirs)):
        for key, value, reference in zip(("model", "w", "l", "m"), mine, other):
            if value != reference:
                failures.append(
                    f"{mine[0]} device {index + 1}: {key} {show(key, value)} against {show(key, reference)} in the twin"
                )
    return failures


def compare_devices(primitive, twin):
    return compare_fingers(primitive, twin) + compare_mos(primitive, twin) + compare_passives(primitive, twin)


def read_cases(path):
    return [entry["name"] for _, entry in read_entries(path, TABLES, GeometryError)]


def read_pending(path):
    """Cases whose comparison is a known miss, from rows irolay:check:parity_geometry:CASE."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GeometryError(f"cannot read pending list {path}: {getattr(error, 'strerror', None) or error}") from error
    return {line.split()[0][len(PENDING_KEY):] for line in text.splitlines() if line.startswith(PENDING_KEY)}


def check(cases_path, folder):
    folder = Path(folder)
    results = []
    for name in read_cases(cases_path):
        try:
            primitive = read_netlist(folder / f"{name}.spice")
            twin = read_netlist(folder / f"twin_{name}.spice")
            failures = compare_devices(primitive, twin)
        except GeometryError as error:
            failures = [str(error)]
        results.append((name, failures))
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="extracted device geometry of each primitive against its PCell twin")
    parser.add_argument("--cases", type=Path, default=Path("tests/cases/primitives.toml"))
    parser.add_argument("--netlists", type=Path, default=Path("build/signoff/primitives/netlists"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    arguments = parser.parse_args(arguments)

    try:
        results = check(arguments.cases, arguments.netlists)
        pending = read_pending(arguments.pending)
    except GeometryError as error:
        print(f"geometry: {error}", file=sys.stderr)
        return 1

    failed = opened = 0
    for name, failures in results:
        if failures and name in pending:
            opened += 1
            for failure in failures:
                print(f"open {name}: {failure} [{PENDING_KEY}{name} in {arguments.pending}]")
        elif failures:
            failed += 1
            for failure in failures:
                print(f"FAIL {name}: {failure}")
        elif name in pending:
            failed += 1
            print(f"FAIL {name}: nothing fails under the pending row {PENDING_KEY}{name}: remove the row")
        else:
            print(f"pass {name}: extracted devices agree with twin_{name}")
    names = {name for name, _ in results}
    for name in sorted(pending - names):
        failed += 1
        print(f"FAIL {name}: the pending row {PENDING_KEY}{name} names no case")
    agreed = sum(1 for name, failures in results if not failures and name not in pending)
    print(f"geometry: {agreed} of {len(results)} pairs agree, {opened} open on the pending list")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
