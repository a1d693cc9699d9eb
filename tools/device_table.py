#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from varactor_cv import GeneratorError, corner_deck, kit_models, load_corners, relative  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "phase_injector.limits.toml"
TABLE = ROOT / "src" / "design" / "phase_injector" / "devices.csv"
BUILD = ROOT / "build" / "device_table"

HEADER = "# written by tools/device_table.py from ngspice operating points and the kit's model libraries, do not edit by hand"
COLUMNS = ("corner", "device", "l_um", "bias_v", "i_sq_ua", "quantity", "value")

# unit devices, each at every source-to-bulk bias
WIDTH_UM = 10.0
FINGERS = 4
KINDS = ("hv_nmos", "hv_pmos")
LENGTHS_UM = (0.5, 1.0)
SOURCE_BIASES = (0.0, 0.5, 1.0, 1.5, 2.0)
VECTORS = ("ids", "gm", "gds", "cgg", "cjd", "cgdol")
VDD = 3.3
VDS = 1.65

# gate sweep
SWEEP_STOP = 3.3
SWEEP_STEP = 0.005
SWEEP_POINTS = 661

# drain current per square of drawn w/l, in ua
CURRENTS_UA = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 30.0)
JUNCTION_POINT_UA = 1.0

# well outlines in um (w, l) and reverse biases
WELLS = ((20.0, 20.0), (40.0, 40.0), (20.0, 80.0))
WELL_BIASES = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)

MODELS_LINE = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/{library} {section}"
OSDI_LINE = "pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/{module}"


@dataclass(frozen=True)
class Unit:
    kind: str
    l_um: float
    vsb: float

    @property
    def instance(self):
        return f"x{self.kind[3]}{round(self.l_um * 100)}b{round(self.vsb * 10)}"

    def vector(self, name):
        return f"@n.{self.instance}.nsg13_{self.kind}[{name}]"


UNITS = tuple(Unit(kind, l_um, vsb) for kind in KINDS for l_um in LENGTHS_UM for vsb in SOURCE_BIASES)


def deck_text():
    lines = [
        "unit device operating points and well junction for the phase injector sizing",
        MODELS_LINE.format(library="cornerMOShv.lib", section="mos_tt"),
        MODELS_LINE.format(library="cornerDIO.lib", section="dio_tt"),
        ".temp 27",
        "",
        f"vdd vdd 0 {VDD}",
        "vgs gs 0 0",
    ]

    # nmos bulk at 0 and pmos bulk at vdd, source raised or lowered by the bias
    for k, vsb in enumerate(SOURCE_BIASES):
        lines += [
            f"vsn{k} sn{k} 0 {vsb:.4g}",
            f"vdn{k} dn{k} 0 {vsb + VDS:.4g}",
            f"bgn{k} gn{k} 0 v={vsb:.4g}+v(gs)",
            f"vsp{k} sp{k} 0 {VDD - vsb:.4g}",
            f"vdp{k} dp{k} 0 {VDD - vsb - VDS:.4g}",
            f"bgp{k} gp{k} 0 v={VDD - vsb:.4g}-v(gs)",
        ]
    for unit in UNITS:
        k = SOURCE_BIASES.index(unit.vsb)
        if unit.kind == "hv_nmos":
            nodes = f"dn{k} gn{k} sn{k} 0"
        else:
            nodes = f"dp{k} gp{k} sp{k} vdd"
        lines.append(f"{unit.instance} {nodes} sg13_{unit.kind} w={WIDTH_UM:g}u l={unit.l_um:g}u ng={FINGERS}")

    lines.append("")
    for k, (w, l) in enumerate(WELLS, 1):
        lines += [f"vw{k} w{k} 0 dc 1.0 ac 1", f"xw{k} w{k} 0 ddnwpsub w={w:g}u l={l:g}u"]

    vectors = " ".join(unit.vector(name) for unit in UNITS for name in VECTORS)
    well_biases = len(WELL_BIASES)
    lines += [
        "",
        ".control",
        OSDI_LINE.format(module="psp103.osdi"),
        OSDI_LINE.format(module="psp103_nqs.osdi"),
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(gs) {vectors}",
        f"dc vgs 0 {SWEEP_STOP} {SWEEP_STEP}",
        f"wrdata sweep.txt v(gs) {vectors}",
        "destroy all",
        "delete all",
        "set curplot = new",
        "set scratch = $curplot",
        "let omega = 2*pi*1e6",
        "let k = 0",
        f"while k < {well_biases}",
        f"  let bias = {WELL_BIASES[0]} + {WELL_BIASES[1] - WELL_BIASES[0]}*k",
        *[f"  alter vw{k} dc = bias" for k in range(1, len(WELLS) + 1)],
        "  ac lin 1 1e6 1e6",
        "  set ac = $curplot",
        "  setplot $scratch",
        *[f"  let c{k} = -imag({{$ac}}.vw{k}#branch)/omega" for k in range(1, len(WELLS) + 1)],
        "  destroy $ac",
        '  echo "well $&bias $&c1 $&c2 $&c3"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CHATTER = [
    re.compile(pattern)
    for pattern in (
        r"",
        r"Note: No compatibility mode selected!",
        r"Note: Simulation executed from \.control section",
        r"Circuit: .*",
        r"Doing analysis at TEMP = \S+ and TNOM = \S+",
        r"Using \S+(?: \S+)? as Direct Linear Solver",
        r"No\. of Data Rows : \d+",
        r" Reference value :\s+\S+",
    )
]
WELL_LINE = re.compile(r"well (\S+) (\S+) (\S+) (\S+)")
PARAM_LINE = re.compile(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SECTION_START = re.compile(r"\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"\s*\.endl\b.*$", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRODUCT = re.compile(rf"{NUMBER}(?:\*{NUMBER})*")
CMIM_MODEL = re.compile(r"\.model\s+cmim_core\s+C\s*\((.*)\)", re.IGNORECASE)


@dataclass(frozen=True)
class Curve:
    unit: Unit
    vgs: list
    values: dict


def sweep_names():
    return ["v-sweep", "v(gs)"] + [unit.vector(name) for unit in UNITS for name in VECTORS]


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise GeneratorError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GeneratorError(f"{source}: value not finite ({text!r})")
    return value


def parse_stdout(text, source):
    wells = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line.startswith("well"):
            if not any(pattern.fullmatch(line) for pattern in CHATTER):
                raise GeneratorError(f"{source}:{line_number}: unparsed line {line!r}")
            continue
        place = f"{source}:{line_number}"
        match = WELL_LINE.fullmatch(line)
        if not match:
            raise GeneratorError(f"{place}: unparsed result line {line!r}")
        bias, *capacitances = (number(value, place) for value in match.groups())
        known = [b for b in WELL_BIASES if abs(b - bias) < 1e-9]
        if not known:
            raise GeneratorError(f"{place}: bias {bias} is not one of the deck's")
        if known[0] in wells:
            raise GeneratorError(f"{place}: repeated bias {bias}")
        if any(c <= 0 for c in capacitances):
            raise GeneratorError(f"{place}: capacitance not positive in {line!r}")
        wells[known[0]] = capacitances

    missing = [bias for bias in WELL_BIASES if bias not in wells]
    if missing:
        raise GeneratorError(
            f"{source}: {len(missing)} of {len(WELL_BIASES)} well biases missing, the first at {missing[0]:g} V"
        )
    return wells


def parse_sweep(text, source):
    lines = text.splitlines()
    if not lines:
        raise GeneratorError(f"{source}: empty sweep file")
    names = lines[0].split()
    if names != sweep_names():
        raise GeneratorError(f"{source}:1: columns are not the deck's vectors")

    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise GeneratorError(f"{source}:{line_number}: {len(fields)} fields where {len(names)} are expected")
        rows.append([number(field, f"{source}:{line_number}") for field in fields])
    if len(rows) != SWEEP_POINTS:
        raise GeneratorError(f"{source}: {len(rows)} of {SWEEP_POINTS} sweep points")
    for k, row in enumerate(rows):
        if abs(row[0] - k * SWEEP_STEP) > 1e-9:
            raise GeneratorError(f"{source}:{k + 2}: gate at {row[0]} V is off the sweep")

    curves = []
    for u, unit in enumerate(UNITS):
        first = 2 + u * len(VECTORS)
        values = {vector: [abs(row[first + j]) for row in rows] for j, vector in enumerate(VECTORS)}
        curves.append(Curve(unit, [row[0] for row in rows], values))
    return curves


def interpolate(x, xs, ys):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            share = (x - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + share * (ys[k + 1] - ys[k])
    raise GeneratorError(f"{x} lies outside {xs[0]} to {xs[-1]}")


def label(corner, unit):
    return f"{corner} {unit.kind} l={unit.l_um:g} vsb={unit.vsb:g}"


def extrapolated_threshold(corner, curve):
    # threshold and current factor from the tangent of sqrt(id) at its steepest point
    roots = [math.sqrt(i) for i in curve.values["ids"]]
    slopes = [(roots[k + 1] - roots[k - 1]) / (curve.vgs[k + 1] - curve.vgs[k - 1]) for k in range(1, len(roots) - 1)]
    k = max(range(len(slopes)), key=slopes.__getitem__) + 1
    slope = slopes[k - 1]
    if slope <= 0:
        raise GeneratorError(f"{label(corner, curve.unit)}: drain current does not rise with the gate")
    threshold = curve.vgs[k] - roots[k] / slope
    factor = 2 * slope**2 * curve.unit.l_um / WIDTH_UM
    return threshold, factor


def device_rows(corner, curve):
    unit = curve.unit
    ids = curve.values["ids"]
    if any(b <= a for a, b in zip(ids, ids[1:])):
        raise GeneratorError(f"{label(corner, unit)}: drain current is not monotonic over the sweep")
    squares = WIDTH_UM / unit.l_um
    logs = [math.log(i / squares * 1e6) for i in ids]

    def at(current_ua, vector):
        target = math.log(current_ua)
        if not logs[0] <= target <= logs[-1]:
            raise GeneratorError(f"{label(corner, unit)}: {current_ua:g} uA per square lies outside the sweep")
        return interpolate(target, logs, curve.values[vector] if vector else curve.vgs)

    threshold, factor = extrapolated_threshold(corner, curve)
    length, bias = f"{unit.l_um:g}", f"{unit.vsb:g}"
    rows = [
        (corner, unit.kind, length, bias, "-", "vt_v", threshold),
        (corner, unit.kind, length, bias, "-", "kp_ua_v2", factor * 1e6),
    ]
    for current in CURRENTS_UA:
        id_a = current * 1e-6 * squares
        point = f"{current:g}"
        rows += [
            (corner, unit.kind, length, bias, point, "vgs_v", at(current, None)),
            (corner, unit.kind, length, bias, point, "gm_id_v", at(current, "gm") / id_a),
            (corner, unit.kind, length, bias, point, "gds_id_v", at(current, "gds") / id_a),
            (corner, unit.kind, length, bias, point, "cgg_ff_um2", at(current, "cgg") * 1e15 / (WIDTH_UM * unit.l_um)),
        ]
    if unit.vsb == 0:
        rows += [
            (corner, unit.kind, length, bias, "-", "cjd_af_um", at(JUNCTION_POINT_UA, "cjd") * 1e18 / WIDTH_UM),
            (corner, unit.kind, length, bias, "-", "cgdo_af_um", at(JUNCTION_POINT_UA, "cgdol") * 1e18 / WIDTH_UM),
        ]
    return rows


def well_rows(corner, wells):
    # c = area * a + perimeter * p + corner term, solved from the three outlines
    rows = []
    outlines = [(w * l, 2 * (w + l), 1.0) for w, l in WELLS]
    for bias in WELL_BIASES:
        area, edge, fixed = solve3(outlines, [c * 1e18 for c in wells[bias]])
        if area <= 0 or edge <= 0 or fixed < 0:
            raise GeneratorError(f"{corner}: well terms at {bias:g} V are not physical ({area}, {edge}, {fixed})")
        point = f"{bias:g}"
        rows += [
            (corner, "nwell", "-", point, "-", "cj_af_um2", area),
            (corner, "nwell", "-", point, "-", "cjsw_af_um", edge),
            (corner, "nwell", "-", point, "-", "cfix_af", fixed),
        ]
    return rows


def solve3(matrix, values):
    a = [list(row) + [value] for row, value in zip(matrix, values)]
    for i in range(3):
        pivot = max(range(i, 3), key=lambda r: abs(a[r][i]))
        a[i], a[pivot] = a[pivot], a[i]
        if abs(a[i][i]) < 1e-12:
            raise GeneratorError("well outlines do not separate the area, edge and corner terms")
        for r in range(3):
            if r != i:
                factor = a[r][i] / a[i][i]
                a[r] = [x - factor * y for x, y in zip(a[r], a[i])]
    return [a[i][3] / a[i][i] for i in range(3)]


def library_section(library, section):
    if not library.is_file():
        raise GeneratorError(f"kit library {library.name} not found")
    params, inside, found = {}, False, False
    for line in library.read_text(errors="replace").splitlines():
        start = SECTION_START.fullmatch(line)
        if start:
            inside = start.group(1).lower() == section.lower()
            found = found or inside
            continue
        if SECTION_END.match(line):
            inside = False
            continue
        match = PARAM_LINE.fullmatch(line)
        if inside and match:
            params[match.group(1).lower()] = match.group(2)
    if not found:
        raise GeneratorError(f"section {section} is not in the kit's {library.name}")
    return params


def product(text, source):
    if not PRODUCT.fullmatch(text):
        raise GeneratorError(f"{source}: {text!r} is not a number or a product of numbers")
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def kit_parameter(library, section, name):
    params = library_section(library, section)
    if name not in params:
        raise GeneratorError(f"{library.name} section {section} sets no {name}")
    return product(params[name], f"{library.name} {section} {name}")


def cmim_edge(models):
    library = models / "capacitors_mod.lib"
    if not library.is_file():
        raise GeneratorError("kit library capacitors_mod.lib not found")
    for line in library.read_text(errors="replace").splitlines():
        match = CMIM_MODEL.search(line)
        if match:
            fields = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
            if "CJSW" not in fields:
                raise GeneratorError("capacitors_mod.lib: cmim_core sets no CJSW")
            return product(fields["CJSW"], "capacitors_mod.lib cmim_core CJSW")
    raise GeneratorError("capacitors_mod.lib: no cmim_core model")


def mismatch(models):
    # pelgrom coefficients, which the kit divides by sqrt(w l) in um2
    library = models / "sg13g2_moshv_mismatch.lib"
    if not library.is_file():
        raise GeneratorError("kit library sg13g2_moshv_mismatch.lib not found")
    params = {}
    for line in library.read_text(errors="replace").splitlines():
        match = PARAM_LINE.fullmatch(line)
        if match:
            params[match.group(1).lower()] = match.group(2)
    coefficients = {}
    for kind in KINDS:
        for name, quantity, scale in (("delvto_mm", "avt_mv_um", 1e3), ("factuo_mm", "abeta_pct_um", 1e2)):
            key = f"sg13g2_{kind}_{name}"
            if key not in params:
                raise GeneratorError(f"sg13g2_moshv_mismatch.lib sets no {key}")
            coefficients[kind, quantity] = product(params[key], key) * scale
    return coefficients


def passive_rows(corner, models):
    sections = dict(corner.sections)
    res = sections.get("cornerRES.lib", "res_typ")
    cap = sections.get("cornerCAP.lib", "cap_typ")
    return [
        (corner.name, "rppd", "-", "-", "-", "rsh_ohm", kit_parameter(models / "cornerRES.lib", res, "rsh_rppd")),
        (corner.name, "cap_cmim", "-", "-", "-", "c_af_um2", kit_parameter(models / "cornerCAP.lib", cap, "cap_carea") * 1e18),
        (corner.name, "cap_cmim", "-", "-", "-", "cp_af_um", cmim_edge(models) * 1e18),
    ]


def run_corner(corner, folder):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise GeneratorError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ngspice.out", "ngspice.err", "sweep.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "device_table.sp").write_text(corner_deck(deck_text(), corner))

    result = subprocess.run([ngspice, "-b", "device_table.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        raise GeneratorError(
            f"corner {corner.name}: ngspice exited with {result.returncode}, see {relative(folder / 'ngspice.err')}"
        )
    if result.stderr.strip():
        first = result.stderr.strip().splitlines()[0]
        raise GeneratorError(f"corner {corner.name}: ngspice reported {first!r}, see {relative(folder / 'ngspice.err')}")
    wells = parse_stdout(result.stdout, relative(folder / "ngspice.out"))
    sweep = folder / "sweep.txt"
    if not sweep.is_file():
        raise GeneratorError(f"corner {corner.name}: no {relative(sweep)}")
    return parse_sweep(sweep.read_text(), relative(sweep)), wells


def corner_rows(corner, curves, wells, models, coefficients):
    rows = []
    for curve in curves:
        rows += device_rows(corner.name, curve)
    for (kind, quantity), value in sorted(coefficients.items()):
        rows.append((corner.name, kind, "-", "-", "-", quantity, value))
    rows += well_rows(corner.name, wells)
    rows += passive_rows(corner, models)
    return rows


def format_row(row):
    *keys, value = row
    return ",".join([*keys, f"{value:.6g}"])


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([HEADER, ",".join(COLUMNS), *map(format_row, rows)]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="device table of the phase injector's sizing")
    parser.add_argument("--corners", nargs="+", metavar="NAME", help="run only these corners")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)

    try:
        if arguments.corners and arguments.table.resolve() == TABLE:
            raise GeneratorError("a subset of corners is written to its own --table")
        models = kit_models()
        corners = load_corners(arguments.limits, models)
        if arguments.corners:
            unknown = sorted(set(arguments.corners) - {corner.name for corner in corners})
            if unknown:
                raise GeneratorError(f"no corner {', '.join(unknown)} in {relative(arguments.limits)}")
            corners = [corner for corner in corners if corner.name in arguments.corners]
        coefficients = mismatch(models)

        # one run folder per corner
        rows = []
        started = time.perf_counter()
        for corner in corners:
            corner_started = time.perf_counter()
            curves, wells = run_corner(corner, arguments.build / corner.name)
            rows += corner_rows(corner, curves, wells, models, coefficients)
            elapsed = time.perf_counter() - corner_started
            print(f"{corner.name}: {len(curves)} sweeps, {len(wells)} well biases in {elapsed:.2f} s")
        write_table(arguments.table, rows)
        elapsed = time.perf_counter() - started
        print(f"wrote {relative(arguments.table)}: {len(rows)} rows, {len(corners)} corners in {elapsed:.2f} s")
    except GeneratorError as error:
        print(f"device_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
